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

RESULTS_TABLE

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
vin + vccd half a clock later. The top switch opens on a rising edge together
with the end of offset storage, which is the sampling instant. The
transmission gates open half a clock later and the drivers engage half a clock
after that with the code 512. Ten bit cycles follow, each with the DAC
updated on a rising edge, the latch fired on the falling edge and the decision
taken on the next rising edge. dout changes on the sixteenth clock and eoc
rises half a clock later.

After reset release the controller waits 24 clocks and then searches the trim
code in five slots of four clocks, one for each trim bit from the MSB. In a
slot the MSB unit b5 is held at vref and the LSB array at ground while top and
lsbtop are reset and the comparator stores its offset. The resets open half a
clock before storage ends, so that their charge is stored. On the next rising
edge b5 falls to ground and the LSB array rises to vref, the latch fires on
the falling edge, and on the following rising edge the trial bit is kept if
top is above vcm. The half-step capacitor floats during the search and is
grounded otherwise, so the search rounds instead of truncating. ready rises
46 clocks after reset release.

## Tools

The project needs these tools on the PATH: ngspice 45 (with d_cosim and its
vlnggen script), xschem, Verilator, Icarus Verilog and `signoff`, the
project's sign-off command. The SKY130 PDK is found through `PDK_ROOT`.
`signoff run signoff/albedo.toml` runs every bench at every corner and
compares each figure with the specification's limits. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the open list in `signoff/pending`.

On a fresh machine two commands do everything:

```
make bench    # the whole converter on the DC set at the typical corner
make test     # unit tests, RTL lint, then the whole sign-off (what CI runs)
```

Both create a Python environment in `build/venv` with numpy, scipy and
pytest, netlist the schematics into `build/xschem` and build the
co-simulated controller into `build/cosim`.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: albedo_sampler, albedo_cdac, albedo_drv, albedo_bias, albedo_preamp, albedo_latch |
| spice/ | albedo_cmp, the analog top albedo_afe, and albedo_adc with the co-simulated controller and its output cells |
| rtl/ | albedo_ctrl and its d_cosim wrapper |
| benches/ | one ngspice deck a bench |
| adcmeas/ | sine fit and code-file reader (Python) |
| tests/ | unit tests, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the limits copy and the open list |
| doc/ | design review table and design notes |
