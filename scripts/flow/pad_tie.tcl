# Keep conb_1 one site away from its neighbours before every legalisation, because
# it breaks npc.2 beside some cells.
if { [[ord::get_db] findMaster sky130_fd_sc_hd__conb_1] != "NULL" } {
  set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}
