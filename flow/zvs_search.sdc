# Search logic constraints, one clock

# CAL_CLK is the carrier divided by 16 (152.5 MHz)
set period 6.557
create_clock -name cal_clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# host inputs
# Every other input comes from the host's registers on CAL_CLK a short wire
# away, or is held static while the logic runs, so it gets 1.0 ns at most (a
# slow flop's clock-to-output and the wire) and 0.1 ns at least. en is
# asynchronous and only clears the release flop, whose late resolution the
# RTL accepts.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock cal_clk -max 1.0 $inputs
set_input_delay -clock cal_clk -min 0.1 $inputs

# detector outputs
# The StrongARM decides on the CAL_CLK rise at the IP's pin, and its SR latch
# moves DET 0.6 ns later at the earliest (ff_cold, 200 mV in) and up to 4.3 ns
# later for 1 mV at ss_cold (copies of its delay bench at those corners). The
# logic must keep the old value at this rise and take the new one at the
# next, so DET gets 0.4 to 4.5 ns.
set detectors [get_ports {det_p det_n}]
set_input_delay -clock cal_clk -max 4.5 $detectors
set_input_delay -clock cal_clk -min 0.4 $detectors

# outputs
# Each code bit gates the first inverters of its bank units, at most eight
# (about 110 fF), through some 300 um of wire, and every output takes that
# load. A new code must be at the banks half a period after the CAL_CLK rise,
# so that the drains have one and a half periods to settle before the
# comparators decide. Nothing outside holds a code at the edge, so the hold
# budget is zero.
set code_arrival [expr {$period / 2}]
set_load 0.16 [all_outputs]
set_output_delay -clock cal_clk -max [expr {$period - $code_arrival}] [all_outputs]
set_output_delay -clock cal_clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
