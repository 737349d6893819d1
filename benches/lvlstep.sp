* level_gen settling after every code change
* =============================================================================
* lvlstep.sp  Level generator settling after code changes
* =============================================================================

* supply
vdd   vdd  0    {vdd}

* code sequence 00 01 00 10 00 11 01 10 01 11 10 11 00, 3 us a code
* Every one of the 12 ordered changes between the four codes appears once.
vl0   l0s  0    pwl(0 0
+ 3u 0  3.0001u {vdd}
+ 6u {vdd}  6.0001u 0
+ 15u 0  15.0001u {vdd}
+ 21u {vdd}  21.0001u 0
+ 24u 0  24.0001u {vdd}
+ 30u {vdd}  30.0001u 0
+ 33u 0  33.0001u {vdd}
+ 36u {vdd}  36.0001u 0)
vl1   l1s  0    pwl(0 0
+ 9u 0  9.0001u {vdd}
+ 12u {vdd}  12.0001u 0
+ 15u 0  15.0001u {vdd}
+ 18u {vdd}  18.0001u 0
+ 21u 0  21.0001u {vdd}
+ 24u {vdd}  24.0001u 0
+ 27u 0  27.0001u {vdd}
+ 36u {vdd}  36.0001u 0)
rl0   l0s  lvl0 1k
rl1   l1s  lvl1 1k

xlg   lvl0 lvl1 vwl vpin vdd 0 level_gen

* load
cwl   vwl  0    0.3p       $ 0.3 pF, n-wells and sources of 17 word-line drivers
cpad  vpin 0    20p        $ largest pad and probe capacitance on the pin

* settling into a band of 1 % of VDD around the level at the end of each dwell
.control
tran 1n 39u 0 5n
let band  = 0.01 * mean(v(vdd))
let worst = 0
let k     = 1
foreach name t_lvl_00_01_ns t_lvl_01_00_ns t_lvl_00_10_ns t_lvl_10_00_ns t_lvl_00_11_ns t_lvl_11_01_ns t_lvl_01_10_ns t_lvl_10_01_ns t_lvl_01_11_ns t_lvl_11_10_ns t_lvl_10_11_ns t_lvl_11_00_ns
  let t0    = k * 3e-6
  let t1    = t0 + 3e-6
  let tail  = (time ge (t1 - 0.2e-6)) * (time lt t1)
  let final = mean(v(vwl) * tail) / mean(tail)
  let away  = (time ge t0) * (time lt t1) * (abs(v(vwl) - final) gt band)
  let tns   = (vecmax(time * away) - t0) * 1e9
  echo "$name = $&tns"
  if tns > worst
    let worst = tns
  end
  let k = k + 1
end
echo "t_lvl_ns = $&worst"
.endc

.end
