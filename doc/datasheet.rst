.. =============================================================================
.. datasheet.rst  Raglan-Wordline 256-bit SRAM macro datasheet
.. =============================================================================

=========================
Raglan-Wordline datasheet
=========================

1 Description
=============

Raglan-Wordline is a 256-bit single-port 6T SRAM macro, 32 words of 8 bits,
built from IHP SG13G2 sg13_lv devices for 1.08 V to 1.32 V and -40 C to
85 C. The array has 16 rows and 16 columns, and a 2:1 column multiplexer
gives the 8-bit word. The word lines are fed from their own supply, VWL,
which is VDD in normal operation and is lowered by an on-chip level
generator to 90, 83 or 75 % of VDD for write-margin screening. A March C-
sequencer in SystemVerilog runs the screen at a chosen level and reports
the failing addresses.

Each figure below names the run that made it and says whether it comes
from the schematic, the extracted bit slice or the model. Four runs recur:

* CI 6224f22: `.ci/run` on a clean clone of commit 6224f22, 2026-12-27.
  The rows of section 8 and the setup and hold at the pins come from it.
* CI 620c664: `.ci/run` on a clean clone of commit 620c664, 2026-12-26,
  with the sense amplifier sized for matching and the slice drawn from
  route tables. The figures of the io and of the slice come from it, and
  CI 6224f22 gave the same figures for every row.
* CI b6357be: `.ci/run` on a clean clone of commit b6357be, 2026-12-26,
  which ran `signoff run` on `signoff/raglan.toml` and `signoff/core.toml`.
  Every whole-macro bench (pattern, levels, access, supply, wake) simulates
  the drawn bit slice from its capacitance extraction in all 8 bits, with
  the other blocks as schematics that carry estimated wire loads. The
  access bench reads a weak cell (read current about -3 sigma) among its
  cells.
* CI 8eaa8c4: the same on commit 8eaa8c4, before the slice was drawn at
  pitch. Its figures are quoted only for blocks that have not changed
  since (bit cell, level generator, sense amplifier).

2 Ports and timing
==================

The macro has the following ports.

========== ========= =====================================================
Port       Direction Description
========== ========= =====================================================
CLK        input     Clock. The rising edge starts an access, the low
                     phase precharges
EN         input     Access enable, sampled at the rising edge of CLK
WE         input     Write enable, sampled at the rising edge of CLK
A[4:0]     input     Address. A[4:1] selects the row and A[0] the column
D[7:0]     input     Write data, sampled at the rising edge of CLK
Q[7:0]     output    Read data, held until the next read
LVL[1:0]   input     Word-line level code, static (section 3)
SLEEP      input     Retention. Changed only with CLK low and EN low
VWL        analog    Word-line supply monitor, 100 kohm in series, at
                     most 20 pF
VDD, VSS   supply    1.08 V to 1.32 V
========== ========= =====================================================

The cycle is 10 ns (100 MHz) with a 50 % duty. The timing figures are given
in the following table (CI 620c664, extracted slice in the access bench,
schematic in the rowpath bench, which has no slice).

============================== ========== ===================================
Parameter                      Value      Condition
============================== ========== ===================================
CLK to Q, read                 3.85 ns    ss, 1.08 V, 85 C, worst bit
CLK to Q, signoff/core.toml    3.81 ns    ss, 1.08 V, 85 C, worst bit
CLK to word line at 50 %       1.28 ns    ss, 1.08 V, -40 C (rowpath bench)
Word line to SAE               0.70 ns    ff, 1.32 V, 85 C, shortest
Address settled before WLEN    0.19 ns    ss, smallest slack
First access after SLEEP falls 1 cycle    retention data read back at ss
                                          and ff (256 of 256 bits)
Level settling, t_lvl          421 ns     ss, code 00 to 11, worst change
============================== ========== ===================================

EN, WE and A are captured by the kit's flip-flops (sg13g2_dfrbp_1 and
sg13g2_dfrbpq_1) behind two inverters of clock buffering, and D by latches
(sg13g2_dlhrq_1) that are open in precharge only while EN and WE are high.
CLK closes the latches through one NOR stage, and two minimum inverters
ahead of every latch and flop delay each input by about the clock's own
stages. The setup and hold times at the pins are given in the following
table at ss 1.08 V and ff 1.32 V, each the worst of both data edges and of
every bit of a bus. A negative hold means that the input may change before
CLK rises.

============================== ========== ========== ========== ==========
Parameter                      ss -40 C   ss 85 C    ff -40 C   ff 85 C
============================== ========== ========== ========== ==========
Setup, A                       0.079 ns   0.069 ns   0.020 ns   0.030 ns
Setup, D                       0.129 ns   0.129 ns   0.050 ns   0.050 ns
Setup, EN                      0.606 ns   0.586 ns   0.247 ns   0.257 ns
Setup, WE                      0.597 ns   0.576 ns   0.238 ns   0.257 ns
Hold, A                        -0.029 ns  -0.029 ns  0.020 ns   0.020 ns
Hold, D                        0.001 ns   -0.009 ns  0.010 ns   0.000 ns
Hold, EN                       -0.036 ns  -0.036 ns  0.003 ns   -0.007 ns
Hold, WE                       -0.036 ns  -0.036 ns  0.003 ns   -0.007 ns
CLK to Q, read, worst bit      3.560 ns   3.852 ns   1.655 ns   1.926 ns
============================== ========== ========== ========== ==========

The setup and hold figures come from the inputs bench, which runs control
with the row decoder, the word-line drivers, se_delay and estimated array
loads on the schematic, with every pin driven through 1 kohm with 80 ps
edges, and finds each figure by bisection to 10 ps (inputs bench at slow
and fast, -40 and 85 C, in CI 6224f22). Each cycle is judged on the access that
follows, which must take the right word line, column and data and start
at most 50 ps later than with settled inputs. EN and WE need the longer setup because they
also open the data latches, whose D must pass before CLK closes them. CLK
to Q comes from the access bench on the extracted slice, at slow from CI
620c664 and at fast from ``signoff sim signoff/raglan.toml access --corner
fast --at temp=-40,85`` on a working tree equal to commit 620c664 but for
its design notes, with 24 of 24 bits read at each point. The access deck
starts each cell in a defined state, because from the operating point's
metastable start it stopped at ff -40 C before the first clock edge (design
notes, section 1.20). The sequencer's flow takes the worst setup
and hold as its output budgets (section 7).

A synchronous driver may move every input 0.1 ns after CLK rises. The
turnaround bench does so on the whole macro with the extracted slice, in
writes each followed by a write or a read with the opposite data and
address, and reads every written word back. It read 32 of 32 bits at
typical, ss, ff, sf and fs and at ff -40 C (``signoff sim
signoff/raglan.toml turnaround --corner CORNER``, commit c1e1b5f).

3 Word-line level codes
=======================

The level codes are given in the following table. The taps are ratios of one
rppd divider, so the level tracks VDD. VWL/VDD was measured in the levels
bench at the typical corner, and t_lvl is the worst settling time into the
code over every change and corner in the lvlstep bench (CI 8eaa8c4,
schematic).

===== ============ ============ ================ ===============
LVL   VWL          VWL/VDD      Feedback tap     t_lvl, worst
===== ============ ============ ================ ===============
00    VDD          0.9988       none (bypass)    1.6 ns (ss)
01    0.900 VDD    0.8984       5/6              317 ns (ss)
10    0.833 VDD    0.8321       9/10             342 ns (ss)
11    0.750 VDD    0.7491       1                421 ns (ss)
===== ============ ============ ================ ===============

No access may be made until VWL has settled. The sequencer of section 7
waits 128 cycles (1.28 us) after it sets the code.

The level generator's loop gain at the typical corner with no load current
is shown in the figure below (CI 8eaa8c4, schematic). Its worst phase
margin over 30 points of corner, level and load is 82.8 deg.

.. image:: plots/loop_gain.png

4 Write margin
==============

4.1 Method
----------

The write noise margin (WNM) is taken for writing 0 into the node that holds
1. At a lowered word line the access device stays saturated during the
write, WNM moves linearly with its threshold, and the accelerated margin

    AWNM = WNM(WLm) + alpha (VDD - WLm)

is close to normal, as in Accelerated Evaluation Method for the SRAM Cell
Write Margin using Word Line Voltage Shift, Section III. alpha is the slope
of the reference cell's WNM over the level. The probability that a cell
fails a write in either direction is P_WF = 2 Phi(-mu/sigma) (Section IV,
eq. 2). The butterflies of the reference cell at slow, -40 C are shown in
the figure below (CI 8eaa8c4, schematic).

.. image:: plots/butterflies.png

4.2 Margins per level
---------------------

The margins at the slow corner, where the method is applied, are given in
the following table. Each is from 100 mismatch samples of the butterfly
bench (CI 8eaa8c4, schematic). The bound on mu/sigma is one-sided at 95 %
confidence from the sample count, and P_WF is the cell's probability of
failing either direction at mu/sigma and at its bound.

========== ======== ========= ======== ========= ========= ======== ==================== ===========
Condition  Level    WNM mean  alpha    AWNM mu   AWNM      mu/sigma P_WF (bound)         Tracks
                                                 sigma     (bound)
========== ======== ========= ======== ========= ========= ======== ==================== ===========
ss -40 C   90 %     196.1 mV  1.56 V/V 364.8 mV  45.5 mV   8.0      1.1e-15
                                                           (7.1)    (1.6e-12)            100 of 100
ss -40 C   83 %     78.2 mV   1.56 V/V 359.4 mV  36.4 mV   9.9      5.4e-23
                                                           (8.7)    (3.1e-18)            100 of 100
ss -40 C   75 %     -64.0 mV  1.56 V/V 357.8 mV  37.7 mV   9.5      2.4e-21
                                                           (8.4)    (6.1e-17)            100 of 100
ss 85 C    90 %     252.0 mV  1.57 V/V 421.5 mV  44.9 mV   9.4      5.9e-21
                                                           (8.3)    (1.2e-16)            100 of 100
ss 85 C    83 %     132.1 mV  1.57 V/V 414.6 mV  36.2 mV   11.5     2.2e-30
                                                           (10.1)   (5.2e-24)            100 of 100
ss 85 C    75 %     -5.6 mV   1.57 V/V 418.2 mV  36.7 mV   11.4     4.2e-30
                                                           (10.1)   (8.5e-24)            100 of 100
========== ======== ========= ======== ========= ========= ======== ==================== ===========

The statistics were computed by `make plots` from the same run. A sample
tracks where -dWNM/dVth of its bl-side access device is at least 0.5 V/V;
the smallest sensitivity was 0.75 V/V (90 %, ss 85 C). AWNM and P_WF are
quoted only where every sample tracks. At the fast corner 79 of 100 samples
tracked at 90 %, so no AWNM is quoted there. The nominal cell's
WNM is negative at 75 % at the slow corner, which the method allows, and
AWNM stays normal. The macro's levels bench at ss writes only the 32 of 64
bits that already held their value at that code (design notes, section 2),
so a March run at code 11 reports every word on slow silicon, and such
parts should be screened at code 10.

AWNM on a normal probability plot is shown in the figure below for each
level at ss, -40 C (CI 8eaa8c4, schematic). Each line is the normal fit,
and it reaches AWNM = 0 at -mu/sigma.

.. image:: plots/awnm_probability.png

4.3 Model
---------

The margin model (`model/margins.py`) fits alpha on the reference cell at
83 and 75 %, and predicts each cell's WNM at a higher level from its write
curves at those two levels. Each half of the cell is carried over the word
line as the input that holds each output, on the line through the two fit
levels, and WNM is taken from the carried curves by the butterfly
extractor. At a fixed output every drain and source of the half is fixed,
so the input that balances the access device moves almost linearly with
the word line. The model therefore follows the rise of WNM above the
straight line near 90 %, where the bl-side node, with the load fully on,
falls below the tangent point of the two curves and the smallest square
moves to the end of the bl-side curve (design notes, section 1.28).

The model row compares the model's AWNM at 90 % with the transistors',
sample by sample, at every corner and at typical, 1.08 V, -40 C, where WNM
rises most above the straight line. The results are given in the following table (``signoff sim
signoff/raglan.toml model --corner X --samples 20`` at each corner, commit
eec124f, model against schematic cells).

=================== ================ ================ ====================== ===========
Corner              Model less       Straight line    Samples the model puts alpha
                    transistors,     less transistors out of saturation
                    mean of 20       (for reference)  at 90 %
=================== ================ ================ ====================== ===========
typical             -5.7 mV          -10.3 mV         1 of 20                1.44 V/V
slow                -4.0 mV          -1.4 mV          0 of 20                1.58 V/V
fast                -3.0 mV          11.3 mV          6 of 20                1.18 V/V
sf                  -5.9 mV          5.8 mV           0 of 20                1.53 V/V
fs                  -5.4 mV          26.5 mV          18 of 20               1.35 V/V
tt, 1.08 V, -40 C   -7.3 mV          -15.4 mV         0 of 20                1.55 V/V
=================== ================ ================ ====================== ===========

The limit is 15 mV either way. At every crossing of typical, slow and fast
with 1.08 and 1.32 V and -40 and 85 C the model lay between -7.3 and
-3.0 mV of the transistors (design notes, section 2). The model also says
where the tracking test fails. Vds and vdss of the access device at the
write trip, each a line through the fit levels, put it out of saturation
at 90 % in some samples at typical, fast and fs, and in none at slow and
sf, where the butterfly bench's tracking rows hold. At fast the butterfly
bench found 21 of 100 samples not tracking at 90 %. WNM against the level
for 12 samples at ss, -40 C, with the model fitted at 83 and 75 % drawn
from 83 % up, is shown in the figure below (``signoff sim
signoff/raglan.toml butterfly --corner slow --samples 12``, commit eec124f,
drawn by ``plot_wnm_levels`` of `scripts/datasheet_plots.py`; the model at
90 % lies 3.2 mV below the transistors on average).

.. image:: plots/wnm_levels.png

5 Read, retention and supply
============================

The remaining cell and macro figures are given in the following table (CI
b6357be, schematic unless noted).

================================ ==================== =======================
Parameter                        Value                Condition
================================ ==================== =======================
Read SNM                         164.3 mV mean,       ff, 1.32 V, 85 C,
                                 16.0 mV sigma        100 samples
Hold current per bit, array      0.914 nA             ff, 1.32 V, 85 C,
                                                      retention, a column of
                                                      16 cells with its hold
                                                      bias, 10 samples
Supply current                   243.7 uA             typical, write and read
                                                      alternating at 100 MHz,
                                                      90 % code, extracted
                                                      slice (limit 200 uA,
                                                      open), CI 620c664
Sense-amplifier offset           10.1 mV sigma        fast, 100 samples, CI
                                                      620c664 (row 12 mV)
Sense-amplifier trip point       +0.44 mV             fast, extracted slice,
                                                      nominal devices, CI
                                                      620c664 (row 3 mV)
Slice area                       783 um^2             14.59 um by 53.67 um,
                                                      two columns of 16 cells
                                                      over one io, CI 620c664
Slice wiring                     207.1 fF             data lines 13.1 fF each,
                                                      bit line to its
                                                      complement 0.26 fF
================================ ==================== =======================

This is the array's current. The level generator's output divider and
reference ladder are not switched off at code 00 or in retention and draw
more than the whole array, and no run of the project measures the macro in
retention.

Only the bit slice is drawn, so no area is given for the whole macro.

The drawn bit slice is shown below (`make plot-layout`).

.. image:: core_layout.png

6 Read access
=============

A read is three stages in series: CLK to the selected word line, the word
line to SAE through the replica word line and the delay chain, and SAE to
Q. The access-time model (`model/access.py`) sums them. Its figures at the
slow corner, -40 C are given in the following table (the first two stages
from the rowpath bench of CI b6357be, whose blocks have not changed since,
the third and the whole path from the access bench on the extracted slice
of CI 620c664).

============================ ============ ==========
Stage                        Model        Netlist
============================ ============ ==========
CLK to word line at 50 %     1.283 ns     schematic
Word line to SAE             1.149 ns     schematic
SAE to Q, worst bit          0.960 ns     slice
Sum                          3.392 ns     model
Access bench, CLK to Q       3.560 ns     slice
============================ ============ ==========

The sum lies 168 ps below the whole-path bench. The row path's stages come
from the rowpath bench, whose word lines carry no slice. The latch sized for
matching takes 0.18 ns longer from SAE to Q than the old one (0.782 ns at
CI b6357be), and the access at slow, 85 C is 3.85 ns against the limit of
4.0 ns.

The data-line split at SAE is what the sense amplifier must resolve. With
the weak cell it is 468 mV at slow, -40 C on the extracted slice (CI
620c664), whose data lines carry 13.1 fF of wiring each. The io bench
resolves 75 mV with no wrong decision at every corner, and the latch's
offset sigma is at most 10.1 mV (fast, io bench, schematic), so the weak
cell's split is 46 sigmas. On the extracted slice with nominal devices the
latch turns within 0.44 mV of a zero split at typical, slow and fast (trip
bench).

The mux is still open when SAE rises, so the falling drains of the input
pair pull both data lines and the selected bit pair down, by 247 to 346 mV
on the extracted slice (trip bench, slow to fast, CI 620c664). Both lines
fall within 3.4 mV of each other, so the kick does not move the decision.
When precharge ends and csel rises the floating data lines are lifted 110
to 123 mV above VDD, mostly by pre_b, which couples 1.16 fF to each line.
The lift is common to both lines. Neither is isolated by the latch; closing
the mux at SAE is what keeps the kick off the bit lines.

7 March C- sequencer
====================

The sequencer (`rtl/march_sequencer.sv`) runs March C- over the 32 words
with solid data (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down
r0), on the macro's clock. On `start` it latches `level` onto LVL, waits 128
cycles for VWL to settle, and then issues one access a cycle. Each read is
compared one edge after the macro captures it. The first failing read of
each address is logged with its element (1 to 5) and the wrong bits, up to
16 addresses, and entries past fail_count read as zero. When the run ends,
LVL returns to code 00, which settles through the bypass within one cycle.
In simulation the sequencer reports every compare of an unknown Q, which
would otherwise pass. Its ports are given in the following table.

================= ========= ===========================================
Port              Direction Description
================= ========= ===========================================
clk               input     Clock, also the macro's CLK
rst_n             input     Asynchronous reset, active low
start             input     Starts a run at `level`, sampled while idle
level[1:0]        input     Word-line level code of the run
busy              output    Run in progress
done              output    Run finished, held until the next start
mem_en, mem_we    output    EN and WE of the macro, from flops
mem_addr[4:0]     output    A of the macro, from flops
mem_d[7:0]        output    D of the macro, from flops
mem_lvl[1:0]      output    LVL of the macro, 00 outside a run
mem_sleep         output    SLEEP of the macro, held low
mem_q[7:0]        input     Q of the macro
fail_count[4:0]   output    Logged addresses, 0 to 16
fail_overflow     output    More failing addresses than the log holds
log_index[3:0]    input     Log entry to read
log_addr[4:0]     output    Address of that entry
log_element[2:0]  output    March element of its first failing read
log_bits[7:0]     output    Wrong bits of that read
================= ========= ===========================================

The logic bench (cocotb on Icarus) drives the sequencer against the array
model of `model/array.py`, with stuck-at, transition, level-only and
coupling faults injected at known addresses, in 37 cases over every level
code. The flow takes it through the kit's stock OpenROAD flow at 100 MHz.
Their figures are given in the following table (CI 8eaa8c4, and the
slacks from ``make flow`` on commit fd73616 with the budgets below).

=============================== ============ =================================
Figure                          Value        Condition
=============================== ============ =================================
Reported addresses that differ  0            37 cases, both directions
from those injected
Outputs X or Z after reset      0            Icarus, 34 checks
Route markers                   0            ihp-sg13g2, detailed router
Setup slack, slow library       1.106 ns     1.08 V, 125 C, 5 % derate
Hold slack, slow library        0.286 ns     1.08 V, 125 C, 5 % derate
Setup slack, fast library       2.694 ns     1.32 V, -40 C, 5 % derate
Hold slack, fast library        0.096 ns     1.32 V, -40 C, 5 % derate
Cell area                       34,445 um^2  after fill-free placement, 40 %
                                             core utilisation
=============================== ============ =================================

The log takes most of the area: 16 entries of 16 bits and 32 logged flags.
The port budgets assume 4.0 ns from CLK to Q of the macro, and the worst
setup and hold at its pins from section 2, 0.61 and 0.02 ns rounded up to
10 ps (`flow/constraint.sdc`). The budgets were 1.0 and 0.1 ns before they
were measured.

8 Results
=========

The rows of the sign-off configurations are given in the following table.
Every row comes from CI 6224f22, whose model bench runs gave the figures
of section 4.3 again, and where `signoff/core.toml` ended `SIGNOFF PASS`
and `signoff/raglan.toml` was held only by supply_current, which stands in
`signoff/pending` (design notes, sections 1.15 and 1.21). The planted
fault of the first cut's load does not fail the model row, whose model
carries such a cell's write curves within 15 mV, and stands in
`signoff/pending` as a fault not caught (design notes, section 1.28). The figure of a row over several points is
its worst. "Slice" means the drawn bit slice from its extraction in all 8
bits.

=========================== ================================ ========================= ======================= ==========
Row                         Figure                           Limit                     Where                   Netlist
=========================== ================================ ========================= ======================= ==========
function_typical            256 bits                         256                       typical, 4 codes        slice
function_every_corner       512 bits                         512                       5 corners               slice
turnaround_wrong_bits       0 bits                           0                         5 corners, ff -40 C     slice
input_hold                  0.020 ns                         at most 0.1 ns            ff -40 C                schematic
input_setup                 0.606 ns                         at most 1.0 ns            ss -40 C                schematic
read_access                 3.85 ns                          at most 4 ns              ss 1.08 V 85 C          slice
read_access (stretch)       3.85 ns                          at most 3 ns, missed      ss 1.08 V 85 C          slice
read_access_extracted       3.81 ns                          at most 4 ns              ss 1.08 V 85 C          slice
trip_point                  +0.44 mV                         within 3 mV               tt, ss, ff, nominal     slice
awnm_75 spread, mean        0.105, 357.8 mV                  at most 0.222, above 0    ss, -40 and 85 C        schematic
awnm_83 spread, mean        0.101, 359.4 mV                  at most 0.222, above 0    ss, -40 and 85 C        schematic
awnm_90 spread, mean        0.125, 364.8 mV                  at most 0.222, above 0    ss, -40 and 85 C        schematic
AWNM spread (stretch)       0.125                            at most 0.167             ss                      schematic
tracking_90, _83, _75       0.749, 0.942, 1.019 V/V          at least 0.5 V/V          ss, 100 samples, 85 C   schematic
wnm_bend                    7.7 mV                           within 15 mV              ss 85 C                 schematic
read SNM                    164.3 mV mean, 16.0 mV sigma     mean - 4 sigma >= 30 mV   ff 1.32 V 85 C          schematic
hold_leakage                0.914 nA a bit, array            at most 1.5 nA            ff 1.32 V 85 C          schematic
supply_current              243.7 uA, open                   at most 200 uA            typical, 90 % code      slice
supply_level                0.8987                           within 1 % of 0.9         typical                 slice
levels_level_*              0.9986, 0.8972, 0.8310, 0.7482   within 1 % of the code    typical                 slice
buffer_phase_margin         82.8 deg                         at least 55 deg           30 points               schematic
buffer_startup              0.37 %                           within 2 %                15 points               schematic
level_settling              421 ns                           at most 1000 ns           ss                      schematic
model_agreement             -5.9 mV                          within 15 mV              sf (5 corners)          model
model_agreement_cold        -7.3 mV                          within 15 mV              tt 1.08 V -40 C         model
sae_after_wordline          0.70 ns                          at least 0.5 ns           ff                      schematic
sense_resolve               0 errors at 75 mV                0                         5 corners, 100 samples  schematic
sense_offset                10.1 mV sigma                    at most 12 mV             ff, 100 samples         schematic
wake_read                   256 bits                         256                       ss and ff               slice
hold_data, hold_restore     0 cells, 0.69 ns                 0, at most 5 ns           5 corners               schematic
row_select, control_phases  0 rows, 0 signals                0                         5 corners               schematic
address_before_wlen         0.19 ns                          at least 0                ss                      schematic
precharge_before_wordline   0.45 ns                          at least 0                ff                      schematic
wordline_before_precharge   0.20 ns                          at least 0                ff                      schematic
logic_bench                 0 tests                          0                         37 cases                RTL
logic_reset                 0 outputs                        0                         Icarus                  RTL
flow_route_violations       0 markers                        0                         ihp-sg13g2              routed
flow_setup_slow, _fast      1.106, 2.694 ns                  at least 0                5 % derate              routed
flow_hold_slow, _fast       0.286, 0.096 ns                  at least 0                5 % derate              routed
=========================== ================================ ========================= ======================= ==========

The sense amplifier's offset sigma at each corner was 8.64 mV at typical,
7.60 mV at slow, 10.08 mV at fast, 7.79 mV at sf and 9.69 mV at fs, and its
trip point on the slice +0.31, +0.14 and +0.44 mV at typical, slow and
fast. At sf, -40 C and fs, 85 C the inputs bench read 0.011 and 0.010 ns
of hold and 0.462 and 0.322 ns of setup (commit e6d06bc, outside CI). The
typical corner of the inputs bench has not been run.

The drawn bit slice passes DRC with no error and matches its schematic in
LVS (258 devices). The crossing cases run outside CI are in the design
notes, section 2, and were run on an earlier core.
