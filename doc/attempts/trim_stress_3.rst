trim_stress, attempt 3
======================

Change
   Attempt 2, and the LSB and termination pull-downs of the drivers are
   0.5 µm long, as the MSB units, in place of 0.15 µm. lsbtop then falls
   about three times more slowly on each return step, and the grounded trim
   plates follow it less.

Run
   dc bench at ff_hot, extracted DAC.

Figure
   trim_plate_min_v -0.167 V and trim_stress_margin_v -0.167 V. The lowest
   driver output (plate_min_v) is -0.263 V, an LSB plate. Codes (69 956 69
   376 649 1018 7), bit-cycle residue (0.0086 LSB), phase gaps (31.2 ns) and
   calibration time are unchanged. Against attempt 2, node_margin_v moves
   from -0.213 to -0.198 V and stress_margin_v from -0.211 to -0.196 V.
   This attempt is kept. The row stays open, because every step of lsbtop
   downwards pulls a grounded trim plate below ground through its switch,
   and the bit cycles of a conversion make such steps too.
