# HARLEV sequencer constraints

current_design harlev_seq

# 4 MHz bench clock; both edges clock registers
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# propagate the clock once the flow has built the tree
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# ports: driven by a buf_4, each output into the analog switches or the
# receiver, about 50 fF with its route
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# outputs: leave 10% of a period before the next rising edge to the route
# and the analog blocks, and hold past the launching edge
set outputs [get_ports {rst0 rst1 ready}]
set_output_delay -clock clk -max [expr {0.1 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# PD is asynchronous and has no input delay: it clears every register,
# and at its release only the synchroniser's first register has a 1 at D
# (the others hold 0 until the synchroniser's output rises). Bound its
# arrival at every register's reset to 10 ns, well inside a 125 ns clock
# phase, in place of recovery to CLK; removal needs no check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# Check that each refresh enable changes only while CLK is low at its
# gate, so that RST0 and RST1 carry no glitch: the gate (an o21ai after
# synthesis) is no AND or OR cell, so OpenSTA infers no gating check on it.
set ::harlev_gating_pins {}

proc harlev_single_input {cell} {
  set inputs [get_pins -of_objects $cell -filter "direction == input"]
  return [expr {[llength $inputs] == 1}]
}

proc harlev_gating_check {register} {
  # follow the enable from its register through inverters and buffers
  set cells [get_cells $register]
  if { [llength $cells] != 1 } {
    error "harlev_gating_check: $register matches [llength $cells] registers"
  }
  set pin [get_pins -of_objects $cells -filter "direction == output"]
  while 1 {
    set loads [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
    if { [llength $loads] != 1 } {
      error "harlev_gating_check: [get_full_name $pin] drives [llength $loads] pins, not one"
    }
    set gate [get_cells -of_objects $loads]
    if { ![harlev_single_input $gate] } {
      break
    }
    set pin [get_pins -of_objects $gate -filter "direction == output"]
  }
  # the gate's clock input is the one in the clock network
  set clock_pins {}
  foreach input [get_pins -of_objects $gate -filter "direction == input"] {
    if { [get_property $input clocks] != "" } {
      lappend clock_pins $input
    }
  }
  if { [llength $clock_pins] != 1 } {
    error "harlev_gating_check: [get_full_name $gate] has [llength $clock_pins] clock inputs, not one"
  }
  # count the inverters back to the CLK port
  set inverted 0
  set pin $clock_pins
  while { [llength [get_ports -quiet -of_objects [get_nets -of_objects $pin]]] == 0 } {
    set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    set cell [get_cells -of_objects $driver]
    if { [llength $driver] != 1 || ![harlev_single_input $cell] } {
      error "harlev_gating_check: the clock of [get_full_name $gate] passes [get_full_name $cell]"
    }
    if { [string match "*_inv_*" [get_property $cell ref_name]] } {
      set inverted [expr {!$inverted}]
    }
    set pin [get_pins -of_objects $cell -filter "direction == input"]
  }
  # Stop on a true clock at the gate: its edge pairing has not been tried.
  if { !$inverted } {
    error "harlev_gating_check: [get_full_name $gate] takes CLK uninverted; review the check's edge"
  }
  # hold the enable until the inverted clock has risen at the gate, at the
  # same edge (STA-1551 warns that the pin is no register endpoint; the check makes it one)
  set_data_check -rise_from $clock_pins -to $loads -hold 0.0
  set_multicycle_path -hold -1 -to $loads
  lappend ::harlev_gating_pins [get_full_name $loads]
}
harlev_gating_check refresh0_en*
harlev_gating_check refresh1_en*

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
