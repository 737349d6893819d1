* level_gen start-up from a supply ramp
* =============================================================================
* startup.sp  Level generator start-up from a supply ramp
* =============================================================================

.param lv0   = {(level == 90 || level == 75) ? 1 : 0}
.param lv1   = {(level == 83 || level == 75) ? 1 : 0}
.param ratio = {level == 90 ? 0.9 : (level == 83 ? 0.75 / 0.9 : 0.75)}
.param cpin  = 20p

* supply ramp, 10 us
vsup  sup  0    pwl(0 0 1u 0 11u {vdd})
rsup  sup  vdd  1

* code pins tied to the ramping supply
vl0   l0s  0    pwl(0 0 1u 0 11u {lv0 * vdd})
vl1   l1s  0    pwl(0 0 1u 0 11u {lv1 * vdd})
rl0   l0s  lvl0 1k
rl1   l1s  lvl1 1k

xlg   lvl0 lvl1 vwl vpin vdd 0 level_gen

* load
cwl   vwl  0    0.3p       $ 0.3 pF, n-wells and sources of 17 word-line drivers
cpad  vpin 0    {cpin}     $ largest pad and probe capacitance on the pin

* error of VWL as a share of VDD, supply current in uA
berr  err  0    v = {100 / vdd} * (v(vwl) - {ratio} * v(vdd))
rerr  err  0    1meg
bidd  idd  0    v = -1e6 * i(vsup)
ridd  idd  0    1meg

.control
tran 10n 30u 0 20n
meas tran vwl_error_pct avg v(err) from = 29u to = 30u
meas tran vwl_v         avg v(vwl) from = 29u to = 30u
meas tran vpin_v        avg v(vpin) from = 29u to = 30u
meas tran idd_ua        avg v(idd)  from = 29u to = 30u
.endc

.end
