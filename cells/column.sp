* =============================================================================
* column.sp  Undrawn partner column with estimated wire loads
* =============================================================================

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel csel_b dl dlb vdd vsrc vss mm=1

xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel csel_b bl blb dl dlb vdd vsrc vss column_array mm={mm}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* Metal 2 over 16 cells of 1.6 um pitch with side coupling, estimated at
* 12 fF a line. With the 16 access junctions and the precharge and mux
* devices the line comes to about 15 fF (15.4 fF at tt from a
* constant-current discharge between 1.0 and 0.8 V).
cbl  bl  vss 12f
cblb blb vss 12f

* data-line route to the drawn core's io, 2 column pitches of Metal2
cdl  dl  vss 1f
cdlb dlb vss 1f
.ends
