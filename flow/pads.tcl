# PRE_DETAIL_PLACE / PRE_CTS: the tap | buf_1 | tap group abuts by design (flow/place.tcl);
# every other cell keeps the global padding (config.mk), so no gap between neighbours is
# narrower than two sites (NWell spacing).
set_placement_padding -instances [get_cells {u_tap_l u_buf_a1 u_tap_r}] -left 0 -right 0
