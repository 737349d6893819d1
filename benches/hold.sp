Raglan-Wordline hold bench
* =============================================================================
* hold.sp  Column leakage in retention
* =============================================================================

.param t_sleep = 2n
.param t_hold  = 4m

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
* Each column has its own VDD source, so its current is read alone.
vdd_sample    vdd_s  0 {vdd}
vdd_nominal   vdd_n  0 {vdd}
vctl          vctl   0 {vdd}

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------
* Precharge is released at 1 ns and SLEEP rises at 2 ns. SLEEP falls again
* after 4 ms to time the restore of vsrc.
vpre   pre_src 0 pwl(0 0 1n 0 1.08n {vdd})
vslp   slp_src 0 pwl(0 0 {t_sleep} 0 {t_sleep+80p} {vdd}
+                    {t_hold} {vdd} {t_hold+80p} 0)
rpre   pre_src pre_b 1k
rslp   slp_src slp   1k
rcsel  0       csel   1k
rcselb vctl    csel_b 1k
rwl    0       wl     1k

* -----------------------------------------------------------------------------
* Sample column and its hold bias
* -----------------------------------------------------------------------------
* The data lines are held at VDD through the io precharge's impedance, so
* leakage through the open mux is counted.
xcol_s wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+      pre_b csel csel_b bl_s blb_s dl_s dlb_s vdd_s vsrc_s 0 column_array mm=1
xbias_s slp vsrc_s vdd_s 0 hold_bias mm=1
rdl_s   vdd_s dl_s  1k
rdlb_s  vdd_s dlb_s 1k

* -----------------------------------------------------------------------------
* Nominal column and its hold bias
* -----------------------------------------------------------------------------
xcol_n wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+      pre_b csel csel_b bl_n blb_n dl_n dlb_n vdd_n vsrc_n 0 column_array mm=0
xbias_n slp vsrc_n vdd_n 0 hold_bias mm=0
rdl_n   vdd_n dl_n  1k
rdlb_n  vdd_n dlb_n 1k

* -----------------------------------------------------------------------------
* Stored data
* -----------------------------------------------------------------------------
* Pattern 1011 0010 0110 1101 from row 0, the same in both columns.
.ic v(xcol_s.x0.q)={vdd}  v(xcol_s.x0.qb)=0   v(xcol_n.x0.q)={vdd}  v(xcol_n.x0.qb)=0
.ic v(xcol_s.x1.q)=0      v(xcol_s.x1.qb)={vdd} v(xcol_n.x1.q)=0    v(xcol_n.x1.qb)={vdd}
.ic v(xcol_s.x2.q)={vdd}  v(xcol_s.x2.qb)=0   v(xcol_n.x2.q)={vdd}  v(xcol_n.x2.qb)=0
.ic v(xcol_s.x3.q)={vdd}  v(xcol_s.x3.qb)=0   v(xcol_n.x3.q)={vdd}  v(xcol_n.x3.qb)=0
.ic v(xcol_s.x4.q)=0      v(xcol_s.x4.qb)={vdd} v(xcol_n.x4.q)=0    v(xcol_n.x4.qb)={vdd}
.ic v(xcol_s.x5.q)=0      v(xcol_s.x5.qb)={vdd} v(xcol_n.x5.q)=0    v(xcol_n.x5.qb)={vdd}
.ic v(xcol_s.x6.q)={vdd}  v(xcol_s.x6.qb)=0   v(xcol_n.x6.q)={vdd}  v(xcol_n.x6.qb)=0
.ic v(xcol_s.x7.q)=0      v(xcol_s.x7.qb)={vdd} v(xcol_n.x7.q)=0    v(xcol_n.x7.qb)={vdd}
.ic v(xcol_s.x8.q)=0      v(xcol_s.x8.qb)={vdd} v(xcol_n.x8.q)=0    v(xcol_n.x8.qb)={vdd}
.ic v(xcol_s.x9.q)={vdd}  v(xcol_s.x9.qb)=0   v(xcol_n.x9.q)={vdd}  v(xcol_n.x9.qb)=0
.ic v(xcol_s.x10.q)={vdd} v(xcol_s.x10.qb)=0  v(xcol_n.x10.q)={vdd} v(xcol_n.x10.qb)=0
.ic v(xcol_s.x11.q)=0     v(xcol_s.x11.qb)={vdd} v(xcol_n.x11.q)=0  v(xcol_n.x11.qb)={vdd}
.ic v(xcol_s.x12.q)={vdd} v(xcol_s.x12.qb)=0  v(xcol_n.x12.q)={vdd} v(xcol_n.x12.qb)=0
.ic v(xcol_s.x13.q)={vdd} v(xcol_s.x13.qb)=0  v(xcol_n.x13.q)={vdd} v(xcol_n.x13.qb)=0
.ic v(xcol_s.x14.q)=0     v(xcol_s.x14.qb)={vdd} v(xcol_n.x14.q)=0  v(xcol_n.x14.qb)={vdd}
.ic v(xcol_s.x15.q)={vdd} v(xcol_s.x15.qb)=0  v(xcol_n.x15.q)={vdd} v(xcol_n.x15.qb)=0

.options method=gear reltol=1e-4

.control
save i(vdd_sample) i(vdd_nominal) v(vsrc_s) v(vsrc_n) v(slp) v(vctl)
+ v(xcol_s.x0.q) v(xcol_s.x1.q) v(xcol_s.x2.q) v(xcol_s.x3.q)
+ v(xcol_s.x4.q) v(xcol_s.x5.q) v(xcol_s.x6.q) v(xcol_s.x7.q)
+ v(xcol_s.x8.q) v(xcol_s.x9.q) v(xcol_s.x10.q) v(xcol_s.x11.q)
+ v(xcol_s.x12.q) v(xcol_s.x13.q) v(xcol_s.x14.q) v(xcol_s.x15.q)
+ v(xcol_n.x0.q) v(xcol_n.x1.q) v(xcol_n.x2.q) v(xcol_n.x3.q)
+ v(xcol_n.x4.q) v(xcol_n.x5.q) v(xcol_n.x6.q) v(xcol_n.x7.q)
+ v(xcol_n.x8.q) v(xcol_n.x9.q) v(xcol_n.x10.q) v(xcol_n.x11.q)
+ v(xcol_n.x12.q) v(xcol_n.x13.q) v(xcol_n.x14.q) v(xcol_n.x15.q)
tran 100p 4.01m 0 10u

* current per bit and lift, over the last quarter of retention
meas tran i_sample  avg i(vdd_sample)  from=3m to=4m
meas tran i_nominal avg i(vdd_nominal) from=3m to=4m
meas tran lift      avg v(vsrc_s)      from=3m to=4m
let ihold_na         = -i_sample/16*1e9
let ihold_nominal_na = -i_nominal/16*1e9
let vsrc_lift_mv     = lift*1e3
echo "ihold_na = $&ihold_na"
echo "ihold_nominal_na = $&ihold_nominal_na"
echo "vsrc_lift_mv = $&vsrc_lift_mv"

* restore of vsrc to 10 mV after SLEEP falls
let half = v(vctl)[0]/2
meas tran restore trig v(slp) val=$&half fall=1 targ v(vsrc_s) val=0.01 fall=1
let t_restore_ns = restore*1e9
echo "t_restore_ns = $&t_restore_ns"

* cells whose state at the end differs from the start
let last = length(time) - 1
let flips = 0
foreach column s n
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let start = v(xcol_{$column}.x{$row}.q)[0] gt half
    let stop  = v(xcol_{$column}.x{$row}.q)[last] gt half
    let flips = flips + abs(start - stop)
  end
end
echo "hold_flips = $&flips"
wrdata settle.dat v(vsrc_s) i(vdd_sample)
.endc
.end
