# Capacitance-only extraction of the delay array for simulation
drc off
gds read $::env(LAYOUT_GDS)
load dlyarray
select top cell
extract no all
extract do capacitance
extract do coupling
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top off
ext2spice -o $::env(LAYOUT_FINGERS)
quit -noprompt
