ocarectifier regulation at any load, for the datasheet curves
.include rectifier.inc
.param amp=3.3 iload=10m
.param carrier=13.56meg
.csparam iload_now={iload}
.param vea_skip=0.017
.csparam vea_skip={vea_skip}

vsrc sa sb sin(0 {amp} {carrier})
iload load 0 {iload}

.save v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb) v(xdut.ga)
+ v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase) v(xdut.xsaw.vctl) v(xdut.xea.ncl)
.control
.include level.inc

* Start loads between 40 uA and 10 mA with vea at the skip threshold. Below a few mA the loop skips half-cycles
* and vea dithers at the threshold at which packets start, 16 to 17 mV above the ramp base in the first runs at 1
* and 3 mA (3.3 V, tt). The bounds have margins because the control language reads 40e-6 one unit in the last place
* below the parameter 4e-05, which started the first 40 uA runs here.
if iload_now > 50e-6 and iload_now < 9e-3
  let vea_curve = vbase_v + vea_skip
  let vea_curve_v = vea_curve
  let voff_curve = $level - vea_curve
  set voff_curve = $&voff_curve
  print vea_curve_v
  alterparam voff = $voff_curve
  reset
end

* Take the window as reg does: at 40 uA from the end of the hold-off, at 10 mA after the first run's correction
if iload_now < 50e-6
  tran 1n 0.5u 30n 0.1n
else
  if iload_now > 9e-3
    tran 1n 0.55u 0.1u 0.1n
  else
    tran 1n 0.65u 0.2u 0.1n
  end
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata curve.dat v(vout) v(rfa) v(rfb) i(vpina) i(vpinb) v(vdd) i(vdd) i(vload) i(vpout) v(xdut.ca) v(xdut.cb)
+ v(xdut.ga) v(xdut.gb) v(xdut.xea.vfb) v(xdut.xea.nint) v(xdut.vea) v(xdut.vbase) v(xdut.xsaw.vctl) v(xdut.xea.ncl)
rusage totiter traniter trantime
.endc
.end
