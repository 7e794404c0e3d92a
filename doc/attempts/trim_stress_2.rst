trim_stress, attempt 2
======================

Change
   Attempt 1, and the park at the end of a conversion and before the first
   conversion returns the LSB array in two steps as well: l3 to the
   termination fall with the park on the last decision edge, and l4 half a
   clock later as the drivers let go. lsbtop floats through the park and is
   reset when tracking starts, 3.5 clocks before the sampling instant, while
   the top switch and offset storage still close on the park edge.

Run
   dc bench at ff_hot, extracted DAC.

Figure
   trim_plate_min_v -0.326 V and trim_stress_margin_v -0.325 V, the lowest
   driver output is the same trim plate. Codes (69 956 69 376 649 1018 7),
   bit-cycle residue (0.0086 LSB), phase gaps (31.2 ns) and calibration
   time are unchanged. Against attempt 1, node_margin_v moves from -0.217
   to -0.213 V, stress_margin_v from -0.216 to -0.211 V and vref power from
   24.4 to 25.2 µW.
