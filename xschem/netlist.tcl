proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

source [file join [file dirname [file normalize [info script]]] spice.tcl]

# the top level of a testbench netlist under the title of its schematic
proc write_bench {schematic text output} {
    if {![regexp -line {^T \{([^\n]*?)\} } [slurp $schematic] - title] || $title eq ""} {
        fail "$schematic has no title text"
    }
    set lines [list "$title, netlisted from xschem/[file tail $schematic] by xschem/netlist.tcl"]
    set top 0
    foreach line [split $text \n] {
        if {[string match -nocase {\*\*.subckt *} $line]} {
            set top 1
            continue
        }
        if {[string match -nocase {\*\*.ends*} $line]} {
            break
        }
        if {$top && ![string match {\*\*\*\* *} $line] && [string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {!$top || [llength $lines] < 2} {
        fail "xschem's netlist of $schematic has no top level"
    }
    lappend lines .end
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $output.part $output
    puts "netlist: $output, [expr {[llength $lines] - 2}] line(s)"
}

proc subckt_ports {text name} {
    foreach card [spice::cards $text] {
        set words [spice::words $card]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $name]} {
            return [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    return -1
}

# a cell is written as its .subckt with the primitives it uses; a testbench
# as a deck of its top level alone, since signoff supplies the cells
if {[llength $argv] == 3 && [lindex $argv 0] eq "-bench"} {
    lassign $argv - schematic output
    set bench 1
    set rcfile benchrc
} elseif {[llength $argv] == 3} {
    lassign $argv schematic prims output
    set bench 0
    set rcfile xschemrc
} else {
    fail "usage: tclsh netlist.tcl SCHEMATIC PRIMITIVE_DIR OUTPUT, or -bench TESTBENCH OUTPUT"
}
set here [file dirname [file normalize [info script]]]
set cell [file rootname [file tail $schematic]]

# tools and kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {![file isdirectory [file join $env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr]]} {
    fail "no sky130A xschem symbols under $env(PDK_ROOT)"
}
if {[auto_execok xschem] eq ""} {
    fail "xschem is not on PATH"
}
if {![file readable $schematic]} {
    fail "no schematic $schematic"
}

# xschem writes the cell as a .subckt into its own folder
set work [file join [file dirname $here] build xschem work $cell]
file delete -force $work
file mkdir $work
set raw [file join $work $cell.spice]
set out [file join $work xschem.out]
set log [file join $work xschem.log]
set command [list xschem -n -s -q -x -l [file normalize $log] --rcfile [file join $here $rcfile] \
    -o [file normalize $work] -N $cell.spice [file normalize $schematic]]
if {[auto_execok timeout] ne ""} {
    set command [linsert $command 0 timeout 300]
}
file delete $output

# xschem keeps its state in HOME/.xschem and crashes without HOME, so it gets the run folder
set env(HOME) [file normalize $work]
if {[catch {exec {*}$command >& $out < /dev/null} result options]} {
    set code [lindex [dict get $options -errorcode] end]

    # xschem puts its reasons (undriven or open nets) in its log only
    if {[file exists $out]} {
        puts -nonewline stderr [slurp $out]
    }
    if {[file exists $log]} {
        foreach line [split [slurp $log] \n] {
            if {[regexp {^(Error|Warning)} $line]} {
                puts stderr "xschem: $line"
            }
        }
    }
    if {$code == 124} {
        fail "xschem timed out on $schematic after 300 s"
    }
    fail "xschem failed on $schematic (exit $code)"
}
if {![file exists $raw] || [file size $raw] == 0} {
    fail "xschem wrote no netlist for $schematic"
}
set text [slurp $raw]
if {$bench} {
    write_bench $schematic $text $output
    exit 0
}
if {[subckt_ports $text $cell] eq -1} {
    fail "xschem's netlist of $schematic has no .subckt $cell"
}

# primitives the cell instantiates follow it, each checked against its instances
set appended {}
foreach card [spice::cards $text] {
    if {![string match -nocase x* $card]} {
        continue
    }
    set words [spice::words $card]
    set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
    set name [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {[string match sky130_fd_pr__* $name]} {
        continue
    }
    set file [file join $prims $name.spice]
    if {![file exists $file]} {
        if {[subckt_ports $text $name] eq -1} {
            fail "[lindex $words 0] instantiates $name, which is neither in xschem's netlist nor in $prims"
        }
        continue
    }
    if {[subckt_ports $text $name] ne -1} {
        fail "$name is defined by xschem and by $file"
    }
    if {![dict exists $appended $name]} {
        dict set appended $name [slurp $file]
    }
    set ports [subckt_ports [dict get $appended $name] $name]
    if {$ports eq -1} {
        fail "$file holds no .subckt $name"
    }
    if {[llength $ports] != [llength $nodes]} {
        fail "[lindex $words 0] has [llength $nodes] nodes, $name has [llength $ports] ports"
    }
}

set temporary $output.part
file mkdir [file dirname $output]
set channel [open $temporary w]
puts -nonewline $channel $text
dict for {name body} $appended {
    puts $channel ""
    puts -nonewline $channel $body
}
close $channel
file rename -force $temporary $output
puts "netlist: $output, [dict size $appended] primitive(s) appended"
