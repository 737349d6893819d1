* =============================================================================
* level_gen.sp  Word-line level generator
* =============================================================================

* -----------------------------------------------------------------------------
* Regulator with the feedback tap brought out
* -----------------------------------------------------------------------------

* The selected divider tap (tap) and the amplifier input (fb) are separate
* ports so that the loop testbench can break the loop between them. level_gen
* ties them together.
.subckt level_gen_loop lvl0 lvl1 tap fb vwl vpin vdd vss mm=1

* code decode
xil0b  l0b   lvl0      vdd vss sg13g2_inv_1
xil1b  l1b   lvl1      vdd vss sg13g2_inv_1
xil0   l0    l0b       vdd vss sg13g2_inv_1
xil1   l1    l1b       vdd vss sg13g2_inv_1
xnon   on    l0b l1b   vdd vss sg13g2_nand2_1
xioff  off   on        vdd vss sg13g2_inv_1
xns10b s10b  l1 l0b    vdd vss sg13g2_nand2_1
xis10  s10   s10b      vdd vss sg13g2_inv_1
xns11b s11b  l1 l0     vdd vss sg13g2_nand2_1
xis11  s11   s11b      vdd vss sg13g2_inv_1

* bias, 1.6 uA at slow
* The PMOS switch sits above the resistor so that its drop does not disturb
* the mirror. Code 00 opens it and grounds the bias line.
xpbs   nbr   off   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       mm_ok={mm}
xrb    nbr   nb    vss        rppd         w=0.5u l=96u  b=7    mm_ok={mm}  $ 400 kohm
xnb    nb    nb    vss   vss  sg13_lv_nmos w=2u   l=2u          mm_ok={mm}
xnbo   nb    off   vss   vss  sg13_lv_nmos w=0.5u l=0.13u       mm_ok={mm}

* reference, 3/4 tap of four units from VDD
xrr1   vdd   ref   vss  rppd  w=0.5u l=72u b=7 mm_ok={mm}  $ 300 kohm, 1 uA ladder
xrr2   ref   r2    vss  rppd  w=0.5u l=72u b=7 mm_ok={mm}
xrr3   r2    r3    vss  rppd  w=0.5u l=72u b=7 mm_ok={mm}
xrr4   r3    vss   vss  rppd  w=0.5u l=72u b=7 mm_ok={mm}

* first stage
* The tail is two bias units, 3.2 uA at slow. The mirror works in weak
* inversion, so it stays saturated with the low gate drive of the output
* device. The tail keeps 0.4 V at ss, -40 C and 1.08 V.
xnt1   tail  nb    vss   vss  sg13_lv_nmos w=2u   l=2u          mm_ok={mm}
xnt2   tail  nb    vss   vss  sg13_lv_nmos w=2u   l=2u          mm_ok={mm}
xnin   d1    fb    tail  vss  sg13_lv_nmos w=4u   l=1u          mm_ok={mm}  $ 2 mV Vth sigma each
xnip   o1    ref   tail  vss  sg13_lv_nmos w=4u   l=1u          mm_ok={mm}
xpm1   d1    d1    vdd   vdd  sg13_lv_pmos w=16u  l=0.5u        mm_ok={mm}
xpm2   o1    d1    vdd   vdd  sg13_lv_pmos w=16u  l=0.5u        mm_ok={mm}

* output stage
* Sized at 85 C and 1.08 V on the 90 % code, where 28 uA (load and divider)
* flows with 108 mV across it. The device is then in weak inversion at the
* edge of saturation, and L = 0.26 um raises its output resistance there by
* 1.6 times over minimum length.
xpo    vwl   o1    vdd   vdd  sg13_lv_pmos w=128u l=0.26u ng=16 mm_ok={mm}

* Miller compensation
* Rz above 1/gm2 puts the zero in the left half plane. Rz must stay near
* 1/gm1 or below, since a larger one flattens the loop gain near 0 dB and the
* margin collapses at ss, -40 C and 1.32 V with 20 uA of load.
xrz    o1    oz    vss  rppd     w=0.5u  l=29u  b=0 mm_ok={mm}  $ 15 kohm
xcc    oz    vwl        cap_cmim w=31.6u l=31.6u    mm_ok={mm}  $ 1.5 pF

* code 00, amplifier off and bypass on
xpoff  o1    on    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u       mm_ok={mm}
xpby   vwl   on    vdd   vdd  sg13_lv_pmos w=20u  l=0.13u ng=4  mm_ok={mm}

* output divider, 30 equal units, 145 kohm at slow
* The taps are at 27/30 (9/10) and 25/30 (5/6). Equal unbent units keep the
* head resistance out of the ratio.
xrd01  vwl    d01    vss  rppd  w=1u l=17u mm_ok={mm}
xrd02  d01    d02    vss  rppd  w=1u l=17u mm_ok={mm}
xrd03  d02    t9_10  vss  rppd  w=1u l=17u mm_ok={mm}
xrd04  t9_10  d04    vss  rppd  w=1u l=17u mm_ok={mm}
xrd05  d04    t5_6   vss  rppd  w=1u l=17u mm_ok={mm}
xrd06  t5_6   d06    vss  rppd  w=1u l=17u mm_ok={mm}
xrd07  d06    d07    vss  rppd  w=1u l=17u mm_ok={mm}
xrd08  d07    d08    vss  rppd  w=1u l=17u mm_ok={mm}
xrd09  d08    d09    vss  rppd  w=1u l=17u mm_ok={mm}
xrd10  d09    d10    vss  rppd  w=1u l=17u mm_ok={mm}
xrd11  d10    d11    vss  rppd  w=1u l=17u mm_ok={mm}
xrd12  d11    d12    vss  rppd  w=1u l=17u mm_ok={mm}
xrd13  d12    d13    vss  rppd  w=1u l=17u mm_ok={mm}
xrd14  d13    d14    vss  rppd  w=1u l=17u mm_ok={mm}
xrd15  d14    d15    vss  rppd  w=1u l=17u mm_ok={mm}
xrd16  d15    d16    vss  rppd  w=1u l=17u mm_ok={mm}
xrd17  d16    d17    vss  rppd  w=1u l=17u mm_ok={mm}
xrd18  d17    d18    vss  rppd  w=1u l=17u mm_ok={mm}
xrd19  d18    d19    vss  rppd  w=1u l=17u mm_ok={mm}
xrd20  d19    d20    vss  rppd  w=1u l=17u mm_ok={mm}
xrd21  d20    d21    vss  rppd  w=1u l=17u mm_ok={mm}
xrd22  d21    d22    vss  rppd  w=1u l=17u mm_ok={mm}
xrd23  d22    d23    vss  rppd  w=1u l=17u mm_ok={mm}
xrd24  d23    d24    vss  rppd  w=1u l=17u mm_ok={mm}
xrd25  d24    d25    vss  rppd  w=1u l=17u mm_ok={mm}
xrd26  d25    d26    vss  rppd  w=1u l=17u mm_ok={mm}
xrd27  d26    d27    vss  rppd  w=1u l=17u mm_ok={mm}
xrd28  d27    d28    vss  rppd  w=1u l=17u mm_ok={mm}
xrd29  d28    d29    vss  rppd  w=1u l=17u mm_ok={mm}
xrd30  d29    vss    vss  rppd  w=1u l=17u mm_ok={mm}

* tap switches
* The 5/6 tap stays selected in code 00 so that the amplifier input is never
* left floating.
xn11   vwl   s11   tap   vss  sg13_lv_nmos w=1u l=0.13u mm_ok={mm}
xp11   vwl   s11b  tap   vdd  sg13_lv_pmos w=1u l=0.13u mm_ok={mm}
xn10   t9_10 s10   tap   vss  sg13_lv_nmos w=1u l=0.13u mm_ok={mm}
xp10   t9_10 s10b  tap   vdd  sg13_lv_pmos w=1u l=0.13u mm_ok={mm}
xn01   t5_6  l1b   tap   vss  sg13_lv_nmos w=1u l=0.13u mm_ok={mm}
xp01   t5_6  l1    tap   vdd  sg13_lv_pmos w=1u l=0.13u mm_ok={mm}

* reservoir and monitor pin
* The 100 kohm series resistor keeps pad and probe capacitance on vpin out of
* the loop. It is designed for up to 20 pF on the pin.
xcr    vwl   vss        cap_cmim w=36.6u l=36.6u   mm_ok={mm}  $ 2 pF
xrp    vwl   vpin  vss  rppd     w=0.5u  l=48u  b=3 mm_ok={mm}  $ 100 kohm

* wire loads
cw_vwl vwl   vss  20f    $ 20 fF, VWL trunk across the generator
cw_o1  o1    vss  5f     $ 5 fF, output gate route
cw_fb  fb    vss  5f     $ 5 fF, tap bus to the input pair
cw_ref ref   vss  3f     $ 3 fF, reference route
.ends

* -----------------------------------------------------------------------------
* Level generator
* -----------------------------------------------------------------------------

.subckt level_gen lvl0 lvl1 vwl vpin vdd vss mm=1
xloop  lvl0 lvl1 fb fb vwl vpin vdd vss level_gen_loop mm={mm}
.ends
