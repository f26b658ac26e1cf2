set root $env(PRIM_ROOT)
foreach file {lib draw} {
    source [file join $root prims $file.tcl]
}
prim::cell_begin label_off
prim::pin A m1 0 0 1 1
prim::rect m1 2 2 3 3
label B c m2
lappend prim::labels B
if {[catch {prim::cell_end label_off $env(PRIM_OUT)} msg]} {
    puts "refused: $msg"
    exit 1
}
puts "saved"
exit 0
