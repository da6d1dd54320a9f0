# Padding around tie cells

# A conb_1 placed hard against some cells leaves an npc gap under the
# minimum (npc.2), so every legalisation keeps a site clear on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
