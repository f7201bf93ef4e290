# ----------------------------------------------------------------------
# clkctl.sdc   clock controller timing constraints
# ----------------------------------------------------------------------
set clk_period 195.3125
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

proc only_one {what objects} {
  if {[llength $objects] != 1} {
    error "clkctl.sdc: expected one $what, found [llength $objects]"
  }
  return $objects
}

# ======================================================================
# Master clock
# ======================================================================
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports ck]
set_load 0.020 [get_ports {full fullb}]

# ======================================================================
# Clock mux
# ======================================================================
set divider_register [only_one "divider register" [get_cells {divider[1]*}]]
set select_register  [only_one "select register"  [get_cells {fast_select*}]]
set divider_clock    [get_pins -of_objects $divider_register -filter "direction == input && is_clock"]
set select_net       [get_nets -of_objects [get_pins -of_objects $select_register -filter "direction == output"]]
set mux_select       [only_one "clock mux select" \
                        [get_pins -of_objects $select_net -filter "direction == input && name == S"]]
set mux_fast         [get_pins -of_objects [get_cells -of_objects $mux_select] -filter "name == A1"]

if {$tree_built} {
  # Both clocks on ck are made only once the tree is built, because two
  # generated clocks on one pin stop the tree builder (CTS-0114).
  create_generated_clock -name ck_fast -combinational \
    -source [get_ports clk] -master_clock clk [get_ports ck]

  # The slow clock is taken from the divider's clock pin. Taken from clk,
  # its latency was traced straight through the mux's clk input and not
  # through the divider.
  create_generated_clock -name ck_slow -divide_by 4 \
    -source $divider_clock -master_clock clk -add [get_ports ck]

  # one mux input at a time
  set_clock_groups -physically_exclusive -group ck_fast -group ck_slow

  set_propagated_clock [all_clocks]
}

# The select moves on the falling edge of clk, while both mux inputs are
# low. It must settle before the next rising edge and must not move ahead
# of the falling edge that launches it. A data check is zero-cycle, so the
# setup edge is moved one cycle on and the hold edge back to the launch.
# The cycles are given with -through, because write_sdc puts them ahead
# of the check and S is no endpoint before it.
set_multicycle_path -setup  1 -through $mux_select
set_multicycle_path -hold  -1 -through $mux_select
set_data_check -rise_from $mux_fast -to $mux_select -setup 0
set_data_check -fall_from $mux_fast -to $mux_select -hold 0

# ======================================================================
# Asynchronous inputs
# ======================================================================
# speed and the release of rst_n are sampled by two-stage synchronisers,
# so their hold and removal checks mean nothing. Each keeps a bound of one
# period to the registers it reaches, counted without the clock tree.
set async_inputs [get_ports {rst_n speed}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ======================================================================
# Outputs
# ======================================================================
# full and fullb only switch the OTA bias, which has 16 master cycles to
# settle before ck speeds up. Half a period is left outside the block.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [get_ports {full fullb}]
set_output_delay -min 0                        -clock clk [get_ports {full fullb}]
