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
