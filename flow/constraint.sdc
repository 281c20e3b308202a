# ---------------------------------------------------------------------------
# constraint.sdc : FREDA logic clocks and port timing (ps, fF)
# ---------------------------------------------------------------------------
current_design top

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
set fast_period 500
set word_divide 4

create_clock -name clk2g -period $fast_period [get_ports clk2g]

# The word clock is the gearbox's beat register behind one inverter. The generated clock sits on that
# gate's output, not on the register, because CTS crashes on a clock made at a divider's own pin. Buffers
# the flow puts between the gate and the clk_word port are stepped over.
proc word_clock_pin {} {
  set pin [get_pins -of_objects [get_nets clk_word] -filter "direction == output"]
  while {[string match BUF* [get_property [get_cells -of_objects $pin] ref_name]]} {
    set buffer [get_cells -of_objects $pin]
    set input [get_pins -of_objects $buffer -filter "direction == input"]
    set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  }
  return $pin
}

create_generated_clock -name clk_word -source [get_ports clk2g] -divide_by $word_divide [word_clock_pin]

# The gearbox's word registers load on the clk2g edge one period after a rising clk_word edge and three
# periods before the next, which takes the word. The released reset also clears the gearbox, whose first rising
# clk_word edge comes three clk2g periods after the release. Setup and hold (recovery and removal) from
# these registers are timed over those three periods, not over the nearest edge pair that the generated
# clock alone would give.
set word_registers [get_cells {u_gearbox.data_word* u_gearbox.error_word* u_gearbox.vote_word* reset_sync*}]
set_multicycle_path -setup -start 3 -from $word_registers -to [get_clocks clk_word]
set_multicycle_path -hold  -start 3 -from $word_registers -to [get_clocks clk_word]

set_clock_uncertainty 10 [all_clocks]

# ideal clocks until the tree is built, then its own latencies
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Demultiplexer inputs on clk2g
# ---------------------------------------------------------------------------
# bits from the slicer demultiplexers, launched by their own latches off the clk2g tree
set demux_inputs [get_ports {din[*] ein[*] pd_vote}]
set_input_delay -max 150 -clock clk2g $demux_inputs
set_input_delay -min 40  -clock clk2g $demux_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $demux_inputs

# ---------------------------------------------------------------------------
# Register bus and analog codes on clk_word
# ---------------------------------------------------------------------------
# APB master clocked by the clk_word this block drives out
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max 800 -clock clk_word $bus_inputs
set_input_delay -min 100 -clock clk_word $bus_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs

# bus read data back to the master, codes into the analog decoders, status to the host
set word_outputs [get_ports {prdata[*] pready pslverr ctle_code[*] dcode_main[*] dcode_rep[*] tap_sign[*]
                             tap_therm[*] dlev[*] ready flags[*]}]
set_output_delay -max 600 -clock clk_word $word_outputs
set_output_delay -min 0   -clock clk_word $word_outputs
set_load 4 $word_outputs
set_load 4 [get_ports clk_word]

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------
# rst_n is asynchronous and only clears the two-stage release synchroniser on clk2g, so no path from the
# port has a clock relation to time.
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
