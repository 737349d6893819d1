* =============================================================================
* input_timing.sp  Control with its loads for the pin timing searches
* =============================================================================
* Included after the corner's header and the block netlists by
* scripts/input_timing.py, which adds the title line, the pin sources and
* the transient.

* The trapezoidal rule ran each transient in three quarters of Gear's time
* and moved no worst figure. reltol stays tight because 1e-3 shifted the
* settled delays by 40 ps.
.options klu method=trap reltol=1e-4

* supplies
* VWL comes from a plain supply here because the level generator has its own benches.
vdd  vdd 0 {vdd}
vss  vss 0 0
vwl  vwl 0 {vdd}

* 1 kohm source resistors
rsclk   clk_s   clk   1k
rssleep sleep_s sleep 1k
rsen    en_s    en    1k
rswe    we_s    we    1k
rsa0    a0_s    a0    1k
rsa1    a1_s    a1    1k
rsa2    a2_s    a2    1k
rsa3    a3_s    a3    1k
rsa4    a4_s    a4    1k
rsd0    d0_s    d0    1k
rsd1    d1_s    d1    1k
rsd2    d2_s    d2    1k
rsd3    d3_s    d3    1k
rsd4    d4_s    d4    1k
rsd5    d5_s    d5    1k
rsd6    d6_s    d6    1k
rsd7    d7_s    d7    1k

* -----------------------------------------------------------------------------
* Control and row path
* -----------------------------------------------------------------------------

xcontrol clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 sleep
+ ra0 ra1 ra2 ra3 wlen pre_b csel0 csel0_b csel1 csel1_b wden rden
+ din0 din1 din2 din3 din4 din5 din6 din7 slp sae vdd vss control

xdecoder ra0 ra1 ra2 ra3 wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rwlb vdd vss row_decoder

xdriver wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rwlb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vwl vss wl_driver

xsedelay rwl rden sae vdd vss se_delay

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* word lines, 32 access gates at about 0.35 fF each
cgates0  wl0  vss 11f
cgates1  wl1  vss 11f
cgates2  wl2  vss 11f
cgates3  wl3  vss 11f
cgates4  wl4  vss 11f
cgates5  wl5  vss 11f
cgates6  wl6  vss 11f
cgates7  wl7  vss 11f
cgates8  wl8  vss 11f
cgates9  wl9  vss 11f
cgates10 wl10 vss 11f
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
