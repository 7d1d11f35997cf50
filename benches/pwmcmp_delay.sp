* pwmcmp_delay: PWM comparator delay, supply current and input capacitance
.include spice/pwmcmp.spice
.param vea=0.25

* Supplies, the comparator under test on its own source
vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddcin vddcin 0 {vdd}
vhalf half 0 {vdd/2}

* Bias currents from the bias block
iib vdd ib 10u
rib vdd ib 10Meg
iibcin vdd ibcin 10u
ribcin vdd ibcin 10Meg

* Error voltage: OTA output modelled as 100 kohm with 1 pF
vvea veasrc 0 {vea}
rvea veasrc vea 100k
cvea vea 0 1p

* Sawtooth: 0.1 V base, 20 mV/ns for 20 ns, 1 ns reset, 37 ns period, through 1 kohm
vsaw sawsrc 0 pwl(0 0.1 16n 0.1 36n 0.5 37n 0.1) r=0
rsaw sawsrc saw 1k

xcmp vea saw pwm ib vddcmp 0 pwmcmp
xload npwm pwm 0 vdd 0 sg13g2_nor2_1

* Second copy for the input capacitance, saw at its base
vcin veacin 0 dc {vea} ac 1
vsawbase sawbase 0 0.1
xcin veacin sawbase pwmcin ibcin vddcin 0 pwmcmp
xloadcin ncin pwmcin 0 vdd 0 sg13g2_nor2_1

.control
save v(half) v(vea) v(saw) v(pwm) i(vddcmp) i(vcin)
tran 10p 80n

* Measure in the second period
meas tran tcrossup when v(saw)=v(vea) rise=2
meas tran tcrossdown when v(saw)=v(vea) fall=2
meas tran tpwmfall when v(pwm)=v(half) fall=2
meas tran tpwmrise when v(pwm)=v(half) rise=2
meas tran iddavg avg i(vddcmp) from=37n to=74n
meas tran veamax max v(vea) from=37n to=74n
meas tran veamin min v(vea) from=37n to=74n

* Report the transient figures
let pwmcmp_fall_ns = (tpwmfall - tcrossup)*1e9
let pwmcmp_rise_ns = (tpwmrise - tcrossdown)*1e9
let idd_ua = -iddavg*1e6
let kick_mv = (veamax - veamin)*1e3
print pwmcmp_fall_ns pwmcmp_rise_ns idd_ua kick_mv

* Input capacitance at 10 MHz
ac lin 1 10meg 10meg
let cin_ff = -imag(i(vcin))/(2*pi*10e6)*1e15
print cin_ff
.endc

.end
