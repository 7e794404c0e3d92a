Design review
=============

The plan of the converter was reviewed before any circuit was drawn, and a
second set of cases was raised against it later. Each finding is listed with
its failing case, its severity, the fix taken and the run that covers it.
Results of the runs are in the README, Results, and in the datasheet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The weighing takes the comparator's residual offset one for one as
       carry error, and a 0.15 LSB residual failed the 10-sample carry row in
       about 40 % of seed sets.
     - Residual offset after storage is budgeted at σ ≤ 0.05 LSB (A1·A2 ≥ 40,
       latch pair W·L ≥ 4 µm², matched storage switches). In calibration the
       resets open before storage ends.
     - carry_step_mismatch row; offset bench over 10 samples (stretch row
       offset_after_storage); dnl row (model with each sample's offset
       and seeded noise, 30 samples)
   * - R2
     - medium
     - A binary trim search truncates, leaving up to a whole step of one sign.
     - Half-step capacitor on lsbtop, grounded in conversion and test mode and
       floating in the weighing, so the search rounds.
       Cb = (32 Cu + 16 Ct + Cp)/31.
     - carry bench prints trim_code and the error at each multiple of 32;
       tests/test_model_trim.py sweeps the lsbtop parasitic over the trim
       range on the model
   * - R3
     - high
     - Released as the supply arrives at ss_cold, the first trim bit is
       weighed before the bias has settled.
     - 24 wait clocks after reset release; bias start-up target 1 µs.
     - dc bench ramps the supplies from zero and releases rst_n as they
       arrive (dc_codes, cal_time); startup bench (bias_startup)
   * - R4
     - medium
     - A standard NMOS stage-1 pair at 0.75 V leaves its tail in triode at
       ss_cold.
     - Stage-1 pair is nfet_01v8_lvt, tail Vds ≥ Vdsat + 50 mV at ss_cold.
     - noise bench prints tail_margin_mv at every corner
   * - R5
     - medium
     - One track-and-hold frame per carry code makes the carry bench about
       66 µs of whole-circuit transient.
     - Test mode: one track at 512, then one code a clock; each step is read
       as 32k-1, 32k, 32k-1 and averaged.
     - carry bench; CPU times in the README
   * - R6
     - high
     - A plain CMOS gate at 1.62 V and -40 °C has both devices off near
       0.85 V.
     - Gate-boosted transmission gates, one bootstrap circuit for the shared
       NMOS gate.
     - sampler bench (ron at 0, 0.75, 0.85, 0.95, 1.5 V, ron_delta_ohm) at
       every corner; sndr row at every corner (model, with the sampler's
       Ron(v) in its tracking lag)
   * - R7
     - high
     - A standard NMOS top reset is off at ss_cold and carries the whole
       tracking current.
     - Top reset is nfet_01v8_lvt, sized for 20 mV at 15 µA.
     - sampler bench (top_offset_mv, settle_err_lsb); dc bench converts 0.1 V
       right before 0.55 V at every corner
   * - R8
     - medium
     - lsbtop reset to vcm rises above vdda in the weighing.
     - lsbtop is reset to vss and carries NMOS devices only.
     - dc and carry benches print the ranges of top and lsbtop
   * - R9
     - medium
     - Drivers engaging with a cleared register drive top to -0.61 V at a
       1.4 V input.
     - The register holds 512 when the drivers engage, and each phase step is
       at least 10 ns after the one before.
     - dc bench (top_min_v, phase_order row); top_min_v is +0.012 V at tt
       but -0.10 V at ss_cold, open
   * - R10
     - medium
     - DAC and preamplifiers settle in cascade in the same half clock.
     - Latch input within 0.25 LSB by T/2 - 2 ns at ss_cold.
     - dc bench prints the bit-cycle residue; dc2m stretch row; the model's
       comparator sees top through the DAC's settling and the preamplifier
       chain's bandwidth (tau_dac_s, tau_preamp_s), linear, so it is used
       at 1 MS/s only (design notes, Linear settling in the model at 32 MHz)
   * - R11
     - high
     - Storage ending with the TGs rather than the top switch refers the
       decision to the input's slope and the TGs' charge.
     - Storage ends on the top-switch edge, which is the sampling instant.
     - dc bench (store_after_sample_ns is 0); logic bench (storage ends on
       the top switch's edge while tracking, gates and drivers at least
       10 ns apart)
   * - R12
     - medium
     - A calibration slot with the conversion's edge convention fires the
       latch while resets, drivers and trim move.
     - The slot is fixed edge by edge, and nothing moves while the latch
       clock is high.
     - carry bench; logic bench (no reset, driver or trim control moves
       while the latch clock is high or as it rises)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - Tracking was budgeted for a 0.45 V step, but a near-Nyquist sine moves
       the input by up to 1.42 V between samples. At ss_cold the top switch
       saturates and the plates are still moving when storage ends.
     - The tracking budget is a 1.5 V step in both directions at every
       corner, top switch and offset storage included. The dc set is
       ordered 0.1, 1.4, 0.1, 0.55, 0.95 V and each conversion is the first
       after its change.
     - tracking_full_step row (sampler bench); dc_codes row
   * - S2
     - medium
     - The example calibration slot opens the top switch and ends storage on
       one edge, so the switch charge is not stored and enters the trim as
       carry error (about 0.3 LSB).
     - In calibration the top and lsbtop resets open half a clock before
       storage ends. Conversions keep the shared edge.
     - calibration_reset_before_storage row (dc bench); the model puts the
       reset charges (q_top_reset, q_lsbtop_reset, from the reset deck) on
       top and lsbtop when the switches open, so its weighing stores them
       and its conversions do not (dnl and model_agreement rows)
   * - S3
     - high
     - A boosted gate at vin + vccd while a plate is still at 0 V puts up to
       3.5 V across 1.8 V oxide at every track start.
     - Tracking starts with the NMOS gates at vccd and the PMOS on, and the
       boost follows one and a half clocks later, once the plates are near vin.
     - boost_stress row (dc bench: the boosted gate against the input and
       every plate stays below vccd); switch_stress row (every sampler
       input switch), open: the drivers pull held plates below ground at a
       bit update (design notes, Plates pulled below ground at a bit update)

Review of the first circuit
---------------------------

The first whole circuit was reviewed on its netlists, a sign-off table and
the dc bench's waveforms at ss_cold, and the work for the drawn DAC and the
model was read against it. Figures are from the sign-off run of both
configurations on the circuit with the DAC drawn (carry, dc, sine and dc2m on
the extracted DAC, the other blocks schematic), from `make crossings` and
from `make carry-mc` (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - medium
     - The StrongARM took 21.8 ns at ss_cold from 0.22 mV at its input, a
       regeneration time constant near 2.8 ns, against 15.6 ns of clock high
       phase at 32 MHz.
     - Tail 1/0.15 µm, regenerative NMOS 2/0.15 µm and lvt PMOS 2/0.35 µm,
       followers 16/1 µm. The followers also carried most of the latch
       offset.
     - latch_decision_time row (cmp bench): 2.90, 3.07 and 2.97 ns at tt,
       ss_cold and ff_hot, 2.73 to 3.50 ns at the crossings; late_decisions
       is 0 of 55 firings in the dc bench at every corner; offset after
       storage 0.096 LSB (3σ of 10 samples, tt)
   * - F2
     - high
     - Unequal MSB driver edges at a bit update pull top from 1.50 to
       0.79 V and the held plates to -0.28 V at ss_cold.
     - MSB pull-ups at 5 µm a unit, so rise and fall match (1.9 and 1.4 ns
       at ss_cold). The new bit never rises first (W4).
     - switch_stress row, still missed at -0.16 to -0.19 V and kept open
       after three recorded tries (design notes, Plates below ground:
       matched edges and a parked DAC); node_range row, missed for the same
       cause
   * - F3
     - medium
     - Top dipped to -0.10 V at ss_cold when the drivers engaged on a 1.4 V
       sample.
     - Matched edges, as F2.
     - dc bench top_min_v: 0.12 V at every corner (extracted DAC)
   * - F4
     - medium
     - The noise row held the chain at the decision only.
     - The noise bench prints the chain's noise, the noise stored on both
       pairs of storage capacitors at the end of storage (referred through
       A1 and A1·A2), and their root-sum-square as vin_rms_lsb. The DAC's
       kT/C is printed apart as dac_ktc_lsb.
     - comparator_noise row: 0.065 to 0.097 LSB rms over the three corners,
       0.063 to 0.099 at the crossings
   * - F5
     - medium
     - A code file cut inside its last line read as good, and a flat record
       fitted an amplitude of 0 and passed.
     - A code file must end with a newline, and a fit below 1 LSB of
       amplitude fails.
     - unit tests with the cases sine16_cut.txt and flat16.txt
   * - F6
     - low
     - A design bench named a machine path for the kit.
     - Every bench takes the kit from PDK_ROOT.
     - reading the benches (no project file names a kit path)
   * - F7
     - high
     - At the start of tracking the plates stepped from the last code to the
       input while only the top switch held top, which reached 1.84 V at
       ss_cold.
     - After the last decision the DAC is parked at 512 with the top switch,
       the lsbtop reset and storage closed, and the drivers let go half a
       clock before the TGs close. The path from calibration or test mode
       parks the same way.
     - node_range row (top and the MSB plates inside 0 and vdda, dc bench);
       top_max_v 1.51 to 1.53 V (extracted DAC)
   * - W1
     - high
     - The drawn DAC's schematic held 21 ideal wire loads, and its bridge was
       sized from an estimated parasitic.
     - The schematic holds kit devices only. The bridge length is kept in
       one sizes file that the schematic generator and the layout script
       read, set from the extracted parasitic of lsbtop (291.5 fF).
     - albedo_cdac LVS and DRC (signoff/albedo_cdac.toml); carry_step_dac
       row
   * - W2
     - medium
     - A model that multiplies a noise row which already holds the stored
       term by √2 again overstates its noise.
     - The row is vin_rms_lsb with the stored term in it, and the model is
       to take it as printed.
     - comparator_noise row; the model's noise_v is vin_rms_uv of the noise
       deck as printed (model.params of each run)
   * - W3
     - medium
     - A fault planted as a bridge on the schematic moves nothing once the
       benches simulate the extracted DAC, and agree cannot catch a fault
       that moves the model and the transistors alike.
     - The planted model fault is the l2 driver's input drawn on lb3 in
       albedo_drv, which the model sees through its DAC deck (weights are
       read through the drivers).
     - fault lsb_driver_neighbour_input fails the sndr row (spectrum bench,
       42.8 dB at every corner against 56, sign-off run of 2026-12-25)
   * - W4
     - high
     - Letting the new bit rise before the old falls lifts top toward
       1.83 V at ss_cold.
     - Matched edges instead, as F2.
     - node_range row; dc bench top_max_v
   * - W5
     - medium
     - A mismatch run and DAC crossings on the schematic describe a netlist
       that the drawing replaces.
     - Both are run on the extracted DAC.
     - make carry-mc (50 samples at tt) and make crossings (cdac bench at
       four crossings), doc/crossings.rst

Review of the drawn DAC, the model and the logic
------------------------------------------------

The converter with its DAC drawn and extracted was reviewed on a clean-clone
sign-off run, its values and extracted netlist, the netlists of every leaf
cell, the model and its benches, and a short run of the calibration slot at
tt. Figures below are from the sign-off run of both configurations named in
the README, Results (extracted DAC, the other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - The drawn bank's floating trim plates coupled to each other (t3-t4
       16.1 fF, t2-t3 11.4 fF, t1-t4 6.1 fF), and the model built lsbtop
       from single-switch steps: code 15 at +0.015 LSB on the model against
       -0.127 on the carry run.
     - A dummy ring, a met3 fence, a met2 vss plane and vss lines between
       the plate lines in the bank (couplings 1.4, 0.8 and 0.7 fF), trim
       units sized bit by bit and the bridge re-sized from the new
       extraction. The model solves the extracted network at each of the 32
       codes with the half step floating and grounded.
     - trim_step_departure row (cdac bench, 0.003 to 0.007 LSB); the 31
       steps printed (0.20 to 0.32 LSB, every one positive);
       trim_code_agreement row (trimcodes bench, trim forced to 14 to 17:
       0.009, 0.013 and 0.006 LSB at tt, ss_cold and ff_hot)
   * - V2
     - medium
     - The resets opened 31.25 ns before storage ended, about 95 % of the
       reset step was stored, and -0.041 LSB was left in every weighing at
       tt, which the offset bench (top through 50 Ω) did not see.
     - Six-clock slots: the resets open three clocks before storage ends
       (187.5 ns at 16 MHz, 93.7 ns at 32 MHz), and ready rises 56 clocks
       (3.5 µs) after reset release. The offset bench adds a search in the
       slot's edge order with top floating on the extracted DAC, and the
       model's weighings take that offset.
     - calibration_reset_before_storage row at 85 ns (187.5 ns at every
       corner) and its 32 MHz row (93.7 ns, dc2m); offset bench
       offset_slot_lsb; the dc bench and the model find the same trim code
       at every corner (16, 16 and 15, agree bench)
   * - V3
     - medium
     - model_agreement was met at its limit on integer codes because one
       input sits 0.025 LSB below a code edge, where the model's noise
       decides.
     - The agree bench compares the input estimated from the code with
       bit 0 on trial and top's residue before the last decision, the model
       with its noise off against the transistors.
     - residue_agreement row: 0.003, 0.009 and 0.006 LSB at tt, ss_cold and
       ff_hot; model_agreement stays as locked (1, 1 and 0 LSB)
   * - V4
     - medium
     - The comparator benches referred noise and offset to 1.5 V / 1024,
       not through the DAC's attenuation, so both read 7 % low.
     - Each bench measures the attenuation on the extracted DAC with top's
       loads (0.930 at tt, 1.363 mV a LSB at top) and refers its figures
       through it. The model takes its offsets in microvolts at top.
     - comparator_noise row: 0.088, 0.070 and 0.105 LSB rms (0.082, 0.065
       and 0.097 before); offset_after_storage row, 3σ 0.104 LSB (0.096
       before)
   * - V5
     - medium
     - The model stored the top switch's charge in conversion wholly or not
       at all by the sign of a skew of a few picoseconds, a 0.76 LSB swing.
     - The stored share is 1 - exp(-Δt/τ) of the step, with the
       preamplifier chain's time constant, and none when storage ends
       first.
     - residue_agreement row
   * - V6
     - medium
     - switch_stress listed its attempts as sentences, and the sign-off
       reported an error for the row.
     - One record file for each attempt (doc/attempts), listed by path.
     - the sign-off run shows switch_stress failing with its figure (-0.16
       to -0.20 V over the corners) and recorded as out of reach
   * - V7
     - medium
     - The trial trim plate dipped to -0.53 V at ff_hot at the end of each
       weighing, 2.51 V across its switch's gate oxide.
     - The LSB array returns in two halves with lsbtop floating, in the slot
       and in the conversion's park, lsbtop is reset only when tracking
       starts, and the LSB pull-downs are 0.5 µm long.
     - trim_stress row, missed at -0.142, -0.196 and -0.167 V at tt,
       ss_cold and ff_hot after three recorded tries and listed in
       signoff/pending

Review of the power-mode plan
-----------------------------

The plan for power-down, idle and the two comparator currents was reviewed
against the landed circuit, with one run of the bias and comparator enable
at ss_cold. Figures are from the sign-off run of both configurations
(README, Results), the modes bench among them, and from ``make
dc2m-corners`` for the 2 MS/s corners.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - high
     - Waking as after a reset is 2 + 24 + 1 + 15 clocks to the first eoc,
       2.625 µs at 16 MHz, against a 2 µs row.
     - A wake wait of its own, eight clocks, sized from the bias's wake at
       ss_cold (0.16 µs to 1 %, 0.23 µs for vbn in the whole circuit), and
       no new trim search: 1.69 µs from pd's fall to the first eoc.
     - wake_time row (modes bench); bias_wake row (startup bench); logic
       bench: first eoc within 2 µs of pd's fall, code within its budget
   * - P2
     - high
     - Half the comparator current with the old loads leaves τ at 6.1 ns at
       ss_cold and about 0.3 LSB at the decision, or, keeping the loads,
       A1·A2 near 13.
     - fast low: stage 2 in its own cell with a 6/0.35 pair, 130 fF
       storage capacitors and 67 kΩ loads, stage 1's tail 16/1, followers
       8/2 on 4/1 sinks, 43.5 µA in all at tt against 88 µA. fast high adds
       an equal tail and sink segment to each branch and shorts the upper
       half of each load.
     - analog_power_lowpower and bitcycle_residue rows (dc bench, every
       corner); bitcycle_residue_32mhz row (dc2m, tt) and make
       dc2m-corners; cmp bench prints tau and the residue in both modes;
       carry and dnl rows
   * - P3
     - high
     - Switching the tail gates collapses vbn from 0.70 to 0.16 V and
       restarts the bias, and vcmi dips by 0.48 V for about 1 µs at
       ss_cold, so the first conversion after an idle is wrong.
     - Tails and follower sinks are switched at their drains with their
       gates on vbn (vbn moves 20 to 43 mV). vcmi still dips by 270 to
       435 mV through the storage capacitors and recovers with a time
       constant of about 100 ns,
       inside a stretch of 187.5 ns (three clocks at 16 MHz, six at
       32 MHz with fast high). fast is taken only where tracking starts,
       with the same stretch.
     - first_after_idle row (modes bench, every corner); vbn_step_mv and
       vcmi_step_mv printed by the modes and startup benches; logic bench:
       enables move only with top reset and storing, and storage ends at
       least the stretch later
   * - P4
     - medium
     - pd cutting a cycle at once drives the plates under a boosted gate,
       pulls top to about -0.4 V, or leaves trim plates a volt below
       ground.
     - pd is synchronised and taken through the end path of the step in
       progress: TGs and boost open, then the DAC to 512 with the resets
       closed, then the plates to ground, a trial trim bit only after
       lsbtop's reset, and the enables last.
     - modes bench cuts a bit cycle at 1.4 V and prints top, the plates'
       margin and the boost margin through the entry; logic bench: pd in
       every count of a conversion, in idle, test mode, the calibration
       wait, a weighing and a storage, each step of the order checked
   * - P5
     - medium
     - The start-up pull-up draws 0.31 µA at ss_cold in power-down, and a
       start node left floating rises with vdda into a fight with the
       forcing devices.
     - In power-down the pull-up's gate goes to vdda, the start node is
       clamped, vbn is held at ground and nb at vdda. The start node's
       capacitor hangs from the complement of bias_pd instead of vdda, so
       a vdda ramp cannot lift it and bias_pd's fall kicks the core awake.
       The reset controls hold the bias off.
     - pd_startup_current row (startup bench, vdda ramped with bias_pd
       high); pd_current row (modes bench); planted fault
       bias_start_clamped_after_pd fails bias_wake

Lesser findings taken into the same work: the bootstrap capacitor floated
for a whole idle (the sampler bench now tracks 100 µs with the boost
released and prints the loss, and with it held for comparison); power-down
in test mode re-enters through the test entry (logic bench); the modes
bench and dc2m at two more corners were estimated at 35 to 40 CPU-minutes
(the dc2m corners run in ``make dc2m-corners``, and the README has a CPU
table).

Review of the storage switch repair
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - At 1.62 V and 85 °C stage outputs pass vdda by 0.23 V, the lvt PMOS
       storage switches leak, and the DC set misses by 3.67 LSB.
     - hvt PMOS halves, 4/0.15 µm.
     - comparator_sequence, overdrive_hold and dc_codes_hot_low rows
