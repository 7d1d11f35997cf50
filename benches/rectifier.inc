* Closed-loop rectifier in its bench surroundings, with its level servo and start-up state
.include ../spice/ocarect.spice
.include surroundings.inc
.param cout=1u

* Level search servo. Every operating point holds vout at voff plus vea, so the OTA, open at DC because of the
* integrator capacitor, rests in its linear range with vout at its balance and vea at that level less voff. A
* transient's own operating point is one of these, so every state of the loop starts consistent, and the servo is
* cut at the first time step.
.param voff=2.3
vlevel loff 0 {voff}
blevel level 0 v=v(loff) + v(xdut.vea)
vcut cut 0 pwl(0 1 1p 0)
bservo level vout i=v(cut)*(v(level) - v(vout))

xdut rfa rfb vout vdd vref rst_n light 0 ocarect
clight light 0 10f

* Start the ramp trim 8 mV, about one step, above the value at which it settles, so that the first reset pulses
* trim_dn and ends the logic's hold-off, and the trim dithers about its value from the second window on. The level
* search's first run replaces the fit, a + b / window from sawtooth_trim at 13.8 and 17.4 ns for each corner with vdd
* standing for the corner, by the value at which this sample's own trim settles.
.param window_ns={(3.14159265 - 2*asin(2.5/amp))/(6.283185307*carrier)*1e9}
.param vctl_settled={vdd < 1.14 ? 0.3184 + 3.313/window_ns : (vdd < 1.26 ? 0.2698 + 2.915/window_ns : 0.2104 + 2.618/window_ns)}
.param vctl_start={vctl_settled + 0.008}

* Start value of vea at 10 mA, fitted at each corner to the runs whose window carried 10 mA, with vdd standing for
* the corner. vea settles 10 to 13 mV above its start value within the first carrier period.
.param vea_heavy={0.1227 - 0.0696*(amp - 3.3) + 0.166*(amp - 3.3)*(amp - 3.3) + (vdd > 1.2 ? 0.1125 : 0.099)*(vdd - 1.2)}
.csparam vea_heavy={vea_heavy}

* Skip threshold above vbase at the window start, from skip_threshold at each corner with vdd standing for the
* corner, and the margins above it at which a 40 uA run starts vea, in its first run and in the run measured. The
* first run of a 10 mA start corrects vea with the current's slope against vea's start value where the conduction
* angle carries 10 mA (tt, 3.3 V), and from VOUT's offset where skipped half-cycles do (ss_cold above 3.15 V).
.csparam skip_offset={vdd < 1.14 ? 14.4e-3 : (vdd < 1.26 ? 12.8e-3 : 22.9e-3)}
.csparam burst_margin=8e-3
.csparam first_margin=25e-3
.csparam vea_slope=0.13
.csparam skip_served={vdd < 1.14 && amp > 3.15 ? 1 : 0}

* Start the slow states that the servo does not set: the ramp trim and the vmax rail
.ic v(xdut.xsaw.vctl)={vctl_start} v(xdut.vmax)={amp-0.13}
