# Take the port buffer off data_clk. On the half clock's root net it looks
# like an existing clock buffer, so the tree builder would skip the whole
# net and leave its registers on one wire.
set port_net [[[ord::get_db_block] findBTerm data_clk] getNet]
foreach iterm [$port_net getITerms] {
  set driver [$iterm getInst]
  if {[$iterm isOutputSignal] && [$driver getName] ne "widen.half_clock_buffer"} {
    remove_buffers [get_cells [$driver getName]]
  }
}
