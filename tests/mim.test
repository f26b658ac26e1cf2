package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {lib mimarray rmos bdpair} {
    source [file join $root prims $file.tcl]
}

# capacitance of the kit model at tt from an AC run
proc simulated_ff {w l} {
    global env
    set dir [makeDirectory mim_sim]
    set deck [file join $dir mim.sp]
    set out [open $deck w]
    puts $out "mim unit capacitance"
    puts $out ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $out "x1 a 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
    puts $out "va a 0 dc 0 ac 1"
    puts $out ".control"
    puts $out "ac lin 1 1k 1k"
    puts $out "let c_ff = imag(-i(va)) / (2 * pi * 1e3) * 1e15"
    puts $out "echo \"c_ff = \$&c_ff\""
    puts $out ".endc"
    puts $out ".end"
    close $out
    set status [catch {exec ngspice -b $deck 2>@1} log]
    removeDirectory mim_sim
    if {![regexp -line {^c_ff = ([-0-9.eE+]+)$} $log -> c]} {
        return -code error "ngspice gave no c_ff (status $status)"
    }
    return $c
}

test mim-sim-0p5 {the 0.5 pF unit simulates within 1 % of 500 fF} {
    set side [prim::mim_side 500]
    set c [simulated_ff $side $side]
    expr {abs($c / 500.0 - 1) < 0.01 ? "ok" : $c}
} ok

test mim-sim-0p25 {the 0.25 pF unit simulates within 1 % of 250 fF} {
    set side [prim::mim_side 250]
    set c [simulated_ff $side $side]
    expr {abs($c / 250.0 - 1) < 0.01 ? "ok" : $c}
} ok

test mim-side-below {a unit under the kit's 2 um side is refused} {
    catch {prim::mim_side 5} msg
    set msg
} {prim: a MIM unit of 5 fF is below the kit's 2 um side}

test mim-side-above {a unit over the kit's 30 um side is refused} {
    catch {prim::mim_side 2000} msg
    set msg
} {prim: a MIM unit of 2000 fF is above the kit's 30 um side}

cleanupTests
