* =============================================================================
* raglan_wordline.sp  Raglan-Wordline 32 x 8 SRAM macro
* =============================================================================

.subckt raglan_wordline clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 lvl0 lvl1 sleep vwl vdd vss

* control and row path
xctl clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 sleep
+ ra0 ra1 ra2 ra3 wlen pre_b csel0 csel0_b csel1 csel1_b wden rden
+ din0 din1 din2 din3 din4 din5 din6 din7 slp sae vdd vss control
xdec ra0 ra1 ra2 ra3 wlen wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9
+ wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 rwlb vdd vss row_decoder
xwld wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12
+ wlb13 wlb14 wlb15 rwlb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 rwl vwli vss wl_driver
xsed rwl rden sae vdd vss se_delay

* word-line supply
* vwli feeds the drivers, and the VWL pin is only a monitor behind level_gen
xlg lvl0 lvl1 vwli vwl vdd vss level_gen

* array source, one footer and clamp a column
xhb0  slp vsrc vdd vss hold_bias
xhb1  slp vsrc vdd vss hold_bias
xhb2  slp vsrc vdd vss hold_bias
xhb3  slp vsrc vdd vss hold_bias
xhb4  slp vsrc vdd vss hold_bias
xhb5  slp vsrc vdd vss hold_bias
xhb6  slp vsrc vdd vss hold_bias
xhb7  slp vsrc vdd vss hold_bias
xhb8  slp vsrc vdd vss hold_bias
xhb9  slp vsrc vdd vss hold_bias
xhb10 slp vsrc vdd vss hold_bias
xhb11 slp vsrc vdd vss hold_bias
xhb12 slp vsrc vdd vss hold_bias
xhb13 slp vsrc vdd vss hold_bias
xhb14 slp vsrc vdd vss hold_bias
xhb15 slp vsrc vdd vss hold_bias

* bit slices
* each bit is a drawn slice: a column pair on one pair of data lines and its io
xcore0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din0 sae q0 dl0 dlb0 vdd vsrc vss core
xcore1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din1 sae q1 dl1 dlb1 vdd vsrc vss core
xcore2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din2 sae q2 dl2 dlb2 vdd vsrc vss core
xcore3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din3 sae q3 dl3 dlb3 vdd vsrc vss core
xcore4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din4 sae q4 dl4 dlb4 vdd vsrc vss core
xcore5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din5 sae q5 dl5 dlb5 vdd vsrc vss core
xcore6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din6 sae q6 dl6 dlb6 vdd vsrc vss core
xcore7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b csel0 csel0_b csel1 csel1_b wden din7 sae q7 dl7 dlb7 vdd vsrc vss core

.ends
