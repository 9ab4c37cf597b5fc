# mallard_logic timing constraints (sky130_fd_sc_hd, ns and pF)

# Clocks
# Each period covers the fastest that clock can run at any corner, with margin. Every clock enters
# at its own port, so the design has no generated clock.

# Host bus: 50 MHz (20 ns) in the model and the reset test, constrained 25% faster.
create_clock -name pclk -period 16.0 [get_ports pclk]

# Reference: 40 MHz (25 ns), constrained at 22 ns (45.5 MHz). Its duty cycle can be 37.5 to 62.5%,
# so a phase can be as short as 9.4 ns: half-period transfers (sync_fall, the falling-edge toggle)
# get 1.7 ns more uncertainty, which takes their 11 ns down to 9.1 ns.
create_clock -name refclk -period 22.0 [get_ports refclk]

# Divided clock: the ring reaches 1.37 GHz at ff_cold on band 0 (osc bench), which the search visits
# at N = 10, so divclk can run at 137 MHz (7.3 ns). 6 ns covers a ring up to 1.67 GHz.
create_clock -name divclk -period 6.0 [get_ports divclk]

# divtap: for N = 16..20 it runs at an eighth to a tenth of the ring, so 171 MHz (5.85 ns) at
# 1.37 GHz. Every divtap flop is on the rising edge, and 5 ns covers a ring up to 1.6 GHz.
create_clock -name divtap -period 5.0 -waveform {0 2.5} [get_ports divtap]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_uncertainty -setup 1.9 -rise_from [get_clocks refclk] -fall_to [get_clocks refclk]
set_clock_uncertainty -setup 1.9 -fall_from [get_clocks refclk] -rise_to [get_clocks refclk]

# The four domains cross only through the RTL's synchronisers (two flops, toggle handshakes and
# Gray counts), so no path between them is timed.
set_clock_groups -name domains -asynchronous \
  -group [get_clocks pclk] -group [get_clocks refclk] \
  -group [get_clocks divclk] -group [get_clocks divtap]

# Derates: 5% on cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets count from the mean arrival of the clock at its rising-edge registers once the tree
# is built (flow/post_cts.tcl sets ::clock_tree_built and reads this file again), and from the port
# before that. Setup takes the latest arrival of the corners and hold the earliest.
if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}

proc mean_clock_arrival {clock property} {
  if {![info exists ::clock_tree_built]} {
    return 0.0
  }
  set pins [get_pins -of_objects [all_registers -rise_clock $clock] -filter "is_clock==1"]
  set sum 0.0
  foreach pin $pins {
    set sum [expr {$sum + [get_property $pin $property]}]
  }
  return [expr {$sum / [llength $pins]}]
}

proc set_input_budget {clock ports max min} {
  set late [mean_clock_arrival $clock arrival_max_rise]
  set early [mean_clock_arrival $clock arrival_min_rise]
  set_input_delay -clock $clock -max [expr {$max + $late}] $ports
  set_input_delay -clock $clock -min [expr {$min + $early}] $ports
}

proc set_output_budget {clock ports max min args} {
  set late [mean_clock_arrival $clock arrival_max_rise]
  set early [mean_clock_arrival $clock arrival_min_rise]
  set_output_delay -clock $clock -max [expr {$max - $late}] {*}$args $ports
  set_output_delay -clock $clock -min [expr {$min - $early}] {*}$args $ports
}

# Register bus, 30% of the period outside on each side
set_input_budget pclk [get_ports {psel penable pwrite paddr[*] pwdata[*]}] 4.8 0.5
set_output_budget pclk [get_ports {prdata[*] pready pslverr irq}] 4.8 0.0

# Analog controls from the reference domain, 30% of the period outside
set_output_budget refclk [get_ports {en_bias en_pump preset band[*] range[*] icp_int[*] icp_prop[*] vwin_en}] 6.6 0.0

# en_pump is also cleared directly by the loss-of-reference flag from the divtap domain
set_output_budget divtap [get_ports en_pump] 1.5 0.0 -add_delay

# The divider loads part of the ratio on the falling divclk edge after the rising edge that moves
# it, so ratio must settle within the high phase: half the period is left outside.
set_output_budget divclk [get_ports {ratio[*]}] 3.0 0.0

# Asynchronous inputs go straight into synchronisers (late, vlo, vhi) or into the reset
# synchronisers' asynchronous pins (rst_n). A bound on their wire keeps them short, and they have
# no hold check.
set async_inputs [get_ports {rst_n late vlo vhi}]
set_max_delay 3.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
