* =============================================================================
* wl_driver.sp  Word-line drivers on the VWL supply
* =============================================================================

.subckt wl_driver wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rwlb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vwl vss

.param wp = 2.0u   $ a 16-cell line rises 10-90 % in 0.14 ns at ss, 1.08 V
.param wn = 1.0u   $ discharges the line ahead of the precharge

* row drivers
* The PMOS source and n-well both sit on vwl, so every word line swings to the
* selected level and no driver well is forward biased when VWL is lowered.
xp0  wl0  wlb0  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn0  wl0  wlb0  vss vss sg13_lv_nmos w={wn} l=0.13u
xp1  wl1  wlb1  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn1  wl1  wlb1  vss vss sg13_lv_nmos w={wn} l=0.13u
xp2  wl2  wlb2  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn2  wl2  wlb2  vss vss sg13_lv_nmos w={wn} l=0.13u
xp3  wl3  wlb3  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn3  wl3  wlb3  vss vss sg13_lv_nmos w={wn} l=0.13u
xp4  wl4  wlb4  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn4  wl4  wlb4  vss vss sg13_lv_nmos w={wn} l=0.13u
xp5  wl5  wlb5  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn5  wl5  wlb5  vss vss sg13_lv_nmos w={wn} l=0.13u
xp6  wl6  wlb6  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn6  wl6  wlb6  vss vss sg13_lv_nmos w={wn} l=0.13u
xp7  wl7  wlb7  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn7  wl7  wlb7  vss vss sg13_lv_nmos w={wn} l=0.13u
xp8  wl8  wlb8  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn8  wl8  wlb8  vss vss sg13_lv_nmos w={wn} l=0.13u
xp9  wl9  wlb9  vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn9  wl9  wlb9  vss vss sg13_lv_nmos w={wn} l=0.13u
xp10 wl10 wlb10 vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn10 wl10 wlb10 vss vss sg13_lv_nmos w={wn} l=0.13u
xp11 wl11 wlb11 vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn11 wl11 wlb11 vss vss sg13_lv_nmos w={wn} l=0.13u
xp12 wl12 wlb12 vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn12 wl12 wlb12 vss vss sg13_lv_nmos w={wn} l=0.13u
xp13 wl13 wlb13 vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn13 wl13 wlb13 vss vss sg13_lv_nmos w={wn} l=0.13u
xp14 wl14 wlb14 vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn14 wl14 wlb14 vss vss sg13_lv_nmos w={wn} l=0.13u
xp15 wl15 wlb15 vwl vwl sg13_lv_pmos w={wp} l=0.13u
xn15 wl15 wlb15 vss vss sg13_lv_nmos w={wn} l=0.13u

* word-line route to the array, about 5 um
* The array's own word-line wire comes from the bit slices' extraction.
cwire0  wl0  vss 1f
cwire1  wl1  vss 1f
cwire2  wl2  vss 1f
cwire3  wl3  vss 1f
cwire4  wl4  vss 1f
cwire5  wl5  vss 1f
cwire6  wl6  vss 1f
cwire7  wl7  vss 1f
cwire8  wl8  vss 1f
cwire9  wl9  vss 1f
cwire10 wl10 vss 1f
cwire11 wl11 vss 1f
cwire12 wl12 vss 1f
cwire13 wl13 vss 1f
cwire14 wl14 vss 1f
cwire15 wl15 vss 1f

* replica driver
xprep rwl rwlb vwl vwl sg13_lv_pmos w={wp} l=0.13u
xnrep rwl rwlb vss vss sg13_lv_nmos w={wn} l=0.13u

* replica word line, 32 access gates and 10 fF of wire
* The dummy gates have drain and source on vss, so their channel inverts as the
* line rises, which is the heavier case of a real row.
xdummy0  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy1  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy2  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy3  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy4  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy5  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy6  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy7  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy8  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy9  vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy10 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy11 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy12 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy13 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy14 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy15 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy16 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy17 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy18 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy19 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy20 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy21 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy22 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy23 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy24 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy25 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy26 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy27 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy28 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy29 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy30 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
xdummy31 vss rwl vss vss sg13_lv_nmos w=0.15u l=0.13u
cwirerep rwl vss 10f

.ends wl_driver
