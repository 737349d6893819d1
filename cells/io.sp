* =============================================================================
* io.sp  Data-line precharge, write driver, sense amplifier, output
* =============================================================================

.subckt io dl dlb pre_b wden din sae q vdd vss

* data-line precharge and equaliser
* The io sits under its column pair, so a data line is its mux legs, the
* driver and the latch input. 0.9 um a bit restores it within the low phase
* and keeps pre_b's load on a buf_4.
xpdl  dl  pre_b vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xpdlb dlb pre_b vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xpeq  dl  pre_b dlb vdd sg13_lv_pmos w=0.2u  l=0.13u

* write gates
* wh0_b low holds dl high for a 1, wh1_b low holds dlb high for a 0, and
* their inverses drive the pull-downs, so wden sees two NAND2 inputs a bit.
xdinv dinb  din         vdd vss sg13g2_inv_1
xwhn0 wh0_b wden din    vdd vss sg13g2_nand2_1
xwhn1 wh1_b wden dinb   vdd vss sg13g2_nand2_1
xwdn0 wd0   wh1_b       vdd vss sg13g2_inv_1
xwdn1 wd1   wh0_b       vdd vss sg13g2_inv_1

* write driver
* One 3 um NMOS a line pulls the bit line through the 1.2 um mux leg hard
* enough to overpower the cell load of W 0.4 um at L 0.2 um at the 75 %
* level; the series pair it replaces was half as strong.
xwdr0 dl  wd0 vss vss sg13_lv_nmos w=3u l=0.13u
xwdr1 dlb wd1 vss vss sg13_lv_nmos w=3u l=0.13u

* high-side hold
* The line that stays high is held at VDD while writing. Left floating, it
* was discharged through the selected cell's 0 node within the high phase
* and took away the pull-up that a write at the 75 % level needs.
xwhp0 dl  wh0_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xwhp1 dlb wh1_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* latch-type sense amplifier
* The data lines stay near VDD, so the input pair leaves saturation once x
* has fallen by a threshold, and from then on the cross-coupled NMOS set the
* currents. The gate capacitors on x hold x up while o falls, so the pair
* keeps control for longer and the latch's own mismatch is divided by the
* gain built on x (design notes, section 1.21).

* input pair, 1 um2 a side for 5.5 mV sigma, each in two halves of two
* 1 um fingers drawn A B B A between the end dummies
xsin0 x0   dl   tail vss sg13_lv_nmos w=4u   l=0.25u ng=4
xsin1 x1   dlb  tail vss sg13_lv_nmos w=4u   l=0.25u ng=4
xsdm0 tail vss  tail vss sg13_lv_nmos w=1u   l=0.25u
xsdm1 tail vss  tail vss sg13_lv_nmos w=1u   l=0.25u

* tail, half the pair's width so that the pair runs at low overdrive. At
* W 1 um the offset was 10 % lower and the read 140 ps slower at slow.
xstl  tail sae  vss  vss sg13_lv_nmos w=2u   l=0.25u

* cross-coupled NMOS, 1 um2 a side. At L 0.35 um the threshold is below the
* pair's, so they conduct while the pair is still saturated.
xsn0  o0   o1   x0   vss sg13_lv_nmos w=3u   l=0.35u
xsn1  o1   o0   x1   vss sg13_lv_nmos w=3u   l=0.35u

* cross-coupled PMOS, under 2 mV of the offset at every size tried
xsp0  o0   o1   vdd  vdd sg13_lv_pmos w=1u   l=0.2u
xsp1  o1   o0   vdd  vdd sg13_lv_pmos w=1u   l=0.2u

* gate capacitors on x, about 15 fF each while x is above the threshold
xscx0 vss  x0   vss  vss sg13_lv_nmos w=3u   l=0.5u
xscx1 vss  x1   vss  vss sg13_lv_nmos w=3u   l=0.5u

* latch reset while sae is low
* x must be back at VDD within the io bench's 1 ns reset. The 0.3 um device
* left 30 mV between x0 and x1 at slow and an offset of 3 mV from the last
* decision.
xrs0  o0   sae  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xrs1  o1   sae  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xrx0  x0   sae  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xrx1  x1   sae  vdd  vdd sg13_lv_pmos w=1u   l=0.13u

* output SR latch and Q driver
* Equal inverters isolate the amplifier from the latch, because the NOR2
* inputs load o0 and o1 by an amount that depends on the stored bit and gave
* a state-dependent offset. o0 falls when dl is the higher line (a 1).
xbf0 set o0 vdd vss sg13g2_inv_1
xbf1 rst o1 vdd vss sg13g2_inv_1
xlt0 qd  rst qdb vdd vss sg13g2_nor2_1
xlt1 qdb set qd  vdd vss sg13g2_nor2_1
xqbf q   qd  vdd vss sg13g2_buf_2

.ends
