* =============================================================================
* bitcell.sp  6T SRAM cell and its half
* =============================================================================

* -----------------------------------------------------------------------------
* Half cell
* -----------------------------------------------------------------------------
* Pull-up W 0.4 L 0.2. The strong load raises the write trip, so the
* access device stays saturated at the write trip at every lowered level
* and WNM tracks its threshold (Raglan-Wordline design notes, section 1.6).
* The first cut's W 0.3 L 0.5 left it linear at 90 and 83 % at ss 85 C.

* Junctions are given for a mirrored cell rather than taken from the kit's
* isolated-device default (0.34 um extension). Contacts on bl, vdd and vsrc
* are shared with the neighbour (0.17 um each). The NMOS side of the storage
* node is one uncontacted diffusion (0.14 um), and the load drain keeps its
* own contact (0.34 um).
.subckt bitcell_half in out bl wl vdd vsrc vss mm=1
* load
xpu out in vdd  vdd sg13_lv_pmos w=0.4u  l=0.2u  mm_ok={mm}
+   ad=0.136p  pd=1.48u as=0.068p  ps=1.14u

* driver, 1.5 x access for read stability
xpd out in vsrc vss sg13_lv_nmos w=0.22u l=0.13u mm_ok={mm}
+   ad=0.031p  pd=0.72u as=0.0374p ps=0.78u

* access, minimum size
xax bl  wl out  vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm}
+   ad=0.0255p pd=0.64u as=0.021p  ps=0.58u
.ends

* -----------------------------------------------------------------------------
* Cell, q on the bl side
* -----------------------------------------------------------------------------
.subckt bitcell bl blb wl vdd vsrc vss mm=1
xl qb q  bl  wl vdd vsrc vss bitcell_half mm={mm}
xr q  qb blb wl vdd vsrc vss bitcell_half mm={mm}
.ends
