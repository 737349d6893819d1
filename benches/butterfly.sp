Raglan-Wordline butterfly bench
* =============================================================================
* butterfly.sp  Read and write butterflies of one cell
* =============================================================================

* The halves are instantiated open loop, so the cell file is included here.
.include cells/bitcell.sp

.param wlfrac = 1
.param blfrac = 1
.param shift  = 0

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
* butterfly below belongs to the same sample cell. The gate of the sample's
* bl-side access device sits on its own source, which the tracking test
* moves by 20 mV either way.
vshift wls  wl  {shift}
xsl  in  q_s   bl  wls vdd 0 0 bitcell_half mm=1
xsr  in  qb_s  blb wl vdd 0 0 bitcell_half mm=1
xrl  in  q_r   bl  wl vdd 0 0 bitcell_half mm=0
xrr  in  qb_r  blb wl vdd 0 0 bitcell_half mm=0

.control
op
let supply = v(vdd)
set supply = "$&supply"

* read butterfly
dc vsw 0 $supply 1m
wrdata read.dat v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd)

* write butterflies, 0 into q from bl
* Each lowered level is swept again with the bl-side access gate 20 mV up
* and down, and PSP's saturation voltage of that device is kept beside it.
save v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd) @n.xsl.xax.nsg13_lv_nmos[vdss]
alterparam blfrac = 0
foreach level 100 90 83 75
  let fraction = $level/100
  if $level = 83
    let fraction = 2.5/3
  end
  set fraction = "$&fraction"
  alterparam wlfrac = $fraction
  alterparam shift = 0
  reset
  dc vsw 0 $supply 1m
  wrdata write_{$level}.dat v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd)
  if $level < 100
    wrdata vdss_{$level}.dat @n.xsl.xax.nsg13_lv_nmos[vdss]
    alterparam shift = 0.02
    reset
    dc vsw 0 $supply 1m
    wrdata write_{$level}_up.dat v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd)
    alterparam shift = -0.02
    reset
    dc vsw 0 $supply 1m
    wrdata write_{$level}_down.dat v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd)
  end
end
.endc

.end
