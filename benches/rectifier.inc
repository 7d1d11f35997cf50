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

xdut rfa rfb vout vdd vref rst_n 0 ocarect

* Start the slow states that the servo does not set: the ramp trim and the vmax rail
.ic v(xdut.xsaw.vctl)=0.44 v(xdut.vmax)={amp-0.13}
