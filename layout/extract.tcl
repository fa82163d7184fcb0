# Run from build/layout/CELL.ext with CELL in the environment
set cell $::env(CELL)
crashbackups stop
drc off
gds read ../$cell.gds
load $cell
select top cell
flatten flat
load flat
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice -o flat.spice
quit -noprompt
