# Control logic constraints

set period 73.746
set half [expr {$period / 2}]

# Recovered clocks, cb half a period after ca
create_clock -name ca -period $period -waveform [list 0 15] [get_ports ca]
create_clock -name cb -period $period -waveform [list $half [expr {$half + 15}]] [get_ports cb]

# Window starts of either side, for the inputs that follow both windows
create_clock -name window -period $half -waveform {0 15}

# Place trim_dn 1 to 3 ns after a window of 12 to 18 ns closes
create_clock -name trim_dn -period $half -waveform {0 3.5} [get_ports trim_dn]
set_clock_latency -source -min 13 [get_clocks trim_dn]
set_clock_latency -source -max 21 [get_clocks trim_dn]

# Drive and load like the neighbouring blocks
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Allow 5 % of on-chip variation both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Let pwm fall inside a window, from 0.1 ns after it opens, and rise after the sawtooth has reset
set_input_delay -clock window -fall -min 0.1 [get_ports pwm]
set_input_delay -clock window -fall -max 18 [get_ports pwm]
set_input_delay -clock window -rise -min 13 [get_ports pwm]
set_input_delay -clock window -rise -max 25 [get_ports pwm]

# Let win_late follow both window edges by 1.5 to 3 ns
set_input_delay -clock window -rise -min 1.5 [get_ports win_late]
set_input_delay -clock window -rise -max 3 [get_ports win_late]
set_input_delay -clock window -fall -min 13.5 [get_ports win_late]
set_input_delay -clock window -fall -max 21 [get_ports win_late]

# Bound the gate and sawtooth outputs after a window edge.
# The turn-off through a clear is not bounded here, because the timer leaves out the arcs from a clear to Q by
# default. The transistor-level decks measure it.
set_max_delay 1.5 -from [get_clocks {ca cb}] -to [get_ports {ga gb saw_rst}]

# The release of rst_n is asynchronous and is not timed. Every flop that it clears keeps its reset value after the
# release: the gates and the histories need run, and trim_dn, which sets run, rises at least 1 ns after a window
# closes, and no window can close before the release has started the sawtooth.
set_false_path -from [get_ports rst_n]

# Only win_late falling (or rst_n) releases a gate clear. pwm rises only outside windows, where the low ca holds the
# clear, and win_late is already low when ca rises, so the paths from ca, cb and pwm into the clears are not timed.
set_false_path -from [get_ports {ca cb pwm}] -to [all_registers -async_pins]

# light is a status level read outside, so it has no clock
set_false_path -to [get_ports light]
