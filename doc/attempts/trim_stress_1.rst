trim_stress, attempt 1
======================

Change
   In a calibration slot the LSB array returns from the weighing in two
   steps of half its weight (l3 to the termination on the decision edge, l4
   half a clock later) with top and lsbtop floating and the trim plates as
   they were weighed. The resets close and the trim bits change on the next
   rising edge, and open again three clocks before storage ends as before.
   After the last slot a return clock of the same kind precedes the park,
   and the wait after reset release is one clock shorter, so that ready
   still rises 56 clocks after the release.

Run
   dc bench at ff_hot, extracted DAC.

Figure
   trim_plate_min_v -0.418 V and trim_stress_margin_v -0.417 V (-0.53 V
   before). The lowest driver output (plate_min_v) is -0.478 V. A rerun of
   the same deck with the trim plates written out puts the calibration's
   worst at -0.295 V (t4, at the first step of a return) and the bench's
   worst at the park edge of the 1.4 V conversion (code 956), where t3 to t0
   reach -0.42 V while the LSB array falls against the lsbtop reset. Codes,
   bit-cycle residue (0.0086 LSB) and the phase gaps are unchanged, and
   cal_store_after_reset_ns stays at 187.5 ns.
