* Conduction gating logic
.subckt ocarect_ctrl ca cb pwm rst_n ga gb saw_rst vdd vss

* reset and sawtooth release
xrst rst rst_n vdd vss sg13g2_inv_1
xsr saw_rst ca cb rst_n vdd vss sg13g2_o21ai_1

* Delay the start of either window by about 2 ns and allow no clear before it, so that a pwm that falls
* just after the rise of ca still gives the level shifter a whole pulse. Windows never overlap, so one chain serves both sides.
xwin win saw_rst vdd vss sg13g2_inv_1
xd1 d1 win vdd vss sg13g2_dlygate4sd3_1
xd2 d2 d1 vdd vss sg13g2_dlygate4sd3_1
xd3 d3 d2 vdd vss sg13g2_dlygate4sd3_1
xd4 d4 d3 vdd vss sg13g2_dlygate4sd3_1
xd5 old d4 vdd vss sg13g2_dlygate4sd3_1

* side A: set at the rise of ca while pwm is high and gb is off
xda da qb pwm vdd vss sg13g2_nor2b_1
xfa qa ca da resa_n vdd vss sg13g2_dfrbpq_1
xka ka_n pwm ca vdd vss sg13g2_nand2_1
xra resa_n old ka_n rst vdd vss sg13g2_a21oi_1
xba ga qa vdd vss sg13g2_buf_2

* side B, the mirror image
xdb db qa pwm vdd vss sg13g2_nor2b_1
xfb qb cb db resb_n vdd vss sg13g2_dfrbpq_1
xkb kb_n pwm cb vdd vss sg13g2_nand2_1
xrb resb_n old kb_n rst vdd vss sg13g2_a21oi_1
xbb gb qb vdd vss sg13g2_buf_2
.ends ocarect_ctrl
