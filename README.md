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

All figures below come from one `signoff run signoff/albedo.toml` of
2026-12-24 on the schematics (xschem netlists with junction areas and
estimated wire loads; no layout is drawn yet), with the controller
co-simulated from its RTL. The corners are those of the specification: tt
(1.8 V, 27 °C), ss_cold (1.62 V, -40 °C) and ff_hot (1.98 V, 85 °C).
Mismatch rows use 10 fixed-seed samples at tt. Rows on the real-number
model, the controller's logic bench and its layout flow are not built yet
and are listed in `signoff/pending`; the verdict of that run is SIGNOFF
OPEN.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| carry_step (worst carry error after calibration) | ≤ 0.5 LSB | 0.130 | 0.054 | 0.048 | carry bench, schematic |
| carry_step_mismatch (10 samples) | ≤ 0.5 LSB | worst 0.354 | | | carry bench, schematic |
| trim code found | | 15 | 15 | 16 | carry bench, schematic |
| dc_codes (0.1, 1.4, 0.1, 0.55, 0.95 V) | ≤ 2 LSB | 1.03 | 0.77 | 1.23 | dc bench, schematic |
| cal_time | ≤ 4 µs | 2.858 | 2.858 | 2.858 | dc bench, schematic |
| analog_power (vdda, vref, vcm) | ≤ 250 µW at tt | 186.6 | 141.7 | 258.3 (not bound) | dc bench, schematic |
| sine_tt (16 conversions, 0.49 MHz) | ≤ 2 LSB | 0.514 | | | sine bench, schematic |
| comparator_noise (estimate from .noise) | ≤ 0.3 LSB rms | 0.070 | 0.057 | 0.080 | noise bench, schematic |
| stage-1 tail margin | | 118 mV | 87 mV | 135 mV | noise bench, schematic |
| bias_startup | ≤ 2 µs | 1.017 | 1.031 | 1.010 | startup bench, schematic |
| dc_codes_2msps (stretch) | ≤ 2 LSB | 1.03 | | | dc2m bench, schematic |
| phase_order (own) | ≥ 10 ns | 31.2 | 31.2 | 31.2 | dc bench, schematic |
| calibration_reset_before_storage (own) | ≥ 30 ns | 31.2 | 31.2 | 31.2 | dc bench, schematic |
| tracking_full_step, 1.5 V step (own) | ≤ 0.1 LSB | 2.2e-7 | 2.0e-7 | 1.0e-6 | sampler bench, schematic |
| sampler_ron_flatness (own) | ≤ 100 Ω | 7.9 | 10.6 | 10.5 | sampler bench, schematic |
| boost_stress, margin below vccd (own) | ≥ 0 V | 0.055 | 0.049 | 0.066 | dc bench, schematic |
| switch_stress, margin below vccd (own) | ≥ 0 V | -0.185 | -0.168 | -0.188 | dc bench, schematic; open |
| node_range, top and MSB plates inside 0 and vdda (own) | ≥ 0 V | -0.186 | -0.171 | -0.190 | dc bench, schematic; open |
| offset_after_storage, 3σ of 10 samples (own, stretch) | ≤ 0.15 LSB | 0.182 | | | offset bench, schematic; missed |

Other figures the same run printed: on-resistance of the input switches 55
to 66 Ω from 0 to 1.5 V at every corner; top within 2.8, 8.1 and 2.2 mV of
vcm at 15 µA (tt, ss_cold, ff_hot); bit-cycle residue at the latch input
0.026, 0.043 and 0.025 LSB; top between 0.012 and 1.50 V while converting
at tt, but down to -0.10 V at ss_cold for under a nanosecond when the
drivers engage on a 1.4 V sample; lsbtop between -0.04 and 1.25 V in every
run.

The switch_stress and node_range rows, the parked DAC and the MSB pull-ups
of 5 µm a unit are newer than that run. Their figures come from dc bench
runs at each corner and a dc2m run at tt (schematic): top between 0.105
and 1.546 V at tt, 0.110 and 1.552 V at ss_cold, 0.101 and 1.567 V at
ff_hot; bit-cycle residue 0.024, 0.039 and 0.026 LSB; dc_codes 1.23, 0.97
and 1.23 LSB; analog power 190.2 µW at tt and 261.5 µW at ff_hot (not
bound); phase_order 31.2 ns at every corner; dc_codes_2msps 1.03 LSB with a
bit-cycle residue of 0.47 LSB at 32 MHz. The lowest driver output
(plate_min_v) is a trim plate in calibration, -0.48 to -0.57 V.

CPU time: one whole-circuit dc run at tt (about 9 µs of transient with the
co-simulated controller) takes 3.8 minutes of CPU time (`make bench`, 228 s), and the whole sign-off
run took 73 minutes of CPU time (15.9 minutes on 8 cores). The whole CI run,
from a clean clone with an empty HOME (`bash .ci/run`), took 75 minutes of CPU
time (16.9 minutes on 8 cores) and ended SIGNOFF OPEN.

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
| adcmeas/ | sine fit and code-file reader (Python) |
| tests/ | unit tests, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the limits copy and the open list |
| doc/ | design review table and design notes |
