package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {lib guardring mimarray rmos bdpair mirror sweep} {
    source [file join $root prims $file.tcl]
}
set cases [file join $root tests cases junctions]

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# every value of bulk_mv and beta_dc in a divider log, in the order printed
proc divider_figures {log source} {
    if {[regexp -line {^Error.*$} $log line]} {
        error "$source: ngspice error: $line"
    }
    set figures {}
    foreach name {bulk_mv beta_dc} {
        set values {}
        foreach {- value} [regexp -all -inline -line "^$name = (.*)\$" $log] {
            if {![string is double -strict $value]} {
                error "$source: garbled $name '$value'"
            }
            lappend values $value
        }
        if {![llength $values]} {
            error "$source: no $name"
        }
        dict set figures $name $values
    }
    return $figures
}

# worst gap between two divider runs, value by value: the bulk levels must
# lie within 10 mV and the DC gains within 10 % of the extracted ones
proc divider_agreement {written extracted} {
    foreach name {bulk_mv beta_dc} {
        set count [llength [dict get $written $name]]
        set expected [llength [dict get $extracted $name]]
        if {$count != $expected} {
            error "$count values of $name against $expected extracted"
        }
    }
    set bulk 0.0
    foreach value [dict get $written bulk_mv] reference [dict get $extracted bulk_mv] {
        set bulk [expr {max($bulk, abs($value - $reference))}]
    }
    set beta 0.0
    foreach value [dict get $written beta_dc] reference [dict get $extracted beta_dc] {
        if {$reference == 0} {
            error "an extracted beta_dc of zero"
        }
        set beta [expr {max($beta, abs($value / $reference - 1))}]
    }
    set verdict [expr {$bulk <= 10.0 && $beta <= 0.10 ? "agree" : "differ"}]
    return [format "%s: bulk_mv %.2f mV apart, beta_dc %.2f %% apart" $verdict $bulk [expr {100 * $beta}]]
}

proc case_agreement {written {extracted extracted.out}} {
    global cases
    set status [catch {
        divider_agreement \
            [divider_figures [read_text [file join $cases $written]] $written] \
            [divider_figures [read_text [file join $cases $extracted]] $extracted]
    } result]
    return [expr {$status ? "error: $result" : $result}]
}

# comparison
test agreement-same {equal runs agree} {
    case_agreement extracted.out
} {agree: bulk_mv 0.00 mV apart, beta_dc 0.00 % apart}

test agreement-inside {9.99 mV and 9.99 % apart still agree} {
    case_agreement inside.out
} {agree: bulk_mv 9.99 mV apart, beta_dc 9.99 % apart}

test agreement-bulk-past {a bulk level 10.01 mV apart differs} {
    case_agreement bulk_past.out
} {differ: bulk_mv 10.01 mV apart, beta_dc 0.00 % apart}

test agreement-beta-past {a DC gain 10.01 % apart differs} {
    case_agreement beta_past.out
} {differ: bulk_mv 0.00 mV apart, beta_dc 10.01 % apart}

test agreement-worst-first {the worst gap is found when printed first} {
    case_agreement worst_first.out
} {differ: bulk_mv 15.00 mV apart, beta_dc 0.00 % apart}

test agreement-worst-last {the worst gap is found when printed last} {
    case_agreement worst_last.out
} {differ: bulk_mv 15.00 mV apart, beta_dc 0.00 % apart}

test agreement-reference-past {the limits hold with the runs swapped} {
    case_agreement extracted.out bulk_past.out
} {differ: bulk_mv 10.01 mV apart, beta_dc 0.00 % apart}

test agreement-missing {a run without a DC gain is an error} {
    case_agreement missing.out
} {error: missing.out: no beta_dc}

test agreement-garbled {a garbled DC gain is an error} {
    case_agreement garbled.out
} {error: garbled.out: garbled beta_dc '0.1x'}

test agreement-short {a run with fewer DC gains than the reference is an error} {
    case_agreement short.out
} {error: 3 values of beta_dc against 4 extracted}

test agreement-failed {a run that ngspice ended in error is an error} {
    case_agreement failed.out
} {error: failed.out: ngspice error: Error: divider: no operating point}

test agreement-no-file {a missing log is an error} {
    string match {error: couldn't open *} [case_agreement nolog.out]
} 1

# the pair as its proc writes it, with and without junctions, and as Magic
# extracts its layout (build/prims, from make layout); the same for the
# diode pair with shared sources
set cell bdpair_p_n3_cb0p5
set shared_cell bdpair_p_n3_d4x6_sh
set geometry_cells {bdpair_p_n3_cb0p5 bdpair_n_n3_cb0p5 bdpair_p_n4_l4 rmos_p_1x8_s4 mirror_n_1x1x1_sc8 mirror_p_112_l0p35
    bdpair_p_n3_d4x6 bdpair_p_n3_d4x6_sh bdpair_p_n3_d12x3_sh rmos_p_0p42x2p8_s2}
set work [makeDirectory junctions_case]

proc proc_cell {name} {
    foreach {proc cell params} $prim::sweep {
        if {$cell eq $name} {
            return [prim::$proc $name $params]
        }
    }
    error "no sweep point $name"
}

proc proc_netlist {name} {
    set made [proc_cell $name]
    return [join [concat [list "* $name" ".subckt $name [join [dict get $made ports]]"] [dict get $made body] {.ends}] \n]
}

# the divider bench on a pair: its ports in order, RING on ground and every
# diode node held at VCM like the gates
proc divider_bench {name} {
    global root
    set bench [split [string map [list \$ROOT $root] [read_text [file join $root benches bdpair_divider.sp]]] \n]
    set ports [dict get [proc_cell $name] ports]
    set nodes [lmap port $ports {expr {$port eq "RING" ? 0 : [string tolower $port]}}]
    set sources [lmap port [lsearch -all -inline -regexp $ports {^K[AB]$}] {
        set node [string tolower $port]
        string cat "V$node $node vcm dc 0"
    }]
    return [lreplace $bench 1 1 "Xdut [join $nodes] $name" {*}$sources]
}

proc write_text {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

# divider bench at tt 85 C on each netlist, one ngspice thread each, all at once
proc divider_runs {netlists} {
    global cases work env
    set header [string map [list {$PDK_ROOT} $env(PDK_ROOT)] [read_text [file join $cases tt_hot.spice]]]
    set pipes {}
    foreach {label netlist name} $netlists {
        set bench [divider_bench $name]
        set dir [file join $work $label]
        file mkdir $dir
        write_text [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa"
        write_text [file join $dir deck.sp] [join [concat [lrange $bench 0 0] [list $header ".include $netlist"] [lrange $bench 1 end]] \n]
        set here [pwd]
        cd $dir
        dict set pipes $label [open "|ngspice -b deck.sp 2>@1"]
        cd $here
    }
    set figures {}
    dict for {label pipe} $pipes {
        set log [read $pipe]
        if {[catch {close $pipe} message]} {
            error "$label: ngspice failed: $message"
        }
        dict set figures $label [divider_figures $log $label]
    }
    return $figures
}

set setup [catch {
    set written [file join $work written.spice]
    write_text $written [proc_netlist $cell]
    set stripped [file join $work stripped.spice]
    write_text $stripped [regsub -all {\s(ad|as|pd|ps)=\S+} [read_text $written] {}]

    set here [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/primitives.toml {*}$geometry_cells \
        --out [file join $work extract] --to [file join $work extracted] 2>@1} log]
    cd $here
    if {$status} {
        error "signoff extract failed: $log"
    }
    set extracted [file join $work extracted $cell.spice]

    set shared_written [file join $work shared_written.spice]
    write_text $shared_written [proc_netlist $shared_cell]
    set shared_stripped [file join $work shared_stripped.spice]
    write_text $shared_stripped [regsub -all {\s(ad|as|pd|ps)=\S+} [read_text $shared_written] {}]
    set shared_extracted [file join $work extracted $shared_cell.spice]

    set runs [divider_runs [list written $written $cell stripped $stripped $cell extracted $extracted $cell \
        shared_written $shared_written $shared_cell shared_stripped $shared_stripped $shared_cell \
        shared_extracted $shared_extracted $shared_cell]]
} setup_error]

proc setup_result {script} {
    global setup setup_error
    if {$setup} {
        return "setup failed: $setup_error"
    }
    uplevel 1 $script
}

test divider-written-agrees {the proc-written pair reads the extracted bulk level and DC gain at tt 85 C} {
    setup_result {
        lindex [divider_agreement [dict get $runs written] [dict get $runs extracted]] 0
    }
} agree:

test divider-stripped-differs {the proc-written pair without junctions misses the extracted divider at tt 85 C} {
    setup_result {
        lindex [divider_agreement [dict get $runs stripped] [dict get $runs extracted]] 0
    }
} differ:

test divider-shared-written-agrees {the proc-written shared pair reads the extracted bulk level and DC gain at tt 85 C} {
    setup_result {
        lindex [divider_agreement [dict get $runs shared_written] [dict get $runs shared_extracted]] 0
    }
} agree:

test divider-shared-stripped-differs {the proc-written shared pair without junctions misses the extracted divider at tt 85 C} {
    setup_result {
        lindex [divider_agreement [dict get $runs shared_stripped] [dict get $runs shared_extracted]] 0
    }
} differ:

test divider-shared-bench {the bench of the first pair is the bench file itself} {
    set text [string map [list \$ROOT $root] [read_text [file join $root benches bdpair_divider.sp]]]
    expr {[join [divider_bench bdpair_p_n3_cb0p5] \n] eq $text}
} 1

# per device, the drain and source junctions; devices whose drain and source
# are one net are left out, because Magic puts the whole net's diffusion on
# one of them
proc junction_list {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $line -> drain source model rest]} {
            continue
        }
        if {[string equal -nocase $drain $source]} {
            continue
        }
        set params {ad 0 as 0 pd 0 ps 0}
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set params $key $value
        }
        dict with params {}
        set ends [lsort [list [format %.4f/%.4f $ad $pd] [format %.4f/%.4f $as $ps]]]
        lappend devices "$model w=$w l=$l $ends"
    }
    return [lsort $devices]
}

test junctions-as-extracted {each drawn device carries the junctions that Magic extracts from its layout} {
    setup_result {
        set differing {}
        foreach name $geometry_cells {
            set drawn [junction_list [proc_netlist $name]]
            set found [junction_list [read_text [file join $work extracted $name.spice]]]
            if {$drawn ne $found || ![llength $drawn]} {
                lappend differing $name
            }
        }
        set differing
    }
} {}

removeDirectory junctions_case
cleanupTests
