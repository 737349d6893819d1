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
CLK,EN,WE,A,D ------>| control |->+------------+    +----+----+  | 8 x (core+column)|
SLEEP -------------->| flops,  |--PRE,WLEN,CSEL,WDEN,SLP--|----->| precharge, mux   |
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
first access may start one cycle after SLEEP falls.

## 3 Results

The figures below come from `.ci/run` on a clean clone of commit d49dce7
on 2026-12-25, which ended `SIGNOFF OPEN` for both configurations: every
row that failed is listed in `signoff/pending`. The macro's rows are
schematic figures: its benches simulate every block, the core included,
from the SPICE netlists, and the core's schematic carries no wire loads.
The drawn core's rows come from its extracted netlist (`signoff/core.toml`,
capacitance only). There is no model yet. The run took 2,814 s on 8 cores,
over the aim of 30 minutes, because the pattern bench at slow alone takes
1,782 s and the io bench's 500 mismatch runs (4,704 s of one core) share
the remaining cores with the levels bench (1,006 s).

| Row                        | Figure                         | Limit               | Where                 | Netlist   | Status |
|----------------------------|--------------------------------|---------------------|-----------------------|-----------|--------|
| function_typical           | 256 bits                       | 256                 | typical, 4 codes      | schematic | met    |
| function_every_corner      | 512 bits                       | 512                 | 5 corners             | schematic | met    |
| read_access                | 3.04 ns                        | at most 4 ns        | ss 1.08 V 85 C        | schematic | met    |
| read_access (stretch)      | 3.04 ns                        | at most 3 ns        | ss 1.08 V 85 C        | schematic | missed, gates nothing |
| read_access_extracted      | 3.57 ns (3.39 ns at -40 C)     | at most 4 ns        | ss 1.08 V 85 C        | extracted core | met; open because signoff counts it as schematic (pending, 'tool:') |
| awnm_75 spread, mean       | 0.105, 357.8 mV                | at most 0.222, above 0 | ss 1.08 V, worst of -40 and 85 C | schematic | met |
| awnm_83 spread, mean       | 0.101, 359.4 mV                | at most 0.222, above 0 | ss 1.08 V, worst of -40 and 85 C | schematic | met |
| awnm_90 spread, mean       | 0.125, 364.8 mV                | at most 0.222, above 0 | ss 1.08 V, worst of -40 and 85 C | schematic | met |
| AWNM spread (stretch)      | 0.125 at worst                 | at most 0.167       | ss 1.08 V             | schematic | met    |
| tracking_90, _83, _75      | 0.749, 0.942, 1.019 V/V        | at least 0.5 V/V    | ss, 100 samples, 85 C | schematic | met    |
| wnm_bend                   | 7.7 mV                         | within 15 mV        | ss 85 C               | schematic | met    |
| read SNM at fast           | 164.3 mV mean, 16.0 mV sigma   | mean - 4 sigma at least 30 mV | ff 1.32 V 85 C | schematic | met |
| hold_leakage               | 0.914 nA a bit, mean of 10     | at most 1.5 nA      | ff 1.32 V 85 C        | schematic | met    |
| supply_current             | 196.8 uA                       | at most 200 uA      | typical, 90 % code    | schematic | met    |
| supply_level, levels_level_* | 0.8996; 0.9988, 0.8984, 0.8321, 0.7491 | within 1 % of the code | typical | schematic | met |
| buffer_phase_margin        | 82.8 deg                       | at least 55 deg     | worst of 30 points    | schematic | met    |
| buffer_startup             | 0.37 %                         | within 2 %          | worst of 15 points    | schematic | met    |
| level_settling             | 421 ns                         | at most 1000 ns     | ss                    | schematic | met    |
| sae_after_wordline         | 0.61 ns                        | at least 0.5 ns     | ff                    | schematic | met    |
| sense_resolve              | 0 errors at 400 mV             | 0                   | 5 corners, 100 samples | schematic | met   |
| sense_offset               | 36.7 mV sigma                  | at most 66.7 mV     | ff, 100 samples       | schematic | met    |
| wake_read                  | 256 bits                       | 256                 | ss and ff             | schematic | met    |
| hold_data, hold_restore    | 0 cells, 0.69 ns               | 0, at most 5 ns     | 5 corners             | schematic | met    |
| row_select, control_phases | 0 rows, 0 signals              | 0                   | 5 corners             | schematic | met    |
| address_before_wlen        | 0.17 ns                        | at least 0          | ss                    | schematic | met    |
| precharge_before_wordline  | 0.49 ns                        | at least 0          | ff                    | schematic | met    |
| wordline_before_precharge  | 0.17 ns                        | at least 0          | ff                    | schematic | met    |
| model_agreement, logic_bench, logic_reset, flow_* | not built yet |          |                       |           | open   |

The figure given for a row over several points is its worst. The drawn
core passes DRC with no error and matches its schematic in LVS, and its
planted layout fault (substrate ties dropped from one part) is caught by
the project's rule script. Its area is 34.45 um by 47.41 um, 1,633 um^2,
with 207.7 fF of extracted wiring (same run).

With the extracted core in all 8 bits the supply bench at typical gave
252.3 uA (run on a copy at commit e71bc1e, design notes, section 1.10),
so the macro's supply current is met only on the schematic. The core's
layout key therefore stays out of the macro's configuration until the io
layout is tightened. The crossing cases, run outside CI, are in the design
notes, section 2.

## 4 Use

Two commands do all the set-up on a fresh machine. The first runs the whole
macro at every level code at the typical corner, and the second runs the
tests.

```
make levels
make test
```

`signoff` is a tool that the project needs: it judges every bench against
the specification's limits (`signoff/raglan.limits.toml`, copied from the
locked limits) and the project's own rows (`signoff/raglan.toml`). Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI
prints. The continuous-integration job `.ci/run` runs the tests and then
`signoff run` on every configuration in `signoff/`. One bench at one corner
runs with `make sim BENCH=access CORNER=slow`.

The drawn core (one column of 16 cells with its precharge, mux leg, data-line
precharge, write driver, sense amplifier and output latch) is written by
`make gds` to `build/gds/core.gds` and judged by `signoff/core.toml`: DRC,
LVS, capacitance extraction and the access bench on the extracted core.
`python3 scripts/layout_rules.py build/gds/core.gds` measures the
specification's own layout rules (LU.b and the wide-metal spacings), and
`make plot-layout` draws `doc/core_layout.png`. `make crossings` runs the
crossing cases outside CI, one bench at a time, and writes
`build/crossings/summary.txt`.

The tools used are ngspice, KLayout with its Python module, Python 3 with
NumPy and pytest, make and patch, with the IHP SG13G2 kit under `$PDK_ROOT`.

## 5 Files

The sources are laid out as follows.

| Path                        | Content                                                      |
|-----------------------------|--------------------------------------------------------------|
| `cells/`                    | One SPICE subcircuit a block, hand-written                   |
| `cells/raglan_wordline.sp`  | Macro top, included by the benches                           |
| `benches/`                  | ngspice testbenches, one a row                               |
| `scripts/gen_benches.py`    | Generator of the whole-macro decks (pattern, levels, access, supply, wake) |
| `scripts/butterfly.py`      | Butterfly extractor, read SNM, WNM and AWNM                  |
| `scripts/draw_core.py`      | Layout of the core with the kit's PCells (klayout.db)        |
| `scripts/layout_rules.py`   | LU.b and wide-metal spacing rules of the specification       |
| `scripts/crossings.py`      | Crossing cases outside CI (`make crossings`)                 |
| `tests/`                    | Tests of the extractor, planted faults in `tests/faults/`    |
| `signoff/`                  | Sign-off configuration, locked limits and pending list       |
| `doc/design_review.rst`     | Review findings and the runs that cover them                 |
| `doc/design_notes.rst`      | Design failures met and their fixes                          |
