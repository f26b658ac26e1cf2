# project symbols, then the kit's, then xschem's own devices
if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech/xschem/sky130_fd_pr]} {
    puts stderr "xschemrc: no sky130A xschem symbols under PDK_ROOT"
    exit 1
}
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library

set netlist_type spice
set top_is_subckt 1
