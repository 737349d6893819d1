* =============================================================================
* core.sp  Bit slice: column pair, mux and io
* =============================================================================

* Wire loads come from the layout's extraction, so none are given here.
* Column 0 is selected by A0 = 0 and column 1 by A0 = 1.
.subckt core wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 pre_b csel0 csel0_b csel1 csel1_b wden din sae q dl dlb vdd vsrc vss

xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b bl0 blb0 dl dlb vdd vsrc vss column_array
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel1 csel1_b bl1 blb1 dl dlb vdd vsrc vss column_array
xio dl dlb pre_b wden din sae q vdd vss io

.ends
