* ju_dedffrn_1 dual-edge flip-flop with active-low asynchronous reset: the latch of ju_dedff_1, with RESET_B
* low clearing qi, and so Q, and holding the two gated stages of the delayed clock chain as y low does
* device names MN1..MN8 and MP0..MP3 follow the dual-edge paper, section 3; a suffix A or B is one of two fingers
.SUBCKT ju_dedffrn_1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B

* comparator: y = D xor qi, through two transmission gates steered by the latch
MNDI db D VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPDI db D VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MNTA y qb D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPTA y qi D VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNTB y qi db VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPTB y qb db VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1

* delayed clock chain: clk1 is never gated; clk2 and t are pulled high as soon as y falls or RESET_B falls,
* and RESET_B in series cuts their pull-down stacks; MP0 raises clk2 after a rising edge and MNC2 lowers it after
* a falling edge, both wider than in ju_dedff_1, so that each window closes in time for X to recover
MNC1 clk1 CLK VSS VSS sg13_lv_nmos m=1 w=260.00n l=130.00n ng=1
MPC1 clk1 CLK VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MP0 clk2 clk1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPY clk2 y VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPR2 clk2 RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 clk2 y n0 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNR2 n0 RESET_B n1 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNC2 n1 clk1 VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNC3 clk3 clk2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPC3 clk3 clk2 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
* the t stage pulls down only while CLK is high, so clk4 cannot rise while clk3 settles with CLK low
* its stack from VSS is clk2, RESET_B, CLK and y, so the nodes below y are already low when y rises
MPCT t clk2 VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MP1 t y VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MPRT t RESET_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 t y n4 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNCK n4 CLK n3 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNRT n3 RESET_B n2 VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNCT n2 clk2 VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MNC4 clk4 t VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MPC4 clk4 t VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1

* shared clock branches, two fingers of each: CLK with clk3 after a rising edge, clk1 with clk4 after a falling edge
MN5A a clk3 m5a VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN6A m5a CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5B a clk3 m5b VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN6B m5b CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7A a clk4 m7a VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN8A m7a clk1 VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN7B a clk4 m7b VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN8B m7b clk1 VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1

* latch: X falls through two fingers of MN3 and a branch against the weak pull-up MP2, and sets qi through MP3
MN3A X D a VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN3B X D a VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MN4 qi db a VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1
MP2A X VSS p2 VDD sg13_lv_pmos m=1 w=550.00n l=130.00n ng=1
MP2B p2 VSS VDD VDD sg13_lv_pmos m=1 w=550.00n l=130.00n ng=1
MP3 qi X VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1

* keeper: an inverter from qi to qb, and a weak feedback inverter back to qi whose pull-down is cut off while X is low
MNK qb qi VSS VSS sg13_lv_nmos m=1 w=730.00n l=130.00n ng=1
MPK qb qi VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNFB f1 X VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNFA qi qb f1 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPFA qi qb f2 VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPFB f2 qb VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1

* reset: rst, the inverse of RESET_B, clears qi through MNRQ, and Q follows through the keeper, so a pulse that
* clears Q has cleared the stored state too
MNRI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPRI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=630.00n l=130.00n ng=1
MNRQ qi rst VSS VSS sg13_lv_nmos m=1 w=660.00n l=130.00n ng=1

* output
MNQ Q qb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
