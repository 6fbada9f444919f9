# Slaqo conversion logic constraints

set clk_period 62.5

create_clock -name clk -period $clk_period [get_ports clk]

# derate every corner by 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# drive the inputs
# The comparator and the range latch end in inverters about the size of
# sg13g2_inv_1. The clock and the tester signals arrive on stronger drivers.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n start}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rng cmp}]

# load the outputs
# Each analog-facing output sees up to 10 fF of wire and one inverter or
# gate of a switch driver. The word pins are given the same load.
set_load 0.02 [all_outputs]

# time the tester input
# The tester drives start from 2 to 10 ns after the rising edge.
set_input_delay -clock clk -max 10 [get_ports start]
set_input_delay -clock clk -min 2 [get_ports start]

# treat rst_n as asynchronous
# rst_n reaches only the reset pins of the two synchroniser flip-flops and
# may rise at any phase, so every path from the port is cut. The first stage
# gets a whole cycle to settle, and the second stage resets the rest of the
# logic with recovery and removal timed from the rising edge. The input delay
# is kept so that check_setup finds every input constrained.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# cut the synchronised reset from latch
# reset_sync2 releases just after a rising edge, in the high phase of clk,
# where gate_clock is held low whatever the reset does, so the release never
# moves latch. Its assertion clears latch at once and needs no timing.
set_false_path -from [get_cells reset_sync2] -to [get_ports latch]

# time the range decision
# rng_clk rises within 3 ns of the rising edge (below) and the range latch
# must then decide within 22 ns, so rng settles 6.25 ns ahead of the
# falling edge that samples it. The latch holds its decision, so rng never
# changes before rng_clk rises.
set_input_delay -clock clk -max 25 [get_ports rng]
set_input_delay -clock clk -min 0 [get_ports rng]

# time the comparator decision
# latch rises within 3 ns of the falling edge (below) and the comparator
# decides within 8 ns at 0.4 mV and ss_cold, so cmp settles 12 ns after the
# falling edge, with 1 ns for the wire. The next rising edge samples it. The
# output latch holds the decision through reset, so cmp never changes
# before latch rises.
set_input_delay -clock clk -clock_fall -max 12 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# hold an output to a budget after the clock edge that launches it
proc settle_within {budget edge ports} {
    set delay [expr {[get_property [get_clocks clk] period] - $budget}]
    if {$edge eq "fall"} {
        set_output_delay -clock clk -clock_fall -max $delay $ports
        set_output_delay -clock clk -clock_fall -min 0 $ports
    } else {
        set_output_delay -clock clk -max $delay $ports
        set_output_delay -clock clk -min 0 $ports
    }
}

# budget the switch phases
# The DAC settling was budgeted on 29 ns from the trial edge to the latch
# edge (design review, case R2), so dac must switch within what is left of
# the high phase.
settle_within [expr {$clk_period / 2 - 29}] rise [get_ports {dac[*]}]
settle_within 3 rise [get_ports rng_clk]
settle_within 3 fall [get_ports {trk ts sel_hg sel_lg}]

# budget both edges of latch
# latch is the clock gate's output, so each edge is timed from the clock
# edge behind it. It rises after the falling edge and falls after the
# rising edge, each within 3 ns.
set_output_delay -clock clk -clock_fall -rise -max [expr {$clk_period - 3}] [get_ports latch]
set_output_delay -clock clk -clock_fall -rise -min 0 [get_ports latch]
set_output_delay -clock clk -fall -max [expr {$clk_period - 3}] -add_delay [get_ports latch]
set_output_delay -clock clk -fall -min 0 -add_delay [get_ports latch]

# budget the word
# The readout takes dout on the rising edge after valid rises, and the
# 10 ns leave the rest of the period to its wiring.
settle_within 10 rise [get_ports {dout[*] valid}]
