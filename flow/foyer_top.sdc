# ---------------------------------------------------------------------------
# foyer_top.sdc    clocks, crossings and ports of the flow top
# ---------------------------------------------------------------------------
set wires          8
set word_period    8.0
set stage_period   4.0
set write_period   4.0
set crossing_bound 4.0

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
create_clock -name clk250 -period $stage_period [get_ports clk250]
create_clock -name clk125 -period $word_period  [get_ports clk125]

# clk125 leaves the divider chain after clk250, by about 0.2 ns at the typical
# corner, and never ahead of it. The late edge allows 0.5 ns for the slow
# corner, and the early edge at zero keeps the hold checks between the two
# clocks as tight as they can be.
set_clock_latency -source -early 0.0 [get_clocks clk125]
set_clock_latency -source -late  0.5 [get_clocks clk125]

for {set w 0} {$w < $wires} {incr w} {
    create_clock -name write_clock_$w -period $write_period [get_ports "write_clock\[$w\]"]
}
set write_clocks [get_clocks write_clock_*]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The clk125 and clk250 trees are built apart, and the skew between them moved
# by 0.19 ns from global routing to the routed layout in one run, so hold
# between the two carries 0.15 ns.
set_clock_uncertainty -hold 0.15 -from [get_clocks clk250] -to [get_clocks clk125]
set_clock_uncertainty -hold 0.15 -from [get_clocks clk125] -to [get_clocks clk250]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# FIFO crossings
# ---------------------------------------------------------------------------
# Each wire's write clock runs at the rate of clk250 with a phase that the
# deskew code sets, so no edge relation between them holds. The Gray pointers,
# the memory read and the overflow flag are bounded to one clk250 period of
# data path instead, which keeps the pointer bits within one count of each
# other. Hold has no meaning across these crossings.
set_max_delay $crossing_bound -ignore_clock_latency -from $write_clocks -to [get_clocks clk250]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk250] -to $write_clocks
set_false_path -hold -from $write_clocks -to [get_clocks clk250]
set_false_path -hold -from [get_clocks clk250] -to $write_clocks

# ---------------------------------------------------------------------------
# Word clock phase
# ---------------------------------------------------------------------------
# The serialisers' and deserialisers' toggle flops run on clk125 and leave
# reset with the clk250 reset, which is released close to a clk125 edge. The
# toggle then starts at that edge or the next one, and the phase decode reads
# only its changes, so either start is correct and the removal check is cut.
set_false_path -hold -to [get_pins -hierarchical *word_toggle*/RESET_B]

# des_16to32's word and word_valid, and the FIFO flag stage of the top, load
# only at the clk250 rise in the middle of the word period, so they change
# 4 ns after the clk125 rise that captures them and never at it. Their hold
# check into clk125 is moved to that middle rise, one clk250 period after the
# launch that the timer assumes.
set word_stages {}
foreach cell [get_cells -hierarchical *deserialiser.word*] {
    if {![string match *word_toggle* [get_full_name $cell]]} { lappend word_stages $cell }
}
foreach cell [get_cells {stage_overflow* stage_underflow*}] { lappend word_stages $cell }
set_multicycle_path -hold 1 -start -from $word_stages -to [get_clocks clk125]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# Port lists are filtered by name from all ports, so a group that the logic
# lacks matches nothing without a warning.
proc ports_filtered {ports patterns wanted} {
    set kept {}
    foreach port $ports {
        set matched 0
        foreach pattern $patterns {
            if {[string match $pattern [get_name $port]]} { set matched 1 }
        }
        if {$matched == $wanted} { lappend kept $port }
    }
    return $kept
}

set clock_ports   {clk125 clk250 write_clock*}
set async_ports   {reset mode far_*}
set async_inputs  [ports_filtered [all_inputs] $async_ports 1]
set bus_inputs    [ports_filtered [all_inputs] [concat $clock_ports $async_ports rx_half*] 0]
set stage_outputs [ports_filtered [all_outputs] tx_half* 1]
set word_outputs  [ports_filtered [all_outputs] tx_half* 0]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [ports_filtered [all_inputs] $clock_ports 0]
set_load 0.02 [all_outputs]

# Port delays count from the mean clock arrival at the registers, which
# at_mean_arrival, one of signoff's SDC procedures, finds once the tree is
# built (plain clock edges before it).
# The far side's and the bus's registers sit at the end of their own clock
# trees, so a delay from the port's edge alone would charge this block with
# the whole insertion delay.
source /opt/signoff/sdc.tcl

# Each received half changes half a write period before its write clock rises.
for {set w 0} {$w < $wires} {incr w} {
    set halves {}
    for {set b [expr {16 * $w}]} {$b < 16 * ($w + 1)} {incr b} {
        lappend halves "rx_half\[$b\]"
    }
    set outside [at_mean_arrival write_clock_$w]
    set_input_delay {*}$outside -max 2.5 [get_ports $halves]
    set_input_delay {*}$outside -min 1.5 [get_ports $halves]
}

# The transmit tree's first latches are open in the low phase of clk250 and
# close at its next rise, so a half must settle within 2 ns of the rise that
# launches it and must not change ahead of that rise.
set outside [at_mean_arrival clk250]
set_output_delay {*}$outside -max 2.0 $stage_outputs
set_output_delay {*}$outside -min 0.0 $stage_outputs

# The register bus is driven and read by flops on clk125 beside the block,
# whose clock-to-output and wiring take 0.5 to 2 ns.
set outside [at_mean_arrival clk125]
set_input_delay  {*}$outside -max 2.0 $bus_inputs
set_input_delay  {*}$outside -min 0.5 $bus_inputs
set_output_delay {*}$outside -max 2.0 $word_outputs
set_output_delay {*}$outside -min 0.0 $word_outputs

# Reset, the mode pin and the far side's sideband arrive at any time and meet
# synchronisers, so they get a data path bound of one clk250 period and no
# hold check.
set_input_delay -clock clk125 0.0 $async_inputs
set_max_delay $crossing_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
