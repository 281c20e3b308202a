# ---------------------------------------------------------------------------
# split_word_clock.tcl : word clock net for clock pins only
# ---------------------------------------------------------------------------
# Synthesis can merge the word clock register with a beat register of equal value, so that the clk_word
# net also feeds gates of the beat decode. The tree builder would take those gates for sinks and build
# trees on the decode's data nets. Any such data pins are moved to a second inverter on the same register,
# so that they are timed as clk2g data and clk_word reaches clock pins and its port only.
set root_pin [lindex [get_property [get_clocks clk_word] sources] 0]
set block    [ord::get_db_block]
set root     [$block findInst [get_full_name [get_cells -of_objects $root_pin]]]
set word_net [[$root findITerm Y] getNet]

set data_pins {}
foreach iterm [$word_net getITerms] {
  if {[$iterm isInputSignal] && [[$iterm getMTerm] getName] ne "CLK"} {
    lappend data_pins $iterm
  }
}

if {[llength $data_pins] > 0} {
  set decode_net  [odb::dbNet_create $block word_decode]
  set decode_gate [odb::dbInst_create $block [$root getMaster] word_decode_inv]
  [$decode_gate findITerm A] connect [[$root findITerm A] getNet]
  [$decode_gate findITerm Y] connect $decode_net
  foreach iterm $data_pins {
    $iterm disconnect
    $iterm connect $decode_net
  }
}
puts "split_word_clock: [llength $data_pins] data pins moved from [$word_net getName] to word_decode"
