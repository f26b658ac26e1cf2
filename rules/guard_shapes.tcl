namespace eval guard {
    variable unit 0.005
    variable cluster_gap 600
    variable max_gap 5000
    variable supplies {VDD VSS VPWR VGND VPB VNB VSUBS GND VCC AVDD AVSS DVDD DVSS WELL}
    variable ptap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable ntap {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable capm {mimcap mimcapcontact mimcap2 mimcap2contact}
}

proc guard::um {v} {
    variable unit
    return [format %.2f [expr {$v * $unit}]]
}

proc guard::where {box} {
    lassign $box x0 y0 x1 y1
    return "([guard::um $x0], [guard::um $y0]) to ([guard::um $x1], [guard::um $y1]) um"
}

proc guard::read_lines {path what} {
    if {![file readable $path]} {
        return -code error "no $what $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    return $lines
}

# rects of every layer of a flat .mag, keyed by layer
proc guard::read_mag {path} {
    set lines [guard::read_lines $path "flattened layout"]
    if {[lindex $lines 0] ne "magic"} {
        return -code error "$path is not a Magic layout"
    }
    set layers {}
    set layer ""
    set ended 0
    set factor 2
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            if {(2 * $num) % $den} {
                return -code error "$path: scale $num/$den is off the 5 nm grid"
            }
            set factor [expr {2 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            set layer $name
            if {$name eq "end"} {
                set ended 1
                break
            }
        } elseif {[string match "rect *" $line] && $layer ni {labels properties}} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                return -code error "$path: unreadable line '$line'"
            }
            dict lappend layers $layer [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $factor}}]
        }
    }
    if {!$ended} {
        return -code error "$path ends before << end >>"
    }
    return $layers
}

proc guard::rects_of {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

# union of rects as disjoint rects, by horizontal bands merged upwards
proc guard::merge {rects} {
    if {![llength $rects]} {
        return {}
    }
    set ys {}
    foreach r $rects {
        lappend ys [lindex $r 1] [lindex $r 3]
    }
    set ys [lsort -integer -unique $ys]
    set order [lsort -integer -index 1 $rects]
    set count [llength $order]
    set next 0
    set active {}
    set open {}
    set out {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set yb [lindex $ys $i]
        while {$next < $count && [lindex $order $next 1] <= $yb} {
            lappend active [lindex $order $next]
            incr next
        }
        set kept {}
        set spans {}
        foreach r $active {
            if {[lindex $r 3] > $yb} {
                lappend kept $r
                lappend spans [list [lindex $r 0] [lindex $r 2]]
            }
        }
        set active $kept
        set merged {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span a b
            if {[llength $merged] && $a <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
            } else {
                lappend merged $span
            }
        }
        set now {}
        foreach span $merged {
            dict set now $span [expr {[dict exists $open $span] ? [dict get $open $span] : $yb}]
        }
        dict for {span start} $open {
            if {![dict exists $now $span]} {
                lappend out [list [lindex $span 0] $start [lindex $span 1] $yb]
            }
        }
        set open $now
    }
    set ytop [lindex $ys end]
    dict for {span start} $open {
        lappend out [list [lindex $span 0] $start [lindex $span 1] $ytop]
    }
    return $out
}

proc guard::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {($ox > 0 && $oy >= 0) || ($ox >= 0 && $oy > 0)}]
}

proc guard::near {gap a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1, 0)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1, 0)}]
    return [expr {$dx <= $gap && $dy <= $gap}]
}

# groups of boxes linked by a test that never links boxes more than reach apart in x
proc guard::groups {boxes test {reach 0}} {
    set n [llength $boxes]
    set order [lsort -integer -index 0 $boxes]
    set parent {}
    for {set i 0} {$i < $n} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $order $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set b [lindex $order $j]
            if {[lindex $b 0] > [lindex $a 2] + $reach} {
                break
            }
            if {[{*}$test $a $b]} {
                set ri [guard::root $parent $i]
                set rj [guard::root $parent $j]
                lset parent $ri $rj
            }
        }
    }
    set found {}
    for {set i 0} {$i < $n} {incr i} {
        dict lappend found [guard::root $parent $i] [lindex $order $i]
    }
    return [dict values $found]
}

proc guard::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# connected shapes of some layers, each a list of disjoint rects
proc guard::shapes {layers names} {
    return [guard::groups [guard::merge [guard::rects_of $layers $names]] guard::touch]
}

proc guard::bbox {boxes} {
    set x0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    return [list $x0 $y0 $x1 $y1]
}

proc guard::inside {point box} {
    lassign $point x y
    lassign $box x0 y0 x1 y1
    return [expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}]
}

# closed regions left free by one tap shape: list of {bbox cells}
proc guard::holes {shape} {
    set xs {}
    set ys {}
    foreach r $shape {
        lappend xs [lindex $r 0] [lindex $r 2]
        lappend ys [lindex $r 1] [lindex $r 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set free {}
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set covered 0
            foreach r $shape {
                if {[guard::inside [list $cx $cy] $r]} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                dict set free $i,$j 1
            }
        }
    }

    # free cells reached from the border are outside
    set queue {}
    dict for {key -} $free {
        lassign [split $key ,] i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            lappend queue $key
        }
    }
    set seen {}
    guard::flood free seen $queue

    set holes {}
    dict for {key -} $free {
        if {[dict exists $seen $key]} {
            continue
        }
        set cells [guard::flood free seen [list $key]]
        set boxes {}
        foreach c $cells {
            lassign [split $c ,] i j
            lappend boxes [list [lindex $xs $i] [lindex $ys $j] [lindex $xs $i+1] [lindex $ys $j+1]]
        }
        lappend holes [list [guard::bbox $boxes] $boxes]
    }
    return $holes
}

proc guard::flood {freevar seenvar queue} {
    upvar 1 $freevar free $seenvar seen
    set reached {}
    foreach key $queue {
        dict set seen $key 1
    }
    while {[llength $queue]} {
        set key [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        lappend reached $key
        lassign [split $key ,] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set k [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $free $k] && ![dict exists $seen $k]} {
                dict set seen $k 1
                lappend queue $k
            }
        }
    }
    return $reached
}

# an object lies in a hole when its corners and centre do
proc guard::within {box hole} {
    lassign $hole outline cells
    lassign $box x0 y0 x1 y1
    lassign $outline hx0 hy0 hx1 hy1
    if {$x0 < $hx0 || $y0 < $hy0 || $x1 > $hx1 || $y1 > $hy1} {
        return 0
    }
    foreach point [list [list $x0 $y0] [list $x1 $y0] [list $x0 $y1] [list $x1 $y1] \
                       [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]] {
        set in 0
        foreach c $cells {
            if {[guard::inside $point $c]} {
                set in 1
                break
            }
        }
        if {!$in} {
            return 0
        }
    }
    return 1
}

proc guard::area {box} {
    lassign $box x0 y0 x1 y1
    return [expr {wide($x1 - $x0) * ($y1 - $y0)}]
}

proc guard::signal {net} {
    variable supplies
    set leaf [lindex [split $net /] end]
    return [expr {[lsearch -nocase -exact $supplies $leaf] < 0}]
}

# transistors and MIM units of a Magic extraction
proc guard::read_ext {path} {
    set lines [guard::read_lines $path extraction]
    if {![string match "timestamp *" [lindex $lines 0]] || [lsearch -glob $lines "tech *"] < 0} {
        return -code error "$path is not a Magic extraction"
    }
    set scale [lsearch -inline -glob $lines "scale *"]
    if {![regexp {^scale \d+ \d+ (\d+)$} $scale -> lambda] || $lambda % 500000} {
        return -code error "$path: unreadable scale line '$scale'"
    }
    set factor [expr {$lambda / 500000}]
    set fets {}
    set mims 0
    foreach line $lines {
        if {![string match "device *" $line]} {
            continue
        }
        set model [lindex $line 2]
        if {[regexp {cap_mim} $model]} {
            incr mims
        } elseif {[regexp {[np]fet} $model]} {
            set nets [regexp -all -inline {"[^"]*"} $line]
            set at [lrange $line 3 4]
            if {[llength $nets] < 2 || ![string is integer -strict [lindex $at 0]] || ![string is integer -strict [lindex $at 1]]} {
                return -code error "$path: unreadable device '$line'"
            }
            lappend fets [list $model [string trim [lindex $nets 0] \"] [lmap v $at {expr {$v * $factor}}]]
        }
    }
    return [list $fets $mims]
}

# MIM units and signal-bulk transistors of a SPICE netlist, flattened from its top cell
proc guard::read_spice {path top} {
    set cards {}
    foreach line [guard::read_lines $path netlist] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                return -code error "$path: continuation with nothing before it"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set subckts {}
    set name ""
    foreach card $cards {
        if {[catch {llength $card}]} {
            return -code error "$path: unreadable line '$card'"
        }
        set word [string tolower [lindex $card 0]]
        if {$word eq ".subckt"} {
            if {$name ne ""} {
                return -code error "$path: .subckt $name has no .ends"
            }
            set name [lindex $card 1]
            dict set subckts $name ports [lsearch -all -inline -not [lrange $card 2 end] *=*]
            dict set subckts $name cards {}
        } elseif {$word eq ".ends"} {
            if {$name eq ""} {
                return -code error "$path: .ends without .subckt"
            }
            set name ""
        } elseif {$name ne "" && [string index $word 0] ne "."} {
            set body [dict get $subckts $name cards]
            lappend body $card
            dict set subckts $name cards $body
        }
    }
    if {$name ne ""} {
        return -code error "$path: .subckt $name has no .ends"
    }
    if {![dict exists $subckts $top]} {
        return -code error "$path holds no subcircuit $top"
    }
    set counts {mim 0 fet 0 signal 0}
    guard::expand $path $subckts $top {} {} counts 0
    return $counts
}

proc guard::expand {path subckts name map prefix countsvar depth} {
    upvar 1 $countsvar counts
    if {$depth > 20} {
        return -code error "$path: subcircuits nest too deep at $name"
    }
    foreach card [dict get $subckts $name cards] {
        set words [lmap w $card {if {[string first = $w] >= 0} continue; set w}]
        set kind [string tolower [string index [lindex $words 0] 0]]
        set model [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {[regexp {cap_mim} $model]} {
            dict incr counts mim
        } elseif {[regexp {[np]fet} $model]} {
            if {[llength $nets] != 4} {
                return -code error "$path: transistor without four nets '$card'"
            }
            dict incr counts fet
            set bulk [lindex $nets 3]
            set net [expr {[dict exists $map $bulk] ? [dict get $map $bulk] : "$prefix$bulk"}]
            if {[guard::signal $net]} {
                dict incr counts signal
            }
        } elseif {$kind eq "x" && [dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nets]} {
                return -code error "$path: [lindex $words 0] has [llength $nets] nets for the [llength $ports] ports of $model"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}]
            }
            guard::expand $path $subckts $model $inner "$prefix[lindex $words 0]/" counts [expr {$depth + 1}]
        } elseif {$kind eq "x"} {
            return -code error "$path: [lindex $words 0] names $model, which is neither a kit device nor a subcircuit"
        }
    }
}

# findings of one flattened cell: its shapes, its extraction and its netlist counts
proc guard::judge {layers fets mims counts} {
    variable ptap
    variable ntap
    variable capm
    variable cluster_gap
    variable max_gap
    set findings {}

    # mim units and arrays
    set units [guard::shapes $layers $capm]
    set nunits [llength $units]
    if {$nunits != $mims || $mims != [dict get $counts mim]} {
        lappend findings "$nunits MIM units drawn, $mims in the extraction, [dict get $counts mim] in the netlist"
    }
    set objects {}
    foreach array [guard::groups [lmap u $units {guard::bbox $u}] [list guard::near $cluster_gap] $cluster_gap] {
        lappend objects [list array [guard::bbox $array] "MIM array of [llength $array] units"]
    }

    # wells of signal-bulk transistors
    set nwells [lmap g [guard::shapes $layers nwell] {guard::bbox_of $g}]
    set dwells [lmap g [guard::shapes $layers dnwell] {guard::bbox_of $g}]
    set signal 0
    set wells {}
    foreach fet $fets {
        lassign $fet model bulk at
        if {![guard::signal $bulk]} {
            continue
        }
        incr signal
        set well [guard::find_well [expr {[string match *pfet* $model] ? $nwells : $dwells}] $at]
        if {$well eq ""} {
            lappend findings "transistor at [guard::um [lindex $at 0]], [guard::um [lindex $at 1]] um with its bulk on $bulk lies in no [expr {[string match *pfet* $model] ? "n-well" : "deep n-well"}]"
            continue
        }
        dict lappend wells $well $bulk
    }
    if {$signal != [dict get $counts signal]} {
        lappend findings "$signal transistors with a signal bulk in the extraction, [dict get $counts signal] in the netlist"
    }
    dict for {well nets} $wells {
        set nets [lsort -unique $nets]
        lappend objects [list well $well "well of [join $nets {, }]" $nets]
    }

    # closed tap rings
    set holes {}
    foreach tap [list $ptap $ntap] {
        foreach shape [guard::shapes $layers $tap] {
            lappend holes {*}[guard::holes $shape]
        }
    }

    # each object to its innermost ring
    set guarded {}
    foreach object $objects {
        lassign $object kind box label
        set best -1
        foreach hole $holes index [lsearch -all $holes *] {
            if {[guard::within $box $hole] && ($best < 0 || [guard::area [lindex $hole 0]] < [guard::area [lindex $holes $best 0]])} {
                set best $index
            }
        }
        if {$best < 0} {
            lappend findings "$label at [guard::where $box] has no closed tap ring"
        } else {
            dict lappend guarded $best $object
        }
    }

    # one array or one set of wells to a ring, within the gap
    dict for {index inside} $guarded {
        set outline [lindex $holes $index 0]
        set kinds [lsort -unique [lmap o $inside {lindex $o 0}]]
        set arrays [lsearch -all -inline -index 0 $inside array]
        if {[llength $kinds] > 1 || [llength $arrays] > 1} {
            foreach object $inside {
                lassign $object kind box label
                lappend findings "$label at [guard::where $box] has no ring of its own, its innermost ring at [guard::where $outline] holds [llength $inside] objects"
            }
            continue
        }
        set box [guard::bbox [lmap o $inside {lindex $o 1}]]
        set nets [lsort -unique [concat {*}[lmap o $inside {lindex $o 3}]]]
        if {[llength $nets] > 2} {
            lappend findings "wells of [join $nets {, }] at [guard::where $box] share the ring at [guard::where $outline], more bulk nets than the two sides of one pair"
        }
        lassign $box x0 y0 x1 y1
        lassign $outline hx0 hy0 hx1 hy1
        set gap [expr {max($x0 - $hx0, $y0 - $hy0, $hx1 - $x1, $hy1 - $y1)}]
        if {$gap > $max_gap} {
            lappend findings "[join [lmap o $inside {lindex $o 2}] {, }] at [guard::where $box] lies [guard::um $gap] um inside its ring, more than [guard::um $max_gap] um"
        }
    }
    return [list $findings [llength $units] [llength [lsearch -all -index 0 $objects array]] $signal [dict size $wells] [llength $holes]]
}

proc guard::bbox_of {shape} {
    return [list [guard::bbox $shape] $shape]
}

proc guard::find_well {wells at} {
    lassign $at x y
    foreach well $wells {
        lassign $well box shape
        if {![guard::inside [list $x $y] $box]} {
            continue
        }
        foreach r $shape {
            if {[guard::inside [list $x $y] $r]} {
                return $box
            }
        }
    }
    return ""
}

# a stream file must run record by record from HEADER to ENDLIB
proc guard::check_gds {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "no layout $path"
    }
    set in [open $path rb]
    set data [read $in]
    close $in
    set size [string length $data]
    set at 0
    set first 1
    while {$at + 4 <= $size} {
        binary scan $data @${at}Sucu length type
        if {$length < 4 || $length % 2 || $at + $length > $size} {
            return -code error "$path: broken record at byte $at"
        }
        if {$first && $type != 0} {
            return -code error "$path does not start with a HEADER record"
        }
        set first 0
        incr at $length
        if {$type == 4} {
            return $at
        }
    }
    return -code error "$path ends at byte $size without ENDLIB"
}
