* =============================================================================
* column_array.sp  Sixteen cells, precharge and mux leg
* =============================================================================

.subckt column_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel csel_b bl blb dl dlb vdd vsrc vss mm=1

* -----------------------------------------------------------------------------
* Cells, row 0 nearest the mux
* -----------------------------------------------------------------------------
x0  bl blb wl0  vdd vsrc vss bitcell mm={mm}
x1  bl blb wl1  vdd vsrc vss bitcell mm={mm}
x2  bl blb wl2  vdd vsrc vss bitcell mm={mm}
x3  bl blb wl3  vdd vsrc vss bitcell mm={mm}
x4  bl blb wl4  vdd vsrc vss bitcell mm={mm}
x5  bl blb wl5  vdd vsrc vss bitcell mm={mm}
x6  bl blb wl6  vdd vsrc vss bitcell mm={mm}
x7  bl blb wl7  vdd vsrc vss bitcell mm={mm}
x8  bl blb wl8  vdd vsrc vss bitcell mm={mm}
x9  bl blb wl9  vdd vsrc vss bitcell mm={mm}
x10 bl blb wl10 vdd vsrc vss bitcell mm={mm}
x11 bl blb wl11 vdd vsrc vss bitcell mm={mm}
x12 bl blb wl12 vdd vsrc vss bitcell mm={mm}
x13 bl blb wl13 vdd vsrc vss bitcell mm={mm}
x14 bl blb wl14 vdd vsrc vss bitcell mm={mm}
x15 bl blb wl15 vdd vsrc vss bitcell mm={mm}

* -----------------------------------------------------------------------------
* Precharge and equaliser
* -----------------------------------------------------------------------------
* 0.5 um brings a written bit line and its data line back to 90 % in
* about 0.4 ns at ss -40 C.
xpre_bl  bl  pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm}
xpre_blb blb pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok={mm}
xeq      bl  pre_b blb vdd sg13_lv_pmos w=0.3u l=0.13u mm_ok={mm}

* -----------------------------------------------------------------------------
* Column mux
* -----------------------------------------------------------------------------
* The NMOS carries the write, so it is the wider leg.
xmux_n_bl  bl  csel   dl  vss sg13_lv_nmos w=1.2u l=0.13u mm_ok={mm}
xmux_p_bl  bl  csel_b dl  vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm}
xmux_n_blb blb csel   dlb vss sg13_lv_nmos w=1.2u l=0.13u mm_ok={mm}
xmux_p_blb blb csel_b dlb vdd sg13_lv_pmos w=0.4u l=0.13u mm_ok={mm}

.ends
