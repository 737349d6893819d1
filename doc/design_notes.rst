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
