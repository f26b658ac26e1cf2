prim::cell_begin ring_open
set cell [prim::mimarray ring_open {side 15.6 per_group 1 groups 1 dummies 1}]
lassign [eval [dict get $cell draw]] x0 y0 x1 y1
set y [expr {($y0 + $y1) / 2.0}]
prim::clear psd [expr {$x1 - 0.6}] [expr {$y - 0.5}] [expr {$x1 + 0.1}] [expr {$y + 0.5}]
prim::clear psc [expr {$x1 - 0.6}] [expr {$y - 0.5}] [expr {$x1 + 0.1}] [expr {$y + 0.5}]
case_end ring_open [dict get $cell ports] [dict get $cell body]
