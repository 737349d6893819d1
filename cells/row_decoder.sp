* =============================================================================
* row_decoder.sp  Static 4-to-16 row decoder
* =============================================================================

.subckt row_decoder ra0 ra1 ra2 ra3 wlen
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ rwlb vdd vss

* address complements
xinv0  ra0_b ra0 vdd vss sg13g2_inv_1
xinv1  ra1_b ra1 vdd vss sg13g2_inv_1
xinv2  ra2_b ra2 vdd vss sg13g2_inv_1
xinv3  ra3_b ra3 vdd vss sg13g2_inv_1

* low predecoder, ra1:ra0
xlow0  low0  ra1   ra0   vdd vss sg13g2_nor2_1
xlow1  low1  ra1   ra0_b vdd vss sg13g2_nor2_1
xlow2  low2  ra1_b ra0   vdd vss sg13g2_nor2_1
xlow3  low3  ra1_b ra0_b vdd vss sg13g2_nor2_1

* high predecoder, ra3:ra2
xhigh0 high0 ra3   ra2   vdd vss sg13g2_nor2_1
xhigh1 high1 ra3   ra2_b vdd vss sg13g2_nor2_1
xhigh2 high2 ra3_b ra2   vdd vss sg13g2_nor2_1
xhigh3 high3 ra3_b ra2_b vdd vss sg13g2_nor2_1

* predecode wire, about 40 um each
clow0  low0  vss 6f
clow1  low1  vss 6f
clow2  low2  vss 6f
clow3  low3  vss 6f
chigh0 high0 vss 6f
chigh1 high1 vss 6f
chigh2 high2 vss 6f
chigh3 high3 vss 6f

* row gates
* wlen is the last input to settle, so it takes pin A at the output end of the stack.
xrow0  wlb0  wlen low0 high0 vdd vss sg13g2_nand3_1
xrow1  wlb1  wlen low1 high0 vdd vss sg13g2_nand3_1
xrow2  wlb2  wlen low2 high0 vdd vss sg13g2_nand3_1
xrow3  wlb3  wlen low3 high0 vdd vss sg13g2_nand3_1
xrow4  wlb4  wlen low0 high1 vdd vss sg13g2_nand3_1
xrow5  wlb5  wlen low1 high1 vdd vss sg13g2_nand3_1
xrow6  wlb6  wlen low2 high1 vdd vss sg13g2_nand3_1
xrow7  wlb7  wlen low3 high1 vdd vss sg13g2_nand3_1
xrow8  wlb8  wlen low0 high2 vdd vss sg13g2_nand3_1
xrow9  wlb9  wlen low1 high2 vdd vss sg13g2_nand3_1
xrow10 wlb10 wlen low2 high2 vdd vss sg13g2_nand3_1
xrow11 wlb11 wlen low3 high2 vdd vss sg13g2_nand3_1
xrow12 wlb12 wlen low0 high3 vdd vss sg13g2_nand3_1
xrow13 wlb13 wlen low1 high3 vdd vss sg13g2_nand3_1
xrow14 wlb14 wlen low2 high3 vdd vss sg13g2_nand3_1
xrow15 wlb15 wlen low3 high3 vdd vss sg13g2_nand3_1

* replica row, always selected while wlen is high
xreplica rwlb wlen vdd vdd vdd vss sg13g2_nand3_1

* wlen spine along 17 row gates, about 80 um
cwlen wlen vss 12f

.ends row_decoder
