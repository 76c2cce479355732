# Hand-placed sequencer cells

# Every cell that the RTL instantiates by name is kept, and so is each net it
# drives. Latches stay free, so that hold repair can put a buffer ahead of
# them. seq_flow.py checks afterwards that no hand-placed cell changed.
proc kept_instances { } {
  set kept {}
  foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    set master [[$inst getMaster] getName]
    if { [string match "_*" $name] || [string first "\$" $name] >= 0
         || [string match "*__dlx*" $master] || ![string match "sky130_fd_sc_hd__*" $master] } {
      continue
    }
    lappend kept $inst
  }
  if { [llength $kept] == 0 } {
    error "keep_cells: no hand-placed cells found"
  }
  return $kept
}

# The input delay gates are kept, but the nets they drive stay free, so
# that the flow can still repair the logic behind them.
proc kept_nets { } {
  set nets {}
  foreach inst [kept_instances] {
    if { [string match "*input_delay*" [$inst getName]] } {
      continue
    }
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { $net != "NULL" && [$iterm isOutputSignal] } {
        lappend nets $net
      }
    }
  }
  return $nets
}

proc keep_hand_cells { value } {
  foreach inst [kept_instances] {
    $inst setDoNotTouch $value
  }
  foreach net [kept_nets] {
    $net setDoNotTouch $value
  }
  puts "keep_cells: dont_touch $value on [llength [kept_instances]] cells and [llength [kept_nets]] nets"
}
