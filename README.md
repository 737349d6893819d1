# Raglan-Wordline

Raglan-Wordline is a 256-bit single-port 6T SRAM macro, 32 words of 8 bits,
for the frame-statistics buffer of an image sensor. It is built from IHP
SG13G2 sg13_lv devices and works from 1.08 V to 1.32 V and from -40 C to
85 C. The array has 16 rows and 16 columns, and a 2:1 column multiplexer
gives the 8-bit word.

The word lines have their own supply, VWL. In normal operation VWL is VDD.
For write-margin screening an on-chip level generator lowers it to 90, 83 or
75 % of VDD. The access device then stays saturated during a write, the
accelerated write margin AWNM = WNM(VWL) + alpha (VDD - VWL) is close to
normal, and the write-failure probability follows from few samples as
P_WF = Phi(-mu/sigma). The headline figure is mu/sigma of AWNM.

## 1 Block diagram

The macro is organised as follows.

```
            LVL[1:0]                       VDD
               |                            |
        +------v-------+   VWL    +---------v-----------------------------+
        |  level_gen   |--------->| wl_driver x16 (n-well on VWL) -> WL   |
        |  op-amp, 2pF |--------->| replica word line ---+                |
        +------+-------+          +---^------------------|----------------+
               | 100k        RA   +----+-------+    +-----v---+  +------------------+
        VWL pin<-+   +---------+  | row_decoder|    | se_delay|  | array 16 x 16    |
CLK,EN,WE,A,D ------>| control |->+------------+    +----+----+  | 8 bit slices:    |
SLEEP -------------->| flops,  |--PRE,WLEN,CSEL,WDEN,SLP--|----->| 2 columns, mux   |
                     | phases  |                          +-SAE->| io: WD, SA, latch|--> Q[7:0]
                     +---------+     hold_bias x16 (footer, clamp) on the array source
```

## 2 Ports

The macro has the following ports.

| Port     | Direction | Description                                                        |
|----------|-----------|--------------------------------------------------------------------|
| CLK      | input     | Clock. The rising edge starts an access, the low phase precharges  |
| EN       | input     | Access enable, sampled at the rising edge of CLK                   |
| WE       | input     | Write enable, sampled at the rising edge of CLK                    |
| A[4:0]   | input     | Address. A[4:1] selects the row and A[0] the column of each pair   |
| D[7:0]   | input     | Write data, sampled at the rising edge of CLK                      |
| Q[7:0]   | output    | Read data, held until the next read                                |
| LVL[1:0] | input     | Word-line level code, static, see Table 1                          |
| SLEEP    | input     | Retention. Changed only with CLK low and EN low                    |
| VWL      | analog    | Word-line supply monitor, 100 kohm in series, at most 20 pF        |
| VDD, VSS | supply    | 1.08 V to 1.32 V                                                   |

The level codes are given in Table 1. After a change of LVL no access is
made until VWL has settled (row `level_settling`, 1 us).

| LVL | VWL        | Amplifier | Bypass |
|-----|------------|-----------|--------|
| 00  | VDD        | off       | on     |
| 01  | 0.900 VDD  | on        | off    |
| 10  | 0.833 VDD  | on        | off    |
| 11  | 0.750 VDD  | on        | off    |

In retention (SLEEP high) the bit-line precharge is released, the input
flip-flops are cleared and the array source is lifted by about 0.1 V. The
level generator's divider and reference ladder stay on. The first access
may start one cycle after SLEEP falls.

## 3 Results

The rows of the sign-off configurations are given in the following table,
from CI 6224f22: `.ci/run` on a clean clone of commit 6224f22, 2026-12-27.
"Slice" means that the bench simulated the drawn bit slice from its
capacitance extraction in all 8 bits, with the other blocks as schematics
that carry estimated wire loads. The figure of a row over several points is
its worst. The datasheet (`doc/datasheet.rst`) gives the margins per level,
the timing at the pins, the model and the sequencer.

| Row                          | Figure                         | Limit                    | Netlist    | Run          |
|------------------------------|--------------------------------|--------------------------|------------|--------------|
| function_typical             | 256 bits, 4 codes              | 256                      | slice      | CI 6224f22   |
| function_every_corner        | 512 bits, 5 corners            | 512                      | slice      | CI 6224f22   |
| turnaround_wrong_bits, _cold | 0 bits, 5 corners and ff -40 C | 0                        | slice      | CI 6224f22   |
| input_hold                   | 0.020 ns, ff -40 C             | at most 0.1 ns           | schematic  | CI 6224f22   |
| input_setup                  | 0.606 ns, ss -40 C             | at most 1.0 ns           | schematic  | CI 6224f22   |
| read_access                  | 3.85 ns, ss 1.08 V 85 C        | at most 4.0 ns           | slice      | CI 6224f22   |
| read_access_extracted        | 3.81 ns, ss 1.08 V 85 C        | at most 4.0 ns           | slice      | CI 6224f22   |
| read_access (stretch)        | 3.85 ns, missed                | at most 3.0 ns           | slice      | CI 6224f22   |
| trip_point                   | +0.44 mV, ff, nominal devices  | within 3 mV              | slice      | CI 6224f22   |
| awnm_75, _83, _90 spread     | 0.105, 0.101, 0.125            | at most 0.222            | schematic  | CI 6224f22   |
| awnm_75, _83, _90 mean       | 357.8, 359.4, 364.8 mV         | above 0                  | schematic  | CI 6224f22   |
| tracking_90, _83, _75        | 0.749, 0.942, 1.019 V/V        | at least 0.5 V/V         | schematic  | CI 6224f22   |
| wnm_bend                     | 7.7 mV                         | within 15 mV             | schematic  | CI 6224f22   |
| read SNM, mean - 4 sigma     | 100.4 mV                       | at least 30 mV           | schematic  | CI 6224f22   |
| hold_leakage                 | 0.914 nA a bit, array          | at most 1.5 nA           | schematic  | CI 6224f22   |
| supply_current               | 243.7 uA, open                 | at most 200 uA           | slice      | CI 6224f22   |
| supply_level, levels_level_* | within 0.31 % of each code     | within 1 %               | slice      | CI 6224f22   |
| buffer_phase_margin          | 82.8 deg                       | at least 55 deg          | schematic  | CI 6224f22   |
| buffer_startup               | 0.37 %                         | within 2 %               | schematic  | CI 6224f22   |
| level_settling               | 421 ns                         | at most 1000 ns          | schematic  | CI 6224f22   |
| model_agreement              | -5.9 mV, sf (5 corners)        | within 15 mV             | model      | CI 6224f22   |
| model_agreement_cold         | -7.3 mV, tt 1.08 V -40 C       | within 15 mV             | model      | CI 6224f22   |
| sae_after_wordline           | 0.70 ns, ff                    | at least 0.5 ns          | schematic  | CI 6224f22   |
| sense_resolve                | 0 errors at 75 mV              | 0                        | schematic  | CI 6224f22   |
| sense_offset                 | 10.1 mV sigma at ff            | at most 12 mV            | schematic  | CI 6224f22   |
| wake_read                    | 256 bits, ss and ff            | 256                      | slice      | CI 6224f22   |
| hold_data, hold_restore      | 0 cells, 0.69 ns               | 0, at most 5 ns          | schematic  | CI 6224f22   |
| rowpath rows                 | 0 wrong rows, 0 phase errors, slacks 0.19 ns and more | at least 0 | schematic | CI 6224f22 |
| logic_bench, logic_reset     | 0 failures, 0 unknown outputs  | 0                        | RTL        | CI 6224f22   |
| flow rows                    | 0 markers, slacks 0.096 ns and more | at least 0          | routed     | CI 6224f22   |
| core DRC, LVS                | 0 errors, match (258 devices)  | 0, match                 | layout     | CI 6224f22   |
| core area                    | 783 um^2, 14.59 um wide        | none                     | layout     | CI 6224f22   |

One row is open in `signoff/pending` with its reason, and nothing else
failed in that run. supply_current stands at 243.7 uA after three recorded
attempts (design notes, section 1.15). The planted fault of the first
cut's load does not fail the model row, whose model carries such a cell's
write curves within 15 mV, and stands in `signoff/pending` as a fault not
caught. The model row's
planted fault is the access device's body on the word line (design notes,
section 1.28). The input stage that needs at most 0.1 ns of
hold at the pins added 2.2 uA (section 1.19), and the sense amplifier sized
for a 12 mV offset sigma added 30.6 uA (section 1.21). The sense amplifier
is drawn as a mirror image about the slice's axis, with its input pair
common-centroid between dummies, and turns within 0.44 mV of zero on the
extracted slice (sections 1.25 and 1.26). In that run `signoff/core.toml`
ended `SIGNOFF PASS` and `signoff/raglan.toml` ended `SIGNOFF OPEN`.

The clean-clone run of 6224f22 took 2,346 s (39 min 6 s) on 8 cores,
over the aim of 30 minutes and under the hour. The tests, the layout and
its rules took under a minute. The benches of both configurations took
18,660 s of CPU side by side, so the run is bound by the cores. The five
pattern benches on the extracted slice ran up to 1,663 s each (8,098 s in
all), and the other long benches were io (2,253 s over 500 samples),
inputs (1,862 s over 4 runs, longest 476 s), levels (1,181 s), wake
(1,128 s) and turnaround (1,080 s). `signoff/core.toml` took 409 s beside
them. Runs of the decks before 6224f22 took 3,713 to 3,882 s, and the
inputs bench at slow, -40 C once ran past its 20-minute time-out. The
pattern deck now starts its array in a defined state and steps at most
0.1 ns, and the inputs bench takes seven transients a point with the
trapezoidal rule (design notes, sections 1.29 and 1.30). The run's speed
also varies with the machine: decks that did not change took 1.2 to
1.4 times as long in the clean-clone run of be87b06 (levels 1,647 s
against 1,181 s, io 2,707 s against 2,253 s).

## 4 Use

Two commands do all the set-up on a fresh machine. The first runs the whole
macro at every level code at the typical corner, and the second runs the
tests.

```
make levels
make test
```

`make levels` draws the slice's layout first where it is missing, because
the macro's benches simulate its extraction, and the two commands work in
either order on a fresh clone.

`signoff` is a tool that the project needs: it judges every bench against
the specification's limits (`signoff/raglan.limits.toml`, copied from the
locked limits) and the project's own rows (`signoff/raglan.toml`). Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI
prints. The continuous-integration job `.ci/run` runs the tests and then
`signoff run` on every configuration in `signoff/`. One bench at one corner
runs with `make sim BENCH=access CORNER=slow`.

The bit slice (both columns of a mux pair, 32 cells with their precharge and
mux legs, over one io: data-line precharge, write driver, sense amplifier and
output latch) is drawn at the pitch of two cells by `make gds`, which writes
`build/gds/core.gds`. Every whole-macro bench simulates its capacitance
extraction, and `signoff/core.toml` judges its DRC, LVS and the access bench
on it. `make rules` measures the specification's own layout rules (LU.b and
the wide-metal spacings) with `layout/layout_rules.py`, and `make
plot-layout` draws `doc/core_layout.png`. `make wires` prints each net's wire
capacitance in the extraction and the coupling of the latch, mux and
bit-line pairs, and the trip bench of `signoff/core.toml` finds the split at
which the drawn latch turns. `make crossings` runs the crossing
cases outside CI, one bench at a time, and writes
`build/crossings/summary.txt`.

The sequencer's benches run with `make logic` and `make reset`, its flow
with `make flow` (OpenROAD-flow-scripts under `$FLOW_HOME`), and `make
plots SPEC=... LOOP=...` draws the datasheet's plots from the spec folders of
a sign-off run and of a loop bench run.

The tools used are ngspice, KLayout with its Python module, Icarus Verilog,
Yosys and OpenROAD with OpenROAD-flow-scripts, Python 3 with NumPy, pytest,
cocotb and Matplotlib, make and patch, with the IHP SG13G2 kit under
`$PDK_ROOT`.

## 5 Files

The sources are laid out as follows.

| Path                        | Content                                                      |
|-----------------------------|--------------------------------------------------------------|
| `cells/`                    | One SPICE subcircuit a block, hand-written                   |
| `cells/raglan_wordline.sp`  | Macro top, included by the benches                           |
| `benches/`                  | ngspice testbenches, one a row                               |
| `scripts/gen_benches.py`    | Generator of the whole-macro decks (pattern, levels, access, supply, wake, turnaround) |
| `scripts/slice_bench.py`    | Runs the decks that name cells inside the slice (pattern, access, wake, turnaround) |
| `scripts/input_timing.py`   | Setup and hold of the inputs at the pins, by bisection       |
| `scripts/butterfly.py`      | Butterfly extractor, read SNM, WNM and AWNM                  |
| `layout/draw_core.py`       | Layout of the bit slice with the kit's PCells (klayout.db)   |
| `layout/layout_rules.py`    | LU.b and wide-metal spacing rules of the specification       |
| `layout/plot_layout.py`     | PNG view of the layout                                       |
| `scripts/crossings.py`      | Crossing cases outside CI (`make crossings`)                 |
| `scripts/wires.py`          | Wire capacitance and coupling of the slice's extraction (`make wires`) |
| `scripts/supply_split.py`   | Supply current of each block group, schematic supply bench   |
| `rtl/march_sequencer.sv`    | March C- screening sequencer, SystemVerilog                  |
| `model/`                    | Margin and access-time model, behavioural array model        |
| `benches/logic/`            | cocotb bench and Icarus reset test of the sequencer          |
| `flow/`                     | OpenROAD-flow-scripts configuration and STA of the sequencer |
| `scripts/model_bench.py`    | Model against the transistors, one run of the model bench    |
| `scripts/datasheet_plots.py`| Datasheet plots and margin statistics (`make plots`)         |
| `tests/`                    | Tests of the extractor and the models, planted faults in `tests/faults/` |
| `signoff/`                  | Sign-off configuration, locked limits and pending list       |
| `doc/datasheet.rst`         | Datasheet, with its plots in `doc/plots/`                    |
| `doc/design_review.rst`     | Review findings and the runs that cover them                 |
| `doc/design_notes.rst`      | Design failures met and their fixes                          |
