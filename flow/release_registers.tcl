# Registers may be resized again once the dead-logic removal is over
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] isSequential]} {
    unset_dont_touch [get_cells [$instance getName]]
  }
}
