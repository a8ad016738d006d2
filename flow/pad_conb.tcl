# sar_ctrl: a site of space left and right of each tie cell (conb_1) before every legalisation of the
# flow (the PRE_*_TCL hooks in flow/config.mk). Beside some cells, conb_1's implant breaks the kit's
# rule npc.2 in the GDS, which the router does not see.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
