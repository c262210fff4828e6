# Registers that synthesis kept stay through the floorplan's dead-logic removal
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] isSequential]} {
    set_dont_touch [get_cells [$instance getName]]
  }
}
