* clkrec_trip: clock recovery trip point against vout, rising and falling
.include spice/clkrec.spice

* Supplies, the comparator on its own source
vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}
vhalf half 0 {vdd/2}

* Bias current from the bias block
iib vdd ib 10u
rib vdd ib 10Meg

* Ramp the terminal from 150 mV below vout to 150 mV above and back, at 0.05 mV/ns
* Near its trip the comparator takes about 2.5 ns, in which the input moves 0.12 mV, so the figures are the
* static trip. At twice this slope each trip moved by 0.2 to 0.3 mV (tt). The 200 ns holds let vg and the
* limiter settle before each ramp.
vinp inpsrc 0 pwl(0 2.35 200n 2.35 6200n 2.65 6400n 2.65 12400n 2.35 12600n 2.35)
rinp inpsrc inp 1
vinn inn 0 2.5

xdut inp inn out ib vddcmp 0 clkrec

* Load out with the next stage, one NOR input
xload nout out 0 vdd 0 sg13g2_nor2_1

.control
save v(half) v(inp) v(inn) v(out)
tran 0.5n 12600n 0 2n

* Take inp - inn where out crosses half the supply
meas tran inp_rise find v(inp) when v(out)=v(half) rise=1
meas tran inn_rise find v(inn) when v(out)=v(half) rise=1
meas tran inp_fall find v(inp) when v(out)=v(half) fall=1
meas tran inn_fall find v(inn) when v(out)=v(half) fall=1

* Report
let trip_rise_mv = (inp_rise - inn_rise)*1e3
let trip_fall_mv = (inp_fall - inn_fall)*1e3
let hysteresis_mv = trip_rise_mv - trip_fall_mv
print trip_rise_mv trip_fall_mv hysteresis_mv
rusage time
.endc

.end
