* =============================================================================
* model_cell.sp  Write sweeps of one cell for the margin model
* =============================================================================
* Included after the corner's header and the cell netlist by
* scripts/model_bench.py, which adds the title line.

.param wlfrac = 1

* -----------------------------------------------------------------------------
* Supplies, 0 into q from bl
* -----------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vwl   wl   0 {vdd*wlfrac}
vbl   bl   0 0
vblb  blb  0 {vdd}
vsw   in   0 0

* -----------------------------------------------------------------------------
* Sample cell and its reference
* -----------------------------------------------------------------------------
xsl  in  q_s   bl  wl vdd 0 0 bitcell_half mm=1
xsr  in  qb_s  blb wl vdd 0 0 bitcell_half mm=1
xrl  in  q_r   bl  wl vdd 0 0 bitcell_half mm=0
xrr  in  qb_r  blb wl vdd 0 0 bitcell_half mm=0

.control
op
let supply = v(vdd)
set supply = "$&supply"
save v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd) @n.xsl.xax.nsg13_lv_nmos[vdss]
foreach level 100 90 83 75
  let fraction = $level/100
  if $level = 83
    let fraction = 2.5/3
  end
  set fraction = "$&fraction"
  alterparam wlfrac = $fraction
  reset
  dc vsw 0 $supply 1m
  wrdata write_{$level}.dat v(q_s) v(qb_s) v(q_r) v(qb_r) v(wl) v(vdd)
  wrdata vdss_{$level}.dat @n.xsl.xax.nsg13_lv_nmos[vdss]
end
.endc

.end
