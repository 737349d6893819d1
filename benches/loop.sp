* level_gen loop gain testbench
* =============================================================================
* loop.sp  Level generator loop gain and phase margin
* =============================================================================

.param lv0   = {(level == 90 || level == 75) ? vdd : 0}
.param lv1   = {(level == 83 || level == 75) ? vdd : 0}
.param cpin  = 20p

* supply and code
vdd   vdd  0    {vdd}
vl0   l0s  0    {lv0}
vl1   l1s  0    {lv1}
rl0   l0s  lvl0 1k
rl1   l1s  lvl1 1k

* level_gen_loop is not a listed cell, so signoff will not supply it. Its
* file is included here instead.
.include cells/level_gen.sp

* generator, loop broken at the amplifier input
* The inductor closes the loop at DC and opens it for AC, and the capacitor
* drives the input from the test source.
xlg   lvl0 lvl1 tap fb vwl vpin vdd 0 level_gen_loop
lbrk  tap  fb   1e6
cinj  fb   inj  1
vinj  inj  0    dc 0 ac 1

* load
cwl   vwl  0    0.3p       $ 0.3 pF, n-wells and sources of 17 word-line drivers
iwl   vwl  0    dc {iload}
cpad  vpin 0    {cpin}     $ largest pad and probe capacitance on the pin

.control
ac dec 40 10 1g
let gain  = -v(tap) / v(fb)
let gdb   = db(gain)
let gph   = 180 / pi * cph(gain)
meas ac ugf_hz   when gdb = 0 fall = 1
meas ac phase_ugf find gph at = ugf_hz
meas ac dc_gain_db find gdb at = 10
let pm = 180 + phase_ugf
echo "pm_deg = $&pm"

* curves for the datasheet
wrdata loop_gain.dat gdb gph
.endc

.end
