* =============================================================================
* control.sp  Input flops and access phases
* =============================================================================

.subckt control clk en we a0 a1 a2 a3 a4
+ d0 d1 d2 d3 d4 d5 d6 d7 sleep
+ ra0 ra1 ra2 ra3 wlen pre_b csel0 csel0_b csel1 csel1_b wden rden
+ din0 din1 din2 din3 din4 din5 din6 din7 slp sae vdd vss

* clock buffers
xclkin  ck_n  clk      vdd vss sg13g2_inv_4
xclkff  ckf   ck_n     vdd vss sg13g2_inv_4
xclklog ck    ck_n     vdd vss sg13g2_inv_4
cckf    ckf   vss 10f  $ wire to the flops, about 70 um
cck     ck    vss 5f   $ wire to the phase gates, about 30 um

* retention
* SLEEP also clears the flops, which gives them a defined state whenever the
* macro starts in retention. SLEEP moves only with CLK low, so no edge is cut.
xslp    slp   sleep    vdd vss sg13g2_buf_2
xrst    rst_b sleep    vdd vss sg13g2_inv_1

* data clock
* The data flops load only on a write. Their clock is gated by the raw enable
* and write inputs, which meet the same setup as the flops, so in a read the
* data pins may toggle without moving din or the write drivers' gates.
xwrgo   wrgo  en we    vdd vss sg13g2_and2_1
xckdat  ckdat ckf wrgo vdd vss sg13g2_lgcp_1
cckdat  ckdat vss 5f   $ wire to 8 flops, about 40 um

* input flops
xffen   en_q  en_qb ckf en rst_b vdd vss sg13g2_dfrbp_1
xffwe   we_q  we_qb ckf we rst_b vdd vss sg13g2_dfrbp_1
xffa0   a0_q  a0_qb ckf a0 rst_b vdd vss sg13g2_dfrbp_1
xffa1   ra0   a1_qb ckf a1 rst_b vdd vss sg13g2_dfrbp_1
xffa2   ra1   a2_qb ckf a2 rst_b vdd vss sg13g2_dfrbp_1
xffa3   ra2   a3_qb ckf a3 rst_b vdd vss sg13g2_dfrbp_1
xffa4   ra3   a4_qb ckf a4 rst_b vdd vss sg13g2_dfrbp_1
xffd0   din0  d0_qb ckdat d0 rst_b vdd vss sg13g2_dfrbp_1
xffd1   din1  d1_qb ckdat d1 rst_b vdd vss sg13g2_dfrbp_1
xffd2   din2  d2_qb ckdat d2 rst_b vdd vss sg13g2_dfrbp_1
xffd3   din3  d3_qb ckdat d3 rst_b vdd vss sg13g2_dfrbp_1
xffd4   din4  d4_qb ckdat d4 rst_b vdd vss sg13g2_dfrbp_1
xffd5   din5  d5_qb ckdat d5 rst_b vdd vss sg13g2_dfrbp_1
xffd6   din6  d6_qb ckdat d6 rst_b vdd vss sg13g2_dfrbp_1
xffd7   din7  d7_qb ckdat d7 rst_b vdd vss sg13g2_dfrbp_1

* access enable
* en_qb keeps its own two-input gate because ena rises only 0.08 ns ahead of
* ckd at ss -40 C on the first access after an idle cycle.
xhalt   halt  slp   rdone vdd vss sg13g2_or2_1
xena    ena   en_qb halt  vdd vss sg13g2_nor2_1

* read done
* SAE sets the latch a short delay after the sense amplifier fires, which ends
* the read word line. SAE never fires in a write, so the write word line stays
* up for the whole high phase. The clear is delayed from ck_n because a clear
* that beat the fall of ck would pulse wlen again. Taking it from the ckd line
* instead cost the rising edge of wlen 0.02 ns at ss -40 C.
xsaed   saed    sae           vdd vss sg13g2_dlygate4sd1_1
xrdclr  rdclr   ck_n          vdd vss sg13g2_dlygate4sd1_1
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
xwlen   wlen  wlen_b   vdd vss sg13g2_inv_4

* precharge
* Precharge returns only after wlen has been low for four gate delays, so the
* word lines are off before the bit lines are pulled up.
xwlate0 wlate0 wlen    vdd vss sg13g2_inv_1
xwlate1 wlate1 wlate0  vdd vss sg13g2_inv_1
xwlate2 wlate2 wlate1  vdd vss sg13g2_inv_1
xwlate3 wlate  wlate2  vdd vss sg13g2_inv_1
xpre    pre_or ck slp wlate vdd vss sg13g2_or3_1
xpreb   pre_b pre_or   vdd vss sg13g2_buf_8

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
xrden   rden   rden_n vdd vss sg13g2_inv_2

.ends control
