namespace eval biquad {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable predictions [file join $root design predictions.csv]

    # Table 1 functions as sums of the single-input runs, each input with its weight
    variable vm_cases {
        lp vo2 {V1 1}
        hp vo2 {V5 1}
        bp vo2 {V3 1}
        bs vo2 {V1 1 V5 1}
        ap vo2 {V1 1 V4 1 V5 1}
        lp vo1 {V1 1}
        lp vo3 {V1 1 V5 1}
    }
    # I2 is drawn out of Y, so its run gives the inverted band-pass
    variable cm_cases {
        lp {I1 1}
        hp {I3 1}
        bp {I2 1}
        bs {I1 1 I3 1}
        ap {I1 1 I2 1 I3 1}
    }
    variable points {f0div10 0.1 f0 1.0 f0x10 10.0}

    # DC stands for the lowest frequency only this far below f0
    variable dc_span 100.0
    variable grid_tolerance 1e-9
    variable capacitance 20e-12
    # VO2 swing from 40 ms to 50 ms that marks an oscillating filter
    variable ring_limit 0.01
}

proc biquad::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# wrdata file with wr_singlescale and wr_vecnames: frequencies and one list of {re im} for each vector asked for
proc biquad::read_data {path vectors} {
    if {![file exists $path]} {
        error "$path: no such data file"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    # header
    set number 0
    set header {}
    foreach line $lines {
        incr number
        set header [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $header] > 0} {
            break
        }
    }
    if {[llength $header] == 0} {
        error "$path: empty file"
    }
    if {[lindex $header 0] ne "frequency"} {
        error "$path:$number: header starts with \"[lindex $header 0]\" where wrdata writes frequency"
    }
    if {[llength $header] % 2 == 0} {
        error "$path:$number: header of [llength $header] names, not frequency and pairs of real and imaginary columns"
    }
    set columns {}
    for {set index 1} {$index < [llength $header]} {incr index 2} {
        set name [lindex $header $index]
        if {[lindex $header $index+1] ne $name} {
            error "$path:$number: column [expr {$index + 1}] is $name but column [expr {$index + 2}] is [lindex $header $index+1]"
        }
        if {[dict exists $columns $name]} {
            error "$path:$number: vector $name is written twice"
        }
        dict set columns $name $index
    }
    foreach vector $vectors {
        if {![dict exists $columns [string tolower $vector]]} {
            error "$path: no vector $vector, the file holds [join [dict keys $columns] {, }]"
        }
    }

    # rows
    set frequencies {}
    set responses [dict create]
    foreach vector $vectors {
        dict set responses $vector {}
    }
    foreach line [lrange $lines $number end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields where the header names [llength $header]"
        }
        foreach field $fields {
            if {![biquad::number $field]} {
                error "$path:$number: not a number: \"$field\""
            }
        }
        set frequency [expr {double([lindex $fields 0])}]
        if {$frequency <= 0} {
            error "$path:$number: frequency $frequency Hz is not positive"
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "$path:$number: frequency $frequency Hz does not rise above [lindex $frequencies end] Hz"
        }
        lappend frequencies $frequency
        foreach vector $vectors {
            set index [dict get $columns [string tolower $vector]]
            dict lappend responses $vector [list [expr {double([lindex $fields $index])}] [expr {double([lindex $fields $index+1])}]]
        }
    }
    if {[llength $frequencies] < 2} {
        error "$path: too few points for a frequency response ([llength $frequencies])"
    }
    dict create path $path frequencies $frequencies responses $responses
}

proc biquad::same_grid {reference data} {
    variable grid_tolerance
    set expected [dict get $reference frequencies]
    set found [dict get $data frequencies]
    set path [dict get $data path]
    set other [file tail [dict get $reference path]]
    if {[llength $found] != [llength $expected]} {
        error "$path: [llength $found] frequencies where $other has [llength $expected], so the runs cannot be summed"
    }
    set row 0
    foreach frequency $found want $expected {
        incr row
        if {abs($frequency - $want) > $grid_tolerance * $want} {
            error "$path: point $row is at $frequency Hz where $other has $want Hz, so the runs cannot be summed"
        }
    }
}

# one data file for each input, named prefix plus the input in lower case, all on one grid
proc biquad::load {folder prefix inputs vectors} {
    set runs {}
    foreach input $inputs {
        set data [biquad::read_data [file join $folder $prefix[string tolower $input].txt] $vectors]
        if {[dict size $runs] > 0} {
            biquad::same_grid [lindex [dict values $runs] 0] $data
        }
        dict set runs $input $data
    }
    return $runs
}

# superposition of the runs of a sources dict at one vector
proc biquad::combine {runs sources vector} {
    set total {}
    dict for {input weight} $sources {
        set response [dict get $runs $input responses $vector]
        if {[llength $total] == 0} {
            set total [lmap value $response {list 0.0 0.0}]
        }
        set total [lmap sum $total value $response {
            list [expr {[lindex $sum 0] + $weight * [lindex $value 0]}] [expr {[lindex $sum 1] + $weight * [lindex $value 1]}]
        }]
    }
    return $total
}

proc biquad::frequencies {runs} {
    dict get [lindex [dict values $runs] 0] frequencies
}

# response named by vector and files, for messages
proc biquad::label {runs sources vector} {
    set files [lmap input [dict keys $sources] {file tail [dict get $runs $input path]}]
    return "$vector of [join $files { + }]"
}

# phase in degrees, unwrapped from the lowest frequency
proc biquad::unwrap {response} {
    set phases {}
    set previous {}
    foreach value $response {
        set phase [expr {atan2([lindex $value 1], [lindex $value 0]) * 180 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$previous + [biquad::wrap [expr {$phase - $previous}]]}]
        }
        lappend phases $phase
        set previous $phase
    }
    return $phases
}

# into -180 .. 180 degrees
proc biquad::wrap {degrees} {
    expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}
}

# grid point above the target and the fraction of the last step in log frequency
proc biquad::bracket {frequencies target label} {
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    if {$target < $low * (1 - 1e-12) || $target > $high * (1 + 1e-12)} {
        error "$label: [format %.6g $target] Hz lies outside the grid of [format %.6g $low] to [format %.6g $high] Hz"
    }
    set index 1
    while {$index < [llength $frequencies] - 1 && [lindex $frequencies $index] < $target} {
        incr index
    }
    set below [expr {log10([lindex $frequencies $index-1])}]
    set above [expr {log10([lindex $frequencies $index])}]
    set fraction [expr {(log10($target) - $below) / ($above - $below)}]
    list $index [expr {min(1.0, max(0.0, $fraction))}]
}

# gain in dB at the target, log magnitude interpolated against log frequency
proc biquad::gain_db {frequencies response target label} {
    lassign [biquad::bracket $frequencies $target $label] index fraction
    set levels {}
    foreach point [list [expr {$index - 1}] $index] {
        set size [tcl::mathfunc::hypot {*}[lindex $response $point]]
        if {$size == 0} {
            error "$label: zero response at [lindex $frequencies $point] Hz, which has no level in dB"
        }
        lappend levels [expr {20 * log10($size)}]
    }
    lassign $levels below above
    expr {$below + $fraction * ($above - $below)}
}

proc biquad::phase_at {frequencies phases target label} {
    lassign [biquad::bracket $frequencies $target $label] index fraction
    set below [lindex $phases $index-1]
    expr {$below + $fraction * ([lindex $phases $index] - $below)}
}

# natural frequency, where the phase first falls through -90 degrees
proc biquad::natural {frequencies response label} {
    set phases [biquad::unwrap $response]
    for {set index 1} {$index < [llength $phases]} {incr index} {
        set below [lindex $phases $index-1]
        set above [lindex $phases $index]
        if {$below > -90 && $above <= -90} {
            set low [expr {log10([lindex $frequencies $index-1])}]
            set high [expr {log10([lindex $frequencies $index])}]
            return [expr {10 ** ($low + (-90 - $below) / ($above - $below) * ($high - $low))}]
        }
    }
    error "$label: phase never crosses -90 degrees, it runs from [format %.1f [lindex $phases 0]]\
        to [format %.1f [lindex $phases end]] degrees"
}

# f0, Q and DC gain of a low-pass response, DC read at the lowest frequency
proc biquad::low_pass {frequencies response label} {
    variable dc_span
    set f0 [biquad::natural $frequencies $response $label]
    set lowest [lindex $frequencies 0]
    if {$lowest * $dc_span > $f0} {
        error "$label: the lowest frequency [format %.6g $lowest] Hz is within $dc_span times f0 =\
            [format %.6g $f0] Hz, too close to stand for DC"
    }
    set dc_db [biquad::gain_db $frequencies $response $lowest $label]
    set peak_db [biquad::gain_db $frequencies $response $f0 $label]
    dict create f0 $f0 q [expr {10 ** (($peak_db - $dc_db) / 20)}] dc_db $dc_db
}

# f0_hz and q of the design for one corner and supply
proc biquad::prediction {corner vdd {path {}}} {
    variable predictions
    if {$path eq ""} {
        set path $predictions
    }
    if {![file exists $path]} {
        error "$path: no such predictions file"
    }
    if {![biquad::number $vdd]} {
        error "supply \"$vdd\" is not a number"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set header {}
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set cells [lmap cell [split $line ,] {string trim $cell}]
        if {[llength $header] == 0} {
            set header $cells
            foreach name {corner vdd f0_hz q} {
                if {$name ni $header} {
                    error "$path:$number: no column $name"
                }
            }
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "$path:$number: [llength $cells] cells where the header names [llength $header]"
        }
        set row [dict create {*}[concat {*}[lmap name $header cell $cells {list $name $cell}]]]
        if {[dict get $row corner] ne $corner || ![biquad::number [dict get $row vdd]]
            || abs([dict get $row vdd] - $vdd) > 1e-6} {
            continue
        }
        if {[llength $found] > 0} {
            error "$path:$number: a second row for corner $corner at $vdd V"
        }
        foreach name {f0_hz q} {
            if {![biquad::number [dict get $row $name]] || [dict get $row $name] <= 0} {
                error "$path:$number: $name \"[dict get $row $name]\" is not a positive number"
            }
        }
        set found [dict create f0_hz [expr {double([dict get $row f0_hz])}] q [expr {double([dict get $row q])}]]
    }
    if {[llength $found] == 0} {
        error "$path: no prediction for corner $corner at $vdd V"
    }
    return $found
}

# gains at f0/10, f0 and 10 f0 under prefix_ names
proc biquad::gains {frequencies response f0 prefix label} {
    variable points
    set figures {}
    foreach {name ratio} $points {
        lappend figures ${prefix}_${name}_db [biquad::gain_db $frequencies $response [expr {$ratio * $f0}] $label]
    }
    return $figures
}

# figures of the voltage-mode runs, as a list of names and values
proc biquad::ac {folder corner vdd} {
    variable vm_cases
    set runs [biquad::load $folder ac_ {V1 V3 V4 V5} {v(vo1) v(vo2) v(vo3)}]
    set frequencies [biquad::frequencies $runs]
    set predicted [biquad::prediction $corner $vdd]

    set lp [biquad::combine $runs {V1 1} v(vo2)]
    set filter [biquad::low_pass $frequencies $lp [biquad::label $runs {V1 1} v(vo2)]]
    set f0 [dict get $filter f0]
    set figures [list f0_hz $f0 f0_ratio [expr {$f0 / [dict get $predicted f0_hz]}] \
        q [dict get $filter q] q_ratio [expr {[dict get $filter q] / [dict get $predicted q]}] \
        lp_dc_db [dict get $filter dc_db]]

    foreach {function output sources} $vm_cases {
        if {$output ne "vo2"} {
            continue
        }
        set label [biquad::label $runs $sources v($output)]
        lappend figures {*}[biquad::gains $frequencies [biquad::combine $runs $sources v($output)] $f0 $function $label]
    }
    foreach {function output sources} $vm_cases {
        if {$output eq "vo2"} {
            continue
        }
        set label [biquad::label $runs $sources v($output)]
        set other [biquad::low_pass $frequencies [biquad::combine $runs $sources v($output)] $label]
        lappend figures ${output}_f0_hz [dict get $other f0] ${output}_dc_db [dict get $other dc_db]
    }
    return $figures
}

# ideal second-order high-pass of unity gain at high frequency
proc biquad::ideal_high_pass {frequency f0 q} {
    set x [expr {double($frequency) / $f0}]
    expr {$x ** 2 / hypot(1 - $x ** 2, $x / $q)}
}

# figures of the current-mode runs
proc biquad::cm {folder} {
    variable cm_cases
    set runs [biquad::load $folder cm_ {I1 I2 I3} {i(vio1) i(vio2)}]
    set frequencies [biquad::frequencies $runs]

    set lp [biquad::combine $runs {I1 1} i(vio1)]
    set filter [biquad::low_pass $frequencies $lp [biquad::label $runs {I1 1} i(vio1)]]
    set f0 [dict get $filter f0]
    set q [dict get $filter q]
    set figures [list cm_f0_hz $f0 cm_q $q]
    foreach {function sources} $cm_cases {
        set label [biquad::label $runs $sources i(vio1)]
        lappend figures {*}[biquad::gains $frequencies [biquad::combine $runs $sources i(vio1)] $f0 cm_$function $label]
    }

    # high-pass against the ideal one of the same f0 and Q
    set top [expr {10 * $f0}]
    set measured_db [dict get $figures cm_hp_f0x10_db]
    lappend figures cm_hp_error_db_f0x10 [expr {$measured_db - 20 * log10([biquad::ideal_high_pass $top $f0 $q])}]

    # IO2 against IO1 of the low-pass run
    set opposite [biquad::combine $runs {I1 1} i(vio2)]
    set checked [list [expr {$f0 / 10}] $top]
    foreach frequency $frequencies {
        if {$frequency > $f0 / 10 && $frequency < $top} {
            lappend checked $frequency
        }
    }
    set labels [list [biquad::label $runs {I1 1} i(vio2)] [biquad::label $runs {I1 1} i(vio1)]]
    set balance 0.0
    foreach frequency $checked {
        set difference [expr {[biquad::gain_db $frequencies $opposite $frequency [lindex $labels 0]]
            - [biquad::gain_db $frequencies $lp $frequency [lindex $labels 1]]}]
        set balance [expr {max($balance, abs($difference))}]
    }
    lappend figures cm_io2_balance_db $balance
    return $figures
}

# figures of the tuning runs, the LP at VO2 with ISET/sqrt(10) and with ISET sqrt(10)
proc biquad::tune {folder} {
    set figures {}
    foreach setting {low high} {
        set data [biquad::read_data [file join $folder tune_$setting.txt] {v(vo2)}]
        set label "v(vo2) of tune_$setting.txt"
        set filter [biquad::low_pass [dict get $data frequencies] [dict get $data responses v(vo2)] $label]
        lappend figures f0_${setting}_hz [dict get $filter f0] q_${setting} [dict get $filter q]
    }
    lappend figures f0_span [expr {[dict get $figures f0_high_hz] / [dict get $figures f0_low_hz]}]
    return $figures
}

# measured functions at f0/10, f0 and 10 f0 against the ideal DDTA biquad of the measured f0, Q and
# LP DC gain, one row each; the ngspice runs of the model go under folder/ideal
proc biquad::ideal {folder} {
    variable root
    variable vm_cases
    variable points
    variable capacitance
    if {![namespace exists ::topology]} {
        uplevel #0 [list source [file join $root design topology.tcl]]
    }
    set runs [biquad::load $folder ac_ {V1 V3 V4 V5} {v(vo1) v(vo2) v(vo3)}]
    set frequencies [biquad::frequencies $runs]
    set filter [biquad::low_pass $frequencies [biquad::combine $runs {V1 1} v(vo2)] [biquad::label $runs {V1 1} v(vo2)]]
    set f0 [dict get $filter f0]
    set q [dict get $filter q]
    set dc_gain [expr {10 ** ([dict get $filter dc_db] / 20)}]

    set omega [expr {2 * acos(-1) * $f0}]
    set gm3 [expr {$omega * $capacitance / $q}]
    set model [dict create gm1 [expr {$gm3 * $dc_gain}] gm2 [expr {$omega * $capacitance * $q}] \
        gm3 $gm3 gm4 $gm3 c1 $capacitance c2 $capacitance]
    set ratios [dict values $points]
    set targets [lmap ratio $ratios {expr {$ratio * $f0}}]

    set rows [list [format "%-8s %-6s %6s %11s %11s %13s %12s %12s %14s" function output ratio \
        measured_db ideal_db difference_db measured_deg ideal_deg difference_deg]]
    foreach {function output sources} $vm_cases {
        set name ${function}_$output
        set label [biquad::label $runs $sources v($output)]
        set response [biquad::combine $runs $sources v($output)]
        set phases [biquad::unwrap $response]
        set expected [topology::simulate $model $sources [string totitle $output] $targets [file join $folder ideal $name]]
        foreach ratio $ratios target $targets value $expected {
            set measured_db [biquad::gain_db $frequencies $response $target $label]
            set measured_deg [biquad::wrap [biquad::phase_at $frequencies $phases $target $label]]
            # the model's BS notch at f0 can be exact, and it is read as -300 dB
            set ideal_db [expr {20 * log10(max([::math::complexnumbers::mod $value], 1e-15))}]
            set ideal_deg [expr {[::math::complexnumbers::arg $value] * 180 / acos(-1)}]
            lappend rows [format "%-8s %-6s %6g %11.4f %11.4f %13.4f %12.2f %12.2f %14.3f" $function $output $ratio \
                $measured_db $ideal_db [expr {$measured_db - $ideal_db}] \
                $measured_deg $ideal_deg [biquad::wrap [expr {$measured_deg - $ideal_deg}]]]
        }
    }
    join $rows \n
}

# the words after the tag of each log line whose first word is the tag
proc biquad::tagged {text tag} {
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $tag} {
            lappend lines [lrange $words 1 end]
        }
    }
    return $lines
}

# dc_point lines of the dc bench: gmin, V1 level, VCM, VO2 at the operating point, after 100 ms and
# at the end of the hold, and the drift of the last quarter, all in volts
proc biquad::dc_points {text} {
    set points {}
    foreach fields [biquad::tagged $text dc_point] {
        if {[llength $fields] != 7} {
            error "dc_point line of [llength $fields] fields: \"dc_point $fields\""
        }
        set values [concat [lmap field [lrange $fields 0 1] {biquad::engineering $field}] [lrange $fields 2 end]]
        foreach value $values {
            if {![biquad::number $value]} {
                error "dc_point line with a garbled value: \"dc_point $fields\""
            }
        }
        lappend points $values
    }
    if {![llength $points]} {
        error "no dc_point line"
    }
    return $points
}

# ngspice prints the loop values as written (10m, 1e-15)
proc biquad::engineering {text} {
    if {[regexp {^(-?[0-9.]+(?:e-?[0-9]+)?)([munpf]?)$} $text - mantissa suffix]} {
        set scale [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $suffix]
        return [expr {$mantissa * $scale}]
    }
    return $text
}

# gain of each step from VCM, and the one further from 0 dB; a step that does not rise reads -200 dB
proc biquad::worse_step {low middle high} {
    lassign $low v_low out_low
    lassign $middle v_middle out_middle
    lassign $high v_high out_high
    set worst 0.0
    foreach {a b c d} [list $v_middle $out_middle $v_high $out_high $v_low $out_low $v_middle $out_middle] {
        set gain [expr {($d - $b) / ($c - $a)}]
        set db [expr {$gain > 0 ? 20.0 * log10($gain) : -200.0}]
        if {abs($db) > abs($worst)} {
            set worst $db
        }
    }
    return $worst
}

# VO2's swing after the supplies come on, from the one dc_ring line
proc biquad::dc_ring {text} {
    set swings {}
    foreach fields [biquad::tagged $text dc_ring] {
        if {[llength $fields] != 1 || ![biquad::number [lindex $fields 0]] || [lindex $fields 0] < 0} {
            error "garbled dc_ring line: \"dc_ring $fields\""
        }
        lappend swings [lindex $fields 0]
    }
    if {[llength $swings] != 1} {
        error "[llength $swings] dc_ring lines, where one was expected"
    }
    return [lindex $swings 0]
}

# lp_dc_gain_db of each gmin from the operating points and from the ends of the holds, and the DC
# level of VO2 at V1 = VCM; a point that moved more than 5 mV in 100 ms reads its held value, and
# a hold whose last quarter drifts more than 0.1 mV reads -200 dB; a filter whose VO2 swings by
# more than 10 mV from 40 ms to 50 ms oscillates, and reads -200 dB with no operating point
proc biquad::dc {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "no run.log in $folder"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set swing [biquad::dc_ring $text]
    set figures [list vo2_swing_mv [expr {1000.0 * $swing}]]
    if {$swing > $biquad::ring_limit} {
        if {[llength [biquad::tagged $text dc_point]]} {
            error "dc_point lines after a swing of [expr {1000.0 * $swing}] mV"
        }
        return [concat $figures lp_dc_gain_db -200.0]
    }
    set points [biquad::dc_points $text]
    set settings {}
    foreach point $points {
        if {[lindex $point 0] ni $settings} {
            lappend settings [lindex $point 0]
        }
    }
    foreach leak $settings {
        set rows [lsort -real -index 1 [lsearch -all -inline -real -index 0 $points $leak]]
        if {[llength $rows] != 3} {
            error "[llength $rows] levels at gmin $leak, where three were expected"
        }
        set from_op {}
        set from_hold {}
        set settled 1
        foreach row $rows {
            lassign $row - level vcm op held end drift
            lappend from_op [list $level [expr {abs($held - $op) > 5e-3 ? $held : $op}]]
            lappend from_hold [list $level $end]
            if {$drift > 1e-4} {
                set settled 0
            }
        }
        lappend figures lp_dc_gain_db [biquad::worse_step {*}$from_op]
        lappend figures lp_dc_gain_db [expr {$settled ? [biquad::worse_step {*}$from_hold] : -200.0}]
        lassign [lindex $rows 1] - level vcm op held
        if {$level != 0} {
            error "no point at V1 = VCM for gmin $leak"
        }
        lappend figures vo2_dc_mv [expr {1000.0 * ([lindex $from_op 1 1] - $vcm)}]
    }
    return $figures
}

proc biquad::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# name = value lines, only once every figure is known and a number
proc biquad::report {figures} {
    set lines {}
    foreach {name value} $figures {
        if {![biquad::number $value]} {
            error "figure $name has no value: \"$value\""
        }
        lappend lines "$name = [format %.6g $value]"
    }
    puts [join $lines \n]
}

proc biquad::main {command folder} {
    switch -- $command {
        ac { biquad::report [biquad::ac $folder [biquad::setting SIGNOFF_CORNER] [biquad::setting SIGNOFF_VDD]] }
        cm { biquad::report [biquad::cm $folder] }
        tune { biquad::report [biquad::tune $folder] }
        dc { biquad::report [biquad::dc $folder] }
        ideal { puts [biquad::ideal $folder] }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    set folder [lindex $argv 1]
    if {$folder eq "" && $command ne "ideal" && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    }
    if {$command ni {ac cm tune dc ideal} || [llength $argv] > 2 || $folder eq ""} {
        puts stderr "usage: tclsh biquad.tcl ac|cm|tune|dc ?FOLDER? (FOLDER defaults to SIGNOFF_DIR), or tclsh biquad.tcl ideal FOLDER"
        exit 2
    }
    if {[catch {biquad::main $command $folder} message]} {
        puts stderr "biquad $command: $message"
        exit 1
    }
}
