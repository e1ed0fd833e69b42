# Clock tree names
# Rename the tree's buffers and nets, which CTS names after the clock net in_bus[0]. OpenSTA's SPEF reader
# finds no instance whose name ends in a bus index, so the nets at those buffers lost their parasitics.
set block [ord::get_db_block]
set indexed {^[^\\]*\[[0-9]+\]$}

# Rename buffers
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[regexp $indexed $name]} {
    $inst rename [string map {[ _ ] _} $name]
  }
}

# Rename inner nets, never a port's
foreach net [$block getNets] {
  set name [$net getName]
  if {[regexp $indexed $name] && [llength [$net getBTerms]] == 0} {
    $net rename [string map {[ _ ] _} $name]
  }
}
