* ju_dedff_1 ratioed latch: capture level of x, restore of x before the next 500 MHz edge, and the stored value
* tclk is the CLK transition, 20% to 80%, equal to the max_transition of the CLK pin; the stored values are also judged at 1.25 times it
.param tclk=250p
.param h={tclk/0.6/2}
.param e=100p
vdd vdd 0 {vdd}
* clock: 500 MHz from 2 ns to 10 ns, then levels held 4 ns while D changes; edge k at its 50% point
vclk clk 0 pwl(0 0
+ {2n-h} 0 {2n+h} {vdd} {3n-h} {vdd} {3n+h} 0 {4n-h} 0 {4n+h} {vdd} {5n-h} {vdd} {5n+h} 0
+ {6n-h} 0 {6n+h} {vdd} {7n-h} {vdd} {7n+h} 0 {8n-h} 0 {8n+h} {vdd} {9n-h} {vdd} {9n+h} 0
+ {10n-h} 0 {10n+h} {vdd} {14n-h} {vdd} {14n+h} 0 {18n-h} 0 {18n+h} {vdd} {22n-h} {vdd} {22n+h} 0
+ {26n-h} 0 {26n+h} {vdd} {30n-h} {vdd} {30n+h} 0 {34n-h} 0 {34n+h} {vdd})
* data: changes halfway between edges at 500 MHz, then halfway through the held levels
vd d 0 pwl(0 0
+ {3.5n-e/2} 0 {3.5n+e/2} {vdd} {4.5n-e/2} {vdd} {4.5n+e/2} 0 {6.5n-e/2} 0 {6.5n+e/2} {vdd}
+ {7.5n-e/2} {vdd} {7.5n+e/2} 0 {8.5n-e/2} 0 {8.5n+e/2} {vdd} {12n-e/2} {vdd} {12n+e/2} 0
+ {20n-e/2} 0 {20n+e/2} {vdd} {24n-e/2} {vdd} {24n+e/2} 0 {32n-e/2} 0 {32n+e/2} {vdd})
xdut clk d q vdd 0 ju_dedff_1
cload q 0 5f

.tran 2p 35n 0 5p

* stored value just before the clock starts to move at the next edge, or at the end; a wrong one counts
.meas tran q1 find v(q) at={3n-h-10p}
.meas tran q2 find v(q) at={4n-h-10p}
.meas tran q3 find v(q) at={5n-h-10p}
.meas tran q4 find v(q) at={6n-h-10p}
.meas tran q5 find v(q) at={7n-h-10p}
.meas tran q6 find v(q) at={8n-h-10p}
.meas tran q7 find v(q) at={9n-h-10p}
.meas tran q8 find v(q) at={10n-h-10p}
.meas tran q9 find v(q) at={14n-h-10p}
.meas tran q10 find v(q) at={18n-h-10p}
.meas tran q11 find v(q) at={22n-h-10p}
.meas tran q12 find v(q) at={26n-h-10p}
.meas tran q13 find v(q) at={30n-h-10p}
.meas tran q14 find v(q) at={34n-h-10p}
.meas tran q15 find v(q) at=35n
* expected: 0 0 1 0 0 1 0 1 1 0 0 1 0 0 1
.meas tran stored_errors param='(q1>vdd/2)+(q2>vdd/2)+(q3<vdd/2)+(q4>vdd/2)+(q5>vdd/2)+(q6<vdd/2)+(q7>vdd/2)+(q8<vdd/2)
+ +(q9<vdd/2)+(q10>vdd/2)+(q11>vdd/2)+(q12<vdd/2)+(q13>vdd/2)+(q14>vdd/2)+(q15<vdd/2)'

* lowest x in the window of each capture of a 1: rising edges at 4, 34 ns, falling at 7, 9, 22 ns
.meas tran x3 min v(xdut.X) from=3.5n to=4.5n
.meas tran x6 min v(xdut.X) from=6.5n to=7.5n
.meas tran x8 min v(xdut.X) from=8.5n to=9.5n
.meas tran x12 min v(xdut.X) from=21.5n to=22.5n
.meas tran x15 min v(xdut.X) from=33.5n to=34.5n
.meas tran x_low_pct param='100*max(max(max(x3,x6),max(x8,x12)),x15)/vdd'

* x back at 90% before the next edge, after the captures at 4 ns (rising) and 7 and 9 ns (falling)
.meas tran r3 when v(xdut.X)={0.9*vdd} rise=1 td=4n
.meas tran r6 when v(xdut.X)={0.9*vdd} rise=1 td=7n
.meas tran r8 when v(xdut.X)={0.9*vdd} rise=1 td=9n
.meas tran restore_slack_ps param='1e12*min(min(5n-r3,8n-r6),10n-r8)'
.end
