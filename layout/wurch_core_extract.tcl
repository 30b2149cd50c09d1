# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/wurch_core_extract.tcl

crashbackups stop
drc off

if {[catch {
    gds read build/layout/wurch_core.gds
    if {[lsearch [cellname list allcells] wurch_core] < 0} {
        error "build/layout/wurch_core.gds holds no cell wurch_core"
    }

    # flat, so that every finger lands in one netlist
    load wurch_core
    select top cell
    flatten wurch_core_flat
    load wurch_core_flat

    # the .ext file lands in the working directory
    cd build/layout

    # capacitance only, one device a finger
    extract do local
    extract do aliases
    extract no resistance
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice cthresh 0
    ext2spice -o wurch_core_fingers.spice
} message]} {
    puts stderr "wurch_core_extract: $message"
    exit 1
}
quit -noprompt
