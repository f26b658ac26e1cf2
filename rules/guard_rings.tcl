# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc rules/guard_rings.tcl
# RING_GDS names the layout, whose netlist is the .spice beside it; RING_WORK is a scratch folder
source [file join [file dirname [file normalize [info script]]] guard_shapes.tcl]

proc guard::run {gds work} {
    set gds [file normalize $gds]
    set cell [file rootname [file tail $gds]]
    guard::check_gds $gds
    set netlist [file rootname $gds].spice
    set counts [guard::read_spice $netlist $cell]

    # Magic leaves an empty cell behind a file it cannot read, so the cell must exist and hold paint
    file mkdir $work
    cd $work
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        return -code error "$gds holds no cell $cell"
    }
    load $cell
    flatten guard_flat
    load guard_flat
    file delete -force guard_flat.ext guard_flat.mag
    save guard_flat
    set layers [guard::read_mag guard_flat.mag]
    if {![dict size $layers]} {
        return -code error "$gds: cell $cell holds no shape"
    }
    extract no all
    extract all
    lassign [guard::read_ext guard_flat.ext] fets mims
    return [guard::judge $layers $fets $mims $counts]
}

set gds [expr {[info exists env(RING_GDS)] ? $env(RING_GDS) : ""}]
set work [expr {[info exists env(RING_WORK)] ? $env(RING_WORK) : "build/run/guard_rings"}]
set cell [file rootname [file tail $gds]]
if {[catch {guard::run $gds $work} result]} {
    puts "guard-rings $cell: error: $result"
    exit 2
}
lassign $result findings units arrays signal wells rings
foreach finding $findings {
    puts "guard-rings $cell: $finding"
}
if {[llength $findings]} {
    exit 1
}
puts "guard-rings $cell: clean (MIM units $units, arrays $arrays, signal-bulk transistors $signal, their wells $wells, closed rings $rings)"
exit 0
