# Flat extraction of one drawn cell, capacitance only, one device a finger, then the antenna check.
# Run from the folder that holds CELL.gds, with CELL in the environment.

set cell $::env(CELL)
drc off
gds read $cell.gds
load $cell

# Extracted cell by cell, the arrays lost about 3% of their capacitance to the substrate where
# the parent's wiring runs over them, so the cell is flattened first.
flatten ${cell}_flat
load ${cell}_flat
select top cell

extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ${cell}_flat.spice

# Magic's antenna rules, which the sign-off does not check. Without debug a batch run only
# leaves feedback areas, so each violation is printed for tools/antenna_report.py to read.
antennacheck debug
antennacheck
quit -noprompt
