* ju_dedff_1 and ju_dedffrn_1 ratioed latch: capture level of x, restore of x before the next 500 MHz edge, the stored value, and ju_dedffrn_1 held in reset and released
* tclk is the CLK transition, 20% to 80%, equal to the max_transition of the CLK pin of ju_dedff_1; the stored values
* are also judged at 1.25 times it. ju_dedffrn_1's max_transition is 200 ps, 0.8 times ju_dedff_1's, so its clock
* has edges of 0.8 tclk on the same 50% points
.param tclk=250p
.param h={tclk/0.6/2}
.param hr={0.8*tclk/0.6/2}
.param e=100p
vdd vdd 0 {vdd}

* clock: 500 MHz from 2 ns to 10 ns, then levels held 4 ns while D changes; edge k at its 50% point
* from 37 ns to 49 ns 500 MHz again with ju_dedffrn_1 in reset, then levels held 4 ns for the releases,
* then edges at 95, 96 and 97 ns, and CLK held low until 99 ns
vclk clk 0 pwl(0 0
+ {2n-h} 0 {2n+h} {vdd} {3n-h} {vdd} {3n+h} 0 {4n-h} 0 {4n+h} {vdd} {5n-h} {vdd} {5n+h} 0
+ {6n-h} 0 {6n+h} {vdd} {7n-h} {vdd} {7n+h} 0 {8n-h} 0 {8n+h} {vdd} {9n-h} {vdd} {9n+h} 0
+ {10n-h} 0 {10n+h} {vdd} {14n-h} {vdd} {14n+h} 0 {18n-h} 0 {18n+h} {vdd} {22n-h} {vdd} {22n+h} 0
+ {26n-h} 0 {26n+h} {vdd} {30n-h} {vdd} {30n+h} 0 {34n-h} 0 {34n+h} {vdd}
+ {37n-h} {vdd} {37n+h} 0 {38n-h} 0 {38n+h} {vdd} {39n-h} {vdd} {39n+h} 0 {40n-h} 0 {40n+h} {vdd}
+ {41n-h} {vdd} {41n+h} 0 {42n-h} 0 {42n+h} {vdd} {43n-h} {vdd} {43n+h} 0 {44n-h} 0 {44n+h} {vdd}
+ {45n-h} {vdd} {45n+h} 0 {46n-h} 0 {46n+h} {vdd} {47n-h} {vdd} {47n+h} 0 {48n-h} 0 {48n+h} {vdd}
+ {49n-h} {vdd} {49n+h} 0 {53n-h} 0 {53n+h} {vdd} {57n-h} {vdd} {57n+h} 0 {61n-h} 0 {61n+h} {vdd}
+ {65n-h} {vdd} {65n+h} 0 {69n-h} 0 {69n+h} {vdd} {73n-h} {vdd} {73n+h} 0 {77n-h} 0 {77n+h} {vdd}
+ {81n-h} {vdd} {81n+h} 0 {85n-h} 0 {85n+h} {vdd} {89n-h} {vdd} {89n+h} 0 {93n-h} 0 {93n+h} {vdd}
+ {95n-h} {vdd} {95n+h} 0 {96n-h} 0 {96n+h} {vdd} {97n-h} {vdd} {97n+h} 0 {99n-h} 0 {99n+h} {vdd})
vclkrn clkrn 0 pwl(0 0
+ {2n-hr} 0 {2n+hr} {vdd} {3n-hr} {vdd} {3n+hr} 0 {4n-hr} 0 {4n+hr} {vdd} {5n-hr} {vdd} {5n+hr} 0
+ {6n-hr} 0 {6n+hr} {vdd} {7n-hr} {vdd} {7n+hr} 0 {8n-hr} 0 {8n+hr} {vdd} {9n-hr} {vdd} {9n+hr} 0
+ {10n-hr} 0 {10n+hr} {vdd} {14n-hr} {vdd} {14n+hr} 0 {18n-hr} 0 {18n+hr} {vdd} {22n-hr} {vdd} {22n+hr} 0
+ {26n-hr} 0 {26n+hr} {vdd} {30n-hr} {vdd} {30n+hr} 0 {34n-hr} 0 {34n+hr} {vdd}
+ {37n-hr} {vdd} {37n+hr} 0 {38n-hr} 0 {38n+hr} {vdd} {39n-hr} {vdd} {39n+hr} 0 {40n-hr} 0 {40n+hr} {vdd}
+ {41n-hr} {vdd} {41n+hr} 0 {42n-hr} 0 {42n+hr} {vdd} {43n-hr} {vdd} {43n+hr} 0 {44n-hr} 0 {44n+hr} {vdd}
+ {45n-hr} {vdd} {45n+hr} 0 {46n-hr} 0 {46n+hr} {vdd} {47n-hr} {vdd} {47n+hr} 0 {48n-hr} 0 {48n+hr} {vdd}
+ {49n-hr} {vdd} {49n+hr} 0 {53n-hr} 0 {53n+hr} {vdd} {57n-hr} {vdd} {57n+hr} 0 {61n-hr} 0 {61n+hr} {vdd}
+ {65n-hr} {vdd} {65n+hr} 0 {69n-hr} 0 {69n+hr} {vdd} {73n-hr} {vdd} {73n+hr} 0 {77n-hr} 0 {77n+hr} {vdd}
+ {81n-hr} {vdd} {81n+hr} 0 {85n-hr} 0 {85n+hr} {vdd} {89n-hr} {vdd} {89n+hr} 0 {93n-hr} 0 {93n+hr} {vdd}
+ {95n-hr} {vdd} {95n+hr} 0 {96n-hr} 0 {96n+hr} {vdd} {97n-hr} {vdd} {97n+hr} 0 {99n-hr} 0 {99n+hr} {vdd})

* data: changes halfway between edges at 500 MHz, then halfway through the held levels; high through the reset hold,
* and changed 1.5 ns before the edge after two of the releases; then 0 1 1 0 at the edges at 95, 96, 97 and 99 ns,
* so that a 1 taken at a rising edge is held through the next slot
vd d 0 pwl(0 0
+ {3.5n-e/2} 0 {3.5n+e/2} {vdd} {4.5n-e/2} {vdd} {4.5n+e/2} 0 {6.5n-e/2} 0 {6.5n+e/2} {vdd}
+ {7.5n-e/2} {vdd} {7.5n+e/2} 0 {8.5n-e/2} 0 {8.5n+e/2} {vdd} {12n-e/2} {vdd} {12n+e/2} 0
+ {20n-e/2} 0 {20n+e/2} {vdd} {24n-e/2} {vdd} {24n+e/2} 0 {32n-e/2} 0 {32n+e/2} {vdd}
+ {55n-e/2} {vdd} {55n+e/2} 0 {59n-e/2} 0 {59n+e/2} {vdd} {67n-e/2} {vdd} {67n+e/2} 0 {71n-e/2} 0 {71n+e/2} {vdd}
+ {75.5n-e/2} {vdd} {75.5n+e/2} 0 {79n-e/2} 0 {79n+e/2} {vdd} {87.5n-e/2} {vdd} {87.5n+e/2} 0 {91n-e/2} 0 {91n+e/2} {vdd}
+ {94n-e/2} {vdd} {94n+e/2} 0 {95.5n-e/2} 0 {95.5n+e/2} {vdd} {98n-e/2} {vdd} {98n+e/2} 0)

* reset of ju_dedffrn_1: held low from 35.5 ns to 50.5 ns, released with CLK low; then asserted for 1 ns and
* released with CLK high (62.5 ns), with CLK low (74.5 ns) and with CLK high (86.5 ns)
vreset reset_b 0 pwl(0 {vdd}
+ {35.5n-e/2} {vdd} {35.5n+e/2} 0 {50.5n-e/2} 0 {50.5n+e/2} {vdd}
+ {61.5n-e/2} {vdd} {61.5n+e/2} 0 {62.5n-e/2} 0 {62.5n+e/2} {vdd}
+ {73.5n-e/2} {vdd} {73.5n+e/2} 0 {74.5n-e/2} 0 {74.5n+e/2} {vdd}
+ {85.5n-e/2} {vdd} {85.5n+e/2} 0 {86.5n-e/2} 0 {86.5n+e/2} {vdd})

xdut clk d q vdd 0 ju_dedff_1
xrn clkrn d reset_b qrn vdd 0 ju_dedffrn_1
cload q 0 5f
cloadrn qrn 0 5f

* steps of at most 10 ps; against 5 ps, X low rises by under 0.05% of VDD and the restore slack falls by under
* 0.6 ps at every corner, and no stored value changes
.tran 2p 100n 0 10p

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
.meas tran q16 find v(q) at={96n-h-10p}
.meas tran q17 find v(q) at={97n-h-10p}
.meas tran q18 find v(q) at={99n-h-10p}
.meas tran q19 find v(q) at=100n
* expected: 0 0 1 0 0 1 0 1 1 0 0 1 0 0 1, then 0 1 1 0
.meas tran stored_errors_dedff param='(q1>vdd/2)+(q2>vdd/2)+(q3<vdd/2)+(q4>vdd/2)+(q5>vdd/2)+(q6<vdd/2)+(q7>vdd/2)+(q8<vdd/2)
+ +(q9<vdd/2)+(q10>vdd/2)+(q11>vdd/2)+(q12<vdd/2)+(q13>vdd/2)+(q14>vdd/2)+(q15<vdd/2)
+ +(q16>vdd/2)+(q17<vdd/2)+(q18<vdd/2)+(q19>vdd/2)'

* the same for ju_dedffrn_1, then before the first two edges after each release, at 94 ns, and in the last burst
.meas tran qrn1 find v(qrn) at={3n-h-10p}
.meas tran qrn2 find v(qrn) at={4n-h-10p}
.meas tran qrn3 find v(qrn) at={5n-h-10p}
.meas tran qrn4 find v(qrn) at={6n-h-10p}
.meas tran qrn5 find v(qrn) at={7n-h-10p}
.meas tran qrn6 find v(qrn) at={8n-h-10p}
.meas tran qrn7 find v(qrn) at={9n-h-10p}
.meas tran qrn8 find v(qrn) at={10n-h-10p}
.meas tran qrn9 find v(qrn) at={14n-h-10p}
.meas tran qrn10 find v(qrn) at={18n-h-10p}
.meas tran qrn11 find v(qrn) at={22n-h-10p}
.meas tran qrn12 find v(qrn) at={26n-h-10p}
.meas tran qrn13 find v(qrn) at={30n-h-10p}
.meas tran qrn14 find v(qrn) at={34n-h-10p}
.meas tran qrn15 find v(qrn) at=35n
.meas tran qrn16 find v(qrn) at={53n-h-10p}
.meas tran qrn17 find v(qrn) at={57n-h-10p}
.meas tran qrn18 find v(qrn) at={61n-h-10p}
.meas tran qrn19 find v(qrn) at={65n-h-10p}
.meas tran qrn20 find v(qrn) at={69n-h-10p}
.meas tran qrn21 find v(qrn) at={73n-h-10p}
.meas tran qrn22 find v(qrn) at={77n-h-10p}
.meas tran qrn23 find v(qrn) at={81n-h-10p}
.meas tran qrn24 find v(qrn) at={85n-h-10p}
.meas tran qrn25 find v(qrn) at={89n-h-10p}
.meas tran qrn26 find v(qrn) at={93n-h-10p}
.meas tran qrn27 find v(qrn) at=94n
.meas tran qrn28 find v(qrn) at={96n-h-10p}
.meas tran qrn29 find v(qrn) at={97n-h-10p}
.meas tran qrn30 find v(qrn) at={99n-h-10p}
.meas tran qrn31 find v(qrn) at=100n
* expected: 0 0 1 0 0 1 0 1 1 0 0 1 0 0 1, then 0 1 0, 0 1 0, 0 0 1, 0 0 1, then 0 1 1 0
.meas tran stored_errors_dedffrn param='(qrn1>vdd/2)+(qrn2>vdd/2)+(qrn3<vdd/2)+(qrn4>vdd/2)+(qrn5>vdd/2)+(qrn6<vdd/2)
+ +(qrn7>vdd/2)+(qrn8<vdd/2)+(qrn9<vdd/2)+(qrn10>vdd/2)+(qrn11>vdd/2)+(qrn12<vdd/2)+(qrn13>vdd/2)+(qrn14>vdd/2)+(qrn15<vdd/2)
+ +(qrn16>vdd/2)+(qrn17<vdd/2)+(qrn18>vdd/2)+(qrn19>vdd/2)+(qrn20<vdd/2)+(qrn21>vdd/2)
+ +(qrn22>vdd/2)+(qrn23>vdd/2)+(qrn24<vdd/2)+(qrn25>vdd/2)+(qrn26>vdd/2)+(qrn27<vdd/2)
+ +(qrn28>vdd/2)+(qrn29<vdd/2)+(qrn30<vdd/2)+(qrn31>vdd/2)'
.meas tran stored_errors param='max(stored_errors_dedff, stored_errors_dedffrn)'

* lowest x in the window of each capture of a 1: rising edges at 4, 34 ns, falling at 7, 9, 22 ns
.meas tran x3 min v(xdut.X) from=3.5n to=4.5n
.meas tran x6 min v(xdut.X) from=6.5n to=7.5n
.meas tran x8 min v(xdut.X) from=8.5n to=9.5n
.meas tran x12 min v(xdut.X) from=21.5n to=22.5n
.meas tran x15 min v(xdut.X) from=33.5n to=34.5n
.meas tran xrn3 min v(xrn.X) from=3.5n to=4.5n
.meas tran xrn6 min v(xrn.X) from=6.5n to=7.5n
.meas tran xrn8 min v(xrn.X) from=8.5n to=9.5n
.meas tran xrn12 min v(xrn.X) from=21.5n to=22.5n
.meas tran xrn15 min v(xrn.X) from=33.5n to=34.5n
.meas tran x_low_dedff_pct param='100*max(max(max(x3,x6),max(x8,x12)),x15)/vdd'
.meas tran x_low_dedffrn_pct param='100*max(max(max(xrn3,xrn6),max(xrn8,xrn12)),xrn15)/vdd'
.meas tran x_low_pct param='max(x_low_dedff_pct, x_low_dedffrn_pct)'

* x back at 90% before the next edge, after the captures at 4 ns (rising, D falls after it), 7 and 9 ns (falling)
* and 96 ns (rising, D held high through the next slot)
.meas tran r3 when v(xdut.X)={0.9*vdd} rise=1 td=4n
.meas tran r6 when v(xdut.X)={0.9*vdd} rise=1 td=7n
.meas tran r8 when v(xdut.X)={0.9*vdd} rise=1 td=9n
.meas tran r17 when v(xdut.X)={0.9*vdd} rise=1 td=96n
.meas tran rrn3 when v(xrn.X)={0.9*vdd} rise=1 td=4n
.meas tran rrn6 when v(xrn.X)={0.9*vdd} rise=1 td=7n
.meas tran rrn8 when v(xrn.X)={0.9*vdd} rise=1 td=9n
.meas tran rrn29 when v(xrn.X)={0.9*vdd} rise=1 td=96n
.meas tran restore_slack_dedff_ps param='1e12*min(min(5n-r3,8n-r6),min(10n-r8,97n-r17))'
.meas tran restore_slack_dedffrn_ps param='1e12*min(min(5n-rrn3,8n-rrn6),min(10n-rrn8,97n-rrn29))'
.meas tran restore_slack_ps param='min(restore_slack_dedff_ps, restore_slack_dedffrn_ps)'

* Q of ju_dedffrn_1 from 1 ns after RESET_B falls, once Q has settled low, to just before the release;
* the window holds the 13 edges from 37 ns to 49 ns
.meas tran qrn_hold_max max v(qrn) from=36.5n to=50.4n
.meas tran qrn_hold_min min v(qrn) from=36.5n to=50.4n
.meas tran reset_q_excursion_pct param='100*max(qrn_hold_max, -qrn_hold_min)/vdd'
.end
