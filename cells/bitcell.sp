* =============================================================================
* bitcell.sp  6T SRAM cell and its half
* =============================================================================

* -----------------------------------------------------------------------------
* Half cell
* -----------------------------------------------------------------------------
* Pull-up W 0.3 L 0.5. At W 0.15 the read SNM at ff 85 C was 78 mV mean and
* 12 mV sigma over 20 samples, short of mean minus 4 sigma of 30 mV. The
* stronger load also lifts the write trip by about 30 mV, so more samples
* keep the access device saturated at the 83 % level at ss 85 C. A load
* strong enough to keep all of them saturated needs a stronger write path
* at the 75 % code, which takes the supply current over its limit
* (Raglan-Wordline design notes, section 1.5). The long channel holds the
* load's off current down.
*
* Junctions are given for a mirrored cell rather than taken from the kit's
* isolated-device default (0.34 um extension). Contacts on bl, vdd and vsrc
* are shared with the neighbour (0.17 um each). The NMOS side of the storage
* node is one uncontacted diffusion (0.14 um), and the load drain keeps its
* own contact (0.34 um).
.subckt bitcell_half in out bl wl vdd vsrc vss mm=1
* load
xpu out in vdd  vdd sg13_lv_pmos w=0.3u  l=0.5u  mm_ok={mm}
+   ad=0.102p  pd=1.28u as=0.051p  ps=0.94u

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
