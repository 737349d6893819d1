* =============================================================================
* core.sp  One bit: column, data lines and io
* =============================================================================

.subckt core wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 pre_b csel csel_b wden din sae q dl dlb vdd vsrc vss

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel csel_b dl dlb vdd vsrc vss column
xio dl dlb pre_b wden din sae q vdd vss io

* data-line wire
* 2 column pitches of Metal2 (about 6 um) to the partner column's mux leg,
* 1 fF, plus the sense-amplifier routing, 2 fF in all
cdl  dl  vss 2f
cdlb dlb vss 2f

.ends
