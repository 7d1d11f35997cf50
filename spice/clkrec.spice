* Clock recovery comparator

.subckt clkrec inp inn out ib vdd vss

* Bias from ib
xmbias ib ib vss vss sg13_lv_nmos w=2u l=2u ng=2 ; 10 uA in two 1 um fingers, long against DIBL between mirror drains
xmrefsink refsink ib vss vss sg13_lv_nmos w=1u l=2u ; one finger of the bias device, 5 uA
xmrefcas vg vdd refsink vss sg13_hv_nmos w=10u l=0.45u ; wide so refsink stays near 0.4 V at 1.08 V and -40 C

* Common-gate reference on inn
xmref vg vg inn inn sg13_hv_pmos w=5u l=0.45u ng=2 ; 1 uA/um, weak inversion, sets vg about 0.7 V below inn
xcvg vg inn cap_cmim w=26u l=26u ; 1 pF holds vg against the gate overlap charge of xminput
xcw_vg vg vss cparasitic c=10f ; wire load, vg

* Well of the limiter follows max(inp, inn)
xmwellp well inn inp well sg13_hv_pmos w=1u l=0.45u ; takes the well to inp above inn
xmwelln well inp inn well sg13_hv_pmos w=1u l=0.45u ; takes the well to inn while inp is low or clamped
xrwell well inn vss rhigh w=0.5u l=37u ; about 110 kohm, defines the well near the crossing where both switches are off
xcw_well well vss cparasitic c=20f ; n-well to substrate and wiring, estimate

* Current limiter on inp
xmlimsink limsink ib vss vss sg13_lv_nmos w=1u l=2u ; 5 uA for the limiter diode
xmlimcas limgate vdd limsink vss sg13_hv_nmos w=1u l=0.45u ; keeps limsink in the 1.2 V domain while limgate follows inp
xmlimdiode limgate limgate inp well sg13_hv_pmos w=8u l=0.45u ; 1:12.5 with xmlimit, so the limit is about 60 uA
xmlimit cgsource limgate inp well sg13_hv_pmos w=100u l=0.45u ng=20 ; weak inversion, drops about 10 mV at the 20 uA threshold
xcw_limgate limgate vss cparasitic c=5f ; wire load, limgate
xcw_cgsource cgsource vss cparasitic c=10f ; wire load, cgsource

* Common-gate input
xminput sense vg cgsource inn sg13_hv_pmos w=20u l=0.45u ng=4 ; 4 times xmref, 20 uA at the crossing, bulk on inn
xmsink sense ib vss vss sg13_lv_nmos w=3u l=2u ng=3 ; 15 uA, the threshold current after the limiter drop
xcw_sense sense vss cparasitic c=3f ; wire load, sense

* Current comparator with follower clamps
xmampn amp sense vss vss sg13_lv_nmos w=0.5u l=0.2u ; small, limits the crowbar current at the sense level
xmampp amp sense vdd vdd sg13_lv_pmos w=1.5u l=0.2u ; 3 times the NMOS, threshold near 0.5 V at 1.08 V
xmclampn vdd amp sense vss sg13_lv_nmos w=0.5u l=0.13u ; supplies the deficit while inp is below inn
xmclampp vss amp sense vdd sg13_lv_pmos w=1u l=0.13u ; absorbs the excess while inp is above inn

* Output buffer
xmbuf1n buf1 amp vss vss sg13_lv_nmos w=0.3u l=0.13u ; small to keep the load on amp low
xmbuf1p buf1 amp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; twice the NMOS
xmbuf2n buf2 buf1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; taper of about 2
xmbuf2p buf2 buf1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
xmbuf3n out buf2 vss vss sg13_lv_nmos w=1u l=0.13u ; drives two cell inputs and wire
xmbuf3p out buf2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS

.ends clkrec
