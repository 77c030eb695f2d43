# Magic extraction of one cell's GDS with its wiring capacitance, for a layout
# that signoff extract refuses because it fails LVS. The caller passes the GDS
# path and the cell name in the environment.
crashbackups stop
drc off
gds read $env(GDS)
load $env(CELL)
select top cell
expand
extract do local
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $env(CELL).spice
quit -noprompt
