* =============================================================================
* hold_bias.sp  Array source footer and retention clamp
* =============================================================================

.subckt hold_bias slp vsrc vdd vss mm=1

* -----------------------------------------------------------------------------
* Footer gate
* -----------------------------------------------------------------------------
* Long channels keep the inverter's own leakage out of the hold budget,
* since its PMOS sits off with the full supply across it in retention.
xinv_p  on slp vdd vdd sg13_lv_pmos w=0.3u l=0.25u mm_ok={mm}
xinv_n  on slp vss vss sg13_lv_nmos w=0.15u l=0.25u mm_ok={mm}

* -----------------------------------------------------------------------------
* Footer
* -----------------------------------------------------------------------------
* A read lifts vsrc by under 2 mV at ss -40 C. The bit-line precharge edge
* couples through the 16 storage nodes and lifts it by about 7 mV for 50 ps.
xfoot   vsrc on vss vss sg13_lv_nmos w=16u l=0.13u ng=8 mm_ok={mm}

* -----------------------------------------------------------------------------
* Retention clamp
* -----------------------------------------------------------------------------
* Diode-connected, so vsrc rises until the clamp takes the column's leakage.
xclamp  vsrc vsrc vss vss sg13_lv_nmos w=0.5u l=0.13u mm_ok={mm}

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* Gate line to the footer, estimated at 2 fF.
con  on vss 2f
.ends
