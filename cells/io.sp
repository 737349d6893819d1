* =============================================================================
* io.sp  Data-line precharge, write driver, sense amplifier, output
* =============================================================================

.subckt io dl dlb pre_b wden din sae q vdd vss

* data-line precharge and equaliser
* 1 um restores a data line, its mux leg and bit line in the 5 ns low phase
xpdl  dl  pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpdlb dlb pre_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpeq  dl  pre_b dlb vdd sg13_lv_pmos w=0.5u l=0.13u

* write driver
* two series NMOS of 1.5 um pull a 15 fF bit line through the mux leg in
* well under 1 ns and overpower the 0.5 um long cell load
xdinv dinb din vdd vss sg13g2_inv_1
xwen0 dl  wden wn0 vss sg13_lv_nmos w=1.5u l=0.13u
xwdt0 wn0 dinb vss vss sg13_lv_nmos w=1.5u l=0.13u
xwen1 dlb wden wn1 vss sg13_lv_nmos w=1.5u l=0.13u
xwdt1 wn1 din  vss vss sg13_lv_nmos w=1.5u l=0.13u

* latch-type sense amplifier
* input pair W 2 um L 0.25 um gives a Vth sigma of 3.9 mV um / sqrt(0.5 um^2),
* about 5.5 mV, inside the 8 mV offset budget
xsin0 x0  dl  tail vss sg13_lv_nmos w=2u l=0.25u
xsin1 x1  dlb tail vss sg13_lv_nmos w=2u l=0.25u
xstl  tail sae vss vss  sg13_lv_nmos w=2u l=0.13u
xsn0  o0  o1  x0  vss   sg13_lv_nmos w=1u l=0.13u
xsn1  o1  o0  x1  vss   sg13_lv_nmos w=1u l=0.13u
xsp0  o0  o1  vdd vdd   sg13_lv_pmos w=0.5u l=0.13u
xsp1  o1  o0  vdd vdd   sg13_lv_pmos w=0.5u l=0.13u

* latch reset while sae is low
xrs0 o0 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrs1 o1 sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrx0 x0 sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xrx1 x1 sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output SR latch and Q driver
* Equal inverters isolate the amplifier from the latch, because the NAND2
* inputs load o0 and o1 by an amount that depends on the stored bit and gave
* a state-dependent offset. o0 falls when dl is the higher line (a 1).
xbf0 set o0 vdd vss sg13g2_inv_1
xbf1 rst o1 vdd vss sg13g2_inv_1
xlt0 qd  rst qdb vdd vss sg13g2_nor2_1
xlt1 qdb set qd  vdd vss sg13g2_nor2_1
xqbf q   qd  vdd vss sg13g2_buf_2

.ends
