Raglan-Wordline butterfly bench
* =============================================================================
* butterfly.sp  Read and write butterflies of one cell
* =============================================================================

* The halves are instantiated open loop, so the cell file is included here.
.include cells/bitcell.sp

.param wlfrac = 1
.param blfrac = 1

* -----------------------------------------------------------------------------
* Supplies and bit-line conditions
* -----------------------------------------------------------------------------
* The lines are held by ideal sources with no series resistance, because
* both margins are defined at fixed bit-line and word-line voltages.
vdd   vdd  0 {vdd}
vwl   wl   0 {vdd*wlfrac}
vbl   bl   0 {vdd*blfrac}
vblb  blb  0 {vdd}
vsw   in   0 0

* -----------------------------------------------------------------------------
* Sample cell and its reference
* -----------------------------------------------------------------------------
* Both halves see the swept node on their input, so one sweep gives both
* curves. The mismatch draw survives alterparam and reset, so every
* butterfly below belongs to the same sample cell.
xsl  in  q_s   bl  wl vdd 0 0 bitcell_half mm=1
xsr  in  qb_s  blb wl vdd 0 0 bitcell_half mm=1
xrl  in  q_r   bl  wl vdd 0 0 bitcell_half mm=0
xrr  in  qb_r  blb wl vdd 0 0 bitcell_half mm=0

* -----------------------------------------------------------------------------
* Access threshold replica
* -----------------------------------------------------------------------------
* Same size as the access device, out of the mismatch draw, 50 mV across it.
vds   dvth 0 0.05
vgs   gvth 0 0
xvth  dvth gvth 0 0 sg13_lv_nmos w=0.15u l=0.13u mm_ok=0

.control
op
let supply = v(vdd)
set supply = "$&supply"

* access threshold
dc vgs 0 $supply 2m
wrdata vth_access.dat i(vds)

* read butterfly
dc vsw 0 $supply 1m
wrdata read.dat v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd)

* write butterflies, 0 into q from bl
foreach level 100 90 83 75
  let fraction = $level/100
  if $level = 83
    let fraction = 2.5/3
  end
  set fraction = "$&fraction"
  alterparam wlfrac = $fraction
  alterparam blfrac = 0
  reset
  dc vsw 0 $supply 1m
  wrdata write_{$level}.dat v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd)
end
.endc

.end
