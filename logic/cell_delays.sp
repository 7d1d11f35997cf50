Kit flop and buffer delays for the cosimulation bridges
* Run by logic/cell_delays.sh, which supplies the models and the kit's cells.

vdd vdd 0 1.2
vrst rst_n 0 pwl(0 0 0.4n 0 0.5n 1.2)

* Clear the flop, then clock it with D high and then low, 100 ps edges
vclk clk 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
vd d 0 pwl(0 1.2 9n 1.2 9.1n 0)
xff q clk d rst_n vdd 0 sg13g2_dfrbpq_1
cq q 0 10f

* Drive a buffer with 100 ps edges into the 20 fF of an output port
vin a 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
xbuf x a vdd 0 sg13g2_buf_1
cx x 0 20f

.tran 2p 20n
.meas tran clk_q_rise trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran clk_q_fall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
.meas tran buf_rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
.meas tran buf_fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
.meas tran buf_slew_rise trig v(x) val=0.12 rise=1 targ v(x) val=1.08 rise=1
.meas tran buf_slew_fall trig v(x) val=1.08 fall=1 targ v(x) val=0.12 fall=1

* Report in picoseconds
.meas tran clk_q_rise_ps param='clk_q_rise*1e12'
.meas tran clk_q_fall_ps param='clk_q_fall*1e12'
.meas tran buf_rise_ps param='buf_rise*1e12'
.meas tran buf_fall_ps param='buf_fall*1e12'
.meas tran buf_slew_rise_ps param='buf_slew_rise*1e12'
.meas tran buf_slew_fall_ps param='buf_slew_fall*1e12'
.end
