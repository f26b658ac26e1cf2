package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem spice.tcl]
source [file join $root xschem ddta.tcl]

namespace eval generator {
    variable root $::root
}

proc generator::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc generator::design {} {
    variable root
    source [file join $root design table.tcl]
    return $design
}

proc generator::netlist {variant} {
    variable root
    set path [file join $root build xschem $variant.spice]
    if {![file exists $path]} {
        error "build/xschem/$variant.spice is missing, make netlists writes it"
    }
    return [slurp $path]
}

# the netlist against the generated text: devices, pins and the input net
proc generator::netlist_problems {name} {
    variable root
    set design [design]
    set variant [dict get $design variants $name]
    set mota mota[string index $name end]
    set files [ddta::variant $root $design $name]
    set text [netlist $name]
    set problems {}

    set devices [regexp -all -line {^C \{sky130_fd_pr/} [dict get $files $mota.sch]]
    set cell [spice::subckt $text $mota]
    set cards [llength [lsearch -all -regexp [dict get $cell cards] {^[Xx]}]]
    if {$devices == 0 || $cards != $devices} {
        lappend problems "$cards X cards in .subckt $mota, $devices devices in $mota.sch"
    }

    set pins [ddta::output_pins [dict get $variant outputs]]
    foreach {subckt wanted} [list $mota [concat {VDD VSS VCM IN} $pins ISET] \
            $name [concat {VDD VSS VCM YP1 YP2 YN1 YN2 W} $pins {ISET IBIAS}]] {
        set ports [dict get [spice::subckt $text $subckt] ports]
        if {$ports ne $wanted} {
            lappend problems ".subckt $subckt has ports {$ports}, the outputs {[dict get $variant outputs]} give {$wanted}"
        }
    }

    set instance [lsearch -inline -nocase -regexp [dict get [spice::subckt $text $name] cards] {^XTA\s}]
    set nets [lrange [spice::words $instance] 1 end-1]
    set input [lindex $nets [lsearch [dict get $cell ports] IN]]
    if {$input ne [dict get $variant input]} {
        lappend problems "XTA of $name has IN on '$input', the table's input is [dict get $variant input]"
    }
    return $problems
}

# xschem files that differ from what the generator writes
proc generator::stale {name} {
    variable root
    set files [ddta::variant $root [design] $name]
    set index [string index $name end]
    set problems {}
    set wanted [lsort [list mota$index.sch mota$index.sym $name.sch $name.sym]]
    if {[lsort [dict keys $files]] ne $wanted} {
        lappend problems "the generator writes {[dict keys $files]}, not {$wanted}"
    }
    dict for {file text} $files {
        set path [file join $root xschem $file]
        if {![file exists $path]} {
            lappend problems "xschem/$file is missing"
        } elseif {[slurp $path] ne $text} {
            lappend problems "xschem/$file differs from the generator's text"
        }
    }
    return $problems
}

# output pins
test generator-pins-plus {one + output is OP1} {
    ddta::output_pins {+}
} OP1

test generator-pins-ddta3 {two - and a + output count each sign apart} {
    ddta::output_pins {- - +}
} {ON1 ON2 OP1}

test generator-pins-ddta4 {a + between two - outputs keeps its place} {
    ddta::output_pins {- + -}
} {ON1 OP1 ON2}

test generator-pins-unknown {an unknown sign is refused} -body {
    ddta::output_pins {+ x}
} -returnCodes error -result {ddta: unknown output sign 'x' in {+ x}}

test generator-pins-empty {an empty output list is refused} -body {
    ddta::output_pins {}
} -returnCodes error -result {ddta: a MO-TA needs at least one output}

# every variant of the table
foreach name [dict keys [dict get [generator::design] variants]] {
    test generator-netlist-$name "$name: the devices, pins and input net of build/xschem/$name.spice match the generated schematic" {
        generator::netlist_problems $name
    } {}

    test generator-current-$name "$name: the xschem files of $name and its MO-TA are what the generator writes" {
        generator::stale $name
    } {}
}

# the biquad against the plan's connectivity table, pin for pin
proc generator::biquad_problems {} {
    variable root
    set design [design]
    set files [ddta::biquad $root $design]
    set problems {}
    foreach file {biquad.sch biquad.sym} {
        set path [file join $root xschem $file]
        if {![file exists $path] || [slurp $path] ne [dict get $files $file]} {
            lappend problems "xschem/$file differs from the generator's text"
        }
    }
    set cell [spice::subckt [netlist biquad] biquad]
    set plan {
        XD1 {ddta1 V1 VCM V2 VCM w1 I1}
        XD2 {ddta2 I1 V3 V4 VCM VO3 I2}
        XD3 {ddta3 I2 V5 V6 VCM VO2 I1 I2 I3}
        XD4 {ddta4 I3 VCM VCM VCM VO1 I3 IO1 IO2}
    }
    dict for {name row} $plan {
        set card [lsearch -inline -nocase -regexp [dict get $cell cards] "^$name\\s"]
        set words [spice::words $card]
        set found [concat [lindex $words end] [lrange $words 4 end-3]]
        if {$found ne $row} {
            lappend problems "$name is {$found}, the plan has {$row}"
        }
    }
    foreach {name node units} {XC1 I1 44 XC2 I2 48} {
        set card [lsearch -inline -nocase -regexp [dict get $cell cards] "^$name\\s"]
        if {![regexp -nocase "^$name $node VSS sky130_fd_pr__cap_mim_m3_1 .*MF=$units\\M" $card]} {
            lappend problems "$name is '$card'"
        }
    }
    return $problems
}

test generator-biquad {the biquad's xschem files are current and its netlist wires the plan's connectivity, C1 and C2} {
    generator::biquad_problems
} {}

test generator-biquad-variant-refused {a biquad instance of a cell that is not a variant is refused} -body {
    set design [generator::design]
    dict set design biquad ddta XD2 cell ddta7
    ddta::biquad $root $design
} -returnCodes error -result {ddta: biquad: XD2 is ddta7, which is not a variant}

test generator-biquad-pin-refused {a biquad instance wired to a pin its cell lacks is refused} -body {
    set design [generator::design]
    dict set design biquad ddta XD1 ON2 I2
    ddta::biquad $root $design
} -returnCodes error -result {ddta: biquad: XD1 has no pin ON2}

test generator-input-refused {a variant whose MO-TA input is neither W nor YP1 is refused} -body {
    set design [generator::design]
    dict set design variants ddta2 input YN1
    ddta::variant $root $design ddta2
} -returnCodes error -result {ddta: ddta2: the MO-TA input must be W or YP1, not 'YN1'}

cleanupTests
