# albedo-split

Albedo-split is a 10-bit, 1 MS/s successive-approximation ADC hard macro for
a microcontroller on SKY130 (sky130A). Its split capacitor DAC joins two 5-bit
arrays through a bridge capacitor drawn above its ideal value, and a 5-bit trim
bank on the LSB top node is searched after every reset with the input held at
ground. Sampling is bottom-plate through gate-boosted transmission gates, and
the comparator is two resistively loaded preamplifiers with output offset
storage ahead of a StrongARM latch. The controller is synthesisable
SystemVerilog.

## Block diagram

```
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
                          clk, rst_n, start, test_dac, test_code
                          → dout[9:0], eoc, ready, trim[4:0]
```

## Results

All figures below come from one `signoff run` of each configuration on
2026-12-25 (`signoff/albedo_cdac.toml`, then `signoff/albedo.toml`), with
the controller co-simulated from its RTL. The split DAC is drawn in Magic and
simulated as extracted (capacitance only) in the carry, dc, sine and dc2m
benches and in the cdac bench. The sampler, drivers, bias, preamplifiers
and latch are still schematics (xschem netlists with junction areas and
estimated wire loads), and so is the comparator-only bench. The source
column says which. The corners are those of the specification: tt (1.8 V,
27 °C), ss_cold (1.62 V, -40 °C) and ff_hot (1.98 V, 85 °C). Mismatch rows
use 10 fixed-seed samples at tt. Rows on the real-number model and the
controller's logic bench are not built yet and are listed in
`signoff/pending`. The drawn DAC signs off (SIGNOFF PASS), and the
converter ends SIGNOFF OPEN. The controller's layout flow (the flow bench)
came after that run, and flow/README.rst gives the figures of its own run.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| carry_step (worst carry error after calibration) | ≤ 0.5 LSB | 0.131 | 0.123 | 0.121 | carry bench, extracted DAC |
| carry_step_mismatch (10 samples) | ≤ 0.5 LSB | worst 0.278 | | | carry bench, extracted DAC |
| trim code found | | 15 | 15 | 15 | carry bench, extracted DAC |
| carry_step_dac (DAC and drivers alone) | ≤ 0.5 LSB | 0.116 | 0.128 | 0.122 | cdac bench, extracted DAC, trim code 16 |
| dc_codes (0.1, 1.4, 0.1, 0.55, 0.95 V) | ≤ 2 LSB | 1.23 | 0.77 | 1.23 | dc bench, extracted DAC |
| cal_time | ≤ 4 µs | 2.858 | 2.858 | 2.858 | dc bench, extracted DAC |
| analog_power (vdda, vref, vcm) | ≤ 250 µW at tt | 192.1 | 147.8 | 263.3 (not bound) | dc bench, extracted DAC |
| sine_tt (16 conversions, 0.49 MHz) | ≤ 2 LSB | 0.358 | | | sine bench, extracted DAC |
| comparator_noise (estimate from .noise) | ≤ 0.3 LSB rms | 0.082 | 0.065 | 0.097 | noise bench, schematic |
| bias_startup | ≤ 2 µs | 1.017 | 1.031 | 1.010 | startup bench, schematic |
| dc_codes_2msps (stretch) | ≤ 2 LSB | 1.23 | | | dc2m bench, extracted DAC |
| phase_order (own) | ≥ 10 ns | 31.2 | 31.2 | 31.2 | dc bench, extracted DAC |
| calibration_reset_before_storage (own) | ≥ 30 ns | 31.2 | 31.2 | 31.2 | dc bench, extracted DAC |
| tracking_full_step, 1.5 V step (own) | ≤ 0.1 LSB | 2.2e-7 | 2.0e-7 | 1.0e-6 | sampler bench, schematic |
| sampler_ron_flatness (own) | ≤ 100 Ω | 7.9 | 10.6 | 10.5 | sampler bench, schematic |
| boost_stress, margin below vccd (own) | ≥ 0 V | 0.059 | 0.052 | 0.072 | dc bench, extracted DAC |
| switch_stress, margin below vccd (own) | ≥ 0 V | -0.181 | -0.162 | -0.186 | dc bench, extracted DAC; open |
| node_range, top and MSB plates inside 0 and vdda (own) | ≥ 0 V | -0.182 | -0.163 | -0.187 | dc bench, extracted DAC; open |
| latch_decision_time, ±0.1 mV at the latch (own) | ≤ 10 ns | 2.90 | 3.07 | 2.97 | cmp bench, schematic |
| offset_after_storage, 3σ of 10 samples (own, stretch) | ≤ 0.15 LSB | 0.096 | | | offset bench, schematic |

Other figures the same run printed:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| comparator noise: chain at the decision, LSB rms | 0.067 | 0.054 | 0.077 | noise bench, schematic |
| comparator noise: stored at the end of storage, LSB rms | 0.047 | 0.036 | 0.059 | noise bench, schematic |
| DAC kT/C on 6.7 pF, LSB rms (not in the comparator row) | 0.017 | 0.015 | 0.019 | noise bench, calculated |
| stage-1 tail margin, mV | 118 | 87 | 135 | noise bench, schematic |
| top within this of vcm at 15 µA, mV | 2.8 | 8.1 | 2.2 | sampler bench, schematic |
| bit-cycle residue at the latch input, LSB | 0.033 | 0.041 | 0.009 | dc bench, extracted DAC |
| late latch decisions of 55 firings | 0 | 0 | 0 | dc bench, extracted DAC |
| top while converting, V | 0.120 to 1.511 | 0.122 to 1.522 | 0.118 to 1.530 | dc bench, extracted DAC |
| lsbtop while converting, V | -0.036 to 1.136 | -0.043 to 1.139 | -0.038 to 1.132 | dc bench, extracted DAC |
| lowest driver output (a trim plate in calibration), V | -0.52 | -0.43 | -0.53 | dc bench, extracted DAC; open |
| power of vdda, vref, µW | 164.0, 28.1 | 116.2, 31.5 | 238.3, 25.0 | dc bench, extracted DAC |

At 32 MHz (dc2m bench, tt, extracted DAC) the bit-cycle residue is 0.60 LSB,
against the 0.25 LSB budget, and is listed in `signoff/pending`. The drawn
DAC measures 27,685 µm² (LVS figure of albedo_cdac, not binding). The
extracted parasitic of lsbtop while weighing at trim code 16 is 291.5 fF,
and the bridge is drawn at 10 by 12.385 µm (255.1 fF) so that code 16 stays
the centre. The planted faults are caught: the bias start-up branch left
unconnected fails bias_startup at every corner (settle_us 3.9 µs), and the
bridge drawn at its ideal value fails LVS of the drawn DAC.

The logic bench drives the ports of the controller around the real-number
model, with the nominal parameter set of tests/cases/nominal_model.params,
and runs a reset test of the controller alone in Icarus. It was run alone
(`signoff sim signoff/albedo.toml logic`, 2026-12-25), not yet in a whole
run, and met both of its rows:

| figure | value | source |
|---|---|---|
| logic_bench: failed checks | 0 | logic bench, model |
| logic_reset: unknown output samples after reset, of 11,634 | 0 | logic bench, Icarus |
| DC conversions within 0.259 LSB of floor(vin/LSB), including overrange | 99 | logic bench, model |
| eoc intervals of 16 clocks while start is high | 94 | logic bench, model |
| trim code found in each of three calibrations, and ideal for the set | 16 | logic bench, model |
| reset release to ready, µs | 2.856 | logic bench, model |
| driver contentions in the model | 0 | logic bench, model |

Test mode, start held low, and rst_n dropped in a conversion and in a trim
slot are checked in the same run. The bench takes about 1 s, and its build
with Verilator about 25 s on 2 cores. With the trim bit kept on the wrong
comparator sense (the planted fault trim_sense_inverted, applied by hand to
a copy) the search finds code 0 and logic_bench fails with 62 failed checks.

Short block benches at the crossings of the specification's ranges, the
extracted DAC at those crossings and a 50-sample carry run are outside CI
(`make crossings`, `make carry-mc`). Their results are in doc/crossings.rst.

CPU time: one whole-circuit dc run at tt (about 9 µs of transient with the
co-simulated controller) takes about 4 minutes of CPU time (`make bench`).
The whole CI run, from a clean clone with an empty HOME (`bash .ci/run`,
both sign-off configurations), took 77 minutes of CPU time (16.7 minutes on
8 cores) and ended SIGNOFF PASS for the drawn DAC and SIGNOFF OPEN for the
converter, with the same figures as the table above. `make crossings` and
`make carry-mc` took about 7 and 59 minutes on 3 cores (JOBS=3).

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdda, vss | supply | 1.62 to 1.98 V | analog supply and the single ground |
| vccd | supply | 1.62 to 1.98 V | controller and its output cells |
| vref | input | 1.5 V | DAC reference |
| vcm | input | 0.75 V | top-plate reset level and comparator reference |
| vin | input | 0 to vref | analog input |
| clk | input | vccd | 16 MHz conversion clock |
| rst_n | input | vccd | asynchronous reset, low active; calibration starts on release |
| start | input | vccd | high for back-to-back conversions of 16 clocks |
| test_dac, test_code[9:0] | input | vccd | production test: the DAC follows test_code, one code a clock |
| dout[9:0], eoc | output | vccd | code, valid at the rising edge of eoc |
| ready, trim[4:0] | output | vccd | calibration done, and the trim code found |

## Operation

A conversion takes 16 clocks. The top plate is reset to vcm and the bottom
plates track the input for four clocks. Tracking starts with the NMOS gates at
vccd and the PMOS devices on, and the shared NMOS gate is boosted to
vin + vccd one and a half clocks later. The top switch opens on a rising edge together
with the end of offset storage, which is the sampling instant. The
transmission gates open half a clock later and the drivers engage half a clock
after that with the code 512. Ten bit cycles follow, each with the DAC
updated on a rising edge, the latch fired on the falling edge and the decision
taken on the next rising edge. dout changes on the sixteenth clock and eoc
rises half a clock later. On the edge of the last decision the DAC is
parked at 512 with the top switch, the lsbtop reset and offset storage
closed, the drivers let go on the falling edge, and the next tracking
starts on the rising edge after it. Top therefore steps by about
vin - vcm when the TGs close, whatever the previous code. The controller
parks the DAC the same way for one clock on its way from calibration or
test mode into the first conversion.

After reset release the controller waits 24 clocks and then searches the trim
code in five slots of four clocks, one for each trim bit from the MSB. In a
slot the MSB unit b5 is held at vref and the LSB array at ground while top and
lsbtop are reset and the comparator stores its offset. The resets open half a
clock before storage ends, so that their charge is stored. On the next rising
edge b5 falls to ground and the LSB array rises to vref, the latch fires on
the falling edge, and on the following rising edge the trial bit is kept if
top is above vcm. A rejected trial bit keeps its plate grounded until the
falling edge after the decision, when lsbtop has been reset. The half-step capacitor floats during the search and is
grounded otherwise, so the search rounds instead of truncating. ready rises
46 clocks after reset release.

### Waveforms at tt

These were read from the dc bench at tt (schematic, before the boost was
moved to one and a half clocks), with the preamplifier and latch nodes
saved as well. In the first calibration slot the resets open and leave
-1.05 mV on top; the first stage carries it to 8.7 mV at its output and
storage ends 31 ns later, so the stored offset includes it. The storage
switches then leave -3.0 mV at the latch input, about 0.03 LSB at the
input. The weighing edge moves top by only 0.004 mV (trim code 16 is
nearly balanced) and the latch input settles within 22 ns of the step;
nothing moves while the latch clock is high. In the conversion of 1.4 V
(code 956) top returns to vcm within 60 ns of the start of tracking, the
top switch leaves -1.05 mV on top at the sampling instant (an offset of
about 0.7 LSB, not stored, since storage ends on the same edge), the
latch input saturates near ±0.88 V in the first bit cycles and recovers
within a quarter clock, and the last residue on top is -0.49 mV. The
latch has since been resized for speed. It now puts its outputs half a
supply apart 2.9 ns after its clock from 0.1 mV at its pins (comparator
bench, tt, schematic; 3.1 ns at ss_cold), and the dc bench counts no late
decision at tt or ss_cold.

### Waveforms at ss_cold, extracted DAC

These were read from a dc run at ss_cold with the DAC extracted (the deck of
the sign-off run with top, lsbtop, the MSB plates, the latch input and inner
outputs and the phases written out), over the conversion of 1.4 V (code
956) and the conversion of 0.1 V that follows it. Tracking of 1.4 V starts
from the parked code 512 with top at vcm, and top rises to 1.21 V before the
top switch brings it back (it reached 1.84 V before the DAC was parked). The
plates held at ground dip to -0.06 V as tracking starts. At the sampling
instant top is 2.9 mV below vcm, the charge of the top switch. When the
drivers engage, top steps to 0.14 V and stays there, and in the ten bit
cycles that follow the latch input saturates near ±0.75 V while the residue on
top falls as 417, 176, 56, 3.6, 26, 11, 3.9, 0.10, 1.8 and 0.84 LSB, and
the latch decides in 0.5 ns from a saturated input and in 2.4 ns from
0.10 LSB on top (8 mV at its input). lsbtop stays between -0.04 and 1.14 V.
In the 0.1 V conversion top starts at 1.37 V and the residue falls to
0.25 LSB at the last bit. The MSB plates go lowest at three edges: the park
edge after the last decision (the dummy at -0.16 V), the bit updates (b7 at
-0.15 V at the b8 update) and the start of tracking after 1.4 V (b8 at
-0.13 V, while b9 falls from vref toward the input and pulls top down to
0.44 V). These are the open switch_stress and node_range rows.

## Tools

The project needs these tools on the PATH: ngspice 45 (with d_cosim and its
vlnggen script), xschem, Magic, Verilator, Icarus Verilog and `signoff`, the
project's sign-off command. The SKY130 PDK is found through `PDK_ROOT`.
`signoff run signoff/albedo.toml` runs every bench at every corner and
compares each figure with the specification's limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the open list in `signoff/pending`.
`signoff run signoff/albedo_cdac.toml` checks the drawn split DAC alone
(DRC, LVS and the cdac bench on its extracted netlist).

On a fresh machine two commands do everything:

```
make bench    # the whole converter on the DC set at the typical corner
make test     # unit tests, RTL lint, then the whole sign-off (what CI runs)
```

Both create a Python environment in `build/venv` with numpy, scipy and
pytest, netlist the schematics into `build/xschem`, draw the split DAC into
`build/layout` and build the co-simulated controller into `build/cosim`.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: albedo_sampler, albedo_cdac, albedo_drv, albedo_bias, albedo_preamp, albedo_latch |
| spice/ | albedo_cmp, the analog top albedo_afe, and albedo_adc with the co-simulated controller and its output cells |
| layout/ | the Magic Tcl script of albedo_cdac, the capacitor sizes that it shares with the schematic, and the bridge sizing script |
| rtl/ | albedo_ctrl and its d_cosim wrapper |
| benches/ | one ngspice deck a bench |
| adcmeas/ | code-file reader, sine fit, code density (DNL, INL) and spectrum (SNDR, SFDR, ENOB) in Python |
| tests/ | unit tests, with their inputs in tests/cases, and the planted faults of the circuits, the layout and adcmeas in tests/faults |
| signoff/ | the sign-off configuration, the limits copy and the open list |
| flow/ | the controller's OpenROAD flow: configuration, constraints, run script, re-timing and LVS scripts |
| doc/ | design review table, design notes, the crossing and mismatch runs, and the layout picture with its generator |
