..
   =============================================================================
   design_review.rst  Findings of the plan review and their cover
   =============================================================================

=============================
Raglan-Wordline design review
=============================

1 Findings
==========

The plan was reviewed by working concrete cases through it at the worst
corner, with real loads, before any circuit was drawn. Each finding is listed
below with its failing case, severity, fix and the run that covers it. Rows
named in the last column are rows of ``signoff/raglan.toml`` or of the locked
limits it includes. A finding whose cover comes in a later step names that
step, and its part stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Hold leakage of the plain cell at fast, 1.32 V, 85 C is 1.6 to 1.8 nA
       a bit as a mean over mismatch, over the 1.5 nA limit.
     - Blocker
     - Retention state: precharge released and array source lifted about
       0.1 V by ``hold_bias``, load lengthened.
     - Row ``hold_leakage`` (hold bench, 10 samples at fast, nominal cell
       printed beside). Row ``wake_read`` for the data.
   * - DR-2
     - SAE 0.1 ns after the word line at ss -40 C left a 19 mV split against
       an 8 mV offset sigma, and WLEN raced the address.
     - Major
     - WLEN gates the last decoder stage after the address settles. SAE
       comes at least 0.5 ns after WL at 50 %.
     - Row ``sae_after_wordline`` (rowpath bench, every corner). The access
       bench prints the data-line split at SAE.
   * - DR-3
     - At the slow corner and code 11 the word line rose after a fixed SAE,
       so good cells read as failures.
     - Blocker
     - SAE starts from a replica word line driven from VWL. Driver n-wells
       sit on VWL.
     - Levels bench prints the split at SAE for each code. The runs at slow
       and sf for codes 10 and 11 come with the corner step.
   * - DR-4
     - Level changes inside whole-macro runs put the levels bench at 48 to
       61 minutes.
     - Blocker
     - No whole-macro bench changes level. Four transients from each code's
       operating point, code changes shown on ``level_gen`` alone.
     - Wall time of each bench in the CI log. Row ``level_settling``
       (lvlstep bench).
   * - DR-5
     - A kind-models configuration cannot hold the extracted core, so
       ``read_access`` would pass on the schematic.
     - Major
     - The drawn core gets its own locked configuration of kind analog.
       Until then ``read_access`` is a schematic figure.
     - Drawn core, second step. Listed in ``signoff/pending``.
   * - DR-6
     - At ss 85 C and at typical the 83 % and 90 % levels leave the access
       device linear, where AWNM has a tail and mu/sigma is optimistic.
     - Major
     - The butterfly bench prints the saturation margin at the write trip
       for each level and prints no AWNM figure where it is not positive.
     - Rows ``awnm_*`` (butterfly bench at slow, -40 C and 85 C).
   * - DR-7
     - The model row checks only the bend of WNM over the lowered levels.
     - Minor
     - The datasheet states what the row checks. The model fault acts on
       the bend.
     - Model and its planted fault, third step. Listed in
       ``signoff/pending``.
   * - DR-8
     - Read SNM at a driver ratio of 1 gives mean minus 4 sigma of 0 to
       50 mV at fast, against 30 mV.
     - Major
     - Driver about 1.5 times the access width.
     - Goal ``rsnm_mean_minus_4sigma_mv`` (butterfly bench at fast).
   * - DR-9
     - A step from code 00 to 11 at slow took the whole 1 us of t_lvl.
     - Minor
     - Divider at least 5 uA, tail at least 2 uA, slew counted in t_lvl.
     - Row ``level_settling`` (lvlstep bench, every corner).
   * - DR-10
     - Read access at ss 1.08 V is slower at 85 C than at -40 C.
     - Minor
     - Access budget stated at ss 85 C.
     - Row ``read_access`` at both temperatures.

2 Second review
===============

A second reading of the plan gave three more cases. They are listed below
with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A 10 pF pad and probe on the VWL pin makes the output pole six times
       lower at code 11 and light load, leaving about 39 degrees.
     - Major
     - The pin is fed from the internal supply through a series rppd of
       about 100 kohm, and the largest external capacitance is stated.
     - Rows ``buffer_phase_margin`` and ``buffer_startup`` with the pin
       loaded by its largest capacitance.
   * - R2-2
     - With the access device linear at slow 85 C, sigma of AWNM shrinks and
       the spread row passes on an optimistic figure.
     - Major
     - No AWNM figure is printed for a level whose saturation margin is not
       positive, so its row fails. Sizing cannot keep the 83 % and 90 %
       levels saturated at ss 85 C within the 75 % write and the supply
       current limit (design notes, section 1.5), so their rows stay open in
       ``signoff/pending`` with their figures.
     - Rows ``awnm_*`` (butterfly bench, 100 samples at slow -40 C and
       85 C) and the butterfly extractor's tests.
   * - R2-3
     - No run writes data, enters retention, wakes and reads, so a weak clamp
       or a late precharge restore passes every row.
     - Major
     - Whole-macro run that starts settled in retention with known data,
       drops SLEEP and reads every word from the first permitted edge. The
       hold bench also counts flipped cells.
     - Row ``wake_read`` (wake bench at slow and fast).

3 Review of the first cut
=========================

The first cut, the whole macro on transistors at typical, was reviewed
against its netlists, benches and notes, with small runs of the review's
own. The findings are listed below with the same columns. The figures in
the last column are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The bench generator's code for the 90 % level selected the 83 %
       tap, so supply current was measured at 83 % and the levels bench
       swapped its 90 % and 83 % transients.
     - Blocker
     - One code table, read by the bench generator, matching the decoder
       of level_gen. Every whole-macro bench prints vwl_ratio.
     - Unit test of the table against the decoder's netlist
       (``tests/test_level_codes.py``). Rows ``supply_level`` and
       ``levels_level_*``: 0.8996, and 0.9988 / 0.8983 / 0.8321 / 0.7491
       at typical.
   * - RV-2
     - Saturation of the access device was judged by the square law at the
       wrong point, not by whether WNM follows the access threshold.
     - Blocker
     - The butterfly bench shifts each sample's bl-side access gate by
       +-20 mV and reports -dWNM/dVth. A sample tracks at 0.5 V/V or more,
       and AWNM is withheld where it does not. vdss and vsat are printed
       beside it.
     - Extractor tests of the sensitivity on known curves. Rows
       ``tracking_90``, ``tracking_83`` and ``tracking_75`` (100 samples at
       slow, both temperatures).
   * - RV-3
     - The cell was too easy to write, so the access device was linear at
       the write trip at 83 % and 90 %, and WNM at 90 % lay 142 mV below the
       line through 75 % and 83 % at ss -40 C.
     - Blocker
     - Load W 0.4 um at L 0.2 um (design notes, section 1.6). The write path
       was strengthened so that the macro still writes at 75 % at typical
       (design notes, section 1.7).
     - Rows ``tracking_*``, ``wnm_bend`` and ``awnm_*`` (butterfly bench at
       slow), ``function_typical`` and the levels bench (256 of 256 bits at
       typical).
   * - RV-4
     - CI took 52 to 58 minutes, most of it the pattern bench at slow.
     - Major
     - KLU and saves of only Q and the supplies in the whole-macro decks.
       The configurations run side by side in CI.
     - Each bench's wall time in the CI log. The README states the time of
       a clean-clone run.
   * - RV-5
     - ``make crossings`` ran nothing.
     - Minor
     - A target that runs the crossing cases one bench at a time outside
       CI and writes each result.
     - Results in the design notes, section 2.
   * - RV-6
     - The read word line stayed up for the whole high phase, so every bit
       line of the row discharged fully, with supply 1.5 % under its limit.
     - Major
     - The read word line ends a fixed delay after SAE, set by a read-done
       latch in control. The write word line keeps the whole high phase.
       The change was read once before it was built (section 4).
     - Rows of the rowpath bench at every corner, ``supply_current``
       (196.8 uA at typical, design notes, section 1.8), ``function_*``.
   * - RV-7
     - SAE came about 1 ns after the split was enough.
     - Major
     - The delay line of se_delay was shortened to L 0.4 um, which left
       0.505 ns at ff -40 C against the 0.5 ns of ``sae_after_wordline``
       (design notes, section 1.9). On the extracted core a weak cell then
       left 218 mV at SAE, so the line went back to L 0.45 um: 0.56 ns at
       ff -40 C and 233 mV, 6.3 offset sigmas (section 1.12).
     - Rows ``sae_after_wordline``, ``sense_resolve`` and ``sense_offset``
       (io bench, 100 samples at every corner), ``read_access``. The access
       bench reads a weak cell (read current about -3 sigma), and the io
       bench resolved 230 mV, under its 233 mV on the extracted core, and
       resolves 75 mV since the latch was sized for matching (design
       notes, section 1.21).
   * - RV-8
     - The 'tool:' row of read_access_extracted was a configuration fault.
       ``signoff/core.toml`` listed every block of the macro with no layout
       for all but the core, so the access row was judged as a schematic
       figure.
     - Major
     - ``signoff/core.toml`` lists only the drawn slice, with its schematic
       as the list of files that hold its subcircuits. The decks include
       the undrawn blocks' schematics. The access bench runs through
       ``scripts/slice_bench.py``, which names the weak cell's devices as
       the extraction numbers them (design notes, section 1.13).
     - Row ``read_access_extracted``: 3.22 ns at -40 C and 3.43 ns at
       85 C, slow (``signoff sim signoff/core.toml access --corner slow``,
       commit de6c7e0). Test ``tests/test_configurations.py`` for the kit
       cells that the bench lists.
   * - RV-9
     - The macro signed off on a core with no wires. The drawn io was five
       column pitches wide, its data lines carried 23 to 24 fF, and with
       the extracted core the supply bench gave 251.7 uA.
     - Blocker
     - The core is the bit slice, both columns of a mux pair over one io
       at the pitch of two cells, and it has its layout key in
       ``signoff/raglan.toml``, so every macro bench simulates its
       extraction. Control's supply was cut, and the write driver became
       one gated NMOS a data line (design notes, sections 1.14 and 1.15).
     - Every row of ``signoff/raglan.toml`` on the extracted slice.
       ``supply_current`` stays open at 210.9 uA against 200 uA after three
       recorded attempts (``signoff/pending``). Slice 14.59 um wide and
       719 um^2, data lines 9.6 and 9.8 fF, latch nodes 4.4 to 5.5 fF.
   * - RV-21
     - Model mean AWNM 15.4 mV below the transistors' at typical, 1.08 V,
       -40 C.
     - Major
     - Each half's write curve carried as the input at a fixed output
       (design notes, section 1.28).
     - Row ``model_agreement_cold``: -7.3 mV at commit eec124f.

4 Review of the read word-line change
=====================================

The read-done latch was read before it was built, by a separate run that
built four variants of control on a copy and ran the rowpath bench on them.
Its logs were lost when the machine was shut down. What it found is kept in
the comments of control and in the checks that it added to the rowpath
bench, and the project re-ran the rowpath bench on the built change at
typical, slow, fast, sf, fs and ff -40 C (schematic), where every row was
met.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RW-1
     - Folding read done into the enable gate of the word line made the
       first access after an idle cycle late, because ena rises only
       0.08 ns ahead of ckd at ss -40 C.
     - Major
     - en_qb keeps its own two-input gate, and read done enters through an
       OR with SLEEP.
     - Row ``address_before_wlen`` (0.137 ns at ff -40 C, 0.173 ns at slow).
   * - RW-2
     - A clear of read done that came before the fall of CK pulsed the word
       line again at the end of a read.
     - Blocker
     - The clear is taken from ck_n through a delay gate.
     - ``glitch_wlen`` in the phase count of ``control_phases``.
   * - RW-3
     - The phase checks sampled the read at a fixed 28 ns, after the read
       word line now ends.
     - Major
     - Checks at SAE for the read, and at 29.5 ns that wlen, rden and the
       column select are off.
     - Row ``control_phases``.
   * - RW-4
     - With the read word line ending early, the gap between word line and
       precharge would be measured only in the read, where it is long.
     - Minor
     - The gap is also measured in the write cycle, and the smaller one is
       the figure.
     - Row ``wordline_before_precharge`` (0.162 ns at ff -40 C).

5 Review of the March C- sequencer
==================================

The sequencer was read by a separate run that had no part in its design. It
drove the RTL in Icarus against its own model of the macro (Q 3.5 ns or
4.0 ns after the capturing edge, held between reads), compared the access
trace with a list of the 320 accesses of March C-, and injected stuck-at,
transition, coupling and unknown-Q faults and a wrong value on the n-th read
of the first and last address. Order, direction and values, the compare
edge, the level wait, overflow and reset held. It found the cases below,
which were fixed at commit d3d217d.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SQ-1
     - A read that returned X at one address ended the run with no entry,
       because an unknown compare does not take the logging branch.
     - Major
     - A simulation-only check in the sequencer reports every compare of
       an unknown Q. The bench's macro drives Q to X from the capturing
       edge until its access time.
     - ``logic_bench``: the runner counts each report as a failure. A copy
       that compares one edge early gave 143 failures.
   * - SQ-2
     - LVL stayed at the screening code after a run, so later writes in
       normal operation would run at a lowered word line.
     - Major
     - LVL returns to code 00 when the run ends. That code settles through
       the bypass within one cycle.
     - ``logic_bench``: every run checks LVL = 00 with done.
   * - SQ-3
     - After a failing run and a clean one, the log still read the first
       run's entries at index 0.
     - Minor
     - Entries at and past fail_count read as zero.
     - ``logic_bench``: every run reads the entry at fail_count.

6 Review of the bit slice drawn at pitch
========================================

The slice drawn at pitch, its extraction, control, the io and the flow's
constraints were read against their netlists, with short runs at one corner
and a run of the supply bench with other transient settings. The findings
below are those taken up so far. RV-10, RV-12, RV-13 and RV-15 (the sense
point and the read path's supply, and the level generator in retention and
during an access) are not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-11
     - The whole latch's offset sigma was 36 to 39 mV (io bench, 100
       samples, schematic) against 12 mV, because the cross-coupled NMOS
       decided before the input pair had built any gain.
     - Major
     - Input pair W 4 um at L 0.25 um, cross-coupled NMOS W 3 um at L
       0.35 um, an NMOS gate capacitor on each drain of the pair and a
       stronger drain reset (design notes, section 1.21). It costs about
       78 fC a read and an io, 30.6 uA on the supply row (243.7 uA at
       typical on the extracted slice, commit 777dd5f), which stays in
       ``signoff/pending``.
     - Rows ``sense_offset`` (at most 12.0 mV) and ``sense_resolve`` (0
       errors at 75 mV), five corners, 100 samples: 7.60 to 10.08 mV at
       commit 9ba10e6.
   * - RV-14
     - D had to be held 0.3 to 0.7 ns after CLK, because the data latches
       closed only when precharge ended, while the sequencer holds its
       outputs 0.1 ns. With every input moving 0.1 ns after CLK rises, all
       32 bits read back wrong at typical (turnaround bench, commit
       982f940, extracted slice), and none on a copy with the inputs held
       1.0 ns.
     - Blocker
     - CLK closes the data latches through one NOR2 stage, and two
       minimum inverters ahead of every data latch and input flop delay
       the input by about the clock's own stages (design notes, section
       1.19). The flow budgets the measured setup and hold.
     - Rows ``turnaround_wrong_bits`` (every corner) and
       ``turnaround_wrong_bits_cold`` (ff -40 C): 0 of 32 bits wrong on
       the extracted slice at every point (commit c1e1b5f). Rows
       ``input_hold`` and ``input_setup`` (inputs bench at ss and ff, both
       temperatures): at most 0.020 ns of hold and 0.606 ns of setup.
       Flow rows with ``-max 0.61`` and ``-min -0.02`` at the macro's pins.
   * - RV-16
     - The drawn latch turned at +58 to +76 mV of split on the extracted
       slice with nominal devices (trip bench, commit f37ab5c), because sae
       coupled 1.10 fF to o0 and 0.47 fF to o1.
     - Major
     - The latch drawn as one half and its mirror image, the input pair
       A B B A in one diffusion with a dummy at each end, sae and the tail
       on mirrored routes, data lines with equal loads (design notes,
       sections 1.25 and 1.26).
     - Row ``trip_point`` of ``signoff/core.toml`` (within 3 mV at
       typical, slow and fast): +0.31, +0.14 and +0.44 mV on layout
       e505694.
   * - RV-17
     - bl0 coupled 3.1 fF to blb0, the lines of a pair differed by up to
       10 %, and csel coupled six times as much to one line as to the
       other.
     - Major
     - The bit lines come straight down through column feet mirrored
       about each column's centre, so vsrc and vdd lie between bl and blb
       everywhere (design notes, section 1.25). The replica word line
       still carries its 10 fF wire estimate.
     - ``make wires`` on the extraction of layout e505694: 0.26 fF from
       bl to blb, pairs within 2.9 %, csel equal on both lines. The
       data lines (13.1 fF against 6 fF), latch nodes (6.1 to 6.2 fF
       against 3 fF) and area (783 um^2 against 700 um^2) are recorded as
       missed.
   * - RV-18
     - CI took 5,293 s of its 120-minute limit, most of it five pattern
       benches of 51 to 54 minutes and the io bench's 500 samples.
     - Major
     - The io bench finds each offset in 12 transients at a 50 ps maximum
       step, a third of its CPU time, with the same samples (design notes,
       section 1.18). The pattern deck starts its array in a defined
       state and steps at most 0.1 ns, with 40 to 42 % fewer time points
       (section 1.30). The other whole-macro decks keep 0.05 ns, because
       larger steps stopped at least one of them (section 1.17).
     - Each bench's time in the CI log. The clean-clone run of commit
       6224f22 took 2,346 s on 8 cores, stated in the README, with every
       row of every configuration kept.
   * - RV-19
     - The layout script packed its metal 3 tracks and searched riser
       lanes, so no drawn route was written anywhere a reader could check.
     - Minor
     - Each row pair is a table of devices and their x, beside a table of
       the nets on each track of its channels, and one table lists every
       riser. The script is 974 lines against 1,055.
     - ``make gds``, DRC clean, LVS match, the planted fault caught and
       ``make rules`` with 0 violations on layout e505694.
   * - RV-20
     - On a fresh clone ``make levels`` stopped at once, because the
       macro's configuration reads the slice's layout and nothing built it.
     - Major
     - Every target that simulates the macro depends on the layout file,
       which is drawn when missing or older than its script.
     - ``make levels`` on a fresh clone of commit 982f940: layout drawn,
       256 of 256 bits, exit 0 in 14 min 52 s.
