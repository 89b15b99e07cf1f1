* ju_dedff_1 idle power: a 500 MHz clock with D held at 0 and at 1, so only CLK and clk1 move
* each flop has its own supply and clock source; the clock's share is the charge that a rising CLK takes in,
* times VDD, once a period, which is what a clock driver would spend on the pin
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vclk0 clk0 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vclk1 clk1 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vd1 d1 0 {vdd}
xlow clk0 0 q0 vdd0 0 ju_dedff_1
xhigh clk1 d1 q1 vdd1 0 ju_dedff_1
cload0 q0 0 5f
cload1 q1 0 5f

* steps of at most 5 ps; against 1 ps the idle power and the CLK charge move by under 0.1%
.tran 1p 13n 0 5p

* four whole periods after the first edges have settled the latch
.meas tran supply0 avg i(vdd0) from=5n to=13n
.meas tran supply1 avg i(vdd1) from=5n to=13n
.meas tran charge0 integ i(vclk0) from=10.99n to=11.5n
.meas tran charge1 integ i(vclk1) from=10.99n to=11.5n
.meas tran q_d0 find v(q0) at=13n
.meas tran q_d1 find v(q1) at=13n
.meas tran supply_d0_uw param='-1e6*vdd*supply0'
.meas tran supply_d1_uw param='-1e6*vdd*supply1'
.meas tran clk_charge_d0_fc param='-1e15*charge0'
.meas tran clk_charge_d1_fc param='-1e15*charge1'
.meas tran idle_d0_uw param='1e6*vdd*(-supply0-charge0/2n)'
.meas tran idle_d1_uw param='1e6*vdd*(-supply1-charge1/2n)'
.meas tran idle_uw param='max(idle_d0_uw, idle_d1_uw)'
.meas tran clk_pin_ff param='1e15*max(-charge0, -charge1)/vdd'
.end
