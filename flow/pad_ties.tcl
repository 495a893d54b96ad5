# ----------------------------------------------------------------------------
# pad_ties.tcl  one free site either side of every conb_1
# ----------------------------------------------------------------------------
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getName] eq "sky130_fd_sc_hd__conb_1"} {
    set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
    break
  }
}
