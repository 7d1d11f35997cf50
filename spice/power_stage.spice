* power stage

.subckt power_stage rfa rfb vout vmax ga gb vdd vss

* clamp pair
xna rfa rfb vss vss sg13_hv_nmos w=2400u l=0.45u ng=240 $ Rn 0.65 ohm at Vgs 2.8 V
xnb rfb rfa vss vss sg13_hv_nmos w=2400u l=0.45u ng=240 $ mirror of xna

* active diodes
xpa vout gate_a rfa vmax sg13_hv_pmos w=2400u l=0.4u ng=240 $ Rp 2.4 ohm, gate about 7 pF
xpb vout gate_b rfb vmax sg13_hv_pmos w=2400u l=0.4u ng=240 $ mirror of xpa

* vmax selector
* The selector gates sit a fixed 0.42 V below vout. The dead band above vout is then Vt - 0.42 V at every
* corner, so the PFET gates at vmax stay that far below threshold, and vmax never sinks below vout.
xsa vmax sel rfa vmax sg13_hv_pmos w=1600u l=0.4u ng=160 $ recharges vmax after each turn-off within about 1 ns
xsb vmax sel rfb vmax sg13_hv_pmos w=1600u l=0.4u ng=160 $ mirror of xsa
xss vmax vmax vout vmax sg13_hv_pmos w=10u l=0.4u ng=1 $ start-up only, one way so vmax never feeds vout
xrs1 vout sel vss rhigh w=0.5u l=30u $ one of six equal segments, sel at 5/6 of vout, 5 uA
xrs2 sel vss vss rhigh w=0.5u l=30u b=4 $ the other five segments, bent
xcs1 sel vout cap_cmim w=70u l=70u $ 37 pF in all holds sel against the selector gate charge
xcs2 sel vout cap_cmim w=70u l=70u $ part of 37 pF
xcs3 sel vout cap_cmim w=70u l=70u $ part of 37 pF
xcs4 sel vout cap_cmim w=70u l=70u $ part of 37 pF
xcs5 sel vout cap_cmim w=70u l=70u $ part of 37 pF

* vmax decoupling
xcd1 vmax vss cap_cmim w=70u l=70u $ 59 pF in all holds vmax through a skipped half-cycle
xcd2 vmax vss cap_cmim w=70u l=70u $ part of 59 pF
xcd3 vmax vss cap_cmim w=70u l=70u $ part of 59 pF
xcd4 vmax vss cap_cmim w=70u l=70u $ part of 59 pF
xcd5 vmax vss cap_cmim w=70u l=70u $ part of 59 pF
xcd6 vmax vss cap_cmim w=70u l=70u $ part of 59 pF
xcd7 vmax vss cap_cmim w=70u l=70u $ part of 59 pF
xcd8 vmax vss cap_cmim w=70u l=70u $ part of 59 pF

* side a input buffers
xia1 a_inv ga vss vss sg13_lv_nmos w=2u l=0.13u $ light load on the buf_4 output
xia2 a_inv ga vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice the NMOS for equal edges
xia3 a_buf a_inv vss vss sg13_lv_nmos w=2u l=0.13u $ drives one shifter gate of 20u
xia4 a_buf a_inv vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice the NMOS for equal edges

* side a level shifter
xla1 a_shift_n a_buf vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ 10x the latch PMOS, flips at 1.08 V and -40 C
xla2 a_shift a_inv vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ same as xla1
xla3 a_shift_n a_shift vmax vmax sg13_hv_pmos w=2u l=0.4u ng=1 $ weak latch so the hv NMOS wins
xla4 a_shift a_shift_n vmax vmax sg13_hv_pmos w=2u l=0.4u ng=1 $ same as xla3

* side a driver
xda1 a_drive a_shift_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ fanout of about 10 into xda3 and xda4
xda2 a_drive a_shift_n vmax vmax sg13_hv_pmos w=24u l=0.4u ng=4 $ 3x the NMOS for equal edges
xda3 gate_a a_drive vss vss sg13_hv_nmos w=80u l=0.45u ng=8 $ turn-on edge about 0.5 ns into 7 pF
xda4 gate_a a_drive vmax vmax sg13_hv_pmos w=240u l=0.4u ng=24 $ turn-off edge about 0.5 ns into 7 pF

* side b input buffers
xib1 b_inv gb vss vss sg13_lv_nmos w=2u l=0.13u $ mirror of xia1
xib2 b_inv gb vdd vdd sg13_lv_pmos w=4u l=0.13u $ mirror of xia2
xib3 b_buf b_inv vss vss sg13_lv_nmos w=2u l=0.13u $ mirror of xia3
xib4 b_buf b_inv vdd vdd sg13_lv_pmos w=4u l=0.13u $ mirror of xia4

* side b level shifter
xlb1 b_shift_n b_buf vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ mirror of xla1
xlb2 b_shift b_inv vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ mirror of xla2
xlb3 b_shift_n b_shift vmax vmax sg13_hv_pmos w=2u l=0.4u ng=1 $ mirror of xla3
xlb4 b_shift b_shift_n vmax vmax sg13_hv_pmos w=2u l=0.4u ng=1 $ mirror of xla4

* side b driver
xdb1 b_drive b_shift_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ mirror of xda1
xdb2 b_drive b_shift_n vmax vmax sg13_hv_pmos w=24u l=0.4u ng=4 $ mirror of xda2
xdb3 gate_b b_drive vss vss sg13_hv_nmos w=80u l=0.45u ng=8 $ mirror of xda3
xdb4 gate_b b_drive vmax vmax sg13_hv_pmos w=240u l=0.4u ng=24 $ mirror of xda4

* wire loads
xcw_gate_a gate_a vss cparasitic c=200f $ estimated gate_a route across 2400u of fingers
xcw_gate_b gate_b vss cparasitic c=200f $ estimated gate_b route
xcw_vmax vmax vss cparasitic c=100f $ estimated vmax rail
xcw_rfa rfa vss cparasitic c=200f $ estimated rfa bus
xcw_rfb rfb vss cparasitic c=200f $ estimated rfb bus
xcw_vout vout vss cparasitic c=200f $ estimated vout bus

.ends power_stage
