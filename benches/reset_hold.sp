* ju_dedffrn_1 held in reset: supply, D and CLK currents with a 500 MHz clock and D high, beside an idle flop
* each flop has its own supply, clock and D source; the clock's share is the charge that a rising CLK takes in,
* times VDD, once a period, as benches/idle.sp counts it
vddreset vddreset 0 {vdd}
vssreset vssreset 0 0
vddidle vddidle 0 {vdd}
vclkreset clkreset 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vclkidle clkidle 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
vdreset dreset 0 {vdd}
vdidle didle 0 {vdd}
vresetidle resetidle 0 {vdd}
xreset clkreset dreset 0 qreset vddreset vssreset ju_dedffrn_1
xidle clkidle didle resetidle qidle vddidle 0 ju_dedffrn_1
cloadreset qreset 0 5f
cloadidle qidle 0 5f

* the same reset with the clock stopped low and high, for the leakage of D alone
vddstill vddstill 0 {vdd}
vdlow dlow 0 {vdd}
vdhigh dhigh 0 {vdd}
xstilllow 0 dlow 0 qlow vddstill 0 ju_dedffrn_1
xstillhigh vddstill dhigh 0 qhigh vddstill 0 ju_dedffrn_1
cloadlow qlow 0 5f
cloadhigh qhigh 0 5f

* steps of at most 10 ps, as in margins.sp; against 5 ps the power figures move by 0.11% and the D current by 0.007 nA
.tran 1p 109n 0 10p

* four whole periods from 101 ns; node a of a flop whose branches are shut floats behind MN3 and takes some 50 ns
* to settle at tt, 25 C, and until it has, the D current and both supplies are off their settled values
.meas tran dsource avg i(vdreset) from=101n to=109n
.meas tran supply avg i(vddreset) from=101n to=109n
.meas tran ground avg i(vssreset) from=101n to=109n
.meas tran charge integ i(vclkreset) from=106.99n to=107.5n
.meas tran supplyidle avg i(vddidle) from=101n to=109n
.meas tran chargeidle integ i(vclkidle) from=106.99n to=107.5n
.meas tran dlowsource avg i(vdlow) from=101n to=109n
.meas tran dhighsource avg i(vdhigh) from=101n to=109n
.meas tran q_reset find v(qreset) at=109n
.meas tran q_idle find v(qidle) at=109n
.meas tran d_source_na param='1e9*abs(dsource)'
.meas tran d_static_low_na param='1e9*abs(dlowsource)'
.meas tran d_static_high_na param='1e9*abs(dhighsource)'
.meas tran vdd_ua param='-1e6*supply'
.meas tran vss_ua param='1e6*ground'
.meas tran clk_charge_fc param='-1e15*charge'
.meas tran reset_uw param='1e6*vdd*(-supply-charge/2n)'
.meas tran idle_uw param='1e6*vdd*(-supplyidle-chargeidle/2n)'
.end
