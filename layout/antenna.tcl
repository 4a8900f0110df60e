# Antenna check of the cell ANTENNA_CELL of ANTENNA_GDS, run by layout/antenna.py in its run folder

crashbackups stop
drc off

set gds $env(ANTENNA_GDS)
set cell $env(ANTENNA_CELL)
if {![file readable $gds]} {
    puts "ANTENNA_ERROR cannot read $gds"
    exit 2
}

gds read $gds
if {[cellname list exists $cell] == 0} {
    puts "ANTENNA_ERROR no cell $cell in $gds"
    exit 2
}

# The cell is flattened first, so that its one .ext file gives every gate's net in the
# coordinates that antennacheck reports.
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract all

# Debug makes antennacheck print each violation. Its feedback areas are counted too, after the
# extraction's own are cleared, so that antenna.py can tell a clean run from a silent one.
feedback clear
antennacheck debug
antennacheck
puts "ANTENNA_FEEDBACK [feedback count]"
puts "ANTENNA_EXT [file normalize ${cell}_flat.ext]"
puts "ANTENNA_UNIT [cif scale out]"
quit -noprompt
