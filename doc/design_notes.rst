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
