..
   =============================================================================
   design_notes.rst  Design failures met and their fixes
   =============================================================================

============================
Raglan-Wordline design notes
============================

1 Failures and fixes
====================

Each failure met while the first cut was built is listed with its cause and
fix. The run named is the one that showed it.

1.1 Sense amplifier read the stored bit again
---------------------------------------------

A unit bench of ``io`` at typical (data lines split by 40 mV through 20 kohm)
resolved the second read wrongly, with the split in the right direction.
The latch outputs drove the two NAND2 inputs of the output latch directly,
and the gate load of a NAND2 input depends on the stored bit, so the
amplifier carried an offset that repeated the last read. Equal inverters now
isolate the amplifier, and a NOR2 latch takes the buffered outputs. The same
bench then read both values correctly.

1.2 Read SNM short of its goal with a narrow load
-------------------------------------------------

The first cell had a load of W 0.15 um. The butterfly bench at fast with 20
samples (``signoff sim signoff/raglan.toml butterfly --corner fast --samples
20``) gave a read SNM mean of 78 mV and sigma of 12 mV, so mean minus 4 sigma
was 29.7 mV against 30 mV. The load's pull-up on the node that holds 1 was
too weak against the access device during a read. The load was widened to
W 0.3 um at L 0.5 um, which keeps its off current low. The same run then
gave 109.1 mV and 13.5 mV, or 55 mV.

1.3 Level generator phase margin at high supply
-----------------------------------------------

The first compensation of ``level_gen`` (nulling resistor 30 kohm, Cc 1 pF)
met 55 degrees at the five corners but gave 54.9 degrees at ss, -40 C,
1.32 V, 75 % code and 20 uA, a crossing run outside the corners
(``signoff sim signoff/raglan.toml loop --corner slow --at vdd=1.32``). The
large nulling resistor flattened the loop gain near its crossover. The
resistor was halved to 15 kohm and Cc raised to 1.5 pF, after which the
worst margin over the corners and that crossing was 79 degrees.

1.4 Wake-up run started with the array source grounded
------------------------------------------------------

The first wake bench set both storage nodes of every cell by ``.ic``. At
fast (``signoff run signoff/raglan.toml``, wake bench) the array source sat
at 1 uV at the start instead of being lifted, so the run did not start
settled in retention. The node held at 0 was forced to ground and tied the
array source to it through the driver that is on. The bench now sets only
the node that holds 1.

1.5 Access device linear at the 90 % and 83 % levels at ss 85 C
----------------------------------------------------------------

With the load of W 0.3 um the butterfly bench at slow, 85 C and 1.08 V with
100 samples (``signoff sim signoff/raglan.toml butterfly --corner slow --at
temp=85``, schematic) found the access device linear at the write trip in
every sample at the 90 % level (saturation margin -62.9 mV mean, -102 mV
worst) and in 31 samples at the 83 % level (7.8 mV mean, -32 mV worst), so
the bench gave no AWNM figure for them. The device is saturated at the
write trip when V_trip + Vth >= VWL. At this point Vth of the access device
is 381 mV and VWL at the 90 % code is 972 mV, so the trip must reach
591 mV, 0.55 VDD, and about 45 mV more to cover 100 samples. The trip is set
by the ratio of load to access device. Three ways to raise it were run on
copies of the cell, each with the same bench and point (20 samples unless
stated):

- Driver width. W 0.18 um gave a mean margin at 90 % of +2 mV against the
  cell, W 0.30 um gave -11 mV. The driver hardly sets the trip.
- Access device. W 0.20, 0.25 and 0.30 um gave +5, -1 and -8 mV; L 0.18 and
  0.25 um gave -51 and -88 mV.
- Load width, 100 samples. W 0.6 um at L 0.5 um gave +26 mV (83 % worst
  -3 mV, 99 of 100 samples saturated). W 0.9 um at L 0.5 um gave an 83 %
  mean of 50 mV and worst of 14 mV and, at 90 %, a mean of -22 mV with 7 of
  100 samples saturated, but raised the supply current at typical to
  199.9 uA against 200 uA (supply bench). W 0.6 um at L 0.3 um gave an 83 %
  mean of 45.9 mV and worst of 11.8 mV, all 100 samples saturated, and at
  90 % a mean of -25.8 mV with 1 of 100 samples saturated.

Only the load moves the trip, by about 40 mV for three times its strength.
A longer driver (L 0.18 um, 100 samples) lowered the trip instead: 41 of 100
samples linear at 83 % with a load of W 0.6 um at L 0.5 um, and the read SNM
at fast fell to 107 mV mean.

The stronger load costs write margin, and the macro writes with a real bit
line. The whole-macro levels deck as configured by ``signoff sim
signoff/raglan.toml levels --corner typical``, cut to its 75 % transient and
run with ngspice, wrote and read all 64 bits with loads of W 0.3 um at
L 0.5 um, W 0.45 um at L 0.4 um and W 0.6 um at L 0.5 um, but only 32 of 64
with W 0.6 um at L 0.4, 0.35 and 0.3 um and W 0.9 um at L 0.5 um, and 48
with W 0.7 um at L 0.4 um. With W 0.6 um at L 0.3 um the selected bit line
sat at 60 mV during the write, held up by the cell load through a mux leg
of 0.6 um and a write driver of 1.5 um, and the cell stayed at 0.98 V. On
copies the mux NMOS was widened to 1.2 um and the write driver to 3 um,
which holds the bit line within 1 mV of ground. The loads of W 0.6 um at
L 0.4 and 0.35 um then wrote all 64 bits, W 0.7 um at L 0.4 um wrote 51
and W 0.6 um at L 0.3 um 32.

The supply bench at typical (``signoff sim signoff/raglan.toml supply
--corner typical``, schematic) then gave 207.6 uA against the limit of
200 uA with the load of W 0.6 um at L 0.4 um, the mux of 1.2 um and the
driver of 3 um; 202.3 uA with the mux of 1.2 um and the driver of 1.5 um;
and 203.0 uA with the mux of 0.6 um and the driver of 3 um. Both of the
last two wrote all 64 bits at the 75 % code. The cell as it stands gives
195.4 uA (``signoff run signoff/raglan.toml`` in CI, commit 7c55587). With
the load of W 0.6 um at L 0.4 um the butterfly bench (``signoff sim
signoff/raglan.toml butterfly``, 100 samples, schematic) kept the 83 % level
saturated in all 100 samples at ss 85 C (40.1 mV mean, 4.0 mV worst), with
AWNM sigma/mean 0.091, and 0.101 at -40 C; the 90 % level stayed linear in
all 100 (-31.5 mV mean).

The cell is left at W 0.3 um and L 0.5 um. Of the loads tried, each one
that keeps the 83 % level saturated at ss 85 C either fails to write at the
75 % code at typical or, with the write path that lets it write, exceeds
the supply current limit (W 0.6 um at L 0.4 um, the one whose supply
current was run with that path; W 0.6 um at L 0.35 um was not run on the
supply bench). The 90 % level needs about 110 mV more trip than any load
that still writes. Both rows stay open with the figures of the cell
as it stands. An estimate, not a simulation, puts about 35 uA of the supply
current in the bit lines of all 16 columns, which discharge fully in every
cycle because the word line stays high for the whole high phase. Ending
the word line of a read soon after SAE would free part of it, and is the
next step to try.

1.6 Cell too easy to write for the method at 83 and 90 %
--------------------------------------------------------

The load of W 0.3 um at L 0.5 um left the access device linear at the write
trip at the 90 % level (section 1.5), and a bench that judged saturation by
the square law could not say whether WNM still followed the access
threshold. The butterfly bench now shifts the threshold of each sample's
bl-side access device by +20 mV and -20 mV in the same run and reports
-dWNM/dVth. A sample tracks where that is at least 0.5 V/V, and AWNM is
given only for samples that track.

The load was changed to W 0.4 um at L 0.2 um, which raises the write trip
enough for the access device to stay in the region where WNM follows its
threshold. The butterfly bench at slow with 100 samples (``signoff sim
signoff/raglan.toml butterfly --corner slow --samples 100``, schematic, the
cell of commit d9c6a33) gave the figures below. Every sample tracks at every
lowered level at both temperatures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss -40 C
     - ss 85 C
   * - Smallest -dWNM/dVth at 90 / 83 / 75 %
     - 1.011 / 0.973 / 1.054
     - 0.749 / 0.942 / 1.019
   * - AWNM mean at 90 / 83 / 75 %, mV
     - 364.8 / 359.4 / 357.8
     - 421.5 / 414.6 / 418.2
   * - AWNM sigma/mean at 90 / 83 / 75 %
     - 0.124 / 0.101 / 0.105
     - 0.106 / 0.087 / 0.087
   * - Bend of the reference cell's WNM at 90 %, mV
     - -2.5
     - 7.7
   * - Read SNM mean / smallest, mV
     - 229.9 / 185.6
     - 206.9 / --

PSP's saturation margin (vsat) of the access device reads as low as -75 mV
at 90 % and -40 C in some samples that still track, so vsat alone is not a
test of the method and the bench prints it only beside the sensitivity.

The stronger load makes the write through the real bit line harder. The
levels bench at typical read back 32 of 64 bits at the 75 % code with the
first cut's write path (mux NMOS W 0.6 um, write driver W 1.5 um).

1.7 Write at the 75 % code with the stronger load
-------------------------------------------------

With the load of W 0.4 um at L 0.2 um (section 1.6) the levels bench at
typical (``signoff sim signoff/raglan.toml levels --corner typical``,
schematic) read back 32 of 64 bits at the 75 % code and all 64 at the other
codes with the first cut's write path (mux NMOS W 0.6 um, write driver
W 1.5 um).

Cause: the data line of the side that stays high floats while the driver
pulls the other one down. Through the mux leg it shares charge with the bit
line, and within the high phase the selected cell's 0 node discharges it.
The cell's high side then loses the pull-up that a write at 75 % needs,
because the access device at 0.75 VDD barely lifts the 0 node against the
stronger load.

Attempts, each the levels bench at typical on the schematic:

- Mux NMOS W 1.2 um and write driver W 3 um, no hold: 244 of 256 bits, the
  misses all at 75 % (a run on a copy earlier in this step; its log was lost
  when the machine was shut down, the figure is the one recorded then).
- High-side hold (a PMOS of 1 um on each data line, on while writing and
  the line's data is high) with the first cut's mux and driver: 224 of 256,
  32 of 64 at 75 %.
- Both, with the read word line of section 1.8: 256 of 256, and the word-line
  level within 0.2 % of each code (vwl_ratio 0.9988 / 0.8983 / 0.8321 /
  0.7491).

Fix: the mux NMOS is W 1.2 um, the write driver W 3 um in two series
devices, and each data line has a high-side hold PMOS of W 1 um driven by a
NAND2 of the write enable and its data.

1.8 Supply current with the stronger write path
-----------------------------------------------

The review of the first cut measured 197.2 uA at the true 90 % code with
the load of W 0.4 um at L 0.2 um and the first cut's write path, 1.4 %
under the specification's 200 uA. With the write path of section 1.7 the
supply bench at typical gave more than the limit, and three changes were
tried, each run as ``signoff sim signoff/raglan.toml supply --corner
typical`` on the schematic:

- The read word line ends a fixed delay after SAE (section 2.1 of the
  design review). 207.2 uA, 112 of 112 bits. The bit lines still swing
  almost fully, because SAE comes at least 0.5 ns after the word line and
  the selected bit line reaches ground within that time (the access bench
  prints a data-line split at SAE of 1,161 mV at slow and -40 C).
- The same run with a 1 ohm resistor in the supply of each block, on a copy,
  split the 207.2 uA into control 118 uA, core columns with io 39 uA,
  partner columns 17 uA, level generator 21 uA, se_delay 7 uA, decoder
  4 uA. The 15 input flops are clocked in every cycle, and the data pins of
  the bench change in every cycle, so the data flops and the write drivers'
  gates switched in reads as well.
- The data flops are now clocked only in a write, through a clock gate
  (sg13g2_lgcp_1) enabled by the raw EN and WE inputs. 196.8 uA, 112 of 112
  bits, word-line level 0.8996 of VDD.

1.9 SAE timing and the split at SAE
-----------------------------------

The delay line of se_delay sets SAE against the replica word line. Its four
stages had L 0.5 um, and the access bench at slow printed a data-line split
at SAE of about 1 V. The stages were shortened, and the rowpath bench
(``signoff sim signoff/raglan.toml rowpath``, schematic) gave the interval
from the word line at 50 % to SAE below. The specification's row asks for at
least 0.5 ns at every corner, and the shortest interval is at ff and -40 C
(``--corner fast --at temp=-40``), a point inside the operating range that
no named corner covers.

.. list-table::
   :header-rows: 1

   * - Stage length
     - typical
     - slow
     - fast
     - sf
     - fs
     - ff -40 C
   * - L 0.4 um, ns
     - 0.751
     - 1.031
     - 0.610
     - 0.856
     - 0.701
     - 0.505
   * - L 0.3 um, ns
     - --
     - --
     - 0.477
     - --
     - --
     - --

L 0.4 um is kept. It brings SAE 0.18 ns forward at slow against L 0.5 um and
leaves 5 ps at ff -40 C. L 0.3 um fails the row at fast. The split at SAE
stays large (1,161 mV in the access bench at slow -40 C, 1,011 mV in the
levels bench at typical and the 75 % code, and 509 mV at slow and the 75 %
code, section 2), because the cell of section 1.6 discharges the bit line
quickly within the 0.5 ns that the row requires. SAE can move further
forward only with a delay that tracks the bit line more closely than
long-channel inverters do (a replica bit line), which has not been built.
The sense amplifier's rows (io bench) resolve 400 mV and hold the offset
sigma under a sixth of it. The whole latch gave 35.1 to 36.7 mV over the
five corners with 100 samples each, and no wrong decision at 600 mV
(``signoff sim signoff/raglan.toml io --corner C``, schematic, commit
e71bc1e with the bench at 600 mV).

1.10 Supply current with the extracted core
-------------------------------------------

The macro's benches still simulate the core's schematic, which carries no
wire loads. On a copy whose configuration gave the core its layout
(``build/gds/core.gds``, capacitance-only extraction), the supply bench at
typical (``signoff sim signoff/raglan.toml supply --corner typical``,
extracted core in all 8 bits, partner columns schematic with their
estimated loads) gave 252.3 uA against the specification's 200 uA, with
word-line level 0.8989 of VDD, at commit e71bc1e.

The extraction gives the data lines 23 to 24 fF each, against the 1 fF
that the partner column adds in the schematic, and 5 to 12 fF on each
internal node of the sense amplifier, its output latch and the high-side
hold. The data lines run from the mux at the foot of the column across the
two rows of io devices on metal 3, and one of them swings fully in every
access. A tighter io layout, with the sense amplifier and write driver
under the column and the data lines kept short, is the next step. Until
then the macro's rows are schematic figures, and the core's layout key
stays out of the macro's configuration (``signoff/pending``).

A per-block split of the same bench at commit 96913e8, with a 1 ohm
resistor in the supply of each group of blocks on a copy, is given in the
following table (typical, 90 % code, average over 40 to 290 ns).

================= ================ ================
Blocks            Schematic core   Extracted core
================= ================ ================
control           109.5 uA         117.1 uA
8 cores           37.0 uA          80.0 uA
8 partner columns 17.4 uA          17.3 uA
level_gen         21.3 uA          22.9 uA
se_delay          7.0 uA           10.0 uA
row_decoder       4.5 uA           4.5 uA
total             196.7 uA         251.7 uA
================= ================ ================

The cores' own wiring adds 43 uA, and the wires that the core hangs on
control's and se_delay's outputs add 11 uA more. Control alone, with its
outputs unloaded and a clock but no access, drew 39.6 uA, and 51.5 uA with
a read in every cycle (standalone transients of the kit's cells at typical),
so the flops, clock buffers and delay cells take about half of control's
share and the precharge, column-select and write-enable lines the rest. A
cut of 52 uA needs the io under the column pair with short data lines as
well as a smaller clock tree in control.

1.11 Model of WNM over the level at fs
--------------------------------------

The first margin model took WNM over the lowered levels as the straight line
through the reference cell's 83 and 75 % points and gave each sample the
mean of its AWNM at those levels. Its AWNM at 90 % lay 27.1 mV above the
transistors' on average at fs (20 samples, ``signoff sim signoff/raglan.toml
model --corner fs --samples 20`` on the working tree ahead of commit
53c7460), against the specification's 15 mV. The other corners were within
11.3 mV.

At fs the access device leaves saturation at the write trip between 83 and
90 % (its Vds - vdss at the trip is -59 to -224 mV at 90 % in every sample),
so its transconductance, and the slope of WNM over the level, fall there.
The model then carried WNM from the 83 % point with the slope
alpha min(1, Vds/vdss), where Vds and vdss at the trip are lines through the
two fit levels, until the change of section 1.28. It read nothing at 90 %
but the transistors' figure that it is compared with. At commit 53c7460 the means were -10.4, -1.4, 9.5, 5.8 and
5.9 mV at typical, slow, fast, sf and fs (model, against schematic cells),
and the straight line, printed beside it as ``line_error_mv``, gave 26.5 mV
at fs. The planted cell fault (the first cut's load) still fails the row by
30 to 35 mV at fast and fs, where the access device is linear at every
lowered level.

1.12 Split at SAE on the extracted core
---------------------------------------

The access bench now reads a weak cell at address 5 in every bit, in the
partner column, with both access devices 84 mV (3 sigma) slow, so that its
read current is about 3 sigma low. The partner column stays a schematic
when the core is extracted, so the same deck serves both configurations.
At slow, at commit fb9dc80 (``signoff sim
signoff/raglan.toml access --corner slow`` and ``signoff sim
signoff/core.toml access --corner slow``), the smallest data-line splits
at SAE were as given in the following table. Every read was correct.

============================ ========== ========== ==============
Read                         -40 C      85 C       Netlist
============================ ========== ========== ==============
Nominal cell, core column    1,167 mV   1,175 mV   schematic
Weak cell, partner column    540 mV     730 mV     schematic
Nominal cell, core column    303 mV     372 mV     extracted core
Weak cell, partner column    218 mV     255 mV     extracted core
============================ ========== ========== ==============

On the extracted core the data lines carry 23 to 24 fF of wiring
(section 1.10), so they open far more slowly than in the schematic, and
the weak cell leaves 218 mV at SAE. That is 5.9 times the latch's offset
sigma (36.7 mV, io bench), under the six sigmas aimed at, and under the
400 mV that the io bench resolves. The split of the schematic macro is
what the sense amplifier's rows had been set against.

SAE was moved later, paid for from the 0.38 ns left of the read access on
the extracted core: the delay line of se_delay went from L 0.40 um to
0.45 um. With it, at commit 1256adf, the access bench at
slow gave the figures in the following table, and the io bench now
resolves 230 mV with the offset row at a sixth of that (38.3 mV).

============================ ========== ========== ==============
Figure                       -40 C      85 C       Netlist
============================ ========== ========== ==============
Weak cell split at SAE       640 mV     821 mV     schematic
Weak cell split at SAE       233 mV     289 mV     extracted core
Read access                  2.97 ns    3.18 ns    schematic
Read access                  3.53 ns    3.73 ns    extracted core
============================ ========== ========== ==============

The weak cell's 233 mV is 6.3 offset sigmas. SAE after the word line became
0.56 ns at ff -40 C, 0.68 ns at fast and 1.12 ns at slow (rowpath bench at
every corner, all its rows met), and the supply bench at typical gave
197.3 uA. The io bench at 230 mV gave no wrong decision in 100 samples at
each corner and an offset sigma of 35.1 to 36.7 mV. The split at the
lowered levels on the extracted core has not been simulated, because the
macro's benches use the core's schematic (section 1.10).

1.13 Weak cell and retained data on the extracted slice
-------------------------------------------------------

The access bench slows its weak cell with ``alter`` on the schematic's
access devices, and the wake bench sets its retained data with ``.ic`` on
the cells' storage nodes, both inside ``xmem.xcore0`` to ``xmem.xcore7``.
Trimmed copies of both were run with ``signoff sim`` at typical on a copy
of commit aba6ff0 whose configuration gave the drawn core its layout. signoff
renamed an inner net of a drawn cell placed at the top of a deck
(``v(xdut.xcol.x2.q)`` became ``v(xdut.xcol_x2_q)``), but not one inside the
macro, and it renamed no device. Each such ``.ic`` was ignored as a missing
node and then stopped ngspice with an ``.ic`` syntax error, and each
``alter`` gave "no such device or model name". signoff voided both runs,
so neither failed silently. With the extraction's own names
(``xmem.xcore0.xcol_x2_q``, access devices X140 and X97) the storage nodes
started at their set levels and the 84 mV shift lowered the split at SAE of
that read from 576 mV to 485 mV.

Both benches now run through ``scripts/slice_bench.py``. It places the
generated deck after signoff's header and netlist, and renames each cell's
access devices and storage nodes to those of the netlist. An access device
is found by its nets, with its gate on the cell's word line and its channel
from the column's bit line (``bl1`` on the q side, ``blb1`` on the qb side
in column 1) to the storage node. On the schematic the names are left as
they are. The wake bench keeps ``.ic`` rather than writing its data,
because the operating point then starts settled in retention, which the
array source reaches only through leakage, over milliseconds (hold bench).

On the schematic the script's runs gave the same figures as the plain decks
of commit d69a70a, as listed in the following table. The runs were
``signoff sim signoff/raglan.toml access --corner slow --at temp=-40`` and
``signoff sim signoff/raglan.toml wake --corner typical``, with
``--schematic`` for the script, at aba3b8f for access and 2dd6d42 for wake.

============================ ============ ============ ==================
Figure                       Plain deck   Script       Corner
============================ ============ ============ ==================
t_access_ns                  2.97382      2.97382      slow, -40 C
dl_split_c5_mv (weak cell)   1155.75      1155.75      slow, -40 C
access_correct_bits          24           24           slow, -40 C
wake_correct_bits            256          256          typical
wake_vsrc_lift_mv            129.7        129.7        typical
============================ ============ ============ ==================

On the slice as drawn at commit 18065b8, extracted, with the script merged
on a copy, ``signoff sim signoff/core.toml access --corner slow --at
temp=-40`` gave 3.43 ns and a weak-cell split of 260 mV, against 368 mV
with the alter lines taken out of the deck. Every read was correct. On the
same copy ``signoff sim signoff/raglan.toml wake --corner typical`` read
back 256 of 256 bits, with the array source lifted by 126.3 mV at the start.

1.14 Bit slice drawn at pitch
-----------------------------

The first drawn core was one column over an io 34.45 um wide, five column
pitches, so each data line crossed two rows of devices on metal 3 and
carried 23 to 24 fF of wire (section 1.10). The core is now the bit slice:
both columns of a mux pair, mirrored about their shared word-line contacts,
over one io at the pitch of two cells. The io lost its series write pair at
the same time. Each data line has one 3 um pull-down gated by an inverter of
the high-side hold's NAND2, so wden drives two NAND2 inputs a bit, and the
data-line precharge is 0.35 + 0.35 um with a 0.2 um equaliser.

The slice was drawn in three passes. Each was checked with ``make gds``,
``signoff extract signoff/core.toml core`` and ``signoff run
signoff/core.toml --only drc,lvs,pex,faults`` (DRC clean, LVS match, the
planted fault caught) and ``make rules`` (0 violations). The capacitances
are the wire of each net in the extraction (the sum of its C lines).

============================ ========== ========== ========== ==========
Figure                       fb24bd5    b4c1bc4    2821616    Goal
============================ ========== ========== ========== ==========
Width                        14.59 um   14.59 um   14.59 um   14.6 um
Height                       57.75 um   47.93 um   49.31 um
Area                         842 um^2   699 um^2   719 um^2   700 um^2
dl, dlb                      9.2, 9.8   6.6, 7.2   9.6, 9.8   6 fF
o0, o1                       8.0, 8.5   4.8, 4.3   5.4, 5.5   3 fF
x0, x1                       4.6, 4.3   2.7, 2.7   4.4, 4.4   3 fF
wh0_b, wh1_b                 19.0, 15.8 15.8, 15.0 5.6, 4.3
Total wire                   210.4 fF   195.4 fF   198.7 fF
============================ ========== ========== ========== ==========

The second pass placed the sense amplifier by hand, closed up the tap
strips and dropped the array's middle one (every N+ area then lies within
15.0 um of a substrate tie, against the 20 um of LU.b), but it left the
input pair as one two-finger device a line, side by side, and the write
gates' outputs ran the height of the io. The third pass, which is kept,
interdigitates the input pair's 1 um halves (A B A B, centroids 0.63 um
apart) with the latch and reset devices mirrored about it, and gives the
write gates a row pair over the hold devices that they drive. That cut
wh0_b and wh1_b by about 10 fF each, which switch in every write, and cost
3 fF on each data line, whose risers now cross the new pair, and 20 um^2.
The width goal is met, and the area, data-line and latch-node goals are
missed. The input pair has no dummies, because a dummy finger with its gate
on vss is a device that LVS does not drop and the row has no room for one
tied to its own node.

1.15 Supply current with the extracted slice
--------------------------------------------

The macro's configuration now gives the slice its layout, so every
whole-macro bench simulates its capacitance extraction in all 8 bits. The
supply bench at typical (``signoff sim signoff/raglan.toml supply --corner
typical``) was run after each of three attempts, as given in the following
table, and each run read 112 of 112 bits. The split comes from a copy of
the same deck with each group of blocks fed through its own 0 V source
(79e951c) or 1 ohm resistor (789440d).

========================= ========== ========== ========== ==========
Blocks                    79e951c    0fda1d6    789440d    Budget
========================= ========== ========== ========== ==========
control                   111.5 uA   --         95.4 uA    77 uA
8 slices                  86.2 uA    --         78.4 uA    53 uA
level_gen                 24.4 uA    --         23.7 uA    19 uA
se_delay, row_decoder     14.8 uA    --         13.2 uA    11 uA
total (supply bench)      236.2 uA   219.4 uA   210.9 uA   160 uA
========================= ========== ========== ========== ==========

1. The slice at pitch with the new io (first layout pass, fb24bd5) gave
   236.2 uA, against 251.7 uA for the old core with schematic partner
   columns (section 1.10).
2. Control was cut from 101.3 to 84.4 uA on the schematic (split at
   typical, schematic slice): inv_2 clock buffers and wlen driver, pre_b on
   a buf_4, the unused inverted outputs of the address flops dropped, the
   read-done clear taken from the precharge gate through an inverter, four
   minimum inverters in the precharge delay, and wire estimates at the
   slice pitch. The eight data flops became latches that are open only in
   precharge while EN and WE are both high. With the clock of the gated
   flops held low their masters had still followed every toggle of the data
   pins. With the extracted slice the macro then drew 219.4 uA.
3. The third layout pass (section 1.14) and a word-line wire estimate in
   wl_driver that covers only the driver's route, since the slices' own
   extraction carries the array's word lines, gave 210.9 uA.

The row stays open in ``signoff/pending`` with 210.9 uA. Control (95.4
against 77 uA) is over its budget by the slices' wire on pre_b and the
column selects and by its delay cells and input flops, and the slices
(78.4 against 53 uA) by the wire of the bit lines (9 to 11 fF each), the
data lines (9.6 and 9.8 fF) and the latch nodes. The levels bench at
typical read 256 of 256 bits at every code with the new io on the
schematic slice (``signoff sim signoff/raglan.toml levels --corner typical
--schematic``, commit b378989).

The data latches close when precharge ends, 0.37 ns after CLK rises at
typical (a 45 ns run of the gating path, schematic), so D must be held
that long after CLK. The sequencer's flow budgets 0.1 ns of hold at the
macro's pins. The old gated data flops were clocked three or four gate
delays after CLK as well, and their hold was never measured.

1.16 Offset row of the sense amplifier after the io change
---------------------------------------------------------

The row ``sense_offset`` holds the whole latch's offset sigma at 38.3 mV,
a sixth of the 230 mV that the io bench resolves. It was met at every
corner with 35.1 to 36.7 mV (CI 8eaa8c4), and CI b6357be gave 37.7 to
39.4 mV, over the row at three corners (39.4 mV at sf). The bench drives
the data lines from ideal sources, and the amplifier's devices did not
change. The io bench at sf with the io.sp of commit aba6ff0 put back on a
copy of b6357be (``signoff sim signoff/raglan.toml io --corner sf
--schematic``) gave 36.2 mV. The two netlists differ in the write gates
and driver placed before the amplifier in io.sp. With a fixed seed the
mismatch draws are taken in netlist order, so the amplifier's devices took
other draws. The same new io.sp with only its amplifier's lines moved to the
top, on a copy, gave 37.9 mV at sf, so the order alone moves the figure by
4 %. The committed netlist keeps its order, because choosing an order for
its figure would choose the samples. A sigma estimated from 100 samples has a standard error of about
7 %, and the two figures lie 9 % apart. The row stays open in
``signoff/pending`` with 39.4 mV, and it closes with the latch redesigned
for about 12 mV. The smallest split at SAE on the extracted slice is now
376.7 mV (weak cell, slow, -40 C, access bench, CI b6357be), 9.6 sigmas
of 39.4 mV.

1.17 Maximum time step of the whole-macro decks
-----------------------------------------------

The whole-macro decks (pattern, levels, access, supply and wake) are
written by ``scripts/gen_benches.py`` with an output step of 0.05 ns, which
is also the grid on which every read is checked. With no maximum step
ngspice bounds the time step by the output step, so the decks never step
more than 50 ps, also through the quiet half of each cycle. A larger
maximum step was tried to shorten the pattern benches, the longest runs of
CI. Every larger value stopped at least one deck with a time step too
small, so each transient now names its maximum step (``MAX_STEP``) and it
equals the output step, 0.05 ns. ngspice treats it exactly as before: the
pattern deck at typical, cut to 60 ns, gave 1343 time points and the same
figures with and without it.

The trials are listed in the following table. The supply rows ran
``signoff sim signoff/raglan.toml supply --corner typical`` on a copy of
commit 7a90af2 with the tran line and the options edited, to the end
unless a length is given. The pattern rows of a given length ran ngspice on
signoff's netlist of the same deck of 7a90af2, edited the same way, and the
two pattern rows without a length ran ``signoff sim`` on the whole deck.
Every run simulated the extracted bit slice (capacitance) in all 8 bits
with the other blocks' schematics. The CPU times are user time on a
machine shared with other runs.

======================= =========== ================= ===================
Deck, corner, length    Integration Maximum step      Result, CPU time
======================= =========== ================= ===================
supply, typical         trapezoidal none              210.886 uA, 394 s
supply, typical         trapezoidal 0.25 ns           212.692 uA, 271 s
supply, typical         Gear        0.25 ns           210.116 uA, 295 s
supply, typical         Gear        0.5 ns            210.144 uA, 282 s
supply, typical         trapezoidal 0.5 ns            stopped at 5.71 ns
supply, typical, 40 ns  trapezoidal 0.1 ns            stopped at 0.78 ns
supply, typical, 40 ns  trapezoidal 0.15, 0.2, 0.3 ns ran
supply, typical, 40 ns  Gear        0.1 ns            ran
pattern, typical, 60 ns trapezoidal 0.1 ns            stopped at 0.43 ns
pattern, typical, 60 ns trapezoidal 0.15 ns           stopped at 2.21 ns
pattern, typical, 60 ns trapezoidal 0.2 ns            stopped at 4.33 ns
pattern, typical, 60 ns trapezoidal 0.25, 0.3 ns      ran
pattern, typical, 60 ns Gear        0.1, 0.15, 0.3 ns ran
pattern, typical, 60 ns Gear        0.2, 0.5 ns       stopped at 5.64 ns
pattern, typical        Gear        0.25 ns           stopped at 5.72 ns
pattern, slow, 250 ns   trapezoidal 0.25 ns           stopped at 4.44 ns
pattern, slow, 250 ns   Gear        0.1 ns            stopped at 4.90 ns
pattern, slow, 250 ns   Gear        0.15 ns           stopped at 4.16 ns
pattern, slow           Gear        0.25 ns           stopped at 186.8 ns
======================= =========== ================= ===================

Every stop named node lvl0 or lvl1, the level-code input behind its
1 kohm source, which does not move in these decks. ngspice names the first
node in its order that failed to converge, and the level-code inputs come
first, so the name does not point at the cause. The operating point of
each deck is found by gmin stepping and leaves every cell at its
metastable point (q and qb at 0.597 V at typical). The cells of all 8
slices leave it together in the first cycle, and every stop before 6 ns
lies in that time. In a failing run whose nodes were all saved
(pattern, typical, Gear, 0.25 ns), the storage node of the same cell in
seven slices fell from 0.49 to 0.10 V over the last two accepted steps. A
Newton limit of 100 iterations (``itl4=100``) left the three stops that it
was tried on (5.72, 5.64 and 4.44 ns) where they were. With every cell's q
node set to VDD by ``.ic`` on the extraction's names, on a copy, the
pattern deck at typical ran 60 ns at 0.25 ns with either method. At slow
it stopped later, in the writes: at 166.7 ns (word 15) with the
trapezoidal rule, and at 296.8 ns (word 28) with Gear in a run of the whole
deck. Without the start, Gear had stopped at 186.8 ns (word 17). A defined
start of the array is therefore needed for a longer step but is not
enough. In the Gear run with the start, the eight data lines fell together
from 1.15 to 0.51 V in the last accepted step (117 ps) while the write
gate node ``wd0`` rose, and the step control did not recover from the
next one. The stops in the writes at slow are not understood further. Where
a longer step ran, it saved 25 to 31 % of the CPU time and moved the
supply current by +0.85 % with the trapezoidal rule and by -0.36 % with
Gear. The step gives CI no time back until those stops are fixed.

The figures of the committed decks (before, commit 7a90af2) and of the
decks with the named step (after, commit 32b7211) are given in the
following table. Each pair came from ``signoff sim signoff/raglan.toml
BENCH --corner CORNER`` with the extracted slice, and the access bench runs
at -40 and 85 C at each corner. The wake bench was added at slow, where
its row is judged. The tolerance is zero, so every figure must
be the same to its printed digits, because the bound on the step did not
change. Every figure was the same. The margin is given for each row that
judges a figure at that corner.

====================== ======================= ======== ===== ====================================
Run                    Figure                  Before   After Row and margin
====================== ======================= ======== ===== ====================================
pattern, typical       correct_bits            512      same  met, 512 needed
                       vwl_ratio               0.998554 same  no row
pattern, slow          correct_bits            512      same  met, 512 needed
                       vwl_ratio               0.998281 same  no row
levels, typical        correct_bits            256      same  met, 256 needed
                       correct_bits_100 to _75 64 each  same  no row
                       vwl_ratio_100           0.998634 same  0.0086 above 0.99
                       vwl_ratio_90            0.897248 same  0.0062 above 0.891
                       vwl_ratio_83            0.831037 same  0.0060 above 0.825
                       vwl_ratio_75            0.748164 same  0.0057 above 0.7425
                       dl_split_100_mv         859.258  same  no row
                       dl_split_90_mv          705.092  same  no row
                       dl_split_83_mv          577.509  same  no row
                       dl_split_75_mv          398.773  same  no row
levels, slow           correct_bits            224      same  no row at slow
                       correct_bits_100 to _83 64 each  same  no row at slow
                       correct_bits_75         32       same  no row at slow
                       vwl_ratio_100           0.998381 same  no row at slow
                       vwl_ratio_90            0.895887 same  no row at slow
                       vwl_ratio_83            0.82974  same  no row at slow
                       vwl_ratio_75            0.746956 same  no row at slow
                       dl_split_100_mv         599.666  same  no row
                       dl_split_90_mv          356.057  same  no row
                       dl_split_83_mv          283.92   same  no row
                       dl_split_75_mv          225.25   same  no row
supply, typical        idd_ua                  210.886  same  missed, 10.9 uA over 200 uA
                       vwl_ratio               0.898654 same  0.0077 above 0.891
                       supply_correct_bits     112      same  no row
supply, slow           idd_ua                  183      same  no row at slow
                       vwl_ratio               0.897268 same  no row at slow
                       supply_correct_bits     112      same  no row
access, typical, -40 C t_access_ns             2.10951  same  no row at typical
                       dl_split_c4_mv          830.367  same  no row
                       dl_split_c5_mv          740.928  same  no row
                       vwl_ratio               0.998833 same  no row
                       access_correct_bits     24       same  no row
access, typical, 85 C  t_access_ns             2.34393  same  no row at typical
                       dl_split_c4_mv          870.099  same  no row
                       dl_split_c5_mv          818.535  same  no row
                       vwl_ratio               0.998668 same  no row
                       access_correct_bits     24       same  no row
access, slow, -40 C    t_access_ns             3.27209  same  0.73 ns under 4.0 ns, stretch missed
                       dl_split_c4_mv          581.682  same  no row
                       dl_split_c5_mv          376.684  same  no row
                       vwl_ratio               0.998508 same  no row
                       access_correct_bits     24       same  no row
access, slow, 85 C     t_access_ns             3.47573  same  0.52 ns under 4.0 ns, stretch missed
                       dl_split_c4_mv          703.203  same  no row
                       dl_split_c5_mv          546.483  same  no row
                       vwl_ratio               0.998325 same  no row
                       access_correct_bits     24       same  no row
wake, slow             wake_correct_bits       256      same  met, 256 needed
                       wake_vsrc_lift_mv       240.911  same  no row
                       vwl_ratio               0.998349 same  no row
====================== ======================= ======== ===== ====================================

The user CPU and wall times of the same runs are given in the following
table. The before runs of access ran their two temperatures side by side
and the after runs one after the other, so only their CPU times compare.
The machine carried other work at a load of 5 to 8 on 8 cores, so the
times of equal decks differ by up to 10 %.

================ ========== =========== ========= ==========
Run              Before CPU Before wall After CPU After wall
================ ========== =========== ========= ==========
pattern, typical 1541 s     25:53       1555 s    29:12
pattern, slow    1536 s     25:48       1520 s    28:37
levels, typical  888 s      15:22       930 s     18:50
levels, slow     876 s      15:13       922 s     18:37
supply, typical  394 s      6:35        359 s     5:59
supply, slow     346 s      5:47        356 s     5:56
access, typical  198 s      2:08        196 s     3:16
access, slow     195 s      1:46        203 s     3:24
wake, slow       433 s      7:48        444 s     8:06
================ ========== =========== ========= ==========

The access bench with the named step was also run at fast, sf and fs
(``signoff sim signoff/raglan.toml access --corner CORNER`` at 32b7211,
extracted slice), with the results in the following table. Every read that
ran was correct (24 of 24 bits). The wake bench at fast, the other corner
of its row, read back 256 of 256 bits with the named step, with the array
source lifted by 124.664 mV at the start (``signoff sim
signoff/raglan.toml wake --corner fast`` at 32b7211).

=========== ================== ============== ============== =========
Corner      t_access_ns        dl_split_c4_mv dl_split_c5_mv vwl_ratio
=========== ================== ============== ============== =========
fast, -40 C stopped at 0.66 ns --             --             --
fast, 85 C  1.72421            948.891        908.641        0.99895
sf, -40 C   2.65027            595.745        449.95         0.998798
sf, 85 C    2.8275             665.362        556.045        0.998659
fs, -40 C   1.74599            973.369        888.619        0.998877
fs, 85 C    2.02066            995.518        931.874        0.998696
=========== ================== ============== ============== =========

At fast and -40 C the bench stopped at 0.66 ns with a time step too small,
before any input edge, and the committed deck of 7a90af2 stopped at the
same time. No row runs the access bench at fast, so CI does not show it.
The case of the crossing list with worst-case passives at ff and -40 C ran
to the end on the schematic core once the deck used Gear (section 2), and
on the extracted slice the same stop now comes at the corner's own
passives. With every cell's q node set to VDD by ``.ic`` on the
extraction's names, on a copy of the same netlist, the run went to the end
with 1.49333 ns and 24 of 24 bits. The cause is again the metastable start
of the array. The access deck now starts from a defined state (section
1.20). The same start in every whole-macro deck, through
``scripts/slice_bench.py``, with Gear and a 0.25 ns maximum step, was tried
at commit 830ff83 and reverted. The pattern deck of that commit ran at
typical and slow with 512 bits in 1483 and 1456 s of CPU, about 5 % under
the runs above. On copies of it with the control of 7a90af2, the supply
deck at typical read 213.64 uA in 291 s, and the levels deck at slow
stopped at 96.8 ns with a time step too small (``signoff sim
signoff/raglan.toml BENCH --corner CORNER``, extracted slice).

1.18 Offset search of the io bench
----------------------------------

The io bench took about 6,640 s of CPU in the clean-clone run of b6357be,
for 100 samples at each of the five corners. Each sample ran 15 transients
of 6.15 ns at a step of at most 5 ps. Thirteen of them bisected +-250 mV
down to 0.06 mV, each after ``alterparam`` and ``reset``, and two read
split_mv, one polarity each. The bench of commit 41316c5 keeps every trial
as it was, a read of 300 mV that stores 0 and then the trial read with the
same SAE timing, and it still ends with exit 1 when the flip lies outside
the span or a preset read is lost. It changes the following:

1. Eleven trials bisect the same span to a bracket of 0.244 mV, the search's
   resolution, and offset_mv is the bracket's middle.
2. ``alter`` rewrites the data lines' PWL points, so the netlist is parsed
   once a sample.
3. A 50 ps maximum step with trtol=1 replaces the 5 ps fixed step.
4. One transient of three reads (300 mV for a 0, then 230 mV for a 1, then
   230 mV for a 0) checks the resolution, and each judged read starts from
   the opposite q.

The io netlist and the order of its devices did not change, and the bench
adds no device, so every sample takes the same mismatch draws as before.
The step was chosen on copies of the old bench's run decks at sf (six
samples, the old search to 0.06 mV with only the tran line changed, run
with ``ngspice -b``). A 10 to 50 ps maximum step with the default trtol put
flips up to 2.7 % closer to zero than the 5 ps step did, and trtol=1 with
50 ps kept all six within 0.061 mV of it, one step of that search.

The cost of a sample is given in the following table. Both benches were run
with ``signoff sim signoff/raglan.toml io --corner CORNER --samples 20 -j 1``
at each corner on the schematic, the old one at commit 7a90af2 and the new
one at 41316c5, while other simulations shared the machine.

============================ ================== ==================
Per sample                   Old bench          New bench
============================ ================== ==================
Transients                   15                 12
Time points (corner means)   18,948 to 18,993   3,986 to 4,136
CPU (corner means)           8.0 to 9.3 s       2.7 to 2.9 s
CPU (mean of the 100 runs)   8.55 s             2.84 s
============================ ================== ==================

The same 20 samples are compared in the following table. The reference is
a copy of 41316c5 with a 2.5 ps fixed step, the default trtol and 13 trials,
run with the same command. A difference is the largest over the 20 samples
of the difference in offset_mv, and a sigma is that of the 20 samples.

========= ======== ======== ======== =========== =========== ===========
Corner    Sigma,   Sigma,   Sigma,   New against Old against New against
          old      new      2.5 ps   old         2.5 ps      2.5 ps
========= ======== ======== ======== =========== =========== ===========
typical   36.40 mV 36.26 mV 36.52 mV 0.46 mV     0.37 mV     0.58 mV
slow      34.62 mV 34.33 mV 34.70 mV 0.58 mV     0.24 mV     0.70 mV
fast      38.82 mV 38.74 mV 38.86 mV 0.46 mV     0.31 mV     0.34 mV
sf        35.72 mV 35.66 mV 36.02 mV 0.40 mV     0.55 mV     0.82 mV
fs        37.05 mV 37.22 mV 37.53 mV 0.58 mV     1.10 mV     0.64 mV
========= ======== ======== ======== =========== =========== ===========

The new offsets differ from the old by up to 0.58 mV, more than the
search's 0.244 mV at every corner (1 to 12 of the 20 samples at each). The
search is not the cause. Against the 2.5 ps reference both step controls
leave a time-step error of up to about 2 % of the offset (1.7 % with the
5 ps step, 2.2 % with the new one, offsets above 10 mV), and both move
flips towards zero on average, by 0.10 to 0.43 mV with the 5 ps step
(except 0.02 mV away from zero at fast) and by 0.15 to 0.37 mV with the
new step. The sigmas of the old bench read 0.1 to 1.3 % under the
reference and those of the new bench 0.3 to 1.1 % under it. The new sigmas
lie within 1 % of the old ones, 0.2 % lower on average. With the latch's
planned 12 mV sigma such an error is about 0.1 mV. t_sense_ps moved by
0.96 ps at most, and no read was wrong.

The new bench with 100 samples (``signoff sim signoff/raglan.toml io
--corner CORNER --samples 100 -j 2``, commit 41316c5, schematic) gave the
figures in the following table. CI b6357be gave 37.7 to 39.4 mV over the
corners and 39.4 mV at sf with the old bench, and its figures for the other
corners are not recorded here.

========= =========== ================= ============ ===========
Corner    Sigma       Largest offset    sense_errors CPU
========= =========== ================= ============ ===========
typical   38.57 mV    98.02 mV          0            290 s
slow      37.86 mV    92.16 mV          0            271 s
fast      38.69 mV    98.02 mV          0            268 s
sf        39.41 mV    95.83 mV          0            258 s
fs        37.83 mV    99.24 mV          0            268 s
========= =========== ================= ============ ===========

The 500 samples took 1,354 s of CPU here, 2.71 s a sample. At the old
bench's 8.55 s a sample they would take about 4,270 s on this machine, and
they took about 6,640 s in CI b6357be. sense_offset stays open in
``signoff/pending`` at sf.

1.19 Hold of the inputs at the pins
-----------------------------------

The sequencer holds the macro's inputs for 0.1 ns after CLK, and a write is
followed on the same edge by the next operation. The data latches closed
only when precharge ended, four stages after CLK, so D had to be held
longer than that. The inputs bench (``signoff sim signoff/raglan.toml
inputs``) finds the setup and hold of A, D, EN and WE at the pins by
bisection on control with the row path and estimated array loads
(schematic). With the control of commit 7a90af2 it gave the hold in the
following table at typical, together with the figures of the steps that
followed at slow, -40 C, where the gates are slowest.

=================================== ========= ========= ========= ========= ==========
Control                             Corner    Hold A    Hold D    Setup     Supply
=================================== ========= ========= ========= ========= ==========
Latches closed by precharge         typical   0.048 ns  0.361 ns  0.105 ns  210.9 uA
NOR3 of CLK, no delays              slow      0.122 ns  0.112 ns  0.746 ns  --
NOR2 of CLK, kit buffers (d0147cc)  slow      0.038 ns  0.013 ns  0.685 ns  215.5 uA
NOR2 of CLK, inverter pairs         slow      -0.029 ns -0.009 ns 0.606 ns  213.1 uA
=================================== ========= ========= ========= ========= ==========

Setup is the worst of the four inputs, which is EN or WE in every row.
Supply is the supply bench at typical on the extracted slice (``signoff
sim signoff/raglan.toml supply --corner typical``). With the last control
the bench read 0.020 ns of hold at fast (A, both temperatures), the
largest of the four points of slow and fast at -40 and 85 C (commit
c8c7096). At sf, -40 C and fs, 85 C it read 0.011 and 0.010 ns of hold
(commit e6d06bc), and the typical corner has not been run.

1. The latches are now transparent-high (sg13g2_dlhrq_1), and their gate
   is a NOR of CLK and a stop term, so CLK closes them through one stage.
   With a three-input NOR of CLK, precharge and the write enable, the
   address flops still needed 0.122 ns at slow, because ckf is two
   inverters after CLK, and a falling D 0.112 ns. The NOR's three series
   PMOS took 0.6 ns to open the latches after a late WE.
2. A kit buffer (sg13g2_buf_1) ahead of each of the fifteen input latches
   and flops brought every hold under 0.04 ns at slow. The stop term went
   into a two-input NOR beside CLK, next to its output. The supply bench
   then read 215.5 uA, 4.6 uA over the control that it replaced, since the
   supply bench moves WE every cycle and D in most.
3. The buffers became two minimum inverters each (W 0.15 and 0.30 um),
   which give as much delay for about half the switched charge, and EN, WE
   and rdclr now meet in one NAND3, so the latches open two stages sooner.
   The supply bench read 213.1 uA (commit 0114ebf), 2.2 uA over the old
   control, with 112 of 112 bits read back.

With the new control the rowpath bench stopped at slow in its operating
point with a time step too small on clk, while typical and fast ran. The
deck now uses KLU, as the whole-macro decks do, and then met every row at
typical, slow and fast (``signoff sim signoff/raglan.toml rowpath``,
commit e1a7834, schematic). At slow the address settled 0.193 ns before
wlen, as before.

The access bench on the extracted slice read 3.266 and 3.483 ns from CLK
to Q at slow (-40 and 85 C) and 1.728 ns at fast, 85 C (commit c8c7096),
against 3.272 and 3.48 ns before. At fast, -40 C it stops at 0.66 ns with
a time step too small on the level-code input lvl0, with the control of
commit 7a90af2 as well, so that case is open.

The first cut of the inputs bench judged the first EN test on din after a
data test whose failure left din at 1, so EN passed early in the searches
where the data test before it failed. The latches now stay open 2 ns longer
ahead of that test, which writes din to 0 whatever the data test did.

1.20 Access deck at ff -40 C from the metastable start
------------------------------------------------------

The access bench at fast, -40 C stopped at 0.66 ns with a time step too
small, before the first clock edge, on the decks of commits 7a90af2 and
c8c7096 (section 1.17). No row runs it there, but the datasheet gives CLK
to Q at that point. The operating point left every cell at its metastable
point, and the eight slices left it together. The access deck now starts
every cell holding the inverse of the first word written to it, and 0
where nothing is written, through ``.ic`` lines that
``scripts/slice_bench.py`` renames after the extraction, as in the wake
deck. Every first write then flips its cells. With it the bench ran at
fast, -40 C to 1.498 ns with 24 of 24 bits (``signoff sim
signoff/raglan.toml access --corner fast --at temp=-40``, extracted slice,
on the working tree of commit c1e1b5f with the start added). At slow it
gave 3.266 ns at -40 C and 3.483 ns at 85 C with 24 of 24 bits, the same
access times as without the start at commit c8c7096, and splits at SAE of
578.2 and 401.1 mV at -40 C and 705.4 and 570.8 mV at 85 C (``signoff sim
signoff/raglan.toml access --corner slow``, same tree). The other
whole-macro decks keep the operating point's start, because with a larger
step the start alone did not keep them running (section 1.17) and at
0.05 ns none of them stopped.

1.21 Latch sized for matching
-----------------------------

The sense amplifier keeps its StrongARM-type topology and its nodes, and
its devices are sized for matching. The data lines stay near VDD, so the
input pair leaves saturation as soon as its drains (x0, x1) have fallen by
a threshold, and from then on the cross-coupled NMOS set the currents. In
the old latch their threshold mismatch therefore reached the input
amplified. An NMOS gate capacitor on each x node now holds x up while the
outputs fall, so the pair keeps control for longer and the latch's own
mismatch is divided by the gain built on x. The cross-coupled NMOS are
longer, and at L 0.35 um their threshold lies below that of the pair at L
0.25 um, so they conduct while the pair is still saturated. In an operating
point at ff 85 C with 0.8 V from source to bulk the threshold was 0.453 V
at L 0.13 um, 0.347 V at 0.25 um and 0.284 V at 0.5 um.

The devices of the old and the new latch are listed in the following table
(``cells/io.sp``, old at commit b3d8749, new at commit 9ba10e6). The
precharge, the write path and the output latch did not change. The
amplifier has 15 devices against 11.

=================== ===================== ================================
Device              Old                   New
=================== ===================== ================================
xsin0, xsin1        W 2 um, L 0.25 um     W 4 um, L 0.25 um, 4 fingers
xsdm0, xsdm1        none                  W 1 um, L 0.25 um, gate on vss
xstl                W 2 um, L 0.13 um     W 2 um, L 0.25 um
xsn0, xsn1          W 1 um, L 0.13 um     W 3 um, L 0.35 um
xsp0, xsp1          W 0.5 um, L 0.13 um   W 1 um, L 0.2 um
xscx0, xscx1        none                  W 3 um, L 0.5 um, gate on x
xrs0, xrs1          W 0.5 um, L 0.13 um   W 0.5 um, L 0.13 um
xrx0, xrx1          W 0.3 um, L 0.13 um   W 1 um, L 0.13 um
=================== ===================== ================================

Each input device is drawn as two halves of two 1 um fingers with its drain
in the middle of each half, in the order A B B A, and a dummy finger with
its gate on vss and both diffusions on tail closes each end of the row. The
dummies are devices of the schematic, so LVS matches them.

With every device's mismatch taken out of the draw except that of one
group, the old sizes (with dummies added) at slow gave 8.3 mV from the
input pair, 28.8 mV from the cross-coupled NMOS, 2.6 mV from the
cross-coupled PMOS and 2.7 mV from the tail and resets. The new latch at
fast, its worst corner, gives 6.4 mV, 5.6 mV, 2.6 mV and 1.8 mV. Both sets
come from 20 samples of ``signoff sim signoff/raglan.toml io --corner
CORNER --samples 20 -j 1`` on copies of commit b3d8749 with the trial
io.sp, schematic.

The results of the io bench are given in the following table, from
``signoff sim signoff/raglan.toml io --corner typical,slow,fast,sf,fs
--samples 100 -j 3`` at commit 9ba10e6, schematic. The bench now resolves
75 mV and the row ``sense_offset`` holds the sigma at 12.0 mV. The old
sigmas are those of section 1.18 (commit 41316c5, same latch). t_sense is
the largest over the 100 samples, from SAE to Q, at 75 mV.

========= =========== =========== ================= ============ ===========
Corner    Old sigma   New sigma   Largest offset    sense_errors t_sense
========= =========== =========== ================= ============ ===========
typical   38.57 mV    8.64 mV     20.87 mV          0            449 ps
slow      37.86 mV    7.60 mV     17.21 mV          0            655 ps
fast      38.69 mV    10.08 mV    25.76 mV          0            360 ps
sf        39.41 mV    7.79 mV     17.70 mV          0            530 ps
fs        37.83 mV    9.69 mV     24.54 mV          0            416 ps
========= =========== =========== ================= ============ ===========

At the old split of 230 mV, t_sense at slow was 523 ps with the old latch
(``signoff sim signoff/raglan.toml io --corner slow --samples 100 -j 4``,
commit b3d8749) and is 626 ps with the new one (the same command with
``--at split_mv=230``, commit 9ba10e6). The access bench at slow on the
schematic (``signoff sim signoff/raglan.toml access --corner slow
--schematic``, on copies of commit b3d8749 with each io.sp) read 3.022 ns
at -40 C and 3.254 ns at 85 C with the old latch, and 3.187 ns and
3.474 ns with the new one. The extracted access was not run, because the
drawn slice still holds the old latch. Added to the 3.483 ns of section
1.20, the 0.22 ns would give about 3.70 ns at 85 C (estimate).

The switched charge was taken from a side deck of the io bench's reads at
typical, 1.2 V, 27 C, not committed. It reads 0 and 1 in turn at 100 mV
with the bench's SAE timing, and integrates the io's supply current over
three reads and the current of the SAE source over one rising edge. The
charge per read and io is given in the following table.

================== ============ ============ ============
Charge per read    Old latch    First cut    New latch
================== ============ ============ ============
From VDD           63.8 fC      132.6 fC     136.1 fC
Into SAE           8.3 fC       10.2 fC      14.0 fC
Sum                72.1 fC      142.8 fC     150.1 fC
================== ============ ============ ============

About 34 fC of the 78 fC added is the gate capacitors on x (a trial with
them at W 2 um drew 11 fC less). Most of the rest is the larger gates of
the cross-coupled NMOS and the larger drains on x. With a read every 20 ns
in all eight bits, as in the supply bench, it adds about 31 uA at typical
(estimate, 78 fC x 8 / 20 ns). With the latch drawn in the slice (section
1.25) the supply bench gave 243.7 uA against 213.1 uA before (``signoff sim
signoff/raglan.toml supply --corner typical``, commit 777dd5f, extracted
slice), 30.6 uA more, so the supply row stays open.

The kickback was taken from a second side deck, not committed. The bit
lines are ideal sources behind the column's mux legs (NMOS W 1.2 um, PMOS W
0.4 um, both on), each data line carries 36 fF, and the split is 100 mV. A
dip is the fall of a line from its level at SAE to its lowest in the 1.5 ns
after SAE. The figures are given in the following table.

============ ========= ============== ============== ==============
Line         Corner    Old latch      First cut      New latch
============ ========= ============== ============== ==============
Higher line  typical   92.7 mV        81.6 mV        110.3 mV
Lower line   typical   91.7 mV        93.1 mV        116.6 mV
Higher line  fast      109.4 mV       82.3 mV        116.6 mV
Lower line   fast      106.9 mV       89.5 mV        120.7 mV
============ ========= ============== ============== ==============

The new latch does nothing to isolate the data lines. Both x nodes still
fall from VDD to ground in every read, and the pair is twice as wide, so it
couples twice the gate-to-drain capacitance into the lines. With the first
cut's tail the capacitors on x slowed that fall, and the dips were up to 27
mV smaller at fast. With the wider tail they are 7 to 27 % larger than with
the old latch. The lower line dips 4 to 6 mV more than the higher one, so
the kick widens the split at the latch. Keeping the kick off the bit lines
is left to the mux, which is to close at SAE.

The design failures met on the way are described in sections 1.22 to 1.24.

1.22 Decision kept by a slow latch reset
----------------------------------------

The io bench resets the latch for 1 ns between reads, and each trial of its
search follows a read of 0. Trials with longer output reset devices (W 1 um
at L 0.5 um or 1 um, W 0.5 um at L 0.5 um or 1 um), tried for their
matching, left the fallen output short of VDD at the end of the reset, so
every sample's offset moved towards the last decision. The mean offset at
fast was 13 to 162 mV over 20 samples, and with W 0.5 um at L 1 um every
search failed. The output reset stayed at W 0.5 um, L 0.13 um.

With the capacitors on x, the old x reset (W 0.3 um) left x0 and x1
31 mV apart and up to 45 mV under VDD at the end of a reset at slow, after
a read of 0 (side deck). With the amplifier's devices out of the mismatch
draw the io bench at slow gave 2.3 to 3.3 mV of offset in 4 samples. The x
reset is now W 1 um. It leaves 1.3 mV between x0 and x1, and the same run
gave -0.1 to 0.9 mV. Both runs used ``signoff sim signoff/raglan.toml io
--corner slow --samples 4`` on copies of commit b3d8749 with the trial
io.sp, schematic.

1.23 Latch topologies that missed the budget
--------------------------------------------

Before the gate capacitors, several designs were tried with the io bench
(20 samples, ``signoff sim signoff/raglan.toml io --corner CORNER
--samples 20 -j 1`` on copies of commit b3d8749 with the trial io.sp,
schematic). Fast was the worst corner wherever both were run, because at
1.32 V the pair's overdrive is largest and it leaves saturation soonest.

1. Longer and wider cross-coupled devices alone, with the input pair at W 4
   um (cross-coupled NMOS W 2 to 6 um at L 0.5 um), gave 6.8 to 12.8 mV at
   slow but 13.2 to 17.8 mV at fast. The NMOS at W 2 um, L 1 um was worse
   (15.0 mV at slow).
2. A double-tail latch, whose first stage discharges its own nodes and
   whose second stage is a cross-coupled pair with a PMOS tail on an
   inverted SAE, gave 19.7 to 30.9 mV at fast. The first stage's nodes fell
   from VDD within 150 ps with a gain of about 2.6, because its pair leaves
   saturation just as early. The first sizing decided against the input,
   because the second stage started after the first had collapsed and the
   gate coupling of the falling nodes decided it.
3. An output reset of W 2 um at L 0.5 um gave 6.9 mV at fast. It worked by
   kicking the outputs and x up to 1.74 V at SAE, 0.42 V above VDD, and it
   loaded SAE with 41 fC a read against 8 fC. It was dropped, because no
   node of the io should rise that far above the supply.
4. Equalisers between the outputs and between the x nodes, a tail switched
   two inverter delays after SAE, and capacitors on the outputs made the
   offset no smaller. A capacitor between x0 and x1 made it larger (31 mV
   at fast), and a capacitor from each x node to ground made it smaller
   (13.3 mV from 24.5 mV at fast with 10 fF), which led to the gate
   capacitors on x.

1.24 Read access with the first cut's tail
------------------------------------------

The first cut of the new latch (commit a258029) had a tail of W 1 um, a
quarter of the pair's width. It gave offset sigmas of 7.08 to 8.66 mV at
the five corners and no wrong decision at 75 mV (``signoff sim
signoff/raglan.toml io --corner typical,slow,fast,sf,fs --samples 100
-j 2``, commit f84e429, schematic), and t_sense at slow was 805 ps. The
access bench at slow on the schematic read 3.251 ns at -40 C and 3.544 ns
at 85 C, 0.29 ns later than with the old latch, which would have left the
extracted access at 85 C with little margin under its 4.0 ns limit. The
weak tail made the x nodes fall slowly. The tail is now W 2 um (commit
9ba10e6). It gives back 0.07 ns of the access and 0.15 ns of t_sense at
slow (805 ps to 655 ps at 75 mV), and the offset sigma rose to 7.60 to
10.08 mV.

1.25 Slice drawn from route tables
----------------------------------

The bit slice is drawn by ``layout/draw_core.py`` as before, but its
periphery is now written out rather than routed by the script. The cell and
the column pair are unchanged. Below them the io is six row pairs, from the
columns down: the column feet, the write driver with the data-line
precharge, the write gates, the input pair of the sense amplifier, the latch
and the output latch. Each pair is a list of devices, each with its nets and
the left edge of its active area, and beside it a table of the nets on each
metal 3 track of its three channels (above the upper row, between the rows
and below the lower row). One more table gives every metal 2 riser as a net,
its x and the channels of its first and last track. A track reaches from the
first to the last stub or riser that lands on it, or as far as its table
entry says, and a metal 2 piece that comes within 0.21 um of another net's
stops the script. Nothing is packed or searched. The script is 974 lines,
against 1,055 at commit b3d8749.

Five changes of the floor plan came with the tables.

1. The bit lines come straight down from the array on metal 2 into the
   feet. Each column's precharge, equaliser and mux legs are mirrored about
   the column's centre, with the equaliser and a substrate tie on it, so bl
   and blb never run side by side outside the array, where vsrc and vdd lie
   between them. The data lines join the two columns below the feet on
   tracks, each between the other line and a vss track.
2. The write driver and data-line precharge are mirrored about the slice's
   axis, with the n row on top, so that the pair shares its vss rail with
   the feet and its vdd rail with the write gates under it. The gates leave
   lanes for the data lines' risers, which go on down to the input pair.
3. The input pair is one diffusion of ten 1 um fingers on the axis: a dummy,
   A A, B B B B, A A and a dummy (A on dl, B on dlb). Each input device is
   two halves with its drain between their fingers, so x0 and x1 see the
   same diffusion, and both centroids lie on the axis. The dummies' gates
   are on vss and their diffusions on tail. The tail device is split into
   halves at the ends.
4. The latch is a pair with its n row on top, drawn as one half and its
   mirror image. sae and x0 and x1 reach the halves on mirrored risers, and
   o0 and o1 run on adjacent tracks between two sae tracks. Each latch
   node's inverter sits at the outer end of its own half, so o0 and o1
   overlap only where they cross to each other's gates.
5. The rails of neighbouring pairs are shared wherever they carry the same
   supply.

The figures are given in the following table. They come from the
extraction of ``signoff run signoff/core.toml --only drc,lvs,pex,faults``
(DRC clean, LVS match, the planted fault caught) after ``make gds``, read
with the wire report of ``scripts/wires.py``, at commit b3d8749 and at
commit e505694 with the second cut of the latch of section 1.21 (tail
W 2 um, taken in commit 2e9cae2). ``make
rules`` gave 0 violations at both. A capacitance is the sum of a net's
C lines in fF, and a pair of figures is the first net, then the second.

========================= ================ ============ ============ ==========
Figure                    Goal             b3d8749      e505694      Met
========================= ================ ============ ============ ==========
Width                     14.6 um          14.59 um     14.59 um     yes
Height                                     49.31 um     53.67 um
Area                      700 um^2         719 um^2     783 um^2     no
bl0, blb0                 within 5 %       10.70, 9.99  7.43, 7.65   yes, 2.9 %
bl1, blb1                 within 5 %       10.05, 9.07  7.60, 7.65   yes, 0.7 %
bl0 to blb0               0.5 fF           3.11         0.26         yes
bl1 to blb1               0.5 fF           2.26         0.26         yes
csel0 to bl0, blb0        equal            0.39, 0.06   0.10, 0.10   yes
csel0_b to bl0, blb0      equal            0.29, 0.08   0.10, 0.10   yes
csel1 to bl1, blb1        equal            0.36, 0.07   0.10, 0.10   yes
csel1_b to bl1, blb1      equal            0.28, 0.08   0.10, 0.10   yes
dl, dlb                   6 fF, equal      9.63, 9.78   13.12, 13.11 no, 0.1 %
o0, o1                    3 fF, within 5 % 5.41, 5.48   6.13, 6.10   no, 0.3 %
x0, x1                    3 fF, within 5 % 4.35, 4.37   6.23, 6.19   no, 0.7 %
tail                                       3.41         5.73
sae to o0, o1             equal            1.10, 0.47   1.34, 1.33   0.8 % off
sae to x0, x1             equal            0.03, 0.03   0.84, 0.84   yes
sae to dl, dlb            equal            0.37, 0.18   0.16, 0.15   5 % off
tail to x0, x1            equal            1.16, 0.44   1.65, 1.59   3.7 % off
tail to dl, dlb           equal            0.05, 0.25   0.08, 0.08   yes
wh0_b, wh1_b                               5.62, 4.28   5.93, 5.76
wd0, wd1                                   5.16, 4.21   5.70, 5.59
Total wire                                 198.7        207.1
========================= ================ ============ ============ ==========

Every coupling that the review found one-sided is now within 5 % between
the two lines of its pair, the 0.009 fF between sae's couplings to dl and
dlb aside, and in the wire report's list of couplings that differ most from
their mirror images no latch node and no data line appears among the first
twenty, which are the output latch, the write gates and the array's edge
lines. The bit lines meet their coupling and balance goals. The width goal
is met. The data lines, the latch nodes and the area are not. The new
latch's devices are larger than the old ones (cross-coupled NMOS W 3 um at
L 0.35 um, gate capacitors of W 3 um at L 0.5 um) and o0 and o1 must each
reach the other half's gates, so 1.6 fF of each latch node is the coupling
to its partner where they cross.
The data lines carry a 9 um join under the feet and two vss tracks beside
it, and the sense amplifier needs a pair more than before, which costs the
area. Without the two vss tracks the data lines carried 11.9 and 11.8 fF,
but pre_b then coupled 1.26 fF to dl and 1.18 fF to dlb, so the tracks were
kept.

The trip bench of section 1.26 (``signoff sim signoff/core.toml trip
--corner CORNER``) ran on copies of commits 43f6e23, 956552c, 46915cf and
e505694 with the bench of commit b5ff580 merged, on the extracted slice,
and gave the trip points in the following table, beside the kick
difference and the overshoot at e505694. The first three carry the first
cut of the latch and the last its second cut. The row holds the trip point
within +-3 mV.

========== ========== ========== ========== ========== ========== ==========
Corner     43f6e23    956552c    46915cf    e505694    kick_diff  dl_over
========== ========== ========== ========== ========== ========== ==========
typical    -2.29 mV   +0.88 mV   +0.29 mV   +0.31 mV   +2.67 mV   116.9 mV
slow       -1.56 mV   +0.59 mV   +0.18 mV   +0.14 mV   -0.31 mV   109.7 mV
fast       -3.06 mV   +1.32 mV   +0.42 mV   +0.44 mV   +3.38 mV   122.9 mV
========== ========== ========== ========== ========== ========== ==========

The trip point is met at every corner, against +58 to +76 mV at commit
b3d8749 (section 1.26). On the same copies the access bench
(``signoff sim signoff/core.toml access --corner slow``) gave the read
access at -40 and 85 C as 3.665 and 3.977 ns at 956552c, 3.633 and
3.939 ns at 46915cf and 3.518 and 3.807 ns at e505694, against the 4.0 ns
of read_access_extracted. At commit 5ded4b1, the second cut with the
latch channel's set and rst on their own track, the trip points were
+0.36, +0.19 and +0.55 mV and the access 3.518 and 3.809 ns.

The following failures were met on the way.

1. With the bit lines off the junction channel the feet moved up by two
   tracks, and their vdd rail came 0.20 um from the n-well ties of the
   lowest tap strip (M1.e, 0.22 um). It is now joined to them on metal 1,
   since both are vdd.
2. The planted layout fault no longer made LU.b fail, because the feet's
   new substrate ties lie within 20 um of every cell. The fault now leaves
   out the ties of the tap strips and of the feet, the same slip, and LU.b
   reports the upper rows at 38 to 39 um.
3. Two vias of one net closer than a via's pitch (V2.b) came where a riser
   landed beside a stub and where the two straps of a latch node met one
   track. The script now keeps one via and joins the other place on metal
   2 and 3.
4. The latch's bottom vdd rail and the output latch's top vdd rail lay
   0.44 um apart with their edge vias in line (M1.b, M2.b), and their
   n-wells 0.5 um apart (NW.b). Two rails of one net are now shared or
   kept 0.50 um apart, and wells closer than 0.62 um are joined.
5. A tap placed 0.18 um from the Q driver (Act.b) left part of its
   diffusion under the p implant, which LVS read as a pnp device and a
   missing PMOS finger. The tap was moved clear.
6. Short tracks grown to the minimum area ended off the 5 nm grid. Their
   growth is now rounded up to the grid.
7. With the write gates at the bottom of the io their outputs climbed
   beside the whole sense amplifier and carried 13 to 16 fF each, which
   switches in every write. The gates now sit under the driver, where the
   same nets carry 5 to 6 fF.
8. With one sae track, under o0 and o1, sae coupled 0.56 fF to o0 and
   0.74 fF to o1. A second sae track on the other side of the pair brought
   both to about 1.5 fF. A trial that also gave the reset devices' sae
   contacts a via on the upper sae track made it 1.88 and 1.74 fF, because
   o0's straps from the p row are longer than o1's, and was taken back.
9. Two vias of one net exactly 0.50 um apart were joined on the left half
   and not on the right, since the distances came out a rounding error
   either side of 0.50 um, which left x0, wd0 and wh0_b with metal that
   their mirror images lacked. Only vias closer than 0.50 um are now joined.
10. pre_b coupled 1.18 fF to dl and 1.10 fF to dlb, because dl's track
    under the feet lay above dlb's, so dl's riser ran 0.5 um further beside
    pre_b's. With dlb's track above dl's, both couple 1.16 fF.
11. dl then carried 13.27 fF of wire against dlb's 12.99 fF. The input
    pair's outer fingers are dl's and lie beside the dummies, whose gates
    are on vss, so dl couples more to vss there. The latch's kick through
    the input pair divides by each line's whole capacitance, so dlb's track
    and its vss track under the feet now reach 0.6 um further at both ends,
    which brings the two lines to 13.30 and 13.26 fF.
12. At commit 43f6e23 the trip point was -2.29, -1.56 and -3.06 mV at
    typical, slow and fast, missed at fast. sae coupled 1.53 fF to o0 and
    1.56 fF to o1, because the reset devices' sae contacts land on the
    lower sae track under o1 and nothing like them lies by o0. A riser from
    each drain reset's sae contact to the upper sae track made it 1.66 and
    1.63 fF and moved the trip point by +3.2 mV at typical. The same riser
    at the o resets' contacts, nearer o0's straps, gave 1.84 and 1.72 fF
    and was not kept.
13. With the driver flipped, DRC's NBL.a reported the two n-well ties of
    its p row. They were taken out, since its well now joins the write
    gates' well, which has a tie, and LVS still matched.
14. With each inverter on the half opposite the node that it reads, o0 and
    o1 ran side by side across the whole latch and carried 8.0 fF each,
    3.0 fF of it between them, and the access bench gave 3.977 ns at slow,
    85 C. Each inverter now sits on its own node's half, with the output
    NOR2s swapped to match, which brought o0 and o1 to 6.5 fF and the
    access to 3.939 ns.

1.26 Trip point of the drawn latch
----------------------------------

The io bench drives the schematic io from ideal sources, so it cannot see
a built-in offset of the drawn latch. The trip bench (``benches/trip.sp``,
a plain deck of ``signoff/core.toml``) runs the extracted slice with
nominal devices. The word lines stay low and the cells start in alternate
rows of 0 and 1, so both bit lines of a column leak alike. The core's own
precharge is released by pre_b from an sg13g2_buf_4 at 2 ns, and csel0
opens the drawn mux of column 0 at 2.4 ns from an sg13g2_buf_2, with
csel0_b from an sg13g2_inv_2. A 0.4 ns current pulse from 2.8 ns then
takes a charge from dl or from dlb while the mux is open, so the bit line
shares it. SAE comes from an sg13g2_buf_2 and an sg13g2_buf_4 with 50 fF
for the other slices and rises at 3.6 ns, and the mux closes 0.6 ns later,
as the read-done path closes it in the macro. Every control starts at a
1 kohm source with 80 ps edges. The split is dl - dlb at SAE's 50 %
point, and the decision is q at 7 ns.

The search first runs a trial with no charge, which gives the kickback and
the overshoot. The ends of its span, 20 uA from either line (about 250 mV),
must then read 0 and 1, or else the deck ends with exit 1, and 13 trials
bisect the span to a bracket of about 0.06 mV. The search runs once with
the output latch started at 0 and once at 1. The bench prints the figures
in the following table.

================ =================================================================
Figure           Meaning
================ =================================================================
trip_mv          Middle of the final bracket, the start farther from zero
trip_after_0_mv  The same from the output latch at 0, and trip_after_1_mv from 1
kick_mv          Fall of a data line from SAE's 10 % point while the mux is open,
                 larger of the two lines
kick_diff_mv     Fall of dl less fall of dlb
dl_over_mv       Highest data line from csel's 50 % point to SAE, less VDD
================ =================================================================

The row trip_point holds trip_mv within +-3 mV at typical, slow and fast.
The bench gave the trip points in the following table on the layout of
commit b3d8749, with the old latch, and on each layout drawn with the
latch of section 1.21 (DRC clean, LVS matched). Each line was run with
``signoff sim signoff/core.toml trip --corner CORNER``, extracted slice, on
a clone of the layout's commit with the bench's commits of f37ab5c picked
on top. The last line is the schematic (``--schematic``, commit f37ab5c).

============ ================================== ========== ========== ==========
Layout       Change                             Typical    Slow       Fast
============ ================================== ========== ========== ==========
b3d8749      Old latch                          +67.86 mV  +57.86 mV  +75.77 mV
6c15824      Latch mirrored about the axis      -3.06 mV   -2.29 mV   -3.86 mV
cd1a195      dl and dlb alike to pre_b          -3.11 mV   -2.27 mV   -3.85 mV
1a3e821      dl and dlb wire alike              -2.37 mV   -1.63 mV   -3.12 mV
43f6e23      Write driver flipped               -2.29 mV   -1.56 mV   -3.06 mV
956552c      sae alike to o0 and o1             +0.88 mV   +0.59 mV   +1.32 mV
46915cf      o0 and o1 wire shortened           +0.29 mV   +0.18 mV   +0.42 mV
5ded4b1      Tail of the second cut (W 2 um)    +0.36 mV   +0.19 mV   +0.55 mV
e505694      o0 and o1 wire 6.13 and 6.10 fF    +0.31 mV   +0.14 mV   +0.44 mV
schematic    Old latch                          -0.07 mV   --         --
============ ================================== ========== ========== ==========

The old layout carries a built-in offset of 58 to 76 mV, as the review
found, and every layout from 956552c on meets the row at every corner,
within 0.55 mV with the second cut of the latch (section 1.21). The two
starts of the output latch agree within 0.31 mV on every line, and within
0.06 mV with the new latch. The kickback and the overshoot are given in
the following table for the old layout, for 956552c and for e505694, at
typical, slow and fast in that order.

============ ======================= ======================= =======================
Layout       kick_mv                 kick_diff_mv            dl_over_mv
============ ======================= ======================= =======================
b3d8749      264.1, 214.8, 292.9     -27.8, -25.1, -29.1     95.2, 84.8, 102.5
956552c      284.2, 199.1, 326.7     +0.2, -0.4, +2.4        117.1, 109.9, 123.1
e505694      292.6, 247.1, 345.9     +2.7, -0.3, +3.4        116.9, 109.7, 122.9
schematic    400.0 (typical)         -0.3 (typical)          149.9 (typical)
============ ======================= ======================= =======================

The drawn devices are not the cause of the old offset. On copies of the
typical run deck of the old layout (``ngspice -b``), every Cw line of the
core averaged with its mirror image (o0 and o1, x0 and x1, dl and dlb, bl
and blb, set and rst, qd and qdb, and the write gates and cells likewise)
gave -0.27 mV. With every coupling mirrored but one group, the trip point
moved as given in the following table.

================================================== ============
Group kept as drawn, old layout, typical           trip_mv
================================================== ============
sae to o0 and o1 (1.10 and 0.47 fF)                +115.8 mV
tail to x0 and x1 (1.16 and 0.44 fF)               +1.6 mV
sae to the other nets                              -3.2 mV
tail to the other nets                             -3.1 mV
qd, qdb, set, rst and the Q buffer to any net      -27.5 mV
o0, o1, x0 and x1 to the other nets                -26.4 mV
dl and dlb to the other nets                       -2.6 mV
write gates                                        -0.2 mV
bit lines and the rest                             -0.5 mV
================================================== ============

The coupling of sae to o0 and o1 set the offset, and the output latch and
the other couplings of the latch nodes took back about 40 % of it (for
instance, dl coupled 0.03 fF to o0 and dlb 0.59 fF to o1, and qd 0.04 fF
to x0 where qdb coupled 0.39 fF to x1). The same method on the fast run
deck of layout 6c15824 gave -0.05 mV with every coupling mirrored, -2.41
mV with sae to o0 and o1 as drawn (1.527 and 1.564 fF), -0.96 mV with the
data lines' other couplings as drawn (dl 0.18 fF more to vss and 0.08 fF
more to pre_b than dlb), -0.50 mV with the other couplings of o0, o1, x0
and x1, and under 0.25 mV for every other group. With the new latch sae
moves the trip point by about 64 mV per fF of difference between o0 and
o1. Layouts cd1a195 to 43f6e23 evened out the data lines, and 956552c
evened out sae, which couples 1.656 fF to o0 and 1.632 fF to o1 there and
1.338 and 1.327 fF in e505694.

``make wires`` (``scripts/wires.py``) sums the Cw lines of each net and
compares named pairs, and it lists the couplings that differ most from
their mirror images. For the old layout and for e505694 it gave the
figures in the following table (extraction of the typical trip runs
above). Balance is the difference over the larger of the two.

======================= ================= ======== ================= ========
Pair                    b3d8749           Balance  e505694           Balance
======================= ================= ======== ================= ========
bl0, blb0 wire          10.697, 9.987 fF  +6.6 %   7.431, 7.649 fF   -2.9 %
bl1, blb1 wire          10.051, 9.070 fF  +9.8 %   7.599, 7.649 fF   -0.7 %
bl0 to blb0             3.109 fF          --       0.260 fF          --
dl, dlb wire            9.626, 9.783 fF   -1.6 %   13.117, 13.105 fF +0.1 %
dl to dlb               0.943 fF          --       3.120 fF          --
csel0 to bl0, blb0      0.390, 0.061 fF   +84.5 %  0.095, 0.095 fF   0.0 %
csel0_b to bl0, blb0    0.290, 0.081 fF   +71.9 %  0.104, 0.104 fF   0.0 %
csel1 to bl1, blb1      0.358, 0.066 fF   +81.6 %  0.095, 0.095 fF   0.0 %
csel1_b to bl1, blb1    0.278, 0.077 fF   +72.2 %  0.104, 0.104 fF   0.0 %
sae to o0, o1           1.099, 0.468 fF   +57.4 %  1.338, 1.327 fF   +0.8 %
sae to x0, x1           0.026, 0.029 fF   -12.1 %  0.844, 0.843 fF   +0.1 %
sae to dl, dlb          0.371, 0.175 fF   +52.9 %  0.157, 0.148 fF   +5.8 %
tail to x0, x1          1.163, 0.440 fF   +62.2 %  1.654, 1.593 fF   +3.7 %
tail to dl, dlb         0.045, 0.245 fF   -81.4 %  0.083, 0.083 fF   -0.6 %
o0, o1 wire             5.407, 5.476 fF   -1.3 %   6.125, 6.104 fF   +0.3 %
x0, x1 wire             4.346, 4.367 fF   -0.5 %   6.230, 6.186 fF   +0.7 %
======================= ================= ======== ================= ========

The mux is still open at SAE, so the falling drains of the input pair and
the tail pull both data lines and the bit line behind the open leg down,
by 199 to 346 mV on the extracted slice. On the old layout dlb fell 25 to
29 mV further than dl, because the rising sae coupled twice as much to dl
and the falling tail five times as much to dlb. The new latch, whose input
pair is twice as wide and whose x nodes carry gate capacitors, kicks as
hard, and harder with the second cut's wider tail (247 mV at slow and
346 mV at fast), but both lines now fall within 3.4 mV of each other, so
the kickback is common to the pair and no longer moves the trip point. Neither
latch isolates the data lines, and only closing the mux at SAE would keep
the kick off the bit lines. Precharge ends before csel rises, so the data
lines float when the mux opens and are lifted above VDD by 85 to 103 mV on
the old layout and by 110 to 123 mV on every new one. A probe of the two typical
run decks (``ngspice -b``) split the lift. On the old layout the rise of
pre_b lifted the lines by 30 to 38 mV and the rise of csel0 by 52 to 62 mV
more.
On 956552c dl and dlb couple 1.16 fF each to pre_b, which lifts them by
87 mV, and csel0 adds 30 mV. The lift is common to both lines and does not
move the trip point, but it raises the input pair's common mode at SAE.

The bench met the following failures on the way.

1. The operating point left the output latch and every cell at 0.59 V on
   both nodes. A first search on that start gave +67.67 mV at typical on
   the old layout. ``.ic`` lines now start the cells in alternate rows and
   the output latch at each value in turn (``alterparam`` and ``reset``),
   which gave +67.86 mV after a 0 and +67.61 mV after a 1.
2. With SAE high for 1.4 ns, at slow a latch 8 mV from its trip point had
   not yet moved q, which keeps the old value, so the searches read
   +44.18 mV from a 1 and +75.94 mV from a 0. Each trial now runs to 7 ns,
   and the two starts give +57.55 and +57.86 mV.
3. ngspice ignores an ``.ic`` on a node that is not there and only warns,
   so a renamed output latch would lose its start. Each trial now checks
   q at time 0 against the start and ends with exit 1 otherwise.
4. A span narrowed to 5 uA (about 65 mV) on the typical run deck of the
   old layout ended with exit 1 and "a 0 at 5 uA, so no flip lies in the
   span", as it must.

1.27 Turnaround deck at ff -40 C with the new slice
----------------------------------------------------

On the clean-clone run of commit 54d3542, with the new latch drawn in the
slice, the turnaround bench at fast, -40 C (row
``turnaround_wrong_bits_cold``) stopped at 0.16 ns with a time step too
small on node lvl0, before the first clock edge, and gave no figure. It is
the failure of the access deck in section 1.20. The operating point leaves
every cell at its metastable point and the eight slices leave it together.
The turnaround deck now starts the array as the access deck does, every
cell holding the inverse of the first word written to it, and runs through
``scripts/slice_bench.py``, which renames the ``.ic`` lines after the
extraction. Every first write then flips its cells, so the check is no
weaker. On the working tree of commit 54d3542 with this change it read 32
of 32 bits at fast, -40 C and at typical (``signoff sim
signoff/raglan.toml turnaround --corner fast --at temp=-40`` and ``--corner
typical``, extracted slice).

1.28 Margin model at typical, 1.08 V and -40 C
----------------------------------------------

At typical, 1.08 V and -40 C the model's mean AWNM at 90 % lay 15.35 mV
below the transistors' over seeds 1 to 20, against the specification's
15 mV (row ``model_agreement_cold``, ``signoff sim signoff/raglan.toml
model --corner typical --samples 20``, commit bf4c373, schematic cell). The
model row had run only at the five configured corners, where its worst was
-10.4 mV at typical.

The reference cell's WNM there is 13.7, 153.2 and 283.3 mV at 75, 83 and
90 %, a slope of 1.55 V/V below 83 % and 1.81 V/V above. A sweep of the
reference cell in steps of 1 % of VDD showed the cause. Up to 84 % the
smallest square touches both curves near their tangent point. With the
load fully on (zero input), the bl-side node lies at 0.87, 0.70 and 0.43 V
at 75, 83 and 90 % and falls faster and faster as the load nears
saturation. From 85 % it has passed the tangent point, so the smallest
square sits at the end of the bl-side curve, and WNM rises at up to
2.0 V/V (88 to 89 %). At 90 % the square sits at that end in 273 of the
300 sample runs of the twelve crossings and the typical, sf and fs
corners, and at 83 % in 127. The old slope,
alpha min(1, Vds/vdss), could fall above the 83 % level but never rise.

Three forms were tried on the sweeps saved from those runs of the model
bench at commit b4a3746, which for the first were repeated with the input
swept from -0.4 V (model, against schematic cells, 20 samples at each
point):

1. The straight line plus the square of a line through the root of the end
   square's excess over the tangent square at 75 and 83 %, with the
   bl-side curve continued below zero input to find the tangent square
   where the end has passed it. It gave +9.8 mV at the crossing but +17.6
   to +28.2 mV at the other typical crossings, because the excess grows
   more slowly than a square once the end has passed the tangent point.
2. Each half's output at a fixed input carried linearly over the level.
   It gave -43.8 to +33.0 mV, because the bl-side node at zero input lay
   up to 95 mV from its line at 90 %.
3. Each half's input at a fixed output carried linearly over the level,
   with WNM from the extractor on the carried curves. It gave -7.3 to
   -3.0 mV at every point. At a fixed output every drain and source of the
   half is fixed, and the input that balances the access device moves
   with that device's current, close to linear in the word line.

The model is now the third form (`model/margins.py`), with alpha still
fitted on the reference cell at 83 and 75 %. At commit eec124f it gave
-5.7, -4.0, -3.0, -5.9 and -5.4 mV at typical, slow, fast, sf and fs, and
-7.3 mV at typical, 1.08 V, -40 C (``signoff sim signoff/raglan.toml model
--corner X --samples 20``). It falls 3 to 7 mV short of the transistors
at every point, which fits an access current that grows a little faster
than linearly with the word line while the device is saturated.

The planted fault of the first cut's load leaves the access device linear
at the write trip at every lowered level at fast, and the old model missed
it by -30.6 and -34.9 mV at fast and fs. The new model carries such a
cell too, within -12.1 and -14.8 mV at fast and fs, so that fault no longer
fails the model row and stands in ``signoff/pending``. The access device's body netlisted on the
word line makes WNM fall from 83 to 90 % at fast and fs in every sample,
which the carried curves cannot follow, and it is now the model row's
planted fault (+42.8 and +44.3 mV at fast and fs, +17.2 mV at typical, on a
copy of the working tree of commit bf4c373 with the new model). On the
same copy, access lengths of 0.26 and 0.5 um kept the model within 5.6 mV
at every corner, and an access width of 0.3 um gave -17.5 mV at sf and
-17.1 mV at slow.

1.29 Inputs bench over its time-out
-----------------------------------

In CI of commit be87b06 the inputs bench at slow, -40 C had not finished
after its 20 minutes, so input_hold and input_setup gave no value and the
run failed (exit 1 after 3,713 s). In a clean-clone run of the same commit
here that point took 1,188 s, eight transients of about 150 s each on a
loaded machine. The bisection ran one step more than it needed. Halving
1.28 ns seven times leaves 10 ps give or take a rounding, and a search
whose low end had moved came out a hair wider and took an eighth step, to
5 ps. Each transient also ran Gear integration at a relative tolerance of
1e-4.

The search now compares its width with a small tolerance and stops after
seven steps, and the deck uses the trapezoidal rule. ``signoff sim
signoff/raglan.toml inputs --corner slow,fast --at temp=-40,85 -j 4`` ran
on two working trees of be87b06 side by side, nine runs on 8 cores, both
with the search fixed. With Gear the bench took 3,454 s of CPU, 16 min at
slow, -40 C, and gave the figures of the CI run. With the trapezoidal rule
it took 2,622 s, 12 min 34 s at slow, -40 C. The worst setup (0.6064 ns,
ss -40 C) and hold (0.0197 ns, ff -40 C) did not move, and single figures
moved by at most one 10 ps step (hold of D at ss -40 C from -0.0087 to
+0.0014 ns). A relative tolerance of 1e-3 ran one transient 1.8 times
faster but moved the settled delays of wlen, wden, rden and the word line
by 37 to 44 ps, so the tolerance stays. In CI 6224f22 the bench took
1,862 s over its four points, 475 s at slow, -40 C, with the figures of the
trapezoidal run above.

1.30 Pattern deck from a defined array start
--------------------------------------------

The clean-clone runs of commits 07473c9 and be87b06 took 3,768 and
3,882 s, and CI of be87b06 3,713 s, over the hour. In CI be87b06 the
benches of both configurations took about 28,500 s of CPU on 8 cores, so
the run was bound by the cores, and the five pattern runs took half of it
(14,267 s). Each pattern run stepped at most 0.05 ns through its
1,300 ns and accepted 28,582 to 29,132 time points in the clean-clone run
of be87b06. Run in ngspice by itself at typical (that run's netlist with
``rusage all`` added, other runs on the machine for part of the time), it
took 2,495 s, 2,254 s of it in device evaluation, with 28,968 accepted
and 453 rejected points at 3.5 iterations a point. The step limit set
nine tenths of the points.

The pattern deck now starts every cell holding the inverse of its
checkerboard value, as the access and turnaround decks do (sections 1.20
and 1.27), so every first write flips its cells. It runs through
``scripts/slice_bench.py``, which renames the ``.ic`` lines after the
extraction. Variants of the deck with that start ran at slow with
``signoff sim`` on a copy of commit be87b06, six side by side, extracted
slice. The trapezoidal rule and Gear both ran at 0.1 and 0.15 ns with 512
of 512 bits, while the trapezoidal rule at 0.2 ns stopped at 66.8 ns and
Gear at 0.2 ns at 1,077.8 ns, both with a time step too small. With the
trapezoidal rule at 0.15 ns the deck then stopped at sf at 36.4 ns, so the
deck runs at 0.1 ns, with the trapezoidal rule as before. At 0.1 ns it
read 512 of 512 bits at typical, slow, fast, sf and fs, with 16,456 to
17,491 accepted points against 28,582 to 29,132, and took 1,396 to
1,684 s a corner beside the other runs, where the runs of the clean clone
of be87b06 took 2,841 to 3,045 s on a fuller machine. In CI 6224f22 the
five runs read 512 of 512 bits each and took 8,098 s in all, the longest
1,663 s, and the whole run took 2,346 s.

2 Crossing cases
================

The crossing cases run outside CI, one bench at a time on one core, with
``make crossings`` (``scripts/crossings.py``), which writes each run's
figures and rows to ``build/crossings/summary.txt``. The cases below were
run at commit e71bc1e on the schematic, in three streams side by side, and
the model cases at commit eec124f, one after another. The
passive corners (``scripts/crossings.toml``) put resistors and capacitors at
one extreme and transistors at the other. Every row that names the slow
corner already runs at -40 C in CI, so slow and cold needs no run of its
own.

The results are given in the following table. A row that is missed here is
specified at another corner, and its miss is explained below the table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Where
     - Result
   * - rowpath
     - ff, 85 C, 1.08 V
     - All six rows met, SAE 0.807 ns after the word line
   * - loop, startup
     - ff, 85 C, 1.08 V
     - Phase margin 79.3 deg, start-up error 0.43 %
   * - levels
     - ff, 85 C, 1.08 V
     - 256 of 256 bits, smallest split at SAE 979 mV (75 %)
   * - access
     - ff, 85 C, 1.08 V
     - 2.10 ns
   * - levels
     - slow (ss, 1.08 V, -40 C)
     - 224 of 256 bits, 32 of 64 at the 75 % code. Split at SAE 813 mV
       at 83 % and 509 mV at 75 %
   * - levels
     - sf
     - 224 of 256 bits, 32 of 64 at the 75 % code. Split at SAE 848 mV
       at 83 % and 579 mV at 75 %
   * - levels
     - fs
     - 256 of 256 bits, smallest split at SAE 1,261 mV
   * - butterfly, 100 samples
     - sf, -40 C and 85 C
     - Every sample tracks at every lowered level, bend -6.0 mV, AWNM
       sigma/mean 0.105 at 90 %
   * - butterfly, 100 samples
     - fs, -40 C and 85 C
     - At 90 % 80 of 200 sample runs do not track (smallest -dWNM/dVth
       0.157 V/V), at 83 % one. Bend -27.8 mV at 85 C
   * - hold, 100 samples
     - ff, 1.32 V, 85 C
     - Leakage 0.914 nA a bit (mean), no cell flipped, restore 0.30 ns
   * - access
     - sf, fs
     - 2.51 ns and 1.80 ns
   * - supply
     - sf
     - 174.9 uA, word-line level 0.8990 of VDD
   * - supply
     - fs (1.32 V, 85 C)
     - 222.2 uA, word-line level 0.9001 of VDD
   * - model, 20 samples
     - tt at 1.08 V -40 C, 1.08 V 85 C, 1.32 V -40 C and 1.32 V 85 C
     - Model less transistors, mean: -7.3, -6.0, -5.1 and -4.1 mV
   * - model, 20 samples
     - ss at the same four points
     - -4.0, -5.9, -3.4 and -4.6 mV
   * - model, 20 samples
     - ff at the same four points
     - -6.2, -4.3, -3.6 and -3.0 mV
   * - wake
     - sf, fs
     - 256 of 256 bits at both
   * - access
     - ss with best passives, -40 C and 85 C
     - 3.04 ns
   * - access
     - ff with worst passives, -40 C and 85 C
     - 1.56 ns at 85 C. At -40 C ngspice stopped at 0.56 ns with a time
       step too small (node lvl0). With Gear integration, 1.34 ns
       (commit e6749f8, see below)
   * - loop, lvlstep, startup
     - ss with best passives, ff with worst passives
     - Phase margin 89.2 and 84.7 deg, settling 301 and 296 ns, start-up
       error 0.12 and 0.37 %

At slow and sf the 75 % code lies below the write trip of the nominal cell
(WNM at 75 % is negative at ss -40 C, section 1.6), so the writes that
change a cell's state fail there and the levels bench reads back only the
bits that already held their value. The method allows a negative WNM at
the lowest level, and the specification holds function at each code at
typical. A screen at the 75 % code therefore fails every written cell on
slow silicon, and the datasheet must say so.

At fs the fast access device against the slow load leaves the 90 % level
linear at the write trip in 80 of the 200 runs, so those give no AWNM
figure, and the reference cell's WNM bends by -27.8 mV at 85 C. The
tracking and bend rows are specified at slow, where every sample tracks,
and the bend row holds only where every sample tracks.

The supply current at fs is 1.32 V and 85 C, above the typical point at
which the specification holds it, and is recorded for the datasheet.

The run at ff -40 C with worst passives stopped with a time step too small.
The level code inputs are static in the access bench, so the node that
ngspice names is where the step control gave up rather than a place where
the circuit moves. The access bench at ff -40 C with the fast corner's own
best-case passives (``signoff sim signoff/raglan.toml access --corner fast
--at temp=-40``, commit d49dce7) ran to the end with 1.36 ns, as did the
rowpath bench at ff -40 C, so the failure comes with the worst-case
passives. The same deck run by hand without KLU stopped at the same time,
and with Gear integration it ran to the end with 24 of 24 bits and
1.34 ns, so the trapezoidal rule, not the solver, gave up. The access deck
now integrates with Gear (commit e6749f8). The case then gave 1.34 ns
(``signoff sim scripts/crossings.toml access --corner fast_passive_worst
--at temp=-40``). At slow the access bench gave 2.88 and 3.07 ns at -40
and 85 C against 2.83 and 3.04 ns with the trapezoidal rule, and on the
extracted core 3.43 and 3.61 ns against 3.39 and 3.57 ns (``signoff sim
signoff/raglan.toml access --corner slow`` and ``signoff sim
signoff/core.toml access --corner slow``, schematic and extracted core),
so Gear reads 1 to 2 % slower. Every case of the list has now given a
figure.
