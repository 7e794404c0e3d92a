Albedo-split 10-bit 1 MS/s SAR ADC
==================================

Albedo-split is a 10-bit, 1 MS/s successive-approximation ADC hard macro
for a microcontroller on SKY130 (sky130A, 1.8 V devices). The input is
sampled on the bottom plates of a split-capacitor DAC, whose two 5-bit
arrays of cap_mim_m3_1 units are joined by a bridge capacitor drawn above
its ideal value. A 5-bit trim bank on the LSB side's top node (lsbtop) sets
the LSB weight, and the controller searches its code after every reset,
so the parasitic of lsbtop and the capacitor mismatch of each part are
calibrated out. The comparator is two resistively loaded preamplifiers with
output offset storage ahead of a StrongARM latch and an SR latch, and its
current is set for the conversion rate (fast) and switched off in idle and
power-down (pd). The
controller is synthesisable SystemVerilog and goes through the kit's stock
OpenROAD flow.

Every figure in this datasheet comes from the sign-off run named in
Performance, and its source is marked: transistors with the split DAC drawn
and extracted (capacitance only) and the other blocks as schematics with
junction areas and estimated wire loads, transistors on schematics alone,
the real-number model on parameters from block simulations of the same
corner and mismatch sample, the RTL, or the routed controller.

Block diagram
-------------

::

   vin ─50Ω─► albedo_sampler ──b9..b5,bd──┐            vcm ─► comparator inn
              boosted TGs, top to vcm,    │
              lsbtop to vss               ▼
                                    ┌──────────────────────────┐
   vref ─► albedo_drv ─b9..b5,bd───►│ MSB 16 8 4 2 1 + dummy    │── top ──► albedo_cmp
     split-gate (MSB), inverters ──►│ bridge Cb                 │   preamp → OOS → preamp → OOS
     (LSB), trim NMOS switches ────►│ LSB 16 8 4 2 1 + term     │   → StrongARM → SR ──► dcmp
                                    │ trim 16 8 4 2 1 Ct + Ct/2 │── lsbtop
                                    └──────────────────────────┘   albedo_cdac
                   ▲ phases, plate codes, trim, latch clock              │
                   └─────────── albedo_ctrl (rtl) ◄──── dcmp ────────────┘
                            clk, rst_n, start, test_dac, test_code, pd, fast
                            → dout[9:0], eoc, ready, trim[4:0]

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 52

   * - pin
     - direction
     - level
     - function
   * - vdda, vss
     - supply
     - 1.62 to 1.98 V
     - analog supply and the single ground (substrate)
   * - vccd
     - supply
     - 1.62 to 1.98 V
     - controller and its output cells
   * - vref
     - input
     - 1.5 V
     - DAC reference
   * - vcm
     - input
     - 0.75 V
     - top-plate reset level and comparator reference
   * - vin
     - input
     - 0 to vref
     - analog input; overrange converts to 0 or 1023
   * - clk
     - input
     - vccd
     - conversion clock, 16 MHz (16 clocks a conversion)
   * - rst_n
     - input
     - vccd
     - asynchronous reset, active low; calibration starts on release
   * - start
     - input
     - vccd
     - high for back-to-back conversions
   * - test_dac, test_code[9:0]
     - input
     - vccd
     - production test: the DAC follows test_code, one code a clock
   * - pd
     - input
     - vccd
     - high: power-down, every analog current off, trim code kept
   * - fast
     - input
     - vccd
     - high: the comparator's full current, for 2 MS/s at 32 MHz; low: the
       1 MS/s current
   * - dout[9:0], eoc
     - output
     - vccd
     - code, valid at the rising edge of eoc
   * - ready, trim[4:0]
     - output
     - vccd
     - calibration done, and the trim code found

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - range
     - corners simulated
   * - vdda, vccd
     - 1.62 to 1.98 V (vccd ≥ vref)
     - 1.62 V at ss_cold, 1.8 V at tt, 1.98 V at ff_hot, and 1.62 V at
       85 °C with typical and fast transistors
   * - temperature
     - -40 to 85 °C
     - -40, 27 and 85 °C
   * - vref, vcm
     - 1.5 V and 0.75 V, each through at most 50 Ω
     - 50 Ω sources in every whole-circuit bench
   * - vin source
     - at most 50 Ω
     - 50 Ω
   * - clk
     - 16 MHz, 1 ns edges, 50 % duty cycle
     - 16 MHz (32 MHz for the stretch rows)

The corners are tt (typical process, 1.8 V, 27 °C), ss_cold (slow process,
high resistance and capacitance, 1.62 V, -40 °C) and ff_hot (fast process,
low resistance and capacitance, 1.98 V, 85 °C). Mismatch rows use fixed
seeds at tt. The DC set and the comparator's residue sequence also run at
1.62 V and 85 °C with typical transistors (nominal passives) and with fast
transistors (low passives), where the comparator's storage nodes rise
furthest above vdda. Those rows carry "hot_low" in their names and fill the
tt and ff_hot columns of the results table. With slow transistors at the
same supply and temperature, run once outside CI, the DC set converts
within 1.03 LSB (doc/crossings.rst).

Performance
-----------

The table holds every row of the specification and of the project's own
at every corner where it is judged. All figures come from the sign-off of
one clean-clone CI run on 2026-12-26 (``bash .ci/run``, which runs
signoff/albedo_cdac.toml and signoff/albedo.toml), and the 2 MS/s corners
from ``make dc2m-corners`` on the same circuit. The 1 MS/s rows run with
fast low. Rows of the project's own carry "(own)". The converter ends
SIGNOFF OPEN because switch_stress, node_range and trim_stress, all of the
project's own, are missed. switch_stress and trim_stress are recorded as
out of reach after three attempts each. The
README's results table is written from the same run by the same generator.

.. results table: generated by doc/results_table.py from the run named in Performance

.. list-table::
   :header-rows: 1
   :widths: 16 30 10 9 9 9 12 10

   * - row
     - what it measures
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
     - status
   * - carry_step
     - carry step error after calibration
     - ≤ 0.5 LSB
     - 0.124
     - 0.093
     - 0.085
     - transistors, extracted DAC
     - met
   * - carry_step_mismatch
     - the same, 10 mismatch samples
     - ≤ 0.5 LSB
     - worst of 10: 0.375
     -  
     -  
     - transistors, extracted DAC
     - met
   * - carry_step_dac
     - carry step error, DAC and drivers alone, trim 16
     - ≤ 0.5 LSB
     - 0.127
     - 0.096
     - 0.084
     - transistors, extracted DAC
     - met
   * - dc_codes
     - DC set of 0.1, 1.4, 0.1, 0.55, 0.95, 1.49 and 0.01 V against ideal
     - ≤ 2 LSB
     - 1.33
     - 1.03
     - 1.33
     - transistors, extracted DAC
     - met
   * - dc_codes_hot_low
     - the same at 1.62 V and 85 °C, typical and fast transistors (own)
     - ≤ 2 LSB
     - 1.03
     -  
     - 1.23
     - transistors, extracted DAC
     - met
   * - cal_time
     - reset release to ready
     - ≤ 4 µs
     - 3.483
     - 3.483
     - 3.483
     - transistors, extracted DAC
     - met
   * - comparator_noise
     - comparator input noise, estimate from .noise
     - ≤ 0.3 LSB rms
     - 0.094
     - 0.075
     - 0.110
     - transistors, schematic
     - met
   * - dnl
     - DNL after calibration, 30 mismatch samples
     - ≤ 0.75 LSB
     - worst of 30: 0.406
     -  
     -  
     - model, extracted DAC
     - met
   * - inl
     - end-point INL after calibration, 30 samples
     - ≤ 1 LSB
     - worst of 30: 0.300
     -  
     -  
     - model, extracted DAC
     - met
   * - sndr
     - SNDR, 489 kHz at -0.5 dBFS, 1 MS/s
     - ≥ 56 dB
     - 60.9
     - 61.1
     - 60.8
     - model, extracted DAC
     - met
   * - analog_power
     - vdda, vref and vcm power at 1 MS/s
     - ≤ 250 µW at tt
     - 112.0
     -  
     -  
     - transistors, extracted DAC
     - met
   * - sine_tt
     - 16 conversions of a 0.49 MHz sine, worst residual
     - ≤ 2 LSB
     - 0.541
     -  
     -  
     - transistors, extracted DAC
     - met
   * - bias_startup
     - bias start-up from zero
     - ≤ 2 µs
     - 1.019
     - 1.030
     - 1.011
     - transistors, schematic
     - met
   * - model_agreement
     - model against transistors on the DC set
     - ≤ 1 LSB
     - 1
     - 1
     - 0
     - model and transistors
     - met
   * - logic_bench
     - failed checks of the controller's testbench
     - 0
     - 0
     -  
     -  
     - RTL and model
     - met
   * - logic_reset
     - controller outputs unknown after reset, in Icarus
     - 0
     - 0
     -  
     -  
     - RTL
     - met
   * - flow_setup_slack
     - setup slack, routed, slow and fast, 5 % derate
     - ≥ 0 ns
     - 8.58
     -  
     -  
     - routed controller
     - met
   * - flow_hold_slack
     - hold slack, routed, slow and fast, 5 % derate
     - ≥ 0 ns
     - 0.13
     -  
     -  
     - routed controller
     - met
   * - flow_violations
     - detailed-route DRC violations
     - 0
     - 0
     -  
     -  
     - routed controller
     - met
   * - sndr_stretch
     - SNDR (stretch)
     - ≥ 58 dB
     - 60.9
     - 61.1
     - 60.8
     - model, extracted DAC
     - stretch, met
   * - dc_codes_2msps
     - DC set at 2 MS/s with a 32 MHz clock (stretch)
     - ≤ 2 LSB
     - 1.33
     -  
     -  
     - transistors, extracted DAC
     - stretch, met
   * - flow_setup_slack_32mhz
     - setup slack at 32 MHz (own, stretch)
     - ≥ 0 ns
     - 2.96
     -  
     -  
     - routed controller
     - stretch, met
   * - flow_hold_slack_32mhz
     - hold slack at 32 MHz (own, stretch)
     - ≥ 0 ns
     - 0.13
     -  
     -  
     - routed controller
     - stretch, met
   * - phase_order
     - least gap between phase steps (own)
     - ≥ 10 ns
     - 31.2
     - 31.2
     - 31.2
     - transistors, extracted DAC
     - met
   * - calibration_reset_before_storage
     - resets open before storage ends in a slot (own)
     - ≥ 85 ns
     - 187.5
     - 187.5
     - 187.5
     - transistors, extracted DAC
     - met
   * - calibration_reset_before_storage_32mhz
     - the same at 32 MHz (own)
     - ≥ 85 ns
     - 93.7
     -  
     -  
     - transistors, extracted DAC
     - met
   * - tracking_full_step
     - 1.5 V step settled in the tracking window (own)
     - ≤ 0.1 LSB
     - 2.2e-07
     - 2.0e-07
     - 2.2e-06
     - transistors, schematic
     - met
   * - sampler_ron_flatness
     - on-resistance change over 0 to 1.5 V (own)
     - ≤ 100 Ω
     - 7.9
     - 10.6
     - 10.4
     - transistors, schematic
     - met
   * - boost_stress
     - boost margin below vccd (own)
     - ≥ 0 V
     - 0.049
     - 0.042
     - 0.057
     - transistors, extracted DAC
     - met
   * - switch_stress
     - input switch stress margin below vccd (own)
     - ≥ 0 V
     - -0.182
     - -0.164
     - -0.196
     - transistors, extracted DAC
     - missed, in signoff/pending
   * - node_range
     - top and MSB plates inside 0 and vdda (own)
     - ≥ 0 V
     - -0.184
     - -0.180
     - -0.198
     - transistors, extracted DAC
     - missed, in signoff/pending
   * - trim_stress
     - trim switch gate to plate below vccd (own)
     - ≥ 0 V
     - -0.142
     - -0.196
     - -0.167
     - transistors, extracted DAC
     - missed, in signoff/pending
   * - trim_step_departure
     - worst trim step from the mean step (own)
     - ≤ 0.03 LSB
     - 0.003
     - 0.007
     - 0.007
     - transistors, extracted DAC
     - met
   * - trim_code_agreement
     - carry error at trim 14 to 17, model against transistors (own)
     - ≤ 0.03 LSB
     - 0.009
     - 0.013
     - 0.006
     - model and transistors
     - met
   * - residue_agreement
     - residue after the last bit, model against transistors (own)
     - ≤ 0.1 LSB
     - 0.002
     - 0.009
     - 0.003
     - model and transistors
     - met
   * - latch_decision_time
     - latch decision from ±0.1 mV (own)
     - ≤ 10 ns
     - 4.38
     - 4.45
     - 4.63
     - transistors, schematic
     - met
   * - comparator_sequence
     - wrong decisions of a conversion's residues and their mirror (own)
     - 0
     - 0
     - 0
     - 0
     - transistors, schematic
     - met
   * - comparator_sequence_hot_low
     - the same at 1.62 V and 85 °C, typical and fast transistors (own)
     - 0
     - 0
     -  
     - 0
     - transistors, schematic
     - met
   * - overdrive_hold
     - latch input moved by six overdriven cycles (own)
     - ≤ 0.05 LSB
     - 0.0001
     - 0.0006
     - 0.0009
     - transistors, schematic
     - met
   * - overdrive_hold_hot_low
     - the same at 1.62 V and 85 °C, typical and fast transistors (own)
     - ≤ 0.05 LSB
     - 0.0009
     -  
     - 0.0014
     - transistors, schematic
     - met
   * - offset_after_storage
     - offset after storage, 3σ of 10 samples (own, stretch)
     - ≤ 0.15 LSB
     - 3σ: 0.191
     -  
     -  
     - transistors, schematic
     - stretch, missed
   * - analog_power_lowpower
     - vdda, vref and vcm power at 1 MS/s, fast low (own)
     - ≤ 120 µW at tt
     - 112.0
     -  
     -  
     - transistors, extracted DAC
     - met
   * - bitcycle_residue
     - latch input settled at T/2 - 2 ns, 16 MHz, fast low (own)
     - ≤ 0.25 LSB
     - 0.012
     - 0.020
     - 0.011
     - transistors, extracted DAC
     - met
   * - bitcycle_residue_32mhz
     - the same at 32 MHz, fast high (own)
     - ≤ 0.25 LSB
     - 0.044
     -  
     -  
     - transistors, extracted DAC
     - met
   * - pd_current
     - vdda, vref and vcm current in power-down (own)
     - ≤ 1 µA
     - 0.0040
     - 0.0018
     - 0.2747
     - transistors, extracted DAC
     - met
   * - idle_power
     - power with start low (own)
     - ≤ 20 µW at tt
     - 16.1
     -  
     -  
     - transistors, extracted DAC
     - met
   * - power_100ksps
     - power at 100 kS/s, conversions from idle (own)
     - ≤ 35 µW at tt
     - 26.9
     -  
     -  
     - transistors, extracted DAC
     - met
   * - wake_time
     - pd falling to the first valid eoc (own)
     - ≤ 2 µs
     - 1.689
     - 1.689
     - 1.689
     - transistors, extracted DAC
     - met
   * - first_after_idle
     - first conversion after idle against back to back (own)
     - ≤ 0.25 LSB
     - 0.0003
     - 0.0009
     - 0.0001
     - transistors, extracted DAC
     - met
   * - modes_err
     - every conversion of the modes bench against ideal (own)
     - ≤ 2 LSB
     - 1.23
     - 1.03
     - 1.23
     - transistors, extracted DAC
     - met
   * - bias_wake
     - bias wake from power-down (own)
     - ≤ 2 µs
     - 0.145
     - 0.162
     - 0.127
     - transistors, schematic
     - met
   * - pd_startup_current
     - bias current with vdda ramped in power-down (own)
     - ≤ 1 µA
     - 0.0039
     - 0.0020
     - 0.1904
     - transistors, schematic
     - met

.. end of results table

INL is end-point INL (the line through the first and last transitions).
Over the same samples the best-fit INL is at most 0.266 LSB. "worst of N"
is the worst mismatch sample at tt.

Reported, not binding
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - quantity
     - tt
     - ss_cold
     - ff_hot
     - source
   * - vdda power at 1 MS/s, µW
     - 83.5
     - 58.2
     - 122.5
     - dc bench, extracted DAC
   * - vref power at 1 MS/s, µW
     - 28.5
     - 31.7
     - 25.3
     - dc bench, extracted DAC
   * - vcm power, µW
     - below 0.001
     - below 0.1
     - below 0.001
     - dc bench, extracted DAC
   * - SFDR, dB
     - 83.0
     - 83.2
     - 84.3
     - spectrum bench, model
   * - ENOB, bits
     - 9.83
     - 9.85
     - 9.81
     - spectrum bench, model
   * - comparator offset after storage, 3σ of 10 samples, LSB
     - 0.191
     -
     -
     - offset bench, schematic
   * - area of the drawn DAC, µm²
     - 31,659
     -
     -
     - LVS of albedo_cdac
   * - area of the routed controller, µm
     - 148.0 by 148.0
     -
     -
     - flow bench

vccd's power (the controller and its output cells) is not simulated at
transistor level, because the controller is co-simulated from its RTL.
The sampler's bootstrap runs from vdda, so it is counted in vdda's power.

Power by mode
~~~~~~~~~~~~~

Analog power is the sum of vdda, vref and vcm, each read from the
transient once the nodes have settled (transistors, extracted DAC). The
100 kS/s figure is the idle power plus 100 k times the energy of a
conversion started from idle, both from the modes bench. The figure of
merit uses the model's ENOB at 1 MS/s for both rates, since no spectrum is
run at 2 MS/s.

.. power table: generated by doc/results_table.py from the run named in Performance

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - mode
     - tt
     - ss_cold
     - ff_hot
     - run
   * - power-down (pd high), µA
     - 0.0040
     - 0.0018
     - 0.2747
     - modes bench
   * - idle (start low), µW
     - 16.1
     - 10.7
     - 24.8
     - modes bench
   * - 100 kS/s from idle, fast low, µW
     - 26.9
     - 19.6
     - 38.7
     - modes bench
   * - energy of a conversion from idle, pJ
     - 108.2
     - 89.1
     - 139.0
     - modes bench
   * - 1 MS/s, fast low, µW
     - 112.0
     - 89.9
     - 147.7
     - dc bench
   * - 2 MS/s, fast high, 32 MHz, µW
     - 206.8
     - 167.1
     - 268.9
     - dc2m bench (ss_cold and ff_hot: make dc2m-corners)
   * - wake, pd falling to the first eoc, µs
     - 1.689
     - 1.689
     - 1.689
     - modes bench
   * - P / (2^ENOB fs) at 1 MS/s, fJ
     - 123
     -  
     -  
     - dc bench power, ENOB 9.83 of the spectrum bench at 1 MS/s (model)
   * - P / (2^ENOB fs) at 2 MS/s, fJ
     - 114
     -  
     -  
     - dc2m bench power, ENOB 9.83 of the spectrum bench at 1 MS/s (model)

.. end of power table

Linearity before and after calibration
--------------------------------------

"Before calibration" holds the trim bank at its reset code 16, the code
that the bridge was drawn to make ideal at the extracted parasitic of
lsbtop. At tt code 16 leaves about +0.12 LSB of carry error and code 15
about -0.13 LSB at every multiple of 32 (trimcodes bench), so calibration
has little to correct here. Its work is the spread that the corners and the
process bring to the parasitic of lsbtop, which the trim range covers from
about -4.3 to +3.4 LSB (trim search plot). The steps of the range taper
from 0.32 LSB at the first code to 0.20 LSB at the last, because each goes
as one over the square of lsbtop's capacitance.

The search takes one comparator decision a bit, so the comparator's noise
(0.094 LSB rms at tt with the 1 MS/s current) and its residual offset
enter the code it finds. On the model it found 15 in 16 samples and 16 in
14. The worst DNL after calibration is 0.406 LSB (sample 12, code 255, trim
16), the same as with the trim held at 16 over all samples. Both stay within the
specification's 0.75 LSB.

.. linearity table: generated by doc/results_table.py from the run named in Performance

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - tt, 30 mismatch samples, model
     - before calibration
     - after calibration
   * - worst DNL magnitude, LSB, mean
     - 0.271
     - 0.278
   * - worst DNL magnitude, LSB, worst of 30
     - 0.406
     - 0.406
   * - worst end-point INL magnitude, LSB, mean
     - 0.211
     - 0.215
   * - worst end-point INL magnitude, LSB, worst of 30
     - 0.300
     - 0.300
   * - trim codes found
     - 16 (reset code)
     - 15, 16

.. end of linearity table

.. image:: linearity.png

.. image:: spectrum.png

Layout
------

The split DAC is drawn in Magic by layout/albedo_cdac.tcl as common-centroid
MSB and LSB arrays of 10 µm units with a ring of dummy units, the trim bank,
the half-step capacitor and the bridge, under a met4 shield tied to vss.
The trim bank has a dummy ring of its own, a met3 fence between its plates,
a met2 vss plane under them and vss lines between its plate lines, so that
its floating plates do not couple to each other and its steps add.
It measures 31,659 µm², passes DRC in KLayout and Magic and matches its
schematic in LVS (signoff/albedo_cdac.toml). Its extracted capacitances are
what the whole-circuit benches and the model simulate. The controller is
placed and routed by the kit's stock OpenROAD flow (flow/README.rst).

.. image:: albedo_cdac_layout.png

Operation
---------

Conversion
~~~~~~~~~~

A conversion takes 16 clocks, and conversions follow each other while start
is high. The top plate is reset to vcm and the MSB array's bottom plates
track the input through gate-boosted transmission gates for four clocks.
The top switch opens on a rising edge together with the end of offset
storage, which is the sampling instant. The gates open half a clock later,
and the drivers engage half a clock after that with the code 512. Ten bit
cycles follow, each with the DAC updated on a rising edge, the latch fired
on the falling edge and the decision taken on the next rising edge. dout
changes on the sixteenth clock and eoc rises half a clock later, so dout is
read on the rising edge of eoc. After the last decision the DAC is parked at
512 with top and the storage reset closed. l4 keeps its bit until the
drivers let go half a clock later, so that the LSB array returns to ground
in two halves while lsbtop floats, and lsbtop is reset when the next
tracking starts.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - timing
     - value
     - note
   * - conversion
     - 16 clocks
     - 1 µs at 16 MHz
   * - tracking
     - 4 clocks
     - the boost starts 1.5 clocks after tracking starts
   * - sampling instant to gates open to drivers on
     - 0.5 and 0.5 clock
     - phase_order row
   * - dout to eoc rising
     - 0.5 clock
     - dout holds until the next conversion's code
   * - reset release to ready
     - 56 clocks
     - 3.5 µs at 16 MHz, cal_time row
   * - calibration slot, resets open to end of storage
     - 3 clocks
     - calibration_reset_before_storage rows

Calibration
~~~~~~~~~~~

After rst_n rises the controller synchronises it over two clocks, waits 23
clocks (1.4 µs) for the supplies and the comparator bias to settle, and then
searches the trim code in five slots of six clocks, one for each trim bit
from the MSB. In a slot the input switches stay open, the MSB unit b5 is
held at vref and the LSB array at ground, top and lsbtop are reset, and the
comparator stores its offset. The resets open three clocks before storage
ends, more than six time constants of the first stage's storage node at
ss_cold, so that their charge is stored whole at 16 and at 32 MHz. On the
next rising edge b5 falls to ground and the LSB array rises to vref, the
latch fires on the falling edge, and on the following rising edge the trial
bit is kept if top is above vcm (the LSB side is heavy). The next slot first
returns the LSB array to ground in two halves, half a clock apart, with top
and lsbtop floating and the trim plates as they were weighed, and only then
resets top and lsbtop and sets the next trial bit. A return clock of the
same kind follows the last slot. The half-step capacitor floats during the
search and is grounded in conversion, so the search rounds to the nearest
code instead of truncating. ready rises after the return clock, and trim
holds the code found.

The search needs no input: vin may move freely while it runs. It is
repeated after every reset, so a reset after the supply or the temperature
has moved recalibrates the trim. The carry error left by the search is
shown against trim code for every mismatch sample of the linearity run in
the trim search plot.

.. image:: trim_search.png

Test mode
~~~~~~~~~

With test_dac high at the end of a tracking phase, the controller tracks
once with the DAC at 512 and then holds the DAC at test_code, updated on
every clock, with top floating. Top then moves by the DAC's step for each
code, which production test reads at the comparator or, in simulation, at
top (carry bench). When test_dac falls the DAC is parked at 512 for one
clock and conversions resume.

Power modes
~~~~~~~~~~~

The converter has four states of its analog supply current, set by start,
pd and fast. Each figure of the power table (Performance, Power by mode)
names the bench that made it.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - state
     - pins
     - analog blocks
   * - converting
     - start high, pd low
     - bias, preamplifiers and latch followers on; fast low gives the
       1 MS/s current, fast high the full current that 32 MHz needs
   * - idle
     - start low, pd low
     - bias on, preamplifier tails and latch followers off at their drains,
       the input tracked with the boost released
   * - power-down
     - pd high
     - every branch of the bias off and its start-up cut at both ends,
       every plate at ground, top at vcm and lsbtop at ground through their
       resets; the trim code and ready are kept
   * - reset
     - rst_n low
     - bias off and comparator disabled, top and lsbtop reset, the plates
       at ground but b5, which is held at vref as in the calibration wait

A conversion started from idle (start rising) first enables the
comparator and stretches tracking by three clocks (187.5 ns), so that the
chain and its offset storage settle before the sampling instant, and then
takes the usual 16 clocks. fast is taken only where tracking starts, and a
change of fast is followed by the same stretch (six clocks with fast high,
187.5 ns at 32 MHz). Back-to-back conversions with start held high and
fast unchanged keep 16 clocks, so the rate is set by start alone and the
100 kS/s figure of the power table is one conversion from idle every
10 µs.

Entering power-down. pd is synchronised over two clocks and then taken
through the end of the step in progress, one step every half clock. In
tracking the transmission gates and the boost open first, and the DAC goes
to 512 with top and lsbtop reset half a clock later. A conversion is cut
at its next decision edge and parked at 512 with top reset and storage
closed, as after its last decision, and gives no eoc. In a calibration slot
the LSB array returns to ground in its two halves, lsbtop is reset, and
only then is the trial trim bit released. Test mode parks as on its exit.
Every plate then goes to ground, storage opens, and last the bias is turned
off and the comparator disabled. In the logic bench the bias is off 240
to 396 ns after pd rises, over 23 entries from every state, and in the
modes bench at ss_cold the supply current is below 0.02 µA about 1 µs
later.

Leaving power-down. When pd falls the bias is turned on and the comparator
enabled at once, and the controller waits eight clocks (0.5 µs) for the
bias and the storage reset level (vcmi) to settle. It then parks the DAC
for one clock and resumes where it left off: conversions if start is high,
idle if it is low, test mode through its entry if test_dac is high, and
calibration from its first slot if pd cut the calibration. No new trim
search runs after a wake, so the first eoc follows pd's fall by 2 + 8 + 1 +
16 clocks, about 1.7 µs at 16 MHz. pd may rise again at any time, the wake
included.

Integration
-----------

- vref and vcm must come from low-impedance sources: the benches use 50 Ω,
  and vref recharges the MSB plates within each half clock. vref draws
  28.5 µW at 1 MS/s (dc bench at tt, extracted DAC), and vcm only the
  tracking current of top.
- vccd must not be below vref, because the drivers' PMOS gates come from
  vccd-level cells.
- The input source sees the MSB array (about 6.7 pF) through the
  transmission gates while tracking, with a lag of about 2.1 ns that the
  sampler and the source resistance set (the model's tracking lag at
  0.75 V, from the parameters of the spectrum run at tt). Keep its impedance at or below
  50 Ω for the sndr figure.
- rst_n may rise as soon as the supplies are within range. While rst_n is
  low the bias is held off, whatever pd is. On release the bias wakes
  within 0.2 µs (bias_wake row), and the controller waits 1.56 µs before it
  weighs.
- start is sampled at the end of each tracking phase. While it is low the
  converter idles (Power modes) and no eoc is given.
- pd and fast may change at any time; both are synchronised. Use fast high
  only with the 32 MHz clock and fast low with 16 MHz: the stretch after an
  enable change is counted in clocks.
- The controller's outputs that drive the analog blocks are placed as
  sky130_fd_sc_hd__buf_2 cells on vccd, as the benches simulate them.

The model
---------

The rows marked model come from a real-number SystemVerilog model of the
analog blocks (model/albedo_afe_model.sv) around the controller's RTL,
simulated in Verilator. Each model bench first runs block simulations in
ngspice at its own corner and mismatch sample, on the extracted DAC, and
writes the model's parameters, one a line with its source, to model.params
in its run folder. No parameter is typed in.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - parameters
     - block simulation
   * - c_top_*, c_lsbtop_* (each plate), c_trim_* (each trim bit and the
       half step), c_top_total, c_lsbtop_total, c_bridge
     - the DAC with its drivers, the sampler and the comparator, top and
       lsbtop held: the charge that each held node gives up when a driver
       moves its plate, per volt of vref, and when the other node steps
       (benches/model_dac.spice)
   * - c_coupling_half_floating_*, c_coupling_half_grounded_* (each of the
       32 codes)
     - the extracted capacitance network of the DAC solved at each code,
       closed trim plates grounded and open ones floating: lsbtop's
       capacitance less the sum of the single steps
   * - q_top_reset, q_lsbtop_reset, storage_after_reset_s, tau_dac_s
     - the same blocks floating: the steps of top and lsbtop when their
       resets open at the sampling edge, the order of the reset and storage
       edges, and top's settling when the drivers engage
       (benches/model_reset.spice)
   * - sampler_level_*, ron_branch_*, ron_top
     - the sampler with the DAC and drivers as its load: on-resistance of
       the b9 gate at seven input levels and of the top switch, boosted
       (benches/model_sampler.spice)
   * - offset_v, offset_slot_v
     - the comparator's offset after storage at top, by a binary search
       with top driven through 50 Ω (conversions) and in the calibration
       slot's edge order with top floating on the extracted DAC (weighings)
       (offset bench deck)
   * - noise_v, tau_preamp_s
     - the comparator's input-referred noise (chain and stored terms, an
       estimate from .noise) and its chain bandwidth (noise bench deck),
       with the 1 MS/s current (fast low) as the model benches run
   * - enable_settle_s
     - six of the chain's time constants, an estimate, not simulated: the
       model counts a latch firing sooner than this after an enable or
       current change as an error, and its benches change neither after
       reset
   * - r_source, r_vcm
     - the input and vcm source resistances of the whole-circuit frame

The model conserves the charge of top and lsbtop at every control edge,
with each plate's coupling to both nodes and lsbtop's capacitance at the
trim code and half-step state of the moment. The MSB plates follow the
input with the tracking lag τ(v) = Ron(v)·C9 + (Ron,top + Rvcm + Rsource)·CMSB.
The reset charge and the kT/C noise of each node are added when its switch
opens. The comparator compares top with the value it stored when offset
storage ended, plus its offset and seeded Gaussian noise, and sees top
through the DAC's and the preamplifier chain's settling, taken as linear.
Of a step of top that comes before storage ends, the share
1 - exp(-Δt/τ) is stored, with Δt from the step to the end of storage and
τ the chain's time constant. In a weighing the whole reset step is stored
and the slot's offset is taken instead, since that offset already holds
what the slot leaves unstored. Because the preamplifiers saturate and
recover faster than a linear chain, the model is used at 1 MS/s only.

The model is held to the transistors in three ways beside the locked
model_agreement row. With the trim forced to 14, 15, 16 and 17, its 31
carry errors at each code stay within 0.009, 0.013 and 0.006 LSB of carry
runs of the drawn DAC with its drivers at tt, ss_cold and ff_hot
(trim_code_agreement, trimcodes bench). On the dc set, with its noise off,
the input that it infers from its code and its residue before the last
decision stays within 0.003, 0.009 and 0.006 LSB of the transistors'
(residue_agreement, agree bench). Its search finds the code that the
transistors find at every corner: 16, 16 and 15 (agree bench).

Open items
----------

These stand in signoff/pending, with their best figures:

- switch_stress and node_range (rows of the project's own): the drivers pull
  held MSB plates 0.16 to 0.20 V below ground when top falls fast, over a
  dc set that reaches 0.01 and 1.49 V, so the input switches see up to
  0.20 V more than vccd. switch_stress is recorded as out of reach after
  three attempts.
- trim_stress (a row of the project's own): a trim plate held at ground by
  its switch follows lsbtop below ground whenever lsbtop steps down, to
  -0.14, -0.13 and -0.17 V at tt, ss_cold and ff_hot (it was -0.43 to
  -0.53 V before the LSB array returned in halves with slower pull-downs).
  At ss_cold the row's worst is a trim switch's gate line 0.20 V above vccd
  as its bit is released. The row reads -0.142, -0.196 and -0.167 V, and it
  is recorded as out of reach after three attempts.
- offset_after_storage (a stretch row of the project's own): with the
  comparator's 1 MS/s current the offset left after storage is 3σ 0.191 LSB
  over 10 samples at tt (offset bench, schematic), against 0.15 LSB. It was
  0.104 LSB with the full-current chain. The weighing takes it one for one,
  and the carry rows over mismatch are met with it.
