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

Results of the run of 2026-12-25:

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
     - 0.063
     - 0.099
     - 0.071
     - 0.090
   * - bias_startup (µs)
     - ≤ 2
     - 1.025
     - 1.008
     - 1.017
     - 1.018
   * - tracking_full_step (LSB)
     - ≤ 0.1
     - 2.0e-7
     - 1.1e-6
     - 2.0e-7
     - 5.1e-7
   * - sampler_ron_flatness (Ω)
     - ≤ 100
     - 5.6
     - 12.4
     - 11.6
     - 12.6
   * - top_reset_offset (mV)
     - ≤ 20
     - 1.8
     - 4.6
     - 8.1
     - 4.6
   * - stage1_tail_margin (mV)
     - ≥ 50
     - 88
     - 134
     - 68
     - 161
   * - comparator_decisions (wrong of 11)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch_decision_time (ns)
     - ≤ 10
     - 2.73
     - 3.07
     - 2.74
     - 3.50
   * - offset_after_storage, 3σ of 10 samples (LSB, stretch)
     - ≤ 0.15
     - 0.077
     -
     -
     -
   * - carry_step_dac (LSB, extracted DAC)
     - ≤ 0.5
     - 0.128
     - 0.117
     - 0.125
     - 0.121

Every row holds at every crossing, and no block had to be mended. The
cdac bench's weighing found trim code 16 at every crossing, with a step
of 0.21 to 0.23 LSB. The lowest tail margin is at ss_rc_low (68 mV),
because the low poly resistance raises the current of the constant-gm bias,
and with it the tail's saturation voltage and the input pair's gate-source
voltage.

The sampler bench steps its input by the full 1.5 V in 1 ns while the
transmission gates are closed, which no input through the specified
source does. Top then reaches 2.08 V at ss_rc_low, and the largest voltage
across an input switch is 1.73 V there and 2.07 V at ss_cold_high (vccd
1.98 V). These are printed figures of the bench, not rows. In the converter the input moves
at most 2.3 V/µs, and the dc bench holds the stress on the input switches
(switch_stress, open) at the three corners.

Carry step over 50 mismatch samples
-----------------------------------

``make carry-mc`` runs the carry bench (whole converter, extracted DAC, the
other blocks schematic) over 50 fixed-seed mismatch samples at tt, the first
ten being the samples of the carry_step_mismatch row. Results of the run of
2026-12-25, the worst carry error after calibration over the 31 multiples
of 32 of each sample:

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
