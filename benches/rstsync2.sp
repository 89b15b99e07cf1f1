* ju_rstsync2_1 reset release after two rising edges, and asynchronous assert
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vreset reset_b 0 pwl(0 0 6.5n 0 6.55n {vdd} 16.4n {vdd} 16.45n 0 18.5n 0 18.55n {vdd} 25.4n {vdd} 25.45n 0)
xdut clk reset_b q vdd 0 ju_rstsync2_1
cload q 0 5f

* steps of at most 10 ps; against 2 ps the levels move by under 0.1% of VDD and the assert delay by under 1 ps
.tran 2p 26n 0 10p

* rising edges at 7 ns and 9 ns follow the first release; the first assert falls while CLK is low,
* the second, at 25.4 ns, while CLK is high
.meas tran q_held find v(q) at=6.4n
.meas tran q_edge1 find v(q) at=8.8n
.meas tran q_edge2 find v(q) at=10.8n
.meas tran q_asserted find v(q) at=25.95n
.meas tran q_held_pct param='100*q_held/vdd'
.meas tran q_edge1_pct param='100*q_edge1/vdd'
.meas tran q_edge2_pct param='100*q_edge2/vdd'
.meas tran q_asserted_pct param='100*q_asserted/vdd'
.meas tran assert_low trig v(reset_b) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.meas tran assert_high trig v(reset_b) val={vdd/2} fall=2 targ v(q) val={vdd/2} fall=2
.meas tran assert_ps param='max(assert_low, assert_high)*1e12'
.end
