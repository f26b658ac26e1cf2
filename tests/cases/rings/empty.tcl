prim::cell_begin empty
case_end empty {} {}
