package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ddta.tcl]

namespace eval peakpull {
    variable root $::root
    variable cases [file join $::root tests cases ddta]
}

proc peakpull::slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc peakpull::spill {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# string map that must change the text, so that a renamed line fails the test instead of going unused
proc peakpull::replace {text changes} {
    foreach {old new} $changes {
        if {[string first $old $text] < 0} {
            error "no \"$old\" to replace"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# the pair subcircuit named on the pull deck's instance line
proc peakpull::pair_name {} {
    variable root
    set deck [slurp [file join $root benches ddta_pull.sp]]
    if {![regexp -line {^Xside\s.*\s(\S+)\s*$} $deck - name]} {
        error "the pull deck has no Xside line"
    }
    return $name
}

# a bench deck run by ngspice on stand-in cells, with its log
proc peakpull::run_deck {bench cells {deck_changes {}}} {
    variable root
    set dir [makeDirectory peak_pull_$bench]
    spill [file join $dir .spiceinit] "set num_threads=1\nset numdgt=10\n"
    spill [file join $dir cells.spice] $cells
    set lines [split [replace [slurp [file join $root benches ddta_$bench.sp]] $deck_changes] \n]
    spill [file join $dir deck.sp] [join [linsert $lines 1 ".param vdd=0.5" ".temp 27" ".include cells.spice"] \n]
    set here [pwd]
    cd $dir
    catch {exec ngspice -b deck.sp 2>@1} log
    cd $here
    removeDirectory peak_pull_$bench
    return $log
}

# the ideal midda with an offset planted in series with its positive bulk: dc for the operating
# point, ramp for the transient
proc peakpull::standin {dc ramp {changes {}}} {
    variable cases
    set plant "Vplant plant bulk_p dc $dc pwl(0 $ramp 1 $ramp)\nGfirst VCM n1 plant bulk_n 1u"
    replace [slurp [file join $cases midda_ideal.spice]] \
        [concat [list {Gfirst VCM n1 bulk_p bulk_n 1u} $plant] $changes]
}

# at DC the stand-in puts W at VCM + 300/101 of the planted offset (gain 300, beta 1/3)
proc peakpull::plant_for {distance_mv} {
    expr {$distance_mv * 101.0 / 300.0 / 1000.0}
}

proc peakpull::peak {log} {
    set figures [ddta::figures $log {peak_op_mv 1 peak_ramp_mv 1 peak_mv 1}]
    lmap name {peak_op_mv peak_ramp_mv peak_mv} {lindex [dict get $figures $name] 0}
}

# the ideal midda with an own vs and distinct inner levels beside a resistive pair
proc peakpull::pair_standin {{pair_changes {}}} {
    variable cases
    set midda [replace [slurp [file join $cases midda_ideal.spice]] {
        {Vvs vs VSS 0.45} {Vvs vs VSS 0.4}
        {Vda da VSS 0.35} {Vda da VSS 0.45}
        {Vka ka VSS 0.3} {Vka ka VSS 0.31}
        {Vkb kb VSS 0.3} {Vkb kb VSS 0.32}
        {Vdb db VSS 0.3} {Vdb db VSS 0.29}
    }]
    set pair [replace [slurp [file join $cases pair_resistive.spice]] \
        [concat [list {.subckt PAIR } ".subckt [pair_name] "] $pair_changes]]
    return "$midda\n$pair"
}

proc peakpull::pull {log} {
    ddta::figures $log {pull_mv 3 junction_vcm_pa 3 junction_low_pa 3}
}

# the MI-DDA netlist with its pair's R_MOS stacks replaced by one resistor each, input to bulk
proc peakpull::ideal_pair_netlist {resistance} {
    variable root
    set path [file join $root build xschem midda.spice]
    if {![file exists $path]} {
        error "build/xschem/midda.spice is missing, make netlists writes it"
    }
    set name [pair_name]
    set kept {}
    set inside 0
    set groups {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            foreach group $groups {
                set bulk B[string index $group 1]
                lappend kept "R$group $group $bulk $resistance"
            }
        } elseif {$inside && [regexp {^XR(I[AB][123])_\d+\s} $line - group]} {
            if {$group ni $groups} {
                lappend groups $group
            }
            continue
        }
        lappend kept $line
    }
    if {[llength $groups] != 6} {
        error "$name in $path has [llength $groups] R_MOS stacks, not 6"
    }
    join $kept \n
}

# signoff sim of the pull bench at one corner on the given cells and deck text; the run's log
proc peakpull::signoff_pull {name cells deck corner} {
    variable root
    set dir [makeDirectory $name]
    set cells_path [spill [file join $dir cells.spice] $cells]
    set deck_path [spill [file join $dir pull.sp] $deck]
    set config [spill [file join $dir $name.toml] [join [list \
        {include = "signoff/ddta.limits.toml"} {} {[[cell]]} {name = "midda"} {layout = ""} \
        "schematic = \"$cells_path\"" {} {[[bench]]} {name = "pull"} "deck = \"$deck_path\"" {} \
        {[[spec]]} {name = "pull"} {figure = "pull.pull_mv"} {min = 14} {unit = "mV"} \
        {corners = ["tt", "tt_hot"]} {reason = "test of the pull bench"} {cell = "midda"}] \n]\n]
    set spec [file join $root build signoff $name.sim.pull spec]
    file delete -force [file dirname $spec]
    set here [pwd]
    cd $root
    catch {exec signoff sim $config pull --schematic --corner $corner 2>@1} out
    cd $here
    removeDirectory $name
    set log [file join $spec pull $corner run.log]
    if {![file exists $log]} {
        error "signoff wrote no log: $out"
    }
    slurp $log
}

# pull = 50 mV - R/3 (Ij(low) - Ij(VCM)) for each printed reading, as a fraction of that, and the
# junction term in mV
proc peakpull::hand_check {figures resistance} {
    lmap pull [dict get $figures pull_mv] vcm [dict get $figures junction_vcm_pa] low [dict get $figures junction_low_pa] {
        set term [expr {$resistance / 3.0 * ($low - $vcm) * 1e-12 * 1000}]
        set expected [expr {150.0 / 3 - $term}]
        list [expr {abs($pull / $expected - 1)}] $term
    }
}

# largest distance
test peak-ramp-larger {a ramp that ends farther from VCM than the operating point sets the figure} {
    lassign [peakpull::peak [peakpull::run_deck peak [peakpull::standin 10m 20m]]] op ramp peak
    list [format %.2f $op] [format %.2f $ramp] [expr {$peak == $ramp}]
} {29.70 59.41 1}

test peak-op-larger {an operating point farther from VCM than the ramp's end sets the figure} {
    lassign [peakpull::peak [peakpull::run_deck peak [peakpull::standin 20m 10m]]] op ramp peak
    list [format %.2f $op] [format %.2f $ramp] [expr {$peak == $op}]
} {59.41 29.70 1}

test peak-either-sign {a distance below VCM counts as one above} {
    lassign [peakpull::peak [peakpull::run_deck peak [peakpull::standin -20m 10m]]] op ramp peak
    list [format %.2f $op] [format %.2f $peak]
} {59.41 59.41}

test peak-rail {a sample whose W sits at VSS from both starts reads 250 mV, past the row} {
    set cells [peakpull::standin -100m -100m {{Eout out VSS x VSS 1} {Bout out VSS v = max(min(v(x), v(VDD)), v(VSS))}}]
    lmap value [peakpull::peak [peakpull::run_deck peak $cells]] {format %.1f $value}
} {250.0 250.0 250.0}

test peak-limits {distances of 75.1 mV and 74.9 mV print as such, on either side of the row} {
    lmap distance {75.1 74.9} {
        set plant [peakpull::plant_for $distance]
        lassign [peakpull::peak [peakpull::run_deck peak [peakpull::standin $plant $plant]]] op ramp peak
        list [expr {abs($peak - $distance) < 0.005}] [expr {$peak > 75}]
    }
} {{1 1} {1 0}}

# two-step rule
test peak-settling {a W still drifting at the longest hold is undecided and prints 999 mV} {
    set log [peakpull::run_deck peak [peakpull::standin 0 0 {{pwl(0 0 1 0)} {pwl(0 0 1e4 10)}}]]
    list [regexp {undecided: W or a bulk still drifts after 128 s} $log] [lmap value [peakpull::peak $log] {format %.1f $value}]
} {1 {0.0 999.0 999.0}}

test peak-steps {readings of the two steps that disagree are undecided and print 999 mV} {
    set log [peakpull::run_deck peak [peakpull::standin 10m 10m] {{abs(coarse - fine) > $limit_mv / 10} {abs(coarse - fine) > -1}}]
    list [regexp {undecided: the ramp reads 29.70\d* mV and 29.70\d* mV at steps five times apart} $log] \
        [lrange [peakpull::peak $log] 1 2]
} {1 {999.0 999.0}}

# missing output
test peak-no-op {without an operating point the deck prints an error and no figure} {
    set cells [peakpull::standin 0 0 {{Vbias IBIAS VSS 0.2} "Vbias IBIAS VSS 0.2\nVclash1 clash VSS 0.1\nVclash2 clash VSS 0.2"}]
    set log [peakpull::run_deck peak $cells]
    list [regexp {Error: no operating point, so no figure of this sample} $log] [catch {peakpull::peak $log} message] $message
} {1 1 {figure peak_op_mv: missing}}

test pull-no-pair {cells without the pair of the instance line stop the deck with an error and no figure} {
    set log [peakpull::run_deck pull [peakpull::slurp [file join $peakpull::cases midda_ideal.spice]]]
    list [regexp -nocase "unknown subckt: xside .* [peakpull::pair_name]" $log] [catch {peakpull::pull $log} message] $message
} {1 1 {figure pull_mv: missing}}

test peak-garbled {a garbled figure of the peak is an error} -body {
    peakpull::peak "peak_op_mv = 1\npeak_ramp_mv = 2\npeak_mv = 2.0.1"
} -returnCodes error -result {figure peak_mv: garbled value "2.0.1"}

# pull on a resistive pair
proc peakpull::divider {ratio3 junction} {
    set input [expr {1 / 4.5e9}]
    set third [expr {$input / $ratio3}]
    set total [expr {2 * $input + $third + 1 / $junction}]
    set bulk_vcm [expr {(0.25 * ($total - 1 / $junction) + 0.4 / $junction) / $total}]
    set bulk_low [expr {$bulk_vcm - 0.15 * $third / $total}]
    list [expr {1000 * ($bulk_vcm - $bulk_low)}] [expr {1e12 * (0.4 - $bulk_vcm) / $junction}] [expr {1e12 * (0.4 - $bulk_low) / $junction}]
}

test pull-divider {pull and junction currents of a resistive pair whose sources sit at the midda's vs} {
    set figures [peakpull::pull [peakpull::run_deck pull [peakpull::pair_standin]]]
    lassign [peakpull::divider 1 100e9] pull vcm low
    list [lsort -unique [lmap value [dict get $figures pull_mv] {expr {abs($value / $pull - 1) < 1e-4}}]] \
        [lsort -unique [lmap value [dict get $figures junction_vcm_pa] {expr {abs($value / $vcm - 1) < 1e-4}}]] \
        [lsort -unique [lmap value [dict get $figures junction_low_pa] {expr {abs($value / $low - 1) < 1e-4}}]]
} {1 1 1}

test pull-pins {the pins take the midda's levels at both operating points, each gate the diode node of the other side} {
    set log [peakpull::run_deck pull [peakpull::pair_standin]]
    regexp -all {pins: da 0.45, ga 0.32, ka 0.31, db 0.29, gb 0.31, kb 0.32, sources 0.4;} $log
} 2

test pull-hand {with R = 4.5 GOhm the pull is 50 mV less R/3 times the change of the junction current} {
    set figures [peakpull::pull [peakpull::run_deck pull [peakpull::pair_standin {{.param rjunction = 100G} {.param rjunction = 20G}}]]]
    lmap check [peakpull::hand_check $figures 4.5e9] {
        lassign $check error term
        list [expr {$error < 1e-4}] [expr {$term > 2.5}]
    }
} {{1 1} {1 1} {1 1}}

test pull-limits {pulls of 13.9 mV and 14.1 mV print as such, on either side of the row, at every reading} {
    lmap target {13.9 14.1} {
        set share [expr {$target / 150.0}]
        set ratio3 [expr {(1 - $share) / (2 * $share)}]
        set changes [list {.param ratio3 = 1} ".param ratio3 = $ratio3" {.param rjunction = 100G} {.param rjunction = 1e30}]
        set values [dict get [peakpull::pull [peakpull::run_deck pull [peakpull::pair_standin $changes]]] pull_mv]
        list [lsort -unique [lmap value $values {expr {abs($value - $target) < 0.002}}]] [lsort -unique [lmap value $values {expr {$value >= 14}}]]
    }
} {{1 0} {1 1}}

test pull-settling {a bulk still drifting at the longest hold is undecided and prints -999 mV} {
    set log [peakpull::run_deck pull [peakpull::pair_standin {{.param cbulk = 1.5p} {.param cbulk = 67n}}]]
    list [regexp {undecided: BA at the vcm end still drifts after 128 s} $log] [lindex [dict get [peakpull::pull $log] pull_mv] 2]
} {1 -999.0}

test pull-steps {readings of the two steps that disagree are undecided and print -999 mV} {
    set log [peakpull::run_deck pull [peakpull::pair_standin] {{abs(coarse - fine) > $limit_mv / 10} {abs(coarse - fine) > -1}}]
    list [regexp {undecided: the pull reads 49.26\d* mV and 49.26\d* mV at steps five times apart} $log] \
        [lindex [dict get [peakpull::pull $log] pull_mv] 2]
} {1 -999.0}

# the pull deck against the MI-DDA netlist
test pull-deck-pair {the deck's pair is the midda's, its source net is the net on the pair's SA pin, and its M7 copy has M7's size} {
    set path [file join $root build xschem midda.spice]
    if {![file exists $path]} {
        error "build/xschem/midda.spice is missing, make netlists writes it"
    }
    if {![regexp -line -nocase {^XPAIR\s+(.*)$} [peakpull::slurp $path] - ports]} {
        error "no XPAIR in $path"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set source [string tolower [lindex $ports 3]]
    set net [expr {$source eq "vdd" ? "vdd" : "xdut.$source"}]
    set deck [peakpull::slurp [file join $root benches ddta_pull.sp]]
    regexp -line -nocase {^XM7\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(L=\S+ W=\S+)} [peakpull::slurp $path] - m7
    regexp -line {^XM7side\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(L=\S+ W=\S+)} $deck - copy
    list [expr {[lindex $ports end] eq [peakpull::pair_name]}] [regexp -line "^set source = [string map {. \\.} $net]\$" $deck] \
        [expr {$m7 eq $copy}]
} {1 1 1}

test pull-schematic-hand {the MI-DDA pair with 4.5 GOhm in place of each R_MOS at tt: pull within 5 % of 50 mV less R/3 times the change of the junction current} {
    set cells [peakpull::ideal_pair_netlist 4.5G]
    set deck [peakpull::slurp [file join $root benches ddta_pull.sp]]
    set figures [peakpull::pull [peakpull::signoff_pull peak_pull_hand $cells $deck tt]]
    lmap check [peakpull::hand_check $figures 4.5e9] {expr {[lindex $check 0] < 0.05}}
} {1 1 1}

# the junction term is about 1.6 mV here, so the relation is held to 0.1 %, where a term left out
# or of the wrong sign would miss by 3 % or more
test pull-schematic-hand-vdd {with the pair's sources moved to VDD the junction term is 1 mV or more and the relation holds within 0.1 %} {
    set cells [peakpull::ideal_pair_netlist 4.5G]
    set deck [regsub -line {^set source = .*$} [peakpull::slurp [file join $root benches ddta_pull.sp]] {set source = vdd}]
    set figures [peakpull::pull [peakpull::signoff_pull peak_pull_hand $cells $deck tt]]
    lmap check [peakpull::hand_check $figures 4.5e9] {
        lassign $check error term
        list [expr {$error < 0.001}] [expr {$term >= 1}]
    }
} {{1 1} {1 1} {1 1}}

cleanupTests
