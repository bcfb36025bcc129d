# The tree builder takes the first cell of each chain as a sink of its clock and rewires its
# input, which dont_touch refuses. Those two cells are released here and set dont_touch again
# after the tree, and the routed netlist is checked for every stage.
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "*_delay.stage_0" [$inst getName]] } {
    $inst setDoNotTouch 0
  }
}

