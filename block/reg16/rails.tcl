# Rail dump and check
proc uvera_rails { stage } {
  set block [ord::get_db_block]
  set path "$::env(UVERA_RAILS_DIR)/rails_$stage.txt"
  set f [open $path w]
  puts $f "dbu [$block getDbUnitsPerMicron]"

  # write rows
  foreach row [$block getRows] {
    set bb [$row getBBox]
    puts $f "row [$row getName] [[$row getSite] getName] [$row getOrient] [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]"
  }

  # write the supply nets' wires
  foreach net [$block getNets] {
    set type [$net getSigType]
    if { $type != "POWER" && $type != "GROUND" } { continue }
    puts $f "net [$net getName] $type"
    foreach swire [$net getSWires] {
      foreach wire [$swire getWires] {
        if { [$wire isVia] } { continue }
        puts $f "wire [$net getName] [[$wire getTechLayer] getName] [$wire getWireShapeType] \
          [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]"
      }
    }
  }

  # write each uvera instance and its supply pins in the master's frame
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { ![string match uvera_* [$master getName]] } { continue }
    set bb [$inst getBBox]
    puts $f "inst [$inst getName] [$master getName] [$inst getPlacementStatus] [$inst getOrient] \
      [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]"
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      set type [$mterm getSigType]
      if { $type != "POWER" && $type != "GROUND" } { continue }
      set net [$iterm getNet]
      set name [expr { $net eq "NULL" ? "-" : [$net getName] }]
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          puts $f "pin [$inst getName] [$mterm getName] $type $name [[$box getTechLayer] getName] \
            [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
      }
    }
  }
  close $f

  # check it; a failure stops the flow
  puts "uvera: rail check after $stage"
  set placed [expr { $stage eq "place" ? "--placed" : "" }]
  if { [catch { exec $::env(UVERA_PYTHON) -m uvera rails {*}$placed $path >@ stdout 2>@ stderr } err] } {
    error "uvera: rail check after $stage failed: $err"
  }
}
