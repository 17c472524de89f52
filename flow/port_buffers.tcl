# Port buffers, with those on the clock outputs held at their size
# repair_design would otherwise size the word_clock and cal_ck port buffers up into the clock
# tree's own buffers. Without them CTS stops on the inverter that then drives cal_ck alone.
buffer_ports -inputs -outputs

set block [ord::get_db_block]
foreach port {word_clock cal_ck} {
  set driver [[[[$block findBTerm $port] getNet] getFirstOutput] getInst]
  set_dont_touch [get_cells [$driver getName]]
}
