# Clock port buffers
# CTS skips a clock net that already carries a buffer the resizer inserted, so the buffers
# that buffer_ports put on the word_clock and cal_ck outputs are handed over as netlist cells.
# They were held at their size through placement and are released for the tree.
set block [ord::get_db_block]
foreach port {word_clock cal_ck} {
  set driver [[[[$block findBTerm $port] getNet] getFirstOutput] getInst]
  unset_dont_touch [get_cells [$driver getName]]
  $driver setSourceType NETLIST
}
