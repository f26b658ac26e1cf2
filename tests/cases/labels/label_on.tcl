set root $env(PRIM_ROOT)
foreach file {lib draw} {
    source [file join $root prims $file.tcl]
}
prim::cell_begin label_on
prim::pin A m1 0 0 1 1
prim::pin B m2 2 2 3 3
if {[catch {prim::cell_end label_on $env(PRIM_OUT)} msg]} {
    puts "refused: $msg"
    exit 1
}
puts "saved"
exit 0
