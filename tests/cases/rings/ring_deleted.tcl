prim::cell_begin ring_deleted
set cell [prim::mimarray ring_deleted {side 15.6 per_group 3 groups 2 dummies 1 columns 3}]
eval [dict get $cell draw]
select top cell
erase psd
erase psc
case_end ring_deleted [dict get $cell ports] [dict get $cell body]
