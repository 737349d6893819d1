* =============================================================================
* core.sp  One bit: drawn column, data lines and io
* =============================================================================

* Wire loads come from the layout's extraction, so none are given here.
.subckt core wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 pre_b csel csel_b wden din sae q dl dlb vdd vsrc vss

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel csel_b bl blb dl dlb vdd vsrc vss column_array
xio dl dlb pre_b wden din sae q vdd vss io

.ends
