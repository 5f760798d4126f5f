# One site of padding either side of the tie cell, so no neighbour breaks npc.2. ORFS runs each
# stage in a fresh OpenROAD, so every stage that legalises sources this first (see config.mk).
# A per-master padding is kept apart from the stage scripts' own set_placement_padding -global.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
