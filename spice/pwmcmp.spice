* PWM comparator

.subckt pwmcmp inp inn out ib vdd vss

* Bias from ib
xmbias ib ib vss vss sg13_lv_nmos w=2u l=2u ng=2 ; 10 uA in two 1 um fingers
xmpbias vbp ib vss vss sg13_lv_nmos w=1u l=2u ; 5 uA into the PMOS bias diode
xmpdiode vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=2 ; 2.5 uA per finger
xmtail tail vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=8 ; 20 uA tail in fingers of the bias diode

* PMOS input pair, vea on inp and saw on inn
xminvea dvea inp tail tail sg13_lv_pmos w=16u l=0.15u ng=8 ; weak inversion for gm, about 25 fF on vea
xminsaw dsaw inn tail tail sg13_lv_pmos w=16u l=0.15u ng=8 ; matched to xminvea, own n-well on tail
xcw_tail tail vss cparasitic c=5f ; wire load, tail

* Diode loads, saw branch copied three times against a fixed pull-up
xmloadvea dvea dvea vss vss sg13_lv_nmos w=1u l=0.4u ; strong inversion keeps dvea below 0.5 V at vea = 0.05 V
xmloadsaw dsaw dsaw vss vss sg13_lv_nmos w=1u l=0.4u ; 0.4 um halves the corner spread of the offset against 0.2 um
xmpup decide vbp vdd vdd sg13_lv_pmos w=13u l=1u ng=13 ; 32.5 uA, one finger above balance so the trip stays below vea at every corner
xmdown decide dsaw vss vss sg13_lv_nmos w=3u l=0.4u ng=3 ; three copies of xmloadsaw, 30 uA at balance
xcw_decide decide vss cparasitic c=3f ; wire load, decide

* Output buffer
xmbuf1n buf1 decide vss vss sg13_lv_nmos w=1u l=0.13u ; strong NMOS, low threshold so the rise of decide is seen early
xmbuf1p buf1 decide vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum width
xmbuf2n buf2 buf1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; small load on buf1
xmbuf2p buf2 buf1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
xmbuf3n out buf2 vss vss sg13_lv_nmos w=0.74u l=0.13u ; drives one cell input and wire
xmbuf3p out buf2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ; inv_1 ratio

.ends pwmcmp
