# ------------------------------------------------------------------------------
# lane_logic.sdc              Timing constraints of the lane logic
# ------------------------------------------------------------------------------

current_design lane_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk250 -period 4 [get_ports clk250]
create_clock -name clk125 -period 8 [get_ports clk125]

# CLK125 and CLK250 leave div2 from twin flip-flops through copies of one
# delay chain, so the clk125 to clk250 paths in ser2 are timed as one
# synchronous pair. div2_start measures CLK125 0.2 ps ahead of CLK250 at
# typical, slow and fast (doc/notes/div2-design.md) and up to 0.25 ps in the
# crossed-corner runs of make crossed, and 0.25 ps is taken as their
# uncertainty.
set_clock_uncertainty -from [get_clocks clk125] -to [get_clocks clk250] 0.00025

# Latencies count from the clock ports once the tree exists. Earlier steps
# keep ideal clocks, because one net still drives every register.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set clock_ports [get_ports {clk125 clk250}]
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set data_inputs [get_ports {word[*] rx_symbols[*] rx_valid}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set seg_outputs [get_ports {seg[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X \
    [concat $clock_ports $apb_inputs $data_inputs [get_ports rst_n]]

# APB outputs to a neighbouring block, SEG to a latch mux input and its route
set_load 0.010 $apb_outputs
set_load 0.020 $seg_outputs

# The slow Liberty allows 1.5 ns edges, at which the reset and address nets
# become buffer chains several nanoseconds long, so edges and fanout are held
# tighter.
set_max_transition 0.75 [current_design]
set_max_fanout     16   [current_design]

# ------------------------------------------------------------------------------
# APB, word and checker ports
# ------------------------------------------------------------------------------

# The APB master, the word source and the checker's receiver sit outside the
# slice on CLK125. Each gets 40 % of the period for its own flop and route, and
# 5 % is taken as its shortest path (inputs) or its hold need (outputs).
set port_share_max 0.40
set port_share_min 0.05
set port_max [expr {8.0 * $port_share_max}]
set port_min [expr {8.0 * $port_share_min}]

set_input_delay  -clock clk125 -max $port_max [concat $apb_inputs $data_inputs]
set_input_delay  -clock clk125 -min $port_min [concat $apb_inputs $data_inputs]
set_output_delay -clock clk125 -max $port_max $apb_outputs
set_output_delay -clock clk125 -min [expr {-$port_min}] $apb_outputs

# rst_n also clears div2, which holds both clocks low until it is released,
# and the first CLK250 edge follows the release by 0.73 to 2.21 ns (CK180 to
# CK250A and CK250A to CLK250 in doc/notes/div2-design.md, plus up to one CK180
# period). The release therefore lies 1.8 to 3.3 ns after the clock edge before
# it, and recovery and removal are timed on that window, never cut.
set_input_delay -clock clk125 -max 3.3 [get_ports rst_n]
set_input_delay -clock clk125 -min 1.8 [get_ports rst_n]

# ------------------------------------------------------------------------------
# SEG window
# ------------------------------------------------------------------------------

# SEG may change only from 0.3 to 2.7 ns after CLK250 rises at its port, so the
# analog side captures it with 0.5 ns of setup and hold. With propagated clocks
# the setup and hold slack on seg are the margins to that window.
set_output_delay -clock clk250 -max 1.3 $seg_outputs
set_output_delay -clock clk250 -min -0.3 $seg_outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
