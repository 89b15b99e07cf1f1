/* test case written for tests/test_char_verilog.py: juxtreg_tt_case.lib cut off inside a table of ju_rstsync2_1 */
library (juxtreg_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  lu_table_template (DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (DELAY_CLK_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0266, 0.0346, 0.0506, 0.0827, 0.1468, 0.275");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 0.275");
  }
  lu_table_template (PULSE_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.275");
  }
  power_lut_template (POWER_CLK_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.275");
  }
  cell (ju_dedff_1) {
    area : 85.2768;
    cell_leakage_power : 412.6;
    leakage_power () {
      when : "!CLK & !D";
      value : 398.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & D";
      value : 427.3;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    statetable ("CLK D", "IQ") {
      table : "R L : - : L, R H : - : H, F L : - : L, F H : - : H, L - : - : N, H - : - : N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (DELAY_CLK_7x7) {
          values ( \
          "0.1495, 0.2472, 0.3152, 0.4278, 0.6162, 0.9303, 1.4537", \
          "0.1511, 0.2489, 0.3169, 0.4295, 0.6180, 0.9321, 1.4556", \
          "0.1528, 0.2506, 0.3186, 0.4312, 0.6197, 0.9339, 1.4576", \
          "0.1562, 0.2540, 0.3221, 0.4347, 0.6233, 0.9376, 1.4614", \
          "0.1629, 0.2608, 0.3289, 0.4417, 0.6304, 0.9449, 1.4692", \
          "0.1764, 0.2744, 0.3427, 0.4556, 0.6446, 0.9596, 1.4847", \
          "0.2033, 0.3016, 0.3701, 0.4833, 0.6729, 0.9889, 1.5156");
        }
        rise_transition (DELAY_CLK_7x7) {
          values ( \
          "0.0290, 0.2064, 0.3300, 0.5343, 0.8765, 1.4467, 2.3971", \
          "0.0292, 0.2066, 0.3301, 0.5345, 0.8766, 1.4469, 2.3973", \
          "0.0293, 0.2067, 0.3303, 0.5346, 0.8768, 1.4471, 2.3975", \
          "0.0296, 0.2071, 0.3306, 0.5350, 0.8771, 1.4474, 2.3979", \
          "0.0303, 0.2077, 0.3313, 0.5356, 0.8778, 1.4481, 2.3986", \
          "0.0316, 0.2090, 0.3326, 0.5369, 0.8792, 1.4495, 2.4001", \
          "0.0341, 0.2116, 0.3352, 0.5396, 0.8819, 1.4523, 2.4030");
        }
        cell_fall (DELAY_CLK_7x7) {
          values ( \
          "0.1600, 0.2432, 0.3011, 0.3969, 0.5572, 0.8245, 1.2699", \
          "0.1616, 0.2447, 0.3026, 0.3984, 0.5588, 0.8261, 1.2716", \
          "0.1631, 0.2463, 0.3042, 0.4000, 0.5604, 0.8278, 1.2734", \
          "0.1661, 0.2493, 0.3073, 0.4031, 0.5636, 0.8311, 1.2769", \
          "0.1722, 0.2555, 0.3135, 0.4094, 0.5700, 0.8377, 1.2839", \
          "0.1844, 0.2678, 0.3259, 0.4220, 0.5829, 0.8510, 1.2979", \
          "0.2088, 0.2925, 0.3508, 0.4472, 0.6086, 0.8776, 1.3259");
        }
        fall_transition (DELAY_CLK_7x7) {
          values ( \
          "0.0232, 0.1549, 0.2466, 0.3983, 0.6523, 1.0757, 1.7813", \
          "0.0233, 0.1550, 0.2468, 0.3985, 0.6525, 1.0759, 1.7815", \
          "0.0235, 0.1552, 0.2469, 0.3986, 0.6527, 1.0761, 1.7817", \
          "0.0238, 0.1555, 0.2473, 0.3990, 0.6530, 1.0764, 1.7821", \
          "0.0244, 0.1562, 0.2479, 0.3996, 0.6537, 1.0771, 1.7828", \
          "0.0257, 0.1575, 0.2492, 0.4010, 0.6550, 1.0785, 1.7843", \
          "0.0283, 0.1601, 0.2518, 0.4036, 0.6577, 1.0813, 1.7872");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (DELAY_CLK_7x7) {
          values ( \
          "0.1673, 0.2661, 0.3350, 0.4488, 0.6394, 0.9571, 1.4865", \
          "0.1691, 0.2680, 0.3368, 0.4507, 0.6413, 0.9591, 1.4886", \
          "0.1710, 0.2698, 0.3387, 0.4526, 0.6433, 0.9611, 1.4908", \
          "0.1747, 0.2736, 0.3425, 0.4564, 0.6471, 0.9651, 1.4950", \
          "0.1820, 0.2810, 0.3500, 0.4640, 0.6549, 0.9731, 1.5035", \
          "0.1968, 0.2960, 0.3650, 0.4792, 0.6705, 0.9892, 1.5204", \
          "0.2263, 0.3258, 0.3951, 0.5097, 0.7015, 1.0213, 1.5543");
        }
        rise_transition (DELAY_CLK_7x7) {
          values ( \
          "0.0294, 0.2075, 0.3315, 0.5366, 0.8801, 1.4525, 2.4065", \
          "0.0296, 0.2077, 0.3317, 0.5368, 0.8803, 1.4527, 2.4067", \
          "0.0297, 0.2078, 0.3319, 0.5370, 0.8804, 1.4529, 2.4069", \
          "0.0301, 0.2082, 0.3322, 0.5373, 0.8808, 1.4532, 2.4073", \
          "0.0307, 0.2088, 0.3328, 0.5380, 0.8814, 1.4539, 2.4080", \
          "0.0320, 0.2101, 0.3341, 0.5393, 0.8828, 1.4553, 2.4095", \
          "0.0346, 0.2127, 0.3368, 0.5419, 0.8855, 1.4581, 2.4124");
        }
        cell_fall (DELAY_CLK_7x7) {
          values ( \
          "0.1735, 0.2562, 0.3138, 0.4091, 0.5685, 0.8344, 1.2774", \
          "0.1751, 0.2578, 0.3154, 0.4107, 0.5702, 0.8361, 1.2792", \
          "0.1767, 0.2594, 0.3171, 0.4124, 0.5719, 0.8378, 1.2811", \
          "0.1799, 0.2627, 0.3203, 0.4157, 0.5753, 0.8413, 1.2847", \
          "0.1863, 0.2692, 0.3269, 0.4223, 0.5821, 0.8483, 1.2921", \
          "0.1992, 0.2821, 0.3399, 0.4355, 0.5956, 0.8623, 1.3069", \
          "0.2248, 0.3081, 0.3661, 0.4620, 0.6226, 0.8902, 1.3364");
        }
        fall_transition (DELAY_CLK_7x7) {
          values ( \
          "0.0235, 0.1559, 0.2481, 0.4006, 0.6559, 1.0814, 1.7906", \
          "0.0236, 0.1560, 0.2482, 0.4007, 0.6560, 1.0816, 1.7908", \
          "0.0238, 0.1562, 0.2484, 0.4009, 0.6562, 1.0818, 1.7910", \
          "0.0241, 0.1565, 0.2487, 0.4012, 0.6565, 1.0821, 1.7914", \
          "0.0248, 0.1572, 0.2494, 0.4019, 0.6572, 1.0828, 1.7921", \
          "0.0260, 0.1585, 0.2507, 0.4032, 0.6586, 1.0842, 1.7936", \
          "0.0286, 0.1611, 0.2533, 0.4058, 0.6613, 1.0870, 1.7965");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0021;
      max_transition : 0.275;
      internal_power () {
        rise_power (POWER_CLK_2) {
          values ("0.0031, 0.0036");
        }
        fall_power (POWER_CLK_2) {
          values ("0.0029, 0.0034");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (PULSE_2) {
          values ("0.2100, 0.2400");
        }
        fall_constraint (PULSE_2) {
          values ("0.2200, 0.2500");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0015;
      /* setup_rising peaks in its rise table, setup_falling in its fall table */
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.0520, 0.0610", "0.0930, 0.1140");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.0480, 0.0570", "0.0890, 0.1020");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.0210, -0.0150", "0.0120, 0.0180");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.0190, -0.0120", "0.0150, 0.0230");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("0.0550, 0.0630", "0.0960, 0.1080");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("0.0570, 0.0660", "0.1010, 0.1190");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-0.0180, -0.0110", "0.0170, 0.0260");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-0.0200, -0.0140", "0.0130, 0.0210");
        }
      }
    }
  }
  cell (ju_rstsync2_1) {
    area : 90.72;
    cell_leakage_power : 503.9;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "1";
      clear : "!RESET_B";
    }
    ff (IQ2, IQN2) {
      clocked_on : "CLK";
      next_state : "IQ1";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ2";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (DELAY_CLK_7x7) {
          values ( \
          "0.1206, 0.2219, 0.2924, 0.4091, 0.6044, 0.9299, 1.4726", \
          "0.1220, 0.2233, 0.2939, 0.4105, 0.6059, 0.9315, 1.4742", \
          "0.1235, 0.2248, 0.2953, 0.4120, 0.6074, 0.9331, 1.4759", \
          "0.1263, 0.2277, 0.2983, 0.4150, 0.6105, 0.9362, 1.4792", \
          "0.1321, 0.2335, 0.3042, 0.4210, 0.6165, 0.9425, 1.4858", \
          "0.1437, 0.2452, 0.3159, 0.4329, 0.6287, 0.9551, 1.4991", \
          "0.1667, 0.2685, 0.3394, 0.4567, 0.6530, 0.9803, 1.5256");
        }
        rise_transition (DELAY_CLK_7x7) {
          values ( \
          "0.0282, 0.2083, 0.3337, 0.5412, 0.8885, 1.4674, 2.4322", \
          "0.0284, 0.2085, 0.3339, 0.5413, 0.8887, 1.4676, 2.4324", \
          "0.0285, 0.2086, 0.3341, 0.5415, 0.8888, 1.4678, 2.4326", \
          "0.0289, 0.2090, 0.3344, 0.5418, 0.8892, 1.4681, 2.4330", \
          "0.0295, 0.2096, 0.3350, 0.5425, 0.8899, 1.4688, 2.4337", \
          "0.0308, 0.2109, 0.3364, 0.5438, 0.8912, 1.4702, 2.4352", \
          "0.0333, 0.2135, 0.3390, 0.5465, 0.8939, 1.4730, 2.4381");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (DELAY_7x7) {
          values ( \
