# ----------------------------------------------------------------------------
# padding.tcl: one free site beside each tie cell
# ----------------------------------------------------------------------------

# A conb_1 that abuts some cells breaks the kit's npc.2 spacing in the GDS, so
# it keeps one site clear on each side through every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
