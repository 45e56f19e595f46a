# run in the extraction folder: magic -dnull -noconsole -rcfile KIT_RC extract_block.tcl
crashbackups stop
drc off
set gds $env(HARC_BLOCK_GDS)
set top $env(HARC_BLOCK_TOP)
if {[catch {
    gds readonly true
    gds read $gds
    if {[cellname list exists $top] eq 0} {error "no cell $top in $gds"}
    load $top
    select top cell

    # wiring capacitance, coupling too, with every cell kept as a subcircuit
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice hierarchy on
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $top.magic.spice
} message]} {
    puts "extract_block: $message"
    exit 1
}
puts "extract_block: wrote $top.magic.spice"
quit -noprompt
