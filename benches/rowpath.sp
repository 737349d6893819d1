Row path testbench
* =============================================================================
* rowpath.sp  Row path timing, read then write
* =============================================================================

.param level = 100
.param vwlv  = {vdd*level/100}
.param tr    = 80p

.options klu method=gear reltol=1e-4

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0
* VWL comes from a plain supply here because the level generator has its own benches.
vwl  vwl 0 {vwlv}

* clock, 100 MHz, rising at 5 ns and every 10 ns after
vclk   clk_s 0 pulse(0 {vdd} 5n {tr} {tr} {5n-tr} 10n)
rsclk  clk_s clk 1k

* retention until 11 ns, idle edge at 15 ns
vsleep  sleep_s 0 pwl(0 {vdd} 11n {vdd} {11n+tr} 0)
rssleep sleep_s sleep 1k

* read row 5 column 1 at 25 ns, write row 10 column 0 at 35 ns
ven     en_s 0 pwl(0 0 20n 0 {20n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rsen    en_s en 1k
vwe     we_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rswe    we_s we 1k
va0     a0_s 0 pwl(0 0 20n 0 {20n+tr} {vdd} 30n {vdd} {30n+tr} 0)
rsa0    a0_s a0 1k
va1     a1_s 0 pwl(0 0 20n 0 {20n+tr} {vdd} 30n {vdd} {30n+tr} 0)
rsa1    a1_s a1 1k
va2     a2_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rsa2    a2_s a2 1k
va3     a3_s 0 pwl(0 0 20n 0 {20n+tr} {vdd} 30n {vdd} {30n+tr} 0)
rsa3    a3_s a3 1k
va4     a4_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rsa4    a4_s a4 1k

* write data 0x5a
vd0     d0_s 0 0
rsd0    d0_s d0 1k
vd1     d1_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rsd1    d1_s d1 1k
vd2     d2_s 0 0
rsd2    d2_s d2 1k
vd3     d3_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rsd3    d3_s d3 1k
vd4     d4_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rsd4    d4_s d4 1k
vd5     d5_s 0 0
rsd5    d5_s d5 1k
vd6     d6_s 0 pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0)
rsd6    d6_s d6 1k
vd7     d7_s 0 0
rsd7    d7_s d7 1k

* =============================================================================
* Row path
* =============================================================================

xcontrol clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 sleep
+ ra0 ra1 ra2 ra3 wlen pre_b csel0 csel0_b csel1 csel1_b wden rden
+ din0 din1 din2 din3 din4 din5 din6 din7 slp sae vdd vss control

xdecoder ra0 ra1 ra2 ra3 wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rwlb vdd vss row_decoder

xdriver wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rwlb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vwl vss wl_driver

xsedelay rwl rden sae vdd vss se_delay

* =============================================================================
* Loads
* =============================================================================

* access gates of 16 cells on the two addressed word lines
* Each cell holds a 0 on one side, so one access gate sees an inverted channel
* to vss and the other sits between two nodes at VDD, as in a precharged array.
xzero5_0 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_0  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_1 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_1  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_2 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_2  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_3 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_3  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_4 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_4  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_5 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_5  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_6 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_6  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_7 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_7  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_8 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_8  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_9 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_9  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_10 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_10  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_11 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_11  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_12 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_12  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_13 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_13  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_14 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_14  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero5_15 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone5_15  vdd wl5 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_0 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_0  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_1 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_1  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_2 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_2  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_3 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_3  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_4 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_4  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_5 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_5  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_6 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_6  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_7 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_7  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_8 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_8  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_9 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_9  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_10 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_10  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_11 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_11  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_12 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_12  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_13 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_13  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_14 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_14  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u
xzero10_15 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xone10_15  vdd wl10 vdd vss sg13_lv_nmos w=0.15u l=0.13u

* the other word lines, 32 access gates at about 0.35 fF each
cgates0  wl0  vss 11f
cgates1  wl1  vss 11f
cgates2  wl2  vss 11f
cgates3  wl3  vss 11f
cgates4  wl4  vss 11f
cgates6  wl6  vss 11f
cgates7  wl7  vss 11f
cgates8  wl8  vss 11f
cgates9  wl9  vss 11f
cgates11 wl11 vss 11f
cgates12 wl12 vss 11f
cgates13 wl13 vss 11f
cgates14 wl14 vss 11f
cgates15 wl15 vss 11f

* control outputs, gate and wire estimates of the array and io
cpre   pre_b   vss 100f  $ 16 column precharge and equaliser, 8 data-line precharge, 100 um
ccs1   csel1   vss 30f   $ 16 mux NMOS gates, 80 um
ccs1b  csel1_b vss 30f   $ 16 mux PMOS gates, 80 um
ccs0   csel0   vss 30f
ccs0b  csel0_b vss 30f
cwden  wden    vss 40f   $ 8 write drivers, 80 um
cdin0  din0    vss 8f
cdin1  din1    vss 8f
cdin2  din2    vss 8f
cdin3  din3    vss 8f
cdin4  din4    vss 8f
cdin5  din5    vss 8f
cdin6  din6    vss 8f
cdin7  din7    vss 8f
cslp   slp     vss 10f   $ hold_bias input
csae   sae     vss 60f   $ 8 sense amplifiers of 5 fF and 100 um of wire

* =============================================================================
* Measurements
* =============================================================================

.tran 20p 52n

* read cycle
.meas tran t_clk_read  when v(clk)={vdd/2}    rise=1 td=24n
.meas tran t_wl_read   when v(wl5)={vwlv/2}   rise=1 td=24n
.meas tran t_sae_read  when v(sae)={vdd/2}    rise=1 td=24n
.meas tran t_pre_off   when v(pre_b)={vdd/2}  rise=1 td=24n
.meas tran t_wl_off    when v(wl5)={vwlv/2}   fall=1 td=25n
.meas tran t_pre_on    when v(pre_b)={vdd/2}  fall=1 td=25n
.meas tran t_wl10      when v(wl5)={0.1*vwlv} rise=1 td=24n
.meas tran t_wl90      when v(wl5)={0.9*vwlv} rise=1 td=24n
.meas tran wl_rise_ns       param='(t_wl90-t_wl10)*1e9'
.meas tran t_wl_ns          param='(t_wl_read-t_clk_read)*1e9'
.meas tran sae_margin_ns    param='(t_sae_read-t_wl_read)*1e9'
.meas tran t_sae_ns         param='(t_sae_read-t_clk_read)*1e9'
.meas tran pre_to_wl_ns     param='(t_wl_read-t_pre_off)*1e9'
.meas tran t_wl_off_write when v(wl10)={vwlv/2} fall=1 td=35n
.meas tran t_pre_on_write when v(pre_b)={vdd/2} fall=1 td=35n
.meas tran wl_to_pre_read_ns  param='(t_pre_on-t_wl_off)*1e9'
.meas tran wl_to_pre_write_ns param='(t_pre_on_write-t_wl_off_write)*1e9'
* The read word line now ends long before precharge, so the write cycle sets the margin.
.meas tran wl_to_pre_ns     param='min(wl_to_pre_read_ns,wl_to_pre_write_ns)'

* SAE release after the replica word line falls
.meas tran t_rwl_off    when v(rwl)={vwlv/2}   fall=1 td=25n
.meas tran t_sae_off    when v(sae)={vdd/2}    fall=1 td=25n
.meas tran sae_release_ns   param='(t_sae_off-t_rwl_off)*1e9'
.meas tran sae_width_ns     param='(t_sae_off-t_sae_read)*1e9'
.meas tran read_wl_width_ns param='(t_wl_off-t_wl_read)*1e9'

* retention, then precharge restored ahead of the idle edge at 15 ns
.meas tran pre_sleep_v  min v(pre_b) from=1n to=10.5n
.meas tran wlen_sleep_v max v(wlen)  from=0  to=11n
.meas tran t_sleep_off  when v(sleep)={vdd/2}  fall=1
.meas tran t_pre_back   when v(pre_b)={vdd/2}  fall=1 td=10.5n
.meas tran precharge_restore_ns param='(t_pre_back-t_sleep_off)*1e9'

* write cycle
.meas tran t_clk_write when v(clk)={vdd/2}    rise=1 td=34n
.meas tran t_wl_write  when v(wl10)={vwlv/2}  rise=1 td=34n
.meas tran t_wl_write_ns    param='(t_wl_write-t_clk_write)*1e9'
.meas tran sae_write_v max v(sae) from=34n to=45n

* address settling ahead of wlen, write cycle, every predecode line toggling
.meas tran t_wlen_write when v(wlen)={vdd/2}               rise=1 td=34n
.meas tran t_low_on     when v(xdecoder.low2)={vdd/2}      rise=1 td=34n
.meas tran t_high_on    when v(xdecoder.high2)={vdd/2}     rise=1 td=34n
.meas tran t_low_off    when v(xdecoder.low1)={vdd/2}      fall=1 td=34n
.meas tran t_high_off   when v(xdecoder.high1)={vdd/2}     fall=1 td=34n
.meas tran address_slack_ns param='(t_wlen_write-max(max(t_low_on,t_high_on),max(t_low_off,t_high_off)))*1e9'
.meas tran t_row_stage_ns   param='(t_wl_write-t_wlen_write)*1e9'

* phase outputs sampled in the idle, read, precharge and write phases
.meas tran at_csel1_18    find v(csel1) at=18n
.meas tran at_csel0_18    find v(csel0) at=18n
.meas tran at_wden_18     find v(wden) at=18n
.meas tran at_rden_18     find v(rden) at=18n
.meas tran at_wlen_18     find v(wlen) at=18n
.meas tran at_pre_b_18    find v(pre_b) at=18n
.meas tran at_csel1_b_18  find v(csel1_b) at=18n
.meas tran at_csel0_b_18  find v(csel0_b) at=18n
.meas tran at_csel1_sae   find v(csel1) when v(sae)={vdd/2} rise=1 td=24n
.meas tran at_csel0_28    find v(csel0) at=28n
.meas tran at_wden_28     find v(wden) at=28n
.meas tran at_rden_sae    find v(rden) when v(sae)={vdd/2} rise=1 td=24n
.meas tran at_wlen_sae    find v(wlen) when v(sae)={vdd/2} rise=1 td=24n
.meas tran at_pre_b_28    find v(pre_b) at=28n
.meas tran at_csel1_b_sae find v(csel1_b) when v(sae)={vdd/2} rise=1 td=24n
.meas tran at_csel0_b_28  find v(csel0_b) at=28n
.meas tran at_wlen_295    find v(wlen) at=29.5n
.meas tran at_rden_295    find v(rden) at=29.5n
.meas tran at_csel1_295   find v(csel1) at=29.5n
.meas tran at_csel1_b_295 find v(csel1_b) at=29.5n
.meas tran at_wlen_395    find v(wlen) at=39.5n
.meas tran at_wden_395    find v(wden) at=39.5n
.meas tran at_csel1_38    find v(csel1) at=38n
.meas tran at_csel0_38    find v(csel0) at=38n
.meas tran at_wden_38     find v(wden) at=38n
.meas tran at_rden_38     find v(rden) at=38n
.meas tran at_wlen_38     find v(wlen) at=38n
.meas tran at_pre_b_38    find v(pre_b) at=38n
.meas tran at_csel1_b_38  find v(csel1_b) at=38n
.meas tran at_csel0_b_38  find v(csel0_b) at=38n
.meas tran at_csel1_33    find v(csel1) at=33n
.meas tran at_csel0_33    find v(csel0) at=33n
.meas tran at_wden_33     find v(wden) at=33n
.meas tran at_rden_33     find v(rden) at=33n
.meas tran at_wlen_33     find v(wlen) at=33n
.meas tran at_pre_b_33    find v(pre_b) at=33n
.meas tran at_csel1_b_33  find v(csel1_b) at=33n
.meas tran at_csel0_b_33  find v(csel0_b) at=33n
.meas tran at_din0_38     find v(din0) at=38n
.meas tran at_din1_38     find v(din1) at=38n
.meas tran at_din2_38     find v(din2) at=38n
.meas tran at_din3_38     find v(din3) at=38n
.meas tran at_din4_38     find v(din4) at=38n
.meas tran at_din5_38     find v(din5) at=38n
.meas tran at_din6_38     find v(din6) at=38n
.meas tran at_din7_38     find v(din7) at=38n
.meas tran at_slp_8       find v(slp) at=8n
.meas tran at_slp_18      find v(slp) at=18n
* glitches on the enables as the flops change after a read and after a write
.meas tran glitch_rden  max v(rden)  from=34.5n to=36.5n
.meas tran glitch_csel1 max v(csel1) from=34.5n to=36.5n
.meas tran glitch_wden  max v(wden)  from=44.5n to=46.5n
.meas tran glitch_csel0 max v(csel0) from=44.5n to=46.5n
* wlen must not come back when read done is cleared as the clock falls
.meas tran glitch_wlen  max v(wlen)  from=29.5n to=32n
.meas tran phase_errors param='(glitch_rden>0.3*vdd)+(glitch_csel1>0.3*vdd)+(glitch_wden>0.3*vdd)+(glitch_csel0>0.3*vdd)+(glitch_wlen>0.3*vdd)+(at_csel1_18>vdd/2)+(at_csel0_18>vdd/2)+(at_wden_18>vdd/2)+(at_rden_18>vdd/2)+(at_wlen_18>vdd/2)+(at_pre_b_18<vdd/2)+(at_csel1_b_18<vdd/2)+(at_csel0_b_18<vdd/2)+(at_csel1_sae<vdd/2)+(at_csel0_28>vdd/2)+(at_wden_28>vdd/2)+(at_rden_sae<vdd/2)+(at_wlen_sae<vdd/2)+(at_pre_b_28<vdd/2)+(at_csel1_b_sae>vdd/2)+(at_csel0_b_28<vdd/2)+(at_csel1_38>vdd/2)+(at_csel0_38<vdd/2)+(at_wden_38<vdd/2)+(at_rden_38>vdd/2)+(at_wlen_38<vdd/2)+(at_pre_b_38<vdd/2)+(at_wlen_295>vdd/2)+(at_rden_295>vdd/2)+(at_csel1_295>vdd/2)+(at_csel1_b_295<vdd/2)+(at_wlen_395<vdd/2)+(at_wden_395<vdd/2)+(at_csel1_b_38<vdd/2)+(at_csel0_b_38>vdd/2)+(at_csel1_33>vdd/2)+(at_csel0_33>vdd/2)+(at_wden_33>vdd/2)+(at_rden_33>vdd/2)+(at_wlen_33>vdd/2)+(at_pre_b_33>vdd/2)+(at_csel1_b_33<vdd/2)+(at_csel0_b_33<vdd/2)+(at_din0_38>vdd/2)+(at_din1_38<vdd/2)+(at_din2_38>vdd/2)+(at_din3_38<vdd/2)+(at_din4_38<vdd/2)+(at_din5_38>vdd/2)+(at_din6_38<vdd/2)+(at_din7_38>vdd/2)+(at_slp_8<vdd/2)+(at_slp_18>vdd/2)'

* rows that rise above 30 % out of turn, or the addressed row that stays below 50 %
.meas tran peak_idle0 max v(wl0) from=0n to=24n
.meas tran peak_idle1 max v(wl1) from=0n to=24n
.meas tran peak_idle2 max v(wl2) from=0n to=24n
.meas tran peak_idle3 max v(wl3) from=0n to=24n
.meas tran peak_idle4 max v(wl4) from=0n to=24n
.meas tran peak_idle5 max v(wl5) from=0n to=24n
.meas tran peak_idle6 max v(wl6) from=0n to=24n
.meas tran peak_idle7 max v(wl7) from=0n to=24n
.meas tran peak_idle8 max v(wl8) from=0n to=24n
.meas tran peak_idle9 max v(wl9) from=0n to=24n
.meas tran peak_idle10 max v(wl10) from=0n to=24n
.meas tran peak_idle11 max v(wl11) from=0n to=24n
.meas tran peak_idle12 max v(wl12) from=0n to=24n
.meas tran peak_idle13 max v(wl13) from=0n to=24n
.meas tran peak_idle14 max v(wl14) from=0n to=24n
.meas tran peak_idle15 max v(wl15) from=0n to=24n
.meas tran peak_read0 max v(wl0) from=24n to=34n
.meas tran peak_read1 max v(wl1) from=24n to=34n
.meas tran peak_read2 max v(wl2) from=24n to=34n
.meas tran peak_read3 max v(wl3) from=24n to=34n
.meas tran peak_read4 max v(wl4) from=24n to=34n
.meas tran peak_read5 max v(wl5) from=24n to=34n
.meas tran peak_read6 max v(wl6) from=24n to=34n
.meas tran peak_read7 max v(wl7) from=24n to=34n
.meas tran peak_read8 max v(wl8) from=24n to=34n
.meas tran peak_read9 max v(wl9) from=24n to=34n
.meas tran peak_read10 max v(wl10) from=24n to=34n
.meas tran peak_read11 max v(wl11) from=24n to=34n
.meas tran peak_read12 max v(wl12) from=24n to=34n
.meas tran peak_read13 max v(wl13) from=24n to=34n
.meas tran peak_read14 max v(wl14) from=24n to=34n
.meas tran peak_read15 max v(wl15) from=24n to=34n
.meas tran peak_write0 max v(wl0) from=34n to=44n
.meas tran peak_write1 max v(wl1) from=34n to=44n
.meas tran peak_write2 max v(wl2) from=34n to=44n
.meas tran peak_write3 max v(wl3) from=34n to=44n
.meas tran peak_write4 max v(wl4) from=34n to=44n
.meas tran peak_write5 max v(wl5) from=34n to=44n
.meas tran peak_write6 max v(wl6) from=34n to=44n
.meas tran peak_write7 max v(wl7) from=34n to=44n
.meas tran peak_write8 max v(wl8) from=34n to=44n
.meas tran peak_write9 max v(wl9) from=34n to=44n
.meas tran peak_write10 max v(wl10) from=34n to=44n
.meas tran peak_write11 max v(wl11) from=34n to=44n
.meas tran peak_write12 max v(wl12) from=34n to=44n
.meas tran peak_write13 max v(wl13) from=34n to=44n
.meas tran peak_write14 max v(wl14) from=34n to=44n
.meas tran peak_write15 max v(wl15) from=34n to=44n
.meas tran peak_end0 max v(wl0) from=44n to=52n
.meas tran peak_end1 max v(wl1) from=44n to=52n
.meas tran peak_end2 max v(wl2) from=44n to=52n
.meas tran peak_end3 max v(wl3) from=44n to=52n
.meas tran peak_end4 max v(wl4) from=44n to=52n
.meas tran peak_end5 max v(wl5) from=44n to=52n
.meas tran peak_end6 max v(wl6) from=44n to=52n
.meas tran peak_end7 max v(wl7) from=44n to=52n
.meas tran peak_end8 max v(wl8) from=44n to=52n
.meas tran peak_end9 max v(wl9) from=44n to=52n
.meas tran peak_end10 max v(wl10) from=44n to=52n
.meas tran peak_end11 max v(wl11) from=44n to=52n
.meas tran peak_end12 max v(wl12) from=44n to=52n
.meas tran peak_end13 max v(wl13) from=44n to=52n
.meas tran peak_end14 max v(wl14) from=44n to=52n
.meas tran peak_end15 max v(wl15) from=44n to=52n
.meas tran wrong_idle param='(peak_idle0>0.3*vwlv)+(peak_idle1>0.3*vwlv)+(peak_idle2>0.3*vwlv)+(peak_idle3>0.3*vwlv)+(peak_idle4>0.3*vwlv)+(peak_idle5>0.3*vwlv)+(peak_idle6>0.3*vwlv)+(peak_idle7>0.3*vwlv)+(peak_idle8>0.3*vwlv)+(peak_idle9>0.3*vwlv)+(peak_idle10>0.3*vwlv)+(peak_idle11>0.3*vwlv)+(peak_idle12>0.3*vwlv)+(peak_idle13>0.3*vwlv)+(peak_idle14>0.3*vwlv)+(peak_idle15>0.3*vwlv)'
.meas tran wrong_read param='(peak_read0>0.3*vwlv)+(peak_read1>0.3*vwlv)+(peak_read2>0.3*vwlv)+(peak_read3>0.3*vwlv)+(peak_read4>0.3*vwlv)+(peak_read5<vwlv/2)+(peak_read6>0.3*vwlv)+(peak_read7>0.3*vwlv)+(peak_read8>0.3*vwlv)+(peak_read9>0.3*vwlv)+(peak_read10>0.3*vwlv)+(peak_read11>0.3*vwlv)+(peak_read12>0.3*vwlv)+(peak_read13>0.3*vwlv)+(peak_read14>0.3*vwlv)+(peak_read15>0.3*vwlv)'
.meas tran wrong_write param='(peak_write0>0.3*vwlv)+(peak_write1>0.3*vwlv)+(peak_write2>0.3*vwlv)+(peak_write3>0.3*vwlv)+(peak_write4>0.3*vwlv)+(peak_write5>0.3*vwlv)+(peak_write6>0.3*vwlv)+(peak_write7>0.3*vwlv)+(peak_write8>0.3*vwlv)+(peak_write9>0.3*vwlv)+(peak_write10<vwlv/2)+(peak_write11>0.3*vwlv)+(peak_write12>0.3*vwlv)+(peak_write13>0.3*vwlv)+(peak_write14>0.3*vwlv)+(peak_write15>0.3*vwlv)'
.meas tran wrong_end param='(peak_end0>0.3*vwlv)+(peak_end1>0.3*vwlv)+(peak_end2>0.3*vwlv)+(peak_end3>0.3*vwlv)+(peak_end4>0.3*vwlv)+(peak_end5>0.3*vwlv)+(peak_end6>0.3*vwlv)+(peak_end7>0.3*vwlv)+(peak_end8>0.3*vwlv)+(peak_end9>0.3*vwlv)+(peak_end10>0.3*vwlv)+(peak_end11>0.3*vwlv)+(peak_end12>0.3*vwlv)+(peak_end13>0.3*vwlv)+(peak_end14>0.3*vwlv)+(peak_end15>0.3*vwlv)'
.meas tran wrong_rows param='wrong_idle+wrong_read+wrong_write+wrong_end'

.end
