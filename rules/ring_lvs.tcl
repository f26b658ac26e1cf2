# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc rules/ring_lvs.tcl
# RING_CELLS names the cells, RING_DIR holds CELL.mag and CELL.spice, RING_WORK is a scratch folder

namespace eval ring {}
proc ring::spice_view {path} {
    if {![file readable $path]} {
        return -code error "no netlist $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set ports {}
    set devices 0
    set subckts 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* +}} {
            continue
        }
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            incr subckts
            set ports [lsort [lrange $line 2 end]]
        } elseif {[string index $word 0] ne "."} {
            incr devices
        }
    }
    if {$subckts != 1} {
        return -code error "$path holds $subckts subcircuits, not one"
    }
    return [list $ports $devices]
}

proc ring::check {cell dir work} {
    set mag [file join $dir $cell.mag]
    if {![file readable $mag]} {
        return "no layout $mag"
    }
    lassign [ring::spice_view [file join $dir $cell.spice]] ports devices
    if {$devices} {
        return "the schematic holds $devices devices, so this is not a ring cell"
    }
    load $mag -silent
    select top cell
    if {[lindex [box size] 0] == 0} {
        return "the layout is empty"
    }
    extract path $work
    extract no all
    extract all
    ext2spice lvs
    ext2spice -p $work -o [file join $work $cell.ext.spice]
    lassign [ring::spice_view [file join $work $cell.ext.spice]] layout_ports layout_devices
    if {$layout_ports ne $ports} {
        return "ports differ: layout {$layout_ports}, schematic {$ports}"
    }
    if {$layout_devices} {
        return "the layout holds $layout_devices devices"
    }

    # every node but the substrate is a port or an empty well
    set in [open [file join $work $cell.ext]]
    set nodes {}
    foreach line [split [read $in] \n] {
        if {[lindex $line 0] eq "node"} {
            lappend nodes [lindex $line 1]
        }
    }
    close $in
    set stray {}
    foreach node [lsort -unique $nodes] {
        if {$node ni $ports && ![regexp {^w_[-0-9n]+_[-0-9n]+#$} $node]} {
            lappend stray $node
        }
    }
    if {[llength $stray]} {
        return "nets outside the ports: $stray"
    }
    return ""
}

set failed 0
foreach var {RING_CELLS RING_DIR RING_WORK} {
    if {![info exists env($var)] || $env($var) eq ""} {
        puts "ring-lvs: $var is not set"
        exit 2
    }
}
file mkdir $env(RING_WORK)
foreach cell $env(RING_CELLS) {
    if {[catch {ring::check $cell $env(RING_DIR) $env(RING_WORK)} problem]} {
        set problem "cannot check: $problem"
    }
    if {$problem eq ""} {
        puts "ring-lvs $cell: match"
    } else {
        puts "ring-lvs $cell: $problem"
        set failed 1
    }
}
exit $failed
