* Bias generator

.subckt bias vref ib0 ib1 ib2 ib3 ib4 vbase vtop vdd vss

* Bias the amplifier tail from the supply
* The tail never depends on the string current, so the loop has no zero-current state and needs no start-up circuit.
xrtail vdd ntail vss rhigh w=0.5u l=200u $ 590 kohm, 0.7 to 2.4 uA over corners
xmtd ntail ntail vss vss sg13_lv_nmos w=1u l=4u $ long for a low-current diode
xmtail tail ntail vss vss sg13_lv_nmos w=1u l=4u $ 1:1 copy into the pair

* Force vref onto the top of the string
xmin_ref pg vref tail vss sg13_lv_nmos w=1u l=4u $ narrow and long, high Vgs keeps the tail low enough for pg to reach 0.5 V at ss_cold
xmin_str nd vstr tail vss sg13_lv_nmos w=1u l=4u $ matches xmin_ref
xmld nd nd vdd vdd sg13_lv_pmos w=1u l=2u $ same current density as the string mirror, so nd sits near pg
xmlo pg nd vdd vdd sg13_lv_pmos w=1u l=2u $ matches xmld
xcc pg vdd cap_cmim w=30u l=30u $ 1.35 pF dominant pole, 80 deg margin with the string pole
xcw_pg pg vss cparasitic c=20f $ wire load, gate line to six mirror devices

* Mirror the string current to the blocks
xm0 vstr pg vdd vdd sg13_lv_pmos w=20u l=2u ng=5 $ five 2.5 uA units carry the 12.5 uA string current
xmo0 ib0 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ four units, 10 uA to clkrec a
xmo1 ib1 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ four units, 10 uA to clkrec b
xmo2 ib2 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ four units, 10 uA to pwmcmp
xmo3 ib3 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ four units, 10 uA to sawtooth
xmo4 ib4 pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4 $ four units, 10 uA to erramp

* Divide vref in eighths, vtop at 5/8 and vbase at 1/8
xr1 vbase vss vss rppd w=1u l=30.7u $ 8 kohm unit, 64 kohm in all sets 12.5 uA
xr2 n2 vbase vss rppd w=1u l=30.7u $ unit
xr3 n3 n2 vss rppd w=1u l=30.7u $ unit
xr4 n4 n3 vss rppd w=1u l=30.7u $ unit
xr5 vtop n4 vss rppd w=1u l=30.7u $ unit
xr6 n6 vtop vss rppd w=1u l=30.7u $ unit
xr7 n7 n6 vss rppd w=1u l=30.7u $ unit
xr8 vstr n7 vss rppd w=1u l=30.7u $ unit

* Hold vbase against the sawtooth reset charge
* Each reset dumps about 30 fC into vbase at 27 MHz. The 7 kohm tap and this reservoir keep the ramp base within about 6 mV.
xcb vbase vss cap_cmim w=50u l=50u $ 3.75 pF, a 30 fC reset moves vbase by 8 mV and the tap recovers it in 26 ns
xcw_vbase vbase vss cparasitic c=20f $ wire load, route to the sawtooth
xcw_vtop vtop vss cparasitic c=20f $ wire load, route to the sawtooth
.ends bias
