Crossings and mismatch
======================

The corners of the sign-off pair slow transistors with the cold end and
the low supply, and fast transistors with the hot end and the high supply.
The short benches of the blocks were also run once at the crossings that
the specification's ranges allow, and the drawn DAC was run at the same
crossings and over 50 mismatch samples. These runs are outside CI because
of their length.

Crossings
---------

The crossings are defined in benches/crossings.toml and run by
``make crossings`` (``signoff sim`` of the sampler, cmp, noise, startup,
offset and cdac benches). The DAC is its extracted netlist, and the other
blocks are schematics. The offset row ran 10 fixed-seed samples at the
first crossing only.

.. list-table::
   :header-rows: 1

   * - name
     - transistors
     - passives
     - temperature
     - supply (vdda, vccd)
   * - ss_cold_high
     - ss
     - high
     - -40 °C
     - 1.98 V
   * - ff_hot_low
     - ff
     - low
     - 85 °C
     - 1.62 V
   * - ss_rc_low
     - ss
     - low
     - -40 °C
     - 1.62 V
   * - ff_rc_high
     - ff
     - high
     - 85 °C
     - 1.62 V

Results of the run of 2026-12-26, on the circuit with the hvt storage
switches in the preamplifiers:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - comparator_noise (LSB rms)
     - ≤ 0.3
     - 0.073
     - 0.113
     - 0.080
     - 0.106
   * - bias_startup (µs)
     - ≤ 2
     - 1.027
     - 1.007
     - 1.016
     - 1.018
   * - tracking_full_step (LSB)
     - ≤ 0.1
     - 2.0e-7
     - 2.1e-6
     - 2.0e-7
     - 1.4e-6
   * - sampler_ron_flatness (Ω)
     - ≤ 100
     - 5.6
     - 12.3
     - 11.5
     - 12.5
   * - top_reset_offset (mV)
     - ≤ 20
     - 1.8
     - 4.6
     - 8.1
     - 4.6
   * - stage1_tail_margin (mV)
     - ≥ 50
     - 105
     - 155
     - 84
     - 183
   * - comparator_decisions (wrong of 11)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_sequence (wrong of 20)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - overdrive_hold (LSB)
     - ≤ 0.05
     - 0.0004
     - 0.0014
     - 0.0007
     - 0.0002
   * - latch_decision_time (ns)
     - ≤ 10
     - 4.04
     - 4.71
     - 3.94
     - 5.37
   * - offset_after_storage, 3σ of 10 samples (LSB, stretch)
     - ≤ 0.15
     - 0.151
     -
     -
     -
   * - carry_step_dac (LSB, extracted DAC)
     - ≤ 0.5
     - 0.096
     - 0.088
     - 0.081
     - 0.089

Every binding row holds at every crossing. The stretch row
offset_after_storage reads 3σ 0.151 LSB at ss_cold_high, just over its
0.15 LSB, as it is missed at tt with the 1 MS/s current. The cdac bench's
weighing found trim code 16 at the crossings with high passives and 15 at
those with low passives, with steps of 0.19 to 0.34 LSB. The lowest tail
margin is at ss_rc_low (84 mV), because the low poly resistance raises the
current of the constant-gm bias, and with it the tail's saturation voltage
and the input pair's gate-source voltage.

The sampler bench steps its input by the full 1.5 V in 1 ns while the
transmission gates are closed, which no input through the specified
source does. Top then reaches 2.08 V at ss_rc_low, and the largest voltage
across an input switch is 1.73 V there and 2.09 V at ss_cold_high (vccd
1.98 V). These are printed figures of the bench, not rows. In the converter the input moves
at most 2.3 V/µs, and the dc bench holds the stress on the input switches
(switch_stress, open) at the three corners.

DC set at 1.62 V and 85 °C
--------------------------

The whole converter runs the dc bench's DC set at the low supply and the
hot end, where the comparator's storage nodes rise furthest above vdda in
overdriven bit cycles. The rows dc_codes_hot_low, comparator_sequence_hot_low
and overdrive_hold_hot_low run it in CI with typical and fast transistors.
Slow transistors at the same crossing ran once outside CI
(``signoff sim signoff/albedo.toml dc --corner ss_cold --at vdd=1.62 --at
temp=85 --at vccd=1.62``, high passives). vccd is 1.62 V in every case. The
DAC is extracted and the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - transistors, passives
     - codes of 0.1, 1.4, 0.1, 0.55, 0.95, 1.49, 0.01 V
     - worst error (LSB, ≤ 2)
     - run
   * - tt, nominal
     - 68 956 68 376 649 1017 7
     - 1.03
     - sign-off of the CI run
   * - ff, low
     - 69 956 69 376 649 1017 7
     - 1.23
     - sign-off of the CI run
   * - ss, high
     - 68 956 68 376 649 1017 7
     - 1.03
     - outside CI, 2026-12-26

The search found trim code 16 with typical and slow transistors and 15 with
fast ones. With the earlier lvt PMOS storage switches the same set read 70 955 70 375
649 1016 8 with typical transistors (2.23 LSB) and 71 953 71 375 649 1014
10 with fast ones (3.67 LSB), on the same benches (design notes, Storage
nodes discharged above vdda at 85 °C and 1.62 V).

Carry step over 50 mismatch samples
-----------------------------------

``make carry-mc`` runs the carry bench (whole converter, extracted DAC, the
other blocks schematic) over 50 fixed-seed mismatch samples at tt, the first
ten being the samples of the carry_step_mismatch row. Results of the run of
2026-12-25, the worst carry error after calibration over the 31 multiples
of 32 of each sample. That run was made on the circuit before the trim bank
was shielded, the calibration slot lengthened, the comparator given its
power modes and its storage switches made hvt, and has not been repeated.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - mean
     - 0.180 LSB
   * - sigma
     - 0.042 LSB
   * - worst (sample 42)
     - 0.311 LSB
   * - best
     - 0.119 LSB
   * - samples above 0.278 LSB, the worst of the first ten
     - 3 of 50

The search found trim code 15 in 39 samples and 16 in 11. At code 15 every
carry error is negative (-0.12 to -0.31 LSB), and at code 16 the errors lie
between -0.11 and +0.23 LSB. The two codes are about 0.22 LSB apart, and
the balance of the weighing falls close to half-way between them, so about
0.11 LSB of every sample is the rounding of the search and the rest is
capacitor mismatch and the comparator's residual offset. The 10-sample row
(0.278 LSB) is close to the spread of the 50 samples, which stay 0.19 LSB
inside the specification's 0.5 LSB.
