* power stage driver bench

.include ../spice/power_stage.spice

.param amp=3.3
.param freq=13.56e6
.param per={1/freq}
.param t1={asin(2.5/amp)/(6.283185307*freq)}
.param ton={t1+1.5n}
.param tlong=7n
.param tshort=1.5n
.param tb={per/2}
.param tr=0.2n
.param currents=1
.csparam currents_run={currents}

* carrier and tank
vcar sa sb sin(0 {amp} {freq})
rsa sa rfa 1
rsb sb rfb 1
ltank rfa tank 0.7u
rtank tank rfb 1.99
ctank rfa rfb 197p
rfa rfa 0 10meg
rfb rfb 0 10meg

* output held by the bench
vo vo_src 0 2.5
ro vo_src vout 0.5
co vout 0 100n

* supplies
vdd vddp 0 {vdd}
vddl vddl 0 {vdd}

* gate commands, a long pulse in periods 0 to 4, then a short pulse on a and a skip on b
vpa pa 0 pwl(0 0
+ {0*per+ton} 0 {0*per+ton+tr} {vdd} {0*per+ton+tlong} {vdd} {0*per+ton+tlong+tr} 0
+ {1*per+ton} 0 {1*per+ton+tr} {vdd} {1*per+ton+tlong} {vdd} {1*per+ton+tlong+tr} 0
+ {2*per+ton} 0 {2*per+ton+tr} {vdd} {2*per+ton+tlong} {vdd} {2*per+ton+tlong+tr} 0
+ {3*per+ton} 0 {3*per+ton+tr} {vdd} {3*per+ton+tlong} {vdd} {3*per+ton+tlong+tr} 0
+ {4*per+ton} 0 {4*per+ton+tr} {vdd} {4*per+ton+tlong} {vdd} {4*per+ton+tlong+tr} 0
+ {5*per+ton} 0 {5*per+ton+tr} {vdd} {5*per+ton+tshort} {vdd} {5*per+ton+tshort+tr} 0)
vpb pb 0 pwl(0 0
+ {0*per+tb+ton} 0 {0*per+tb+ton+tr} {vdd} {0*per+tb+ton+tlong} {vdd} {0*per+tb+ton+tlong+tr} 0
+ {1*per+tb+ton} 0 {1*per+tb+ton+tr} {vdd} {1*per+tb+ton+tlong} {vdd} {1*per+tb+ton+tlong+tr} 0
+ {2*per+tb+ton} 0 {2*per+tb+ton+tr} {vdd} {2*per+tb+ton+tlong} {vdd} {2*per+tb+ton+tlong+tr} 0
+ {3*per+tb+ton} 0 {3*per+tb+ton+tr} {vdd} {3*per+tb+ton+tlong} {vdd} {3*per+tb+ton+tlong+tr} 0
+ {4*per+tb+ton} 0 {4*per+tb+ton+tr} {vdd} {4*per+tb+ton+tlong} {vdd} {4*per+tb+ton+tlong+tr} 0)
rpa pa ina 1k
rpb pb inb 1k
xbufa ga ina vddl 0 sg13g2_buf_4
xbufb gb inb vddl 0 sg13g2_buf_4

* pin ammeters, and a vmax rail that only the second run connects
vpinout vout vout_pin 0
xdut rfa rfb vout_pin vmax ga gb vddp 0 power_stage
vrail rail 0 {amp}
vpinmax rail rail_pin 0
rrail rail_pin vmax 1e12

* gate reference levels
bhalf half 0 v=0.5*v(vmax)
blow low 0 v=0.1*v(vmax)
bhigh high 0 v=0.9*v(vmax)

.save v(rfa) v(rfb) v(vout) v(vmax) v(vddp) v(ga) v(gb) v(xdut.gate_a) v(xdut.gate_b) v(half) v(low) v(high) i(vdd)
.save i(vpinout) i(vpinmax)

.control
tran 20p 442.5n
set free = $curplot
let per = 1/13.56e6
let t3 = 3*per
let t5 = 5*per
let t6 = 6*per
let t4 = 4*per
let t5h = 5*per + per/2
let vmid = v(vddp)[0]/2

* delays in period 4
meas tran ga_rise when v(ga)=$&vmid rise=1 td=$&t4
meas tran ga_fall when v(ga)=$&vmid fall=1 td=$&t4
meas tran gate_a_fall when v(xdut.gate_a)=v(half) fall=1 td=$&t4
meas tran gate_a_rise when v(xdut.gate_a)=v(half) rise=1 td=$&t4
meas tran gb_rise when v(gb)=$&vmid rise=1 td=$&t4
meas tran gb_fall when v(gb)=$&vmid fall=1 td=$&t4
meas tran gate_b_fall when v(xdut.gate_b)=v(half) fall=1 td=$&t4
meas tran gate_b_rise when v(xdut.gate_b)=v(half) rise=1 td=$&t4
let d_on_ns = 1e9*(gate_a_fall - ga_rise)
if gate_b_fall - gb_rise > d_on_ns/1e9
  let d_on_ns = 1e9*(gate_b_fall - gb_rise)
end
let d_off_ns = 1e9*(gate_a_rise - ga_fall)
if gate_b_rise - gb_fall > d_off_ns/1e9
  let d_off_ns = 1e9*(gate_b_rise - gb_fall)
end
echo "d_on_ns = $&d_on_ns"
echo "d_off_ns = $&d_off_ns"

* gate edges, 10 to 90 percent of the swing to vmax
meas tran a90f when v(xdut.gate_a)=v(high) fall=1 td=$&t4
meas tran a10f when v(xdut.gate_a)=v(low) fall=1 td=$&t4
meas tran a10r when v(xdut.gate_a)=v(low) rise=1 td=$&t4
meas tran a90r when v(xdut.gate_a)=v(high) rise=1 td=$&t4
meas tran b90f when v(xdut.gate_b)=v(high) fall=1 td=$&t4
meas tran b10f when v(xdut.gate_b)=v(low) fall=1 td=$&t4
meas tran b10r when v(xdut.gate_b)=v(low) rise=1 td=$&t4
meas tran b90r when v(xdut.gate_b)=v(high) rise=1 td=$&t4
let gate_edge_ns = a10f - a90f
if a90r - a10r > gate_edge_ns
  let gate_edge_ns = a90r - a10r
end
if b10f - b90f > gate_edge_ns
  let gate_edge_ns = b10f - b90f
end
if b90r - b10r > gate_edge_ns
  let gate_edge_ns = b90r - b10r
end
let gate_edge_ns = gate_edge_ns*1e9
echo "gate_edge_ns = $&gate_edge_ns"

* short pulse in period 5
meas tran short_low_v min v(xdut.gate_a) from=$&t5 to=$&t5h

* control supply over periods 3 and 4
meas tran idd_avg avg i(vdd) from=$&t3 to=$&t5
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* selector lag behind the highest terminal
let top = v(vout)
let top = (v(rfa) gt top)*v(rfa) + (v(rfa) le top)*top
let top = (v(rfb) gt top)*v(rfb) + (v(rfb) le top)*top
let lag = top - v(vmax)
meas tran vmax_lag_v max lag from=$&t3 to=$&t6

* worst terminal pair
let pair1 = v(vmax) - v(rfa)
let pair2 = v(vmax) - v(rfb)
let pair3 = abs(v(rfa) - v(rfb))
meas tran p1 max pair1 from=$&t3 to=$&t6
meas tran p2 max pair2 from=$&t3 to=$&t6
meas tran p3 max pair3 from=$&t3 to=$&t6
meas tran p4 max v(vmax) from=$&t3 to=$&t6
let vpair_max_v = p1
if p2 > vpair_max_v
  let vpair_max_v = p2
end
if p3 > vpair_max_v
  let vpair_max_v = p3
end
if p4 > vpair_max_v
  let vpair_max_v = p4
end
echo "vpair_max_v = $&vpair_max_v"

* The currents below need a second transient; a run that only wants the delays sets currents=0.
if currents_run > 0
* Rerun with the vmax pin held 50 mV above the highest terminal of the first run, so that the selectors stay off and
* the rail's ammeter carries what the level shifters and drivers draw. The reference's static current is taken
* from a quiet stretch of period 3 and subtracted.
meas tran top_max max top from=$&t3 to=$&t6
let rail_v = top_max + 0.05
alter vrail dc = $&rail_v
alter rrail = 1
tran 20p 442.5n
set held = $curplot
let per = 1/13.56e6
let t3 = 3*per
let t5 = 5*per
let quiet_from = 3*per + per/2 - 3n
let quiet_to = 3*per + per/2 + 1n
meas tran idle_avg avg i(vpinmax) from=$&quiet_from to=$&quiet_to
meas tran irail_avg avg i(vpinmax) from=$&t3 to=$&t5
let ivmax_ua = (irail_avg - idle_avg)*1e6
echo "ivmax_ua = $&ivmax_ua"

* Off pfet b during its skipped half-cycle: the current out of the vout pin in the first run less that in the second,
* whose held rail keeps both PFETs off, so that the displacement current of rfb's swing cancels. The current that
* the rise of vmax near the terminal's peak couples through the PFETs' gate-drain capacitance does not cancel, so
* the figure bounds the off PFET's current from above.
linearize i(vpinout)
set held_even = $curplot
setplot $free
linearize i(vpinout)
set free_even = $curplot
let ioff = {$held_even}.i(vpinout) - {$free_even}.i(vpinout)
let per = 1/13.56e6
let t5h = 5*per + per/2
let t6 = 6*per
meas tran ioff_max max ioff from=$&t5h to=$&t6
let off_peak_ma = ioff_max*1e3
echo "off_peak_ma = $&off_peak_ma"
end
rusage totaltime
.endc

.end
