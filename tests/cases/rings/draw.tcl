# magic batch: PRIM_ROOT is the project, RING_CASES the case scripts, PRIM_OUT the output folder
foreach file {lib draw guardring mimarray rmos bdpair} {
    source [file join $env(PRIM_ROOT) prims $file.tcl]
}

proc case_end {name ports body} {
    prim::cell_end $name $::env(PRIM_OUT)
    set out [open [file join $::env(PRIM_OUT) $name.spice] w]
    puts $out ".subckt $name [join $ports]"
    foreach line $body {
        puts $out $line
    }
    puts $out ".ends"
    close $out
}

# bare MIM unit with its plates, no ring; returns its box
proc case_mim {x y side} {
    prim::rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $side + 0.14}] [expr {$y + $side + 0.14}]
    prim::rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    set c [expr {$side / 2.0}]
    prim::rect mimcc [expr {$x + $c - 0.25}] [expr {$y + $c - 0.25}] [expr {$x + $c + 0.25}] [expr {$y + $c + 0.25}]
    prim::rect m4 [expr {$x + $c - 0.5}] [expr {$y + $c - 0.5}] [expr {$x + $c + 0.5}] [expr {$y + $c + 0.5}]
    return [list $x $y [expr {$x + $side}] [expr {$y + $side}]]
}

# one transistor of a type with its bulk tap labelled; returns the outer box of its well
proc case_fet {x y type bulk} {
    set info [prim::at $x $y [list prim::draw_island $type 1 0.5 1]]
    lassign $info nodes gx tx xend
    prim::at $x $y [list prim::pin $bulk li [expr {$tx - 0.165}] 1.2 [expr {$tx + 0.165}] 1.8]
    return [list [expr {$x - 1.1}] [expr {$y - 0.4}] [expr {$x + $xend}] [expr {$y + 1.6}]]
}

proc case_grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

set status 0
foreach case $env(RING_CASES) {
    if {[catch {source $case} message]} {
        puts "case [file rootname [file tail $case]] failed: $message"
        set status 1
    } else {
        puts "drew [file rootname [file tail $case]]"
    }
}
exit $status
