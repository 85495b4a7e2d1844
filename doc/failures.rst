Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.

Calibration
-----------

Forced record pinned at its edge with C2/C1 = 0.96
   With the stage's OTA offset at its 5 mV budget, the forced d1 = -1 record starts 1.8 mV below the back end's
   upper fixed point, so d2 to d10 all come out +1 and the record is rejected as out of range. The offset is static,
   so every repeat is rejected too. The cause is that the offset enters twice per cycle (hold and resample) and moves
   the fixed point by 2g times the offset, which the 32 mV margin between D and full scale does not cover. C2/C1 is
   now 0.95 (g = 1.95, D = 0.76 V), which leaves 40 mV of margin and keeps a 5 mV offset 9.7 mV away from the edge.
   Shown by ``tests/test_calibration.py`` (``RangeMargin``).

Out-of-range test rejected good records
   A group was first rejected when any one conversion had d2 to d10 all equal. Dithered records near the edge of the
   range, which are valid, then failed at g = 1.97. A residue that really left the range does so in every
   conversion, so a group is now rejected only when all its conversions are pinned.
