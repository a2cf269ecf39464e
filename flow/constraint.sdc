#------------------------------------------------------------------------------
# constraint.sdc  santos_seq at 20 MHz, 5% derate
#------------------------------------------------------------------------------

current_design santos_seq

# ---- clock ----
set period     50.0
set duty_error [expr {0.05 * $period}]
set jitter     0.5

# CLK_RAW's duty is 45 to 55 %, so either phase can be 22.5 ns. The waveform
# takes the short low phase (gate latch transparency, fall-to-rise paths), and
# rise-to-fall paths (en_s1 to en_s2, ready to the latch) lose the other 5 ns
# as setup uncertainty.
create_clock -name clk_raw -period $period \
  -waveform [list 0 [expr {$period / 2 + $duty_error}]] [get_ports clk_raw]
set_clock_uncertainty -setup $jitter [get_clocks clk_raw]
set_clock_uncertainty -hold  0.1     [get_clocks clk_raw]
set_clock_uncertainty -setup [expr {$jitter + 2 * $duty_error}] \
  -rise_from [get_clocks clk_raw] -fall_to [get_clocks clk_raw]

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ----
# CLK_RAW: santos_buf's NOR (N 0.84 um, P 2 x 4 um in series), stronger than inv_1
# WAKE: santos_bias's inverter at L = 0.5 um, about half of inv_1; the bound below covers it
# EN, FAST: the MCU's logic through the macro pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y -input_transition_rise 0.2 -input_transition_fall 0.2 [get_ports {clk_raw wake}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X -input_transition_rise 0.2 -input_transition_fall 0.2 [get_ports {en fast}]

# CLK_OUT: the MCU's clock input and its route, as in the run bench
# READY: a flop input and its route
# HOLD: santos_bias's AO gate, 3 um^2 of gate at L = 0.5 um
# BOOST: santos_bias's boost switch, 0.5 um^2 of gate
set_load 0.050 [get_ports clk_out]
set_load 0.020 [get_ports ready]
set_load 0.030 [get_ports hold]
set_load 0.010 [get_ports boost]

# ---- outputs ----
# READY is read by the MCU on CLK_OUT, HOLD and BOOST by santos_bias as levels:
# 10 ns of each period is left outside for setup and route. CLK_OUT is the
# clock itself and gets no output delay.
set_output_delay -clock clk_raw -max 10.0 [get_ports {ready boost hold}]
set_output_delay -clock clk_raw -min 0.0  [get_ports {ready boost hold}]

# ---- clock gate ----
# CLK_OUT's AND drives no register, so the timer infers no gating check there.
# The latch output must change only while CLK_RAW is low at the gate: data
# checks from the AND's clock pin to its enable pin, found through the output
# buffers that the flow adds.
proc driver_of {net} {
  while 1 {
    set port [get_ports -quiet -of_objects $net -filter "direction == input"]
    if {[llength $port]} { return $port }
    set pin  [get_pins -of_objects $net -filter "direction == output"]
    set cell [get_cells -of_objects $pin]
    if {![get_property [get_lib_cells -of_objects $cell] is_buffer]} { return $pin }
    set net  [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
}

set gate_cell [get_cells -of_objects [driver_of [get_nets clk_out]]]
set gate_clk  {}
set gate_en   {}
foreach pin [get_pins -of_objects $gate_cell -filter "direction == input"] {
  if {[get_full_name [driver_of [get_nets -of_objects $pin]]] eq "clk_raw"} {
    lappend gate_clk $pin
  } else {
    lappend gate_en $pin
  }
}
if {[llength $gate_clk] != 1 || [llength $gate_en] != 1} {
  error "clk_out: no gate of CLK_RAW and one enable found"
}

# Setup to the rising edge that ends the low phase, and hold to the falling
# edge that opens the latch: a data check counts both a period early.
set_data_check -rise_from $gate_clk -to $gate_en -setup 0.1
set_data_check -fall_from $gate_clk -to $gate_en -hold  0.1
set_multicycle_path -setup  1 -through $gate_en
set_multicycle_path -hold  -1 -through $gate_en

# ---- asynchronous inputs ----
# EN goes only to the synchroniser's first flop, FAST only to BOOST through
# gates, WAKE to every reset (its release is synchronised by rst_sync). None
# has a capturing edge, so each gets a bound in place of an input delay, and
# no hold or removal check. EN's 20 ns add to the synchroniser's 76 ns inside
# santos_bias's EN delay of 200 ns. A bound that ends at an output port
# includes that port's 10 ns output delay.
set async_bound 20.0
set_max_delay $async_bound -ignore_clock_latency -from [get_ports {en fast wake}]
set_false_path -hold -from [get_ports {en fast wake}]
