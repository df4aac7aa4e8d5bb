# Metal fill between the core and the die edge

# density_fill fills the core area only, so fill each strip of the margin in turn
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
foreach strip [list \
    [list [$die xMin] [$die yMin] [$die xMax] [$core yMin]] \
    [list [$die xMin] [$core yMax] [$die xMax] [$die yMax]] \
    [list [$die xMin] [$core yMin] [$core xMin] [$core yMax]] \
    [list [$core xMax] [$core yMin] [$die xMax] [$core yMax]]] {
  set bounds {}
  foreach value $strip {
    lappend bounds [expr {double($value) / $dbu}]
  }
  density_fill -rules $::env(FILL_CONFIG) -area $bounds
}

# Write the filled block again
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
