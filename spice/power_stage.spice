* power stage

.subckt power_stage rfa rfb vout vmax ga gb vdd vss

* clamp pair
xna rfa rfb vss vss sg13_hv_nmos w=2400u l=0.45u ng=240 $ Rn 0.65 ohm at Vgs 2.8 V
xnb rfb rfa vss vss sg13_hv_nmos w=2400u l=0.45u ng=240 $ mirror of xna

* active diodes
xpa vout gate_a rfa vmax sg13_hv_pmos w=2400u l=0.4u ng=240 $ Rp 2.4 ohm, gate about 7 pF
xpb vout gate_b rfb vmax sg13_hv_pmos w=2400u l=0.4u ng=240 $ mirror of xpa

* vmax selectors
* Each selector is an active diode from its terminal into vmax. A common-gate comparator holds the switch's gate
* at vmax until its terminal stands above vmax, so no selector conducts into a terminal below vmax.
xmref nref nref vmax vmax sg13_hv_pmos w=4u l=0.45u $ reference diode, matched to xmcpa and xmcpb
xrref nref nbias vss rhigh w=0.5u l=27.5u $ about 75 kohm, 17 uA from vmax at tt and 3.2 V, the only steady draw on it
xmrefn nbias nbias vss vss sg13_hv_nmos w=4u l=0.45u $ mirror input for the comparator sinks
xcref nref vmax cap_cmim w=26u l=26u $ 1 pF, nref follows vmax through the driver's turn-off step

* side a selector
xmcpa cmpa nref rfa vmax sg13_hv_pmos w=4u l=0.45u $ common-gate input, same as xmref; twice the first size, so cmpa slews through its wiring
xmcna cmpa nbias vss vss sg13_hv_nmos w=5u l=0.45u $ 1.25 times the reference, trips 34 to 50 mV above vmax
xmsa1n sela1 cmpa vss vss sg13_hv_nmos w=2u l=0.45u $ threshold near 1.15 V, trips early on a fast rise
xmsa1p sela1 cmpa vmax vmax sg13_hv_pmos w=1u l=0.4u $ weak, keeps the load on cmpa low
xmsa2n sela2 sela1 vss vss sg13_hv_nmos w=4u l=0.45u $ taper of about 4
xmsa2p sela2 sela1 vmax vmax sg13_hv_pmos w=8u l=0.4u $ twice the NMOS
xmsa3n gsela sela2 vss vss sg13_hv_nmos w=16u l=0.45u ng=2 $ turns xsa on within about 0.3 ns
xmsa3p gsela sela2 vmax vmax sg13_hv_pmos w=48u l=0.4u ng=4 $ 3x the NMOS, turns xsa off as fast
xsa vmax gsela rfa vmax sg13_hv_pmos w=240u l=0.4u ng=24 $ 21 ohm at Vgs -3.1 V, a 2 ns time constant with the 96 pF

* side b selector
xmcpb cmpb nref rfb vmax sg13_hv_pmos w=4u l=0.45u $ mirror of xmcpa
xmcnb cmpb nbias vss vss sg13_hv_nmos w=5u l=0.45u $ mirror of xmcna
xmsb1n selb1 cmpb vss vss sg13_hv_nmos w=2u l=0.45u $ mirror of xmsa1n
xmsb1p selb1 cmpb vmax vmax sg13_hv_pmos w=1u l=0.4u $ mirror of xmsa1p
xmsb2n selb2 selb1 vss vss sg13_hv_nmos w=4u l=0.45u $ mirror of xmsa2n
xmsb2p selb2 selb1 vmax vmax sg13_hv_pmos w=8u l=0.4u $ mirror of xmsa2p
xmsb3n gselb selb2 vss vss sg13_hv_nmos w=16u l=0.45u ng=2 $ mirror of xmsa3n
xmsb3p gselb selb2 vmax vmax sg13_hv_pmos w=48u l=0.4u ng=4 $ mirror of xmsa3p
xsb vmax gselb rfb vmax sg13_hv_pmos w=240u l=0.4u ng=24 $ mirror of xsa

* start-up path
xss vmax vmax vout vmax sg13_hv_pmos w=10u l=0.4u ng=1 $ start-up only, one way so vmax never feeds vout

* vmax decoupling
xcd1 vmax vss cap_cmim w=70u l=70u $ 96 pF in all, the driver's 20 pC turn-off charge droops vmax 0.2 V
xcd2 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd3 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd4 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd5 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd6 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd7 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd8 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd9 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd10 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd11 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd12 vmax vss cap_cmim w=70u l=70u $ part of 96 pF
xcd13 vmax vss cap_cmim w=70u l=70u $ part of 96 pF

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
xca_shift a_shift vss cap_cmim w=6u l=6u $ 54 fF, holds a_shift near ground while xla3's gate couples the fall of a_shift_n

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
xcb_shift b_shift vss cap_cmim w=6u l=6u $ mirror of xca_shift

* side b driver
xdb1 b_drive b_shift_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2 $ mirror of xda1
xdb2 b_drive b_shift_n vmax vmax sg13_hv_pmos w=24u l=0.4u ng=4 $ mirror of xda2
xdb3 gate_b b_drive vss vss sg13_hv_nmos w=80u l=0.45u ng=8 $ mirror of xda3
xdb4 gate_b b_drive vmax vmax sg13_hv_pmos w=240u l=0.4u ng=24 $ mirror of xda4

.ends power_stage
