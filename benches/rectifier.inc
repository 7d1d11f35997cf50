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

* Start the ramp trim 8 mV, about one step, above the value at which it settles for this corner and window, so that
* the first reset pulses trim_dn and ends the logic's hold-off, and the trim is settled from the second window on.
* sawtooth_trim settles at a + b / window, fitted at 13.8 and 17.4 ns for each corner with vdd standing for the
* corner.
.param window_ns={(3.14159265 - 2*asin(2.5/amp))/(6.283185307*carrier)*1e9}
.param vctl_start={0.008 + (vdd < 1.14 ? 0.3184 + 3.313/window_ns : (vdd < 1.26 ? 0.2698 + 2.915/window_ns : 0.2104 + 2.618/window_ns))}

* Skip threshold above vbase at the window start, from skip_threshold at each corner with vdd standing for the
* corner, the margin above it at which a 40 uA run starts vea, and the current's slope against vea at 10 mA (tt,
* 3.3 V), which the first run of a 10 mA start uses.
.csparam skip_offset={vdd < 1.14 ? 14.4e-3 : (vdd < 1.26 ? 12.8e-3 : 22.9e-3)}
.csparam burst_margin=8e-3
.csparam vea_slope=0.13

* Start the slow states that the servo does not set: the ramp trim and the vmax rail
.ic v(xdut.xsaw.vctl)={vctl_start} v(xdut.vmax)={amp-0.13}
