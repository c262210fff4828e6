# Capacitance-only extraction of the delay array for simulation
drc off
gds read $::env(LAYOUT_GDS)
load dlyarray
select top cell
# Keep Magic's default extract options. After "extract no all", no "extract do" brought the
# substrate capacitances back, and they came out 50 to 75 times too large.
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice subcircuit top off
ext2spice -o $::env(LAYOUT_FINGERS)
quit -noprompt
