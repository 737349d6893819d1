* bitcell.sp  6T cell
.subckt bitcell_half in out bl wl vdd vsrc vss mm=1
xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.5u mm_ok={mm}
xpd out in vsrc vss sg13_lv_nmos w=0.22u l=0.13u mm_ok={mm}
xax bl wl out vss sg13_lv_nmos w=0.15u l=0.13u mm_ok={mm}
.ends
.subckt bitcell bl blb wl vdd vsrc vss mm=1
xl qb q bl  wl vdd vsrc vss bitcell_half mm={mm}
xr q  qb blb wl vdd vsrc vss bitcell_half mm={mm}
.ends
