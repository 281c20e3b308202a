# ---------------------------------------------------------------------------
# pre_cts.tcl : keep the word clock's root gate whole
# ---------------------------------------------------------------------------
# The stock step clones every clock-tree inverter next to each of its loads. The word clock is generated
# on an inverter's output, so a clone per register would leave the clock on one load and the rest of the
# clk_word domain untimed. The step is skipped for this design, which has no other inverter in a tree.
proc repair_clock_inverters {args} {
  puts "repair_clock_inverters skipped: clk_word is generated on its root inverter"
}
