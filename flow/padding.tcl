# Tie cell padding

# Pad conb_1 by one site each side, because beside some cells it breaks the kit's npc.2 rule.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
