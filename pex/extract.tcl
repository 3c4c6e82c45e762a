# pex/extract.tcl: the capacitance extraction that the benches simulate, for one drawn cell
#
# Reads build/layout/$CELL.gds, flattens it (so that couplings between subcells are found as in
# a flat sign-off extraction), and writes every device finger by finger with every coupling
# capacitance (no threshold, no wire resistance) to build/pex/$CELL.magic.spice.
# siacor.pex then merges the parallel fingers for simulation. Run by make:
#     CELL=ota_s1 magic -dnull -noconsole -rcfile $MAGICRC pex/extract.tcl

crashbackups stop
if {[catch {
    if {![info exists env(CELL)] || $env(CELL) eq ""} { error "set CELL to the cell to extract" }
    set cell $env(CELL)
    set gds build/layout/$cell.gds
    if {![file readable $gds]} { error "no layout $gds: build it first" }
    file mkdir build/pex/$cell
    cd build/pex/$cell
    drc off
    gds read ../../../$gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o ../$cell.magic.spice
} problem]} {
    puts "error: $problem"
    exit 1
}
puts "wrote build/pex/$cell.magic.spice"
quit -noprompt
