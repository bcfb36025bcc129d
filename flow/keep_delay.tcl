set chain_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] != "sky130_fd_sc_hd__dlygate4sd3_1" } {
    continue
  }
  if { ![string match "*_delay.stage_*" [$inst getName]] } {
    continue
  }
  $inst setDoNotTouch 1
  incr chain_cells

  # the nets inside the chain too, so that no buffer is put between stages
  set output [$inst findITerm X]
  set net [$output getNet]
  foreach load [$net getITerms] {
    if { [string match "*_delay.stage_*" [[$load getInst] getName]] && [$load isInputSignal] } {
      $net setDoNotTouch 1
    }
  }
}
if { $chain_cells != 6 } {
  error "lock delay: $chain_cells cells of sky130_fd_sc_hd__dlygate4sd3_1 found in the chains, not 6"
}
puts "lock delay: $chain_cells chain cells set dont_touch"
