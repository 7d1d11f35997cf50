* Error amplifier

.subckt erramp vout vref vea ib vdd vss

* Divide vout by 25/8
* Twenty-five equal units are sized for a 0.5 % (3 sigma) ratio. The divider draws 10 uA from vout.
xrd01 vout nd01 vss rhigh w=2u l=14.3u $ 10 kohm unit, 17 above vfb
xrd02 nd01 nd02 vss rhigh w=2u l=14.3u $ unit
xrd03 nd02 nd03 vss rhigh w=2u l=14.3u $ unit
xrd04 nd03 nd04 vss rhigh w=2u l=14.3u $ unit
xrd05 nd04 nd05 vss rhigh w=2u l=14.3u $ unit
xrd06 nd05 nd06 vss rhigh w=2u l=14.3u $ unit
xrd07 nd06 nd07 vss rhigh w=2u l=14.3u $ unit
xrd08 nd07 nd08 vss rhigh w=2u l=14.3u $ unit
xrd09 nd08 nd09 vss rhigh w=2u l=14.3u $ unit
xrd10 nd09 nd10 vss rhigh w=2u l=14.3u $ unit
xrd11 nd10 nd11 vss rhigh w=2u l=14.3u $ unit
xrd12 nd11 nd12 vss rhigh w=2u l=14.3u $ unit
xrd13 nd12 nd13 vss rhigh w=2u l=14.3u $ unit
xrd14 nd13 nd14 vss rhigh w=2u l=14.3u $ unit
xrd15 nd14 nd15 vss rhigh w=2u l=14.3u $ unit
xrd16 nd15 nd16 vss rhigh w=2u l=14.3u $ unit
xrd17 nd16 vfb vss rhigh w=2u l=14.3u $ unit
xrd18 vfb nd18 vss rhigh w=2u l=14.3u $ 10 kohm unit, 8 below vfb
xrd19 nd18 nd19 vss rhigh w=2u l=14.3u $ unit
xrd20 nd19 nd20 vss rhigh w=2u l=14.3u $ unit
xrd21 nd20 nd21 vss rhigh w=2u l=14.3u $ unit
xrd22 nd21 nd22 vss rhigh w=2u l=14.3u $ unit
xrd23 nd22 nd23 vss rhigh w=2u l=14.3u $ unit
xrd24 nd23 nd24 vss rhigh w=2u l=14.3u $ unit
xrd25 nd24 vss vss rhigh w=2u l=14.3u $ unit
xcw_vfb vfb vss cparasitic c=5f $ wire load, divider tap to the input pair

* Integrate through the type-II network
xrint vea nint vss rhigh w=0.5u l=368u $ 1.09 Mohm, Kp = 20 against the 54 kohm divider
xcint nint vfb cap_cmim w=57u l=57u $ 4.9 pF, integral zero at 30 kHz

* Take the bias
* Every NMOS mirror has 0.1 V of source degeneration, which roughly triples the output resistance of the lv devices.
xmib ib ib nsib vss sg13_lv_nmos w=48u l=6u ng=6 $ wide and long, weak inversion, node near 0.5 V with xrsib
xrsib nsib vss vss rppd w=1u l=38.5u $ 10 kohm, 0.1 V at 10 uA
xmtail tail ib nstail vss sg13_lv_nmos w=96u l=6u ng=12 $ 20 uA tail
xrstail nstail vss vss rppd w=2u l=38.5u $ 5 kohm, 0.1 V at 20 uA

* Compare vfb with vref
xmin_fb nmir vfb tail vss sg13_lv_nmos w=6u l=6u $ 36 um2 for an 8 mV 3-sigma offset, Cgs still small against the 54 kohm vfb node
xmin_ref n1 vref tail vss sg13_lv_nmos w=6u l=6u $ matches xmin_fb
xmld nmir nmir vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ wide for a low Vsg, leaves 0.25 V across the input pair at ss_cold
xmlo n1 nmir vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ matches xmld

* Amplify into n2
xmout n2 n1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 $ 10 uA, short for a small load on n1
xmsink n2 ib nssink vss sg13_lv_nmos w=48u l=6u ng=6 $ 10 uA, sits at 0.25 to 0.7 V where the NMOS has gain
xrssink nssink vss vss rppd w=1u l=38.5u $ 10 kohm degeneration
xcc n1 n2 cap_cmim w=7.5u l=7.5u $ 84 fF Miller capacitor, 40 to 65 MHz GBW

* Follow n2 down to vea and clamp it
* xmclamp and xmcl_rep run at the same current density, so vea stops at ncl whatever the MOS corner.
xmfol nfol n2 vdd vss sg13_lv_nmos w=8u l=0.5u ng=4 $ output follower, vea sits about 0.3 V below n2
xmclamp nfol vgcl vea vss sg13_lv_nmos w=4u l=0.5u ng=2 $ twice xmcl_rep at twice its current
xmfsink vea nfref vss vss sg13_lv_nmos w=16u l=2u ng=2 $ 5 uA follower bias, not degenerated so vea can reach 0.05 V
xmfref nfref nfref vss vss sg13_lv_nmos w=8u l=2u $ diode for xmfsink
xmfsrc nfref ncl_p vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 2.5 uA into xmfref
xcw_vea vea vss cparasitic c=10f $ wire load, route to the pwm comparator

* Set the clamp level
* ib is vref across an rppd resistor, so ncl is vref times a ratio of rppd resistors.
xmcl_n ncl_p ib nscl vss sg13_lv_nmos w=24u l=6u ng=3 $ 5 uA
xrscl nscl vss vss rppd w=0.5u l=38.5u $ 20 kohm, 0.1 V at 5 uA
xmcl_pd ncl_p ncl_p vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ 5 uA diode
xmcl_p vgcl ncl_p vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ 2.5 uA into the replica
xmcl_rep vgcl vgcl ncl vss sg13_lv_nmos w=2u l=0.5u $ replica of one clamp finger
xrcl ncl vss vss rppd w=1u l=410u $ 106 kohm, ncl at 0.29 V
.ends erramp
