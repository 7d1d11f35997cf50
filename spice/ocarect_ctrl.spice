* Conduction gating logic
.subckt ocarect_ctrl ca cb pwm rst_n ga gb saw_rst vdd vss

* reset and sawtooth release
xrst rst rst_n vdd vss sg13g2_inv_1
xsr saw_rst ca cb rst_n vdd vss sg13g2_o21ai_1

* Time about 2 ns from the start of either window, and allow no clear before it, so that a pwm that falls
* just after the rise of ca still gives the level shifter a whole pulse. Windows never overlap, so one delay
* serves both sides. An RC on rppd (+/-10 %, 170 ppm/K) replaces a chain of delay cells, whose twenty staggered
* edges cost the whole-circuit run more timesteps than any other block.
xwin win saw_rst vdd vss sg13g2_inv_1
xrdel win late vss rppd w=0.5u l=42u $ 22 kohm, 84 squares
xcdel late vss cap_cmim w=8.2u l=8.2u $ 100 fF, RC 2.2 ns, so at least 1.5 ns with the inverters at the fast corner
xsq old_n late vdd vss sg13g2_inv_1
xold old old_n vdd vss sg13g2_inv_1

* Side A sets only in the first 2 ns of its window, while pwm is high and B is off. Because the ramp only
* rises inside a window, pwm never rises there, so this is the value of pwm at the rise of ca.
xsa set_a_n ca pwm old_n off_b vdd vss sg13g2_nand4_1
xka keep_a_n pwm ca vdd vss sg13g2_nand2_1
xca clear_a_n old keep_a_n rst vdd vss sg13g2_a21oi_1
xla on_a set_a_n off_a vdd vss sg13g2_nand2_1
xlb off_a clear_a_n on_a vdd vss sg13g2_nand2_1
* Take the gate from the clear side of the latch, so that clear wins when both are asserted.
xga ga off_a vdd vss sg13g2_inv_2

* side B, the mirror image
xsb set_b_n cb pwm old_n off_a vdd vss sg13g2_nand4_1
xkb keep_b_n pwm cb vdd vss sg13g2_nand2_1
xcb clear_b_n old keep_b_n rst vdd vss sg13g2_a21oi_1
xlc on_b set_b_n off_b vdd vss sg13g2_nand2_1
xld off_b clear_b_n on_b vdd vss sg13g2_nand2_1
xgb gb off_b vdd vss sg13g2_inv_2
.ends ocarect_ctrl
