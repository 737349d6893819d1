* =============================================================================
* control.sp  Input registers and access phases
* =============================================================================

.subckt control clk en we a0 a1 a2 a3 a4
+ d0 d1 d2 d3 d4 d5 d6 d7 sleep
+ ra0 ra1 ra2 ra3 wlen pre_b csel0 csel0_b csel1 csel1_b wden rden
+ din0 din1 din2 din3 din4 din5 din6 din7 slp sae vdd vss

* clock buffers
xclkin  ck_n  clk      vdd vss sg13g2_inv_2
xclkff  ckf   ck_n     vdd vss sg13g2_inv_2  $ 7 flops and their wire, about 33 fF
xclklog ck    ck_n     vdd vss sg13g2_inv_2
cckf    ckf   vss 13f  $ 7 flops of 13.9 um in two rows, about 65 um
cck     ck    vss 6f   $ wire to the phase gates, about 30 um

* retention
* SLEEP also clears the flops and data latches, which gives them a defined
* state whenever the macro starts in retention. SLEEP moves only with CLK low,
* so no edge is cut.
xslp    slp   sleep    vdd vss sg13g2_buf_2
xrst    rst_b sleep    vdd vss sg13g2_inv_1

* data latches
* The data latches are open only in precharge while EN and WE are both
* high, so din never moves while wden or a word line is up. CLK closes them
* through one NOR stage, two gate delays after the pin, and two minimum
* inverters on each D make up the rest of the hold at the pins. Closed at
* the end of precharge, four stages later, they needed 0.3 to 0.7 ns of
* hold. The opening waits for EN and WE, so they meet rdclr in one NAND
* whose output drives the NOR input next to the output, and the NOR has two
* devices in series, not three: a three-input NOR took 0.6 ns to open at
* ss -40 C. A gated clock on eight flops drew more, because the masters of
* the gated flops followed the data pins while their clock was held low.
xdstop  dstop   we en rdclr vdd vss sg13g2_nand3_1
xdgate  dgate   clk dstop   vdd vss sg13g2_nor2_2  $ 8 latch gates and 115 um, about 40 fF
cdgate  dgate vss 23f  $ 8 latches at the slices' pitch, about 115 um
xdp0a  d0_b d0   vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ minimum pairs give the delay for the least switched charge
xdn0a  d0_b d0   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp0b  d0_l d0_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn0b  d0_l d0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd0  din0 d0_l dgate rst_b vdd vss sg13g2_dlhrq_1
xdp1a  d1_b d1   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn1a  d1_b d1   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp1b  d1_l d1_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn1b  d1_l d1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd1  din1 d1_l dgate rst_b vdd vss sg13g2_dlhrq_1
xdp2a  d2_b d2   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn2a  d2_b d2   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp2b  d2_l d2_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn2b  d2_l d2_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd2  din2 d2_l dgate rst_b vdd vss sg13g2_dlhrq_1
xdp3a  d3_b d3   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn3a  d3_b d3   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp3b  d3_l d3_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn3b  d3_l d3_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd3  din3 d3_l dgate rst_b vdd vss sg13g2_dlhrq_1
xdp4a  d4_b d4   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn4a  d4_b d4   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp4b  d4_l d4_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn4b  d4_l d4_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd4  din4 d4_l dgate rst_b vdd vss sg13g2_dlhrq_1
xdp5a  d5_b d5   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn5a  d5_b d5   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp5b  d5_l d5_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn5b  d5_l d5_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd5  din5 d5_l dgate rst_b vdd vss sg13g2_dlhrq_1
xdp6a  d6_b d6   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn6a  d6_b d6   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp6b  d6_l d6_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn6b  d6_l d6_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd6  din6 d6_l dgate rst_b vdd vss sg13g2_dlhrq_1
xdp7a  d7_b d7   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn7a  d7_b d7   vss vss sg13_lv_nmos w=0.15u l=0.13u
xdp7b  d7_l d7_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdn7b  d7_l d7_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xlatd7  din7 d7_l dgate rst_b vdd vss sg13g2_dlhrq_1

* input flops
* Two minimum inverters ahead of each flop delay its input by about the two
* clock inverters ahead of ckf, which keeps the hold at the pins under
* 0.1 ns. The address flops alone needed 0.12 ns at ss -40 C. Kit buffers
* there and on D cost 4.6 uA in the supply bench, since the pins toggle
* every cycle. EN and WE also reach the data latches' gate undelayed, and
* once CLK has risen they can no longer open the latches.
xenpa  en_b en   vdd vdd sg13_lv_pmos w=0.30u l=0.13u  $ minimum pairs, as on D
xenna  en_b en   vss vss sg13_lv_nmos w=0.15u l=0.13u
xenpb  en_f en_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xennb  en_f en_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xffen   en_q  en_qb ckf en_f rst_b vdd vss sg13g2_dfrbp_1
xwepa  we_b we   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwena  we_b we   vss vss sg13_lv_nmos w=0.15u l=0.13u
xwepb  we_f we_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwenb  we_f we_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xffwe   we_q  we_qb ckf we_f rst_b vdd vss sg13g2_dfrbp_1
xa0pa  a0_b a0   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa0na  a0_b a0   vss vss sg13_lv_nmos w=0.15u l=0.13u
xa0pb  a0_f a0_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa0nb  a0_f a0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xffa0   a0_q  a0_qb ckf a0_f rst_b vdd vss sg13g2_dfrbp_1
xa1pa  a1_b a1   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa1na  a1_b a1   vss vss sg13_lv_nmos w=0.15u l=0.13u
xa1pb  a1_f a1_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa1nb  a1_f a1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xffa1   ra0         ckf a1_f rst_b vdd vss sg13g2_dfrbpq_1
xa2pa  a2_b a2   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa2na  a2_b a2   vss vss sg13_lv_nmos w=0.15u l=0.13u
xa2pb  a2_f a2_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa2nb  a2_f a2_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xffa2   ra1         ckf a2_f rst_b vdd vss sg13g2_dfrbpq_1
xa3pa  a3_b a3   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa3na  a3_b a3   vss vss sg13_lv_nmos w=0.15u l=0.13u
xa3pb  a3_f a3_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa3nb  a3_f a3_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xffa3   ra2         ckf a3_f rst_b vdd vss sg13g2_dfrbpq_1
xa4pa  a4_b a4   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa4na  a4_b a4   vss vss sg13_lv_nmos w=0.15u l=0.13u
xa4pb  a4_f a4_b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xa4nb  a4_f a4_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xffa4   ra3         ckf a4_f rst_b vdd vss sg13g2_dfrbpq_1

* access enable
* en_qb keeps its own two-input gate because ena rises only 0.08 ns ahead of
* ckd at ss -40 C on the first access after an idle cycle.
xhalt   halt  slp   rdone vdd vss sg13g2_or2_1
xena    ena   en_qb halt  vdd vss sg13g2_nor2_1

* read done
* SAE sets the latch a short delay after the sense amplifier fires, which ends
* the read word line. SAE never fires in a write, so the write word line stays
* up for the whole high phase. The clear is taken from the precharge gate,
* which falls only after ck has fallen, because a clear that beat the fall of
* ck would pulse wlen again. An inverter there costs less than the delay cell
* on ck_n that it replaces.
xsaed   saed    sae           vdd vss sg13g2_dlygate4sd1_1
xrdclr  rdclr   pre_or        vdd vss sg13g2_inv_1
xrdn0   rdone   rdclr rdone_b vdd vss sg13g2_nor2_1
xrdn1   rdone_b saed  rdone   vdd vss sg13g2_nor2_1

* word-line enable
* The rising edge of wlen waits for the delay line so the predecoders have
* settled on the new address, with about 0.15 ns to spare at ss -40 C. The
* falling edge follows read done in a read and ck in a write. Read done enters
* through ena, which is static by the time ckd rises, so the rising edge keeps
* its three-input gate.
xdly    ckd0  ck    vdd vss sg13g2_dlygate4sd3_1
xdlyb   ckd1  ckd0  vdd vss sg13g2_inv_1
xdlyc   ckd   ckd1  vdd vss sg13g2_inv_1
xwlenb  wlen_b ckd ck ena vdd vss sg13g2_nand3_1
xwlen   wlen  wlen_b   vdd vss sg13g2_inv_2  $ 17 row gates, 4 enable gates and 80 um, about 75 fF

* precharge
* Precharge returns only after wlen has been low for four gate delays, so the
* word lines are off before the bit lines are pulled up. The four stages are
* minimum inverters, which delay precharge slightly more than inv_1 cells did
* for about a third of the switched charge.
xwlp0   wlate0 wlen   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwln0   wlate0 wlen   vss vss sg13_lv_nmos w=0.15u l=0.13u
xwlp1   wlate1 wlate0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwln1   wlate1 wlate0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xwlp2   wlate2 wlate1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwln2   wlate2 wlate1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xwlp3   wlate  wlate2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xwln3   wlate  wlate2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpre    pre_or ck slp wlate vdd vss sg13g2_or3_1
xpreb   pre_b pre_or   vdd vss sg13g2_buf_4  $ 28 um of precharge gates and 117 um, about 50 fF

* column select, write and read enables
* These follow wlen, not ck, because the flops still show the previous access
* for a clock-to-Q delay after the rising edge. A write followed by a read of
* the same column would otherwise drive old data onto the released bit lines.
xcs1n   cs1_n  wlen a0_q  vdd vss sg13g2_nand2_1
xcs1    csel1   cs1_n  vdd vss sg13g2_inv_2
xcs1b   csel1_b csel1  vdd vss sg13g2_inv_2
xcs0n   cs0_n  wlen a0_qb vdd vss sg13g2_nand2_1
xcs0    csel0   cs0_n  vdd vss sg13g2_inv_2
xcs0b   csel0_b csel0  vdd vss sg13g2_inv_2
xwdenn  wden_n wlen we_q  vdd vss sg13g2_nand2_1
xwden   wden   wden_n vdd vss sg13g2_inv_2
xrdenn  rden_n wlen we_qb vdd vss sg13g2_nand2_1
xrden   rden   rden_n vdd vss sg13g2_inv_1  $ one gate in se_delay

.ends control
