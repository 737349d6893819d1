#!/usr/bin/env python3
# =============================================================================
# gen_benches.py  Types out the whole-macro testbench decks
# =============================================================================
"""Write benches/{pattern,levels,access,supply,wake}.sp, or with --check
fail where a committed deck differs from what would be written.

The decks hold long PWL stimuli and one check line a read, so they are
generated. Run from the project root: python3 scripts/gen_benches.py
"""

import pathlib
import sys

PERIOD = 10.0          # ns, 100 MHz
HIGH = 5.0             # ns, CLK rises at this point of each cycle
EDGE = 0.08            # ns, input edges
SETUP = 0.5            # ns, inputs change this long after CLK falls
PIN_HOLD = 0.1         # ns, turnaround bench: inputs change this long after CLK rises
STEP = 0.05            # ns, transient step and check grid
# From the operating point's metastable array a larger maximum step stopped
# the whole-macro decks with a time step too small. The pattern deck starts
# its array in a defined state and runs at 0.1 ns at every corner, while
# 0.15 ns stopped at sf and 0.2 ns at slow.
MAX_STEP = 0.05        # ns, largest transient time step
PATTERN_MAX_STEP = 0.1  # ns, the same for the pattern deck
Q_LOAD = "10f"         # next stage on each Q
PIN_LOAD = "10p"       # pad and probe on the VWL monitor pin

WORDS = 32
BITS = 8
ROWS = 16

# LVL1 LVL0 for each level, as the level_gen decoder reads them
CODES = {100: (0, 0), 90: (0, 1), 83: (1, 0), 75: (1, 1)}

ROOT = pathlib.Path(__file__).resolve().parent.parent


# -----------------------------------------------------------------------------
# Patterns
# -----------------------------------------------------------------------------

def checkerboard(word):
    """Physical checkerboard: row + column parity, the same in every bit."""
    row, col = word >> 1, word & 1
    return 0xFF if (row + col) % 2 else 0x00


def alternating(word):
    row, col = word >> 1, word & 1
    return 0x55 if (row + col) % 2 else 0xAA


def retained(word):
    return (0x5A ^ (word * 0x1D)) & 0xFF


# -----------------------------------------------------------------------------
# Operation list to stimuli
# -----------------------------------------------------------------------------

class Sequence:
    """Cycles of ('idle' | 'write' | 'read', word, data, pins). An operation is
    sampled at the rising edge of its cycle, and its inputs are driven from
    LEAD ns into the cycle (after the falling edge) until the next one's."""

    def __init__(self, lead=SETUP):
        self.ops = []
        self.lead = lead

    def idle(self, count=1, word=0, pins=0):
        self.ops += [("idle", word, 0, pins)] * count

    def write(self, word, data):
        self.ops.append(("write", word, data, data))

    def read(self, word, data, pins=0):
        self.ops.append(("read", word, data, pins))

    @property
    def stop(self):
        return (len(self.ops) + 1) * PERIOD

    def levels(self, name):
        """Logic level of input NAME in each cycle."""
        out = []
        for kind, word, _, pins in self.ops:
            if name == "en":
                out.append(kind != "idle")
            elif name == "we":
                out.append(kind == "write")
            elif name.startswith("a"):
                out.append(bool(word >> int(name[1:]) & 1))
            elif name.startswith("d"):
                out.append(bool(pins >> int(name[1:]) & 1))
        return out

    def reads(self):
        """(sample time in ns, expected word) for every read."""
        return [((k + 1) * PERIOD + HIGH - SETUP, data)
                for k, (kind, _, data, _) in enumerate(self.ops) if kind == "read"]


def pwl(points):
    """PWL text from (time ns, level 0/1) corners, levels scaled by vdd."""
    body = " ".join(f"{t:.3f}n {{{v}*vdd}}" for t, v in points)
    words = body.split(" ")
    lines, line = [], []
    for index in range(0, len(words), 2):
        line += words[index:index + 2]
        if len(line) >= 12:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "pwl(" + "\n+ ".join(lines) + ")"


def data_wave(levels, lead=SETUP):
    points = [(0.0, int(levels[0]))]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * PERIOD + lead
            points += [(t, int(levels[k - 1])), (t + EDGE, int(levels[k]))]
    return points


def clock_wave(cycles):
    points = [(0.0, 0)]
    for k in range(cycles):
        rise, fall = k * PERIOD + HIGH, (k + 1) * PERIOD
        points += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    return points


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

# Access device threshold sigma (Pelgrom, 0.15 um x 0.13 um). The weak cell
# of the access bench has its read current at about -3 sigma, taken as its
# access devices 3 sigma slow.
ACCESS_SIGMA_V = 0.028
WEAK_SIGMAS = 3
WEAK_SHIFT_V = WEAK_SIGMAS * ACCESS_SIGMA_V
WEAK_ROW = 2

INPUTS = ["en", "we"] + [f"a{i}" for i in range(5)] + [f"d{i}" for i in range(BITS)]


# Decks that name cells inside the slice run through scripts/slice_bench.py.
INNER_NOTE = """
* signoff runs this deck through scripts/slice_bench.py. The extraction of
* the slice is flat and numbers its devices, so the script renames the
* cells' storage nodes and access devices below, which are given as in the
* schematic, to those of the netlist that it runs.
"""


def header(name, title, purpose, options="klu", note="", inner=False):
    return f"""{title}
* =============================================================================
* {name}.sp  {purpose}
* =============================================================================

* Generated by scripts/gen_benches.py. Edit the script, not this file.
{INNER_NOTE if inner else ""}
* Every block's schematic. The copies of the blocks that a configuration
* lists are dropped, and the drawn slice's extraction is put in.
.include cells/core.sp
.include cells/row_decoder.sp
.include cells/wl_driver.sp
.include cells/se_delay.sp
.include cells/control.sp
.include cells/hold_bias.sp
.include cells/level_gen.sp
.include cells/raglan_wordline.sp

* KLU ran the whole macro 14 to 20 % faster than the default solver with the
* same figures. It breaks .noise, which no whole-macro deck runs.{note}
.options {options}

"""


def macro(seq, sleep_points=None, code_params=("lvc0", "lvc1")):
    """Supplies, driven inputs through 1 kohm, the macro and its loads."""
    lv0, lv1 = code_params
    text = ["* supply and level code",
            "vdd vdd 0 {vdd}",
            f"vlvl0 lvl0_s 0 {{{lv0}*vdd}}",
            f"vlvl1 lvl1_s 0 {{{lv1}*vdd}}",
            "rlvl0 lvl0_s lvl0 1k",
            "rlvl1 lvl1_s lvl1 1k",
            "",
            "* clock and inputs, 1 kohm source, 80 ps edges",
            f"vclk clk_s 0 {pwl(clock_wave(len(seq.ops)))}",
            "rclk clk_s clk 1k"]
    for name in INPUTS:
        text += [f"v{name} {name}_s 0 {pwl(data_wave(seq.levels(name), seq.lead))}",
                 f"r{name} {name}_s {name} 1k"]
    sleep = sleep_points or [(0.0, 0)]
    text += [f"vsleep sleep_s 0 {pwl(sleep)}", "rsleep sleep_s sleep 1k", ""]
    qs = " ".join(f"q{i}" for i in range(BITS))
    ds = " ".join(f"d{i}" for i in range(BITS))
    text += ["* macro",
             f"xmem clk en we a0 a1 a2 a3 a4 {ds}",
             f"+ {qs} lvl0 lvl1 sleep vwl vdd 0 raglan_wordline",
             "",
             "* loads",
             f"cvwl vwl 0 {PIN_LOAD}"]
    text += [f"cq{i} q{i} 0 {Q_LOAD}" for i in range(BITS)]
    return "\n".join(text) + "\n\n"


def check_reads(seq, tag):
    """Control lines counting correct bits into vector ok_TAG."""
    lines = ["let vh = v(vdd)[0] / 2", f"let ok_{tag} = 0"]
    for t, data in seq.reads():
        index = round(t / STEP)
        bits = []
        for bit in range(BITS):
            test = "gt" if data >> bit & 1 else "le"
            bits.append(f"(v(q{bit})[{index}] {test} vh)")
        lines.append(f"let hit = {' + '.join(bits[:4])}")
        lines.append(f"+ + {' + '.join(bits[4:])}")
        lines.append(f"let ok_{tag} = ok_{tag} + hit")
        lines.append("if hit ne 8")
        lines.append(f"  echo miss at {t:.1f} ns, expected {data:#04x}")
        lines.append("end")
    return lines


def vwl_ratio(tag, start, stop):
    """VWL over VDD, both averaged from START to STOP ns."""
    name = f"vwl_ratio_{tag}" if tag else "vwl_ratio"
    return [f"meas tran vwl_avg avg v(xmem.vwli) from={start}n to={stop}n",
            f"meas tran vdd_avg avg v(vdd) from={start}n to={stop}n",
            "let ratio = vwl_avg / vdd_avg",
            f'echo "{name} = $&ratio"']


def transient(seq, max_step=MAX_STEP):
    return f"tran {STEP}n {seq.stop}n 0 {max_step}n"


def join_continuations(lines):
    """ngspice control lines take no '+' continuation, so merge them."""
    out = []
    for line in lines:
        if line.startswith("+ ") and out:
            out[-1] += " " + line[2:]
        else:
            out.append(line)
    return out


def saves():
    return ("save v(vdd) v(xmem.vwli) " + " ".join(f"v(q{i})" for i in range(BITS)))


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def pattern():
    seq = Sequence()
    seq.idle()
    for data_of in (checkerboard, lambda w: checkerboard(w) ^ 0xFF):
        for word in range(WORDS):
            seq.write(word, data_of(word))
        for word in range(WORDS):
            seq.read(word, data_of(word))
    control = [saves(),
               transient(seq, PATTERN_MAX_STEP)]
    control += vwl_ratio("", PERIOD, seq.stop)
    control += ["linearize"]
    control += check_reads(seq, "all")
    control += ['echo "correct_bits = $&ok_all"']
    return (header("pattern", "Raglan-Wordline checkerboard testbench",
                   "Checkerboard and inverse, VDD code", inner=True)
            + ".param lvc0 = 0\n.param lvc1 = 0\n\n"
            + macro(seq) + "* array start, so that every first write flips its cells\n"
            + flipped_start(seq) + deck_control(control))


def levels():
    seq = Sequence()
    seq.idle()
    words = [0, 13, 22, 31]
    for data_of in (alternating, lambda w: alternating(w) ^ 0xFF):
        for word in words:
            seq.write(word, data_of(word))
        for word in words:
            seq.read(word, data_of(word))
    control = [saves() + " v(xmem.sae) " +
               " ".join(f"v(xmem.dl{i}) v(xmem.dlb{i})" for i in range(BITS))]
    first_read = next(k for k, op in enumerate(seq.ops) if op[0] == "read")
    sae_after = first_read * PERIOD + HIGH
    tags = []
    for level, (lv1, lv0) in CODES.items():
        tag = str(level)
        tags.append(tag)
        control += [f"alterparam lvc0 = {lv0}",
                    f"alterparam lvc1 = {lv1}",
                    "reset",
                    transient(seq),
                    "let vh = v(vdd)[0] / 2"]
        control += split_at_sae(tag, sae_after)
        control += vwl_ratio(tag, PERIOD, seq.stop)
        control += ["linearize"]
        control += check_reads(seq, tag)
        control += [f'echo "correct_bits_{tag} = $&ok_{tag}"',
                    f'set count_{tag} = "$&ok_{tag}"']
    total = " + ".join(f"$count_{tag}" for tag in tags)
    control += [f"let total = {total}", 'echo "correct_bits = $&total"']
    return (header("levels", "Raglan-Wordline level-code testbench",
                   "Pattern and inverse at each level code")
            + ".param lvc0 = 0\n.param lvc1 = 0\n\n"
            + macro(seq) + deck_control(control))


def split_at_sae(tag, after):
    """Smallest data-line split of the eight bits when SAE crosses half VDD."""
    lines = [f"meas tran tsae_{tag} when v(xmem.sae) = $&vh rise=1 td={after}n"]
    for bit in range(BITS):
        lines.append(f"meas tran dl{bit}_{tag} find v(xmem.dl{bit}) at=$&tsae_{tag}")
        lines.append(f"meas tran dlb{bit}_{tag} find v(xmem.dlb{bit}) at=$&tsae_{tag}")
    terms = [f"abs(dl{b}_{tag} - dlb{b}_{tag})" for b in range(BITS)]
    lines.append(f"let split = {terms[0]}")
    for term in terms[1:]:
        lines.append(f"let split = min(split, {term})")
    lines.append("let split_mv = 1000 * split")
    lines.append(f'echo "dl_split_{tag}_mv = $&split_mv"')
    return lines


def access():
    seq = Sequence()
    seq.idle()
    seq.write(5, 0x55)
    seq.write(26, 0xAA)
    seq.read(5, 0x55)
    seq.read(26, 0xAA)
    seq.read(5, 0x55)
    seq.idle()
    control = [saves() + " v(clk) v(xmem.sae) " +
               " ".join(f"v(xmem.dl{i}) v(xmem.dlb{i})" for i in range(BITS))]

    # Weak cell at address 5 in every bit, read in the sixth cycle.
    control += [f"* weak cell, both access devices {WEAK_SHIFT_V * 1e3:.0f} mV slow "
                f"({WEAK_SIGMAS} x {ACCESS_SIGMA_V * 1e3:.0f} mV)"]
    for bit in range(BITS):
        for half in ("xl", "xr"):
            control.append(f"alter @n.xmem.xcore{bit}.xcol1.x{WEAK_ROW}.{half}.xax"
                           f".nsg13_lv_nmos[delvto] = {WEAK_SHIFT_V:.3f}")

    control += [transient(seq),
                "let vh = v(vdd)[0] / 2",
                "let worst = 0"]
    # every Q toggles in the fifth and sixth cycles
    for cycle in (4, 5):
        start = cycle * PERIOD + 1.0
        for bit in range(BITS):
            name = f"tq{bit}_{cycle}"
            control += [f"meas tran {name} trig v(clk) val=$&vh td={start}n rise=1 "
                        f"targ v(q{bit}) val=$&vh td={start}n cross=1",
                        f"let worst = max(worst, {name})"]
        control += split_at_sae(f"c{cycle}", cycle * PERIOD + HIGH)
    control += ["let t_ns = worst * 1e9",
                'echo "t_access_ns = $&t_ns"']
    control += vwl_ratio("", PERIOD, seq.stop)
    control += ["linearize"]
    control += check_reads(seq, "all")
    control += ['echo "access_correct_bits = $&ok_all"']
    note = ("\n* Gear integration, because the trapezoidal rule stopped with a time\n"
            "* step too small at ff, -40 C with worst-case passives.")
    return (header("access", "Raglan-Wordline read access testbench",
                   "Read access from CLK, VDD code", options="klu method=gear", note=note,
                   inner=True)
            + ".param lvc0 = 0\n.param lvc1 = 0\n\n"
            + macro(seq) + "* array start, so that every first write flips its cells\n"
            + flipped_start(seq) + deck_control(control))


def supply():
    seq = Sequence()
    seq.idle(2)
    for k in range(14):
        word = (7 * k + 3) % WORDS
        data = alternating(word) ^ (0xFF if k % 2 else 0)
        seq.write(word, data)
        seq.read(word, data)
    first, last = 4 * PERIOD, (len(seq.ops) - 1) * PERIOD
    lv1, lv0 = CODES[90]
    control = [saves() + " i(vdd)",
               transient(seq),
               f"meas tran iavg avg i(vdd) from={first}n to={last}n",
               "let idd = -iavg * 1e6",
               'echo "idd_ua = $&idd"']
    control += vwl_ratio("", first, last)
    control += ["linearize"]
    control += check_reads(seq, "all")
    control += ['echo "supply_correct_bits = $&ok_all"']
    return (header("supply", "Raglan-Wordline supply current testbench",
                   "Supply current, alternate write and read")
            + f".param lvc0 = {lv0}\n.param lvc1 = {lv1}\n\n"
            + macro(seq) + deck_control(control))


def turnaround_sequence():
    # Inputs move PIN_HOLD after CLK crosses 50 %. Both edges are EDGE long,
    # so the inputs' ramps start PIN_HOLD after the clock's.
    seq = Sequence(lead=HIGH + PIN_HOLD - PERIOD)
    first, second = 5, 26          # every address bit differs
    seq.idle(word=second, pins=0x55)

    # Each written word is followed by the opposite data on D, and every
    # access by the opposite address. The second pass overwrites both words
    # with their inverse, so a write that is lost leaves a wrong word.
    for data in (0xAA, 0x55):
        seq.write(first, data)
        seq.write(second, data ^ 0xFF)
        seq.read(first, data, pins=data)
        seq.read(second, data ^ 0xFF, pins=data ^ 0xFF)
    seq.idle(word=first, pins=0x55)
    return seq


def turnaround():
    seq = turnaround_sequence()
    bits = BITS * len(seq.reads())
    control = [saves(),
               transient(seq),
               "linearize"]
    control += check_reads(seq, "all")
    control += [f"let wrong = {bits} - ok_all",
                'echo "turnaround_correct_bits = $&ok_all"',
                'echo "wrong_bits = $&wrong"']
    return (header("turnaround", "Raglan-Wordline input turnaround testbench",
                   "Inputs moving just after CLK rises", inner=True)
            + ".param lvc0 = 0\n.param lvc1 = 0\n\n"
            + macro(seq) + "* array start, so that every first write flips its cells\n"
            + flipped_start(seq) + deck_control(control))


def cell_node(word, bit):
    row, col = word >> 1, word & 1
    return f"xmem.xcore{bit}.xcol{col}.x{row}"


def array_state(value_of):
    """.ic lines that start every cell holding VALUE_OF(word). Only the node
    at 1 is set. Forcing the 0 node would tie the array source to ground
    through the driver and undo the retention lift."""
    ics = []
    for word in range(WORDS):
        for bit in range(BITS):
            high = "q" if value_of(word) >> bit & 1 else "qb"
            ics.append(f".ic v({cell_node(word, bit)}.{high})={{vdd}}")
    return "\n".join(ics) + "\n\n"


def flipped_start(seq):
    """Every cell holding the inverse of the first word written to it, and 0
    where nothing is written, so that each first write flips its cells. The
    operating point alone leaves every cell at its metastable point, from
    which the access and turnaround decks stopped with a time step too small
    at ff -40 C."""
    first = {}
    for kind, word, data, _ in seq.ops:
        if kind == "write":
            first.setdefault(word, data ^ 0xFF)
    return array_state(lambda word: first.get(word, 0))


def wake():
    seq = Sequence()
    seq.idle(3)
    for word in range(WORDS):
        seq.read(word, retained(word))
    # SLEEP falls with CLK and EN low, one full cycle before the first access
    fall = 2 * PERIOD + SETUP
    sleep = [(0.0, 1), (fall, 1), (fall + EDGE, 0)]
    control = [saves() + " v(xmem.vsrc)",
               transient(seq),
               "let lift_mv = 1000 * v(xmem.vsrc)[0]",
               'echo "wake_vsrc_lift_mv = $&lift_mv"']
    control += vwl_ratio("", PERIOD, seq.stop)
    control += ["linearize"]
    control += check_reads(seq, "all")
    control += ['echo "wake_correct_bits = $&ok_all"']
    return (header("wake", "Raglan-Wordline retention and wake-up testbench",
                   "Read-back after retention and wake-up", inner=True)
            + ".param lvc0 = 0\n.param lvc1 = 0\n\n"
            + macro(seq, sleep) + "* retained data\n" + array_state(retained)
            + deck_control(control))


def deck_control(lines):
    return (".control\n" + "\n".join(join_continuations(lines))
            + "\n.endc\n\n.end\n")


def main():
    check = "--check" in sys.argv[1:]
    stale = []
    for name, build in [("pattern", pattern), ("levels", levels),
                        ("access", access), ("supply", supply),
                        ("wake", wake), ("turnaround", turnaround)]:
        path = ROOT / "benches" / f"{name}.sp"
        text = build()
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(str(path.relative_to(ROOT)))
            continue
        path.parent.mkdir(exist_ok=True)
        scratch = path.with_suffix(".sp.new")
        scratch.write_text(text)
        scratch.replace(path)
        print(f"wrote {path.relative_to(ROOT)}")
    if stale:
        sys.exit("generated decks differ from the script: " + " ".join(stale))


if __name__ == "__main__":
    main()
