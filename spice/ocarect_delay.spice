* Window delay cell
.subckt ocarect_delay saw_rst win_late vdd vss

* Delay NOT saw_rst by an RC on rppd, so that a gate clear waits about 2 ns into the window.
* The RC is the one of the hand-written gating, whose inverters give 1.5 ns at least at the fast corner.
xwin win saw_rst vdd vss sg13g2_inv_1
xrdel win late vss rppd w=0.5u l=42u $ 22 kohm, 84 squares
xcdel late vss cap_cmim w=8.2u l=8.2u $ 100 fF, RC 2.2 ns

* Square the RC edge
xsq late_n late vdd vss sg13g2_inv_1
xout win_late late_n vdd vss sg13g2_inv_1
.ends ocarect_delay
