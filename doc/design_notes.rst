Design notes
============

Each entry records a design failure met while the first circuit was built,
its cause and the fix. Figures name the run that showed them.

Controller port wider than 31 bits
----------------------------------

The first co-simulated controller had one 47-bit output port. Every output
above bit 31 came out wrong in ngspice (trim stuck at 3, eoc pulses at the
wrong edges), while the same RTL was right in Icarus. The Verilator shim of
d_cosim tests each port bit with a 32-bit integer shift. The wrapper now has
two output ports (control_bits, 30 bits, and result_bits, 17 bits), and the
Makefile checks their order in the generated port list, because d_cosim
concatenates the ports in declaration order and takes each port's bits most
significant first.

eoc on the same edge as dout
----------------------------

In the first plumbing run the code read at the rising edge of eoc was the
previous conversion's, because eoc was computed from the next state and rose
on the same clock edge as dout. eoc now rises half a clock after dout and
stays high for one clock.

Offset storage switches left nearly off by body effect
------------------------------------------------------

The first whole-circuit dc run at tt converted 0.1 V to 69 after calibration
and to 67 after a 1.4 V conversion (worst error 4.8 LSB). The storage nodes
at the preamplifier outputs had not reset at the end of storage: 65 mV was
left at the second stage's input and 266 mV at the latch input. They are
reset to vcmi (1.18 V) through an lvt NMOS whose gate is at 1.8 V, and body
effect leaves it barely on at that level. A PMOS device was added to each
reset switch. After the fix both storage differences read below 0.01 mV at
the sampling instant and the two 0.1 V conversions agree (dc bench, tt,
schematic).

Latch kickback stored on the latch-input capacitors
---------------------------------------------------

With the storage reset fixed, the dc run at tt still converted 0.1 V to 70
(worst error 2.2 LSB). The latch input, which is the far side of the second
stage's storage capacitors, drifted by about 110 mV away from the second
stage's output during the first, strongly overdriven bit cycles, and kept
that error through the last bits (1.4 LSB at the input). Its sign followed
the majority of the decisions. A latch pair a quarter of the size left a
third of the error, and precharging the latch tail made it worse, so the
charge comes from the StrongARM input pair itself. Source followers (lvt,
4/1 µm, 10 µA from the tail mirror) now drive the latch pair, and the
storage node sees only their gates. The drift fell below 2 mV and the dc
set converted within 1.04 LSB at tt (dc bench, schematic). The latch pair was
reduced to 12/1 µm so that the followers slew fast enough: with 3 µA and the
24/1 µm pair the comparator bench missed one ±0.5 LSB decision after a
512 LSB step at ss_cold.

Top plate below ground when the drivers engage
----------------------------------------------

At the first DAC code of a 1.4 V conversion the plates that fall to ground
(b8 to b5 and the dummy) switched about four times faster than b9 rises to
vref, and b9, still floating, followed top down. Top reached -0.30 V for
about 0.5 ns (dc bench, tt), which turns the lvt top switch weakly on. The
MSB pull-down devices now have 0.5 µm length, so the falling plates are no
faster than the rising one. Top stays at or above 0.012 V, and the DAC
settling at ss_cold moved from 5.65 to 6.05 ns (cdac bench).

Bias stuck at the slow cold corner
----------------------------------

The constant-gm bias with standard pfet_01v8 mirrors sat in its zero state at
ss_cold, where the PMOS threshold is about 1.15 V. The mirrors are lvt PMOS,
the start node is held high by a capacitor and a weak keeper, and the
start-up branch pulls the mirror gate low and lifts vbn.

Latch offset and decision hysteresis
------------------------------------

The first StrongARM (small input pair) had 13 mV offset, which left
0.14 LSB after the preamplifier gain. Its input pair is now 24/1 µm lvt.
The NAND SR latch loaded the StrongARM outputs unequally depending on the
previous decision (hysteresis of 0.015 LSB), so inverters now buffer both
outputs.

Sampler stress at the boost edges
---------------------------------

Gating the bootstrap capacitor's input switch from the shared gate shorted
the input to ground early in tracking, and discharging the shared gate first
pushed the capacitor's bottom plate to -0.6 V (2.4 V of stress). The
capacitor's input switch now has its own boosted gate, enabled only with bst,
the shared gate is precharged toward vccd before it is joined to the
capacitor, and at turn-off the bottom plate returns to ground before the
shared gate is discharged.

DAC trim switch fingers outside the model bins
----------------------------------------------

Trim switches of 6.72 µm in 16 fingers gave fingers just under 0.42 µm,
outside the model's bins, and BSIM stopped. The fingers are 0.5 µm wide.

Plates pulled below ground at a bit update
------------------------------------------

The stress figures of the dc bench (tt, schematic) showed 2.11 V between
the gate of an off PMOS input switch (at vdda) and a plate, above vccd. It
comes from the drivers, not the boost: in the second bit cycle of a 1.4 V
conversion b9 falls and b8 rises on the same edge. b9 falls in about 0.5 ns
and b8 rises in about 2 ns, so top first drops by 0.52 V, and the plates held
at ground (b7 to the dummy), whose pull-downs have the same time constant as
b9's, follow top down to -0.31 V for about 1 ns. The driver's own NMOS
sees the same voltage from gate to drain. Two tries on the DAC and drivers
alone (a code step 512 to 256 to 384 to 320 at tt, a deck outside the
project):

- series gate resistance on the b9, b8 and b7 drivers, 40 kohm for b9 and
  scaled by weight: the undershoot fell to -0.12 V, and the MSB settling
  grew from 4.9 to 7.1 ns;
- pull-downs at 0.15 um length with the same resistance: worse, b8 reached
  -0.59 V.

Not fixed yet; the switch_stress row lists it. The boost itself stays below
vccd (boost_stress row).

Plates below ground at the start of tracking
--------------------------------------------

At ss_cold the dc bench (schematic) put 1.74 V between the shared NMOS gate
and the dummy plate, above vccd (1.62 V), with the boost moved from half a
clock to one and a half clocks after the start of tracking. The peak was not
in the boost: 5.4 ns after tracking started, after the 1.4 V conversion
(code 956), the plates left at vref fall toward the 0.1 V input and pull top
down to 0.22 V, and the plates left at ground (b6 and the dummy) follow
through their capacitors to -0.18 V before their switches, still at vccd
and unboosted, catch them. The boost itself stays below vccd at every
corner run (boost_stress row). The plates being pulled below ground, at the
start of tracking and at bit updates, is one open item under the
switch_stress row; holding every plate at one level before tracking starts
is the next thing to try, with the top switch closed first so that top does
not follow the plates down.

Layout drawn at twice its size
------------------------------

The first layout of albedo_cdac came out about 556 by 199 µm, and LVS found every
capacitor at four times its schematic area. Magic's ``box values`` takes
lambda (0.01 µm) in the sky130A setup, not the 0.005 µm internal grid that
the script's coordinates were scaled to. The script now sets ``units
internal`` and ``snap internal`` before it draws, and LVS matched on the
next extraction.

Wide-metal spacing at the half-step capacitor
---------------------------------------------

KLayout and Magic passed every rule but two on the first DRC run. The met4
shield was opened over the capm of the half-step capacitor only (3.915 µm
inside a 5.6 µm trim footprint), which made the shield wider than 3 µm there,
and its corners came within 0.4 µm of the neighbouring openings (met4.5a).
The bus ends also stopped 0.2 µm past a stub's via1 only on one side
(via.5a). The shield is now opened over the whole footprint of every
capacitor, and each bus reaches past its outer vias.

Unequal top-plate wiring on the b9 units
----------------------------------------

In the first drawn array the met5 bar that joins the top strips ran 2.4 µm
from the column of b9 units next to the middle dummy column, and the outer
active rows had a top strip on one side only. The extracted netlist gave b9
0.22 fF more top-to-plate capacitance than 16 times a unit's, and b8
0.08 fF less. One LSB is Cu/32, about 6.5 fF on top, and the cdac bench at
tt (extracted) read a carry error of 0.145 LSB at 512 against about 0.1
at the other multiples of 32. The strips now run over every row of
each ring, dummy rows included, and are joined over the outer half of the
outer dummy columns, 8.4 µm from the nearest active plate. The excess on b9
fell to 0.09 fF, b8 is within 0.001 fF, and the error at 512 is 0.116 LSB
against 0.100 to 0.105 elsewhere (cdac bench, tt, extracted).

Floating trim plates heavier than estimated
-------------------------------------------

The schematic estimated 47 fF for the floating trim plates seen from lsbtop
at trim code 16, and 78 fF for the whole parasitic of lsbtop. Extracted,
the trim bottom plates carry the met4 shield over their rims, the met2
plate lines and the met1 buses, 8 to 12 fF a unit, and the floating plates
add 100 fF. With the lsbtop strips over the shield (153 fF to vss) the
parasitic of lsbtop is 291 fF, and the bridge went from 11.015 µm square
(249.3 fF) to 10 by 12.385 µm (255.1 fF) over three rounds of drawing,
extraction and sizing. The trim step near code 16 is 0.22 LSB, and the
trim search finds code 16 at tt, ss_cold and ff_hot (cdac bench,
extracted).

Slow latch regeneration
-----------------------

Waveforms of the dc bench at ss_cold (schematic) showed the StrongARM taking
21.8 ns to put its outputs half a supply apart from 0.22 mV at its input, of
31.3 ns of clock high phase. Nothing was late at 1 MS/s, but the 32 MHz
clock of the stretch row leaves 15.6 ns. A deck of the latch alone (outside
the project, its pins driven as in the comparator bench) took 23.9 ns from
0.1 mV at ss_cold: the pair drains needed 9 ns to fall to 1 V, and the
outputs then regenerated with a time constant of about 2.6 ns.

Three things made it slow. The tail was 0.42/2 µm, the regenerative devices
were long (0.5 µm NMOS, 1 µm PMOS), and the 4/1 µm followers held the pair
gates at only 0.57 V at ss_cold, so the lvt pair rather than the tail set the
current. In the same deck a 2/0.15 µm tail alone gave 7.8 ns, short
regenerative devices alone 17.2 ns and 8/1 µm followers alone 18.6 ns.

The tail is now 1/0.15 µm, the regenerative NMOS 2/0.15 µm, the lvt PMOS
2/0.35 µm and the followers 16/1 µm. The wider followers lift the pair gates
by 63 mV at ss_cold, and they also carried most of the latch offset: over 20
seeds at tt the latch alone had a sigma of 5.3 mV before and 2.9 mV after
(3.7 mV with 8/1 µm followers). The short regenerative devices added nothing
measurable to it. The reset devices stay at 0.84/0.15 µm, because halving
them gained 2% and they already reset the outputs in well under a
nanosecond. Kickback onto the storage capacitors stayed below 4 µV after ten
firings of the same sign (latch-alone deck, tt).

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
     - run
   * - latch_decide_ns (tt, ss_cold, ff_hot)
     -
     - 2.90, 3.07, 2.97
     - cmp bench, schematic
   * - decide_ns from -0.5 LSB to dcmp (ss_cold)
     - 14.5
     - 2.5
     - cmp bench, schematic
   * - offset after storage, 3σ of 10 samples
     - 0.182 LSB
     - 0.096 LSB
     - offset bench, tt, schematic
   * - chain_gain (tt)
     - 54.4
     - 52.5
     - cmp bench, schematic
   * - late_decisions of 55 firings (tt, ss_cold)
     -
     - 0, 0
     - dc bench, schematic

The chain gain falls by 3.5% because the followers' gate capacitance loads
the storage capacitors. The first comparator bench with the latch alone had
it on vdda, which lifted power_uw at tt from 162.6 to 215.1 µW. The latch
alone now has its own supply, and power_uw reads 162.5 µW.

Plates below ground: matched edges and a parked DAC
---------------------------------------------------

This is the third try on the switch_stress row. The MSB pull-ups were 2 µm
a unit at 0.15 µm. On the DAC and drivers alone with the kit buffers (a
code walk 512, 256, 128 and on, a deck outside the project) b9 fell in
1.4 ns (10 to 90 %) while b8 rose in 3.8 ns at ss_cold, and the held plates
reached -0.27 V. The pull-ups are now 5 µm a unit. The same deck gives a
fall of 1.4, 1.1 and 0.9 ns against a rise of 1.9, 1.3 and 1.0 ns at
ss_cold, tt and ff_hot, the held plates at -0.16 to -0.18 V and top at most
1.56 V at that update, and top no lower than 0.10 V when the drivers engage
on a 1.4 V sample (it was -0.10 V).

The controller now parks the DAC at 512 with the top switch, the lsbtop
reset and offset storage closed on the edge of the last decision, lets the
drivers go on the falling edge and closes the TGs on the next rising edge,
so tracking starts from plates at 0 and vref with top at vcm. The path from
calibration or test mode into the first conversion parks the same way.

dc bench, schematic, after both changes:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - stress_margin_v
     - -0.185
     - -0.168
     - -0.188
   * - node_margin_v
     - -0.186
     - -0.171
     - -0.190
   * - top_min_v, top_max_v
     - 0.105, 1.546
     - 0.110, 1.552
     - 0.101, 1.567
   * - bitcycle_residue_lsb
     - 0.024
     - 0.039
     - 0.026
   * - worst_err_lsb
     - 1.23
     - 0.97
     - 1.23

Before, the margins were -0.29 to -0.34 V and top reached 1.84 V at the
start of tracking at ss_cold. The row still misses. Because vdda equals
vccd at every corner and the off PMOS switches have their gates at vdda,
stress_margin_v is the lowest plate voltage, so the row needs every plate
at or above ground at every instant. At a decision of 0 the code sets a
net fall of top (8 Cu of 1.5 V over about 34 Cu, 0.36 V, at the b9 update
of a 0.1 V sample), and a plate held at ground through its pull-down goes
below ground by its time constant times the slope of top. With matched
edges the held plates have the same time constant as the switching ones
and follow about 45 % of the step. To stay within 1 mV of ground with a
0.4 ns hold time constant the step would have to take about 150 ns, longer
than the half clock. Three variants on the same deck did no better:

- series gate resistance on both gates: -0.11 to -0.14 V, but the NMOS
  turns on early in its gate ramp and the PMOS late, the fall led by 2.5
  to 4.4 ns and the top residue 10 ns after the update grew to tens of LSB
  at ss_cold; with more resistance on the NMOS gate the rise led and top
  reached 1.84 to 1.99 V;
- predrivers on vref for both gates: the rise led by about 1 ns and top
  reached 1.61 to 1.77 V;
- lvt pull-ups at 0.35 µm: the same -0.17 V.

What is left is a switching order in which top never falls while a plate is
held at ground, or a lower off level for the PMOS switch gates. Neither was
tried. The best figure is -0.168 V at ss_cold and -0.188 V over the three
corners.

The waveforms of one dc run at ss_cold with the DAC drawn and extracted
were read afterwards (top, the MSB plates, the latch input and outputs and
the phases, over the 1.4 V and the following 0.1 V conversion). They place
the lowest MSB plates at three kinds of edge, not at the bit updates alone:
the park edge after the last decision, where every plate moves at once
(the dummy plate at -0.16 V), the bit updates (b7 at -0.15 V at the b8
update of the 0.1 V sample) and the start of tracking, where b9 falls from
vref toward the input and top follows it down to 0.44 V (b8 at -0.13 V).
Top itself stays between 0.12 and 1.52 V after reset release, and tracking
now lifts it to 1.21 V at most, against 1.84 V before.

Trim plates below ground in the weighing
----------------------------------------

The dc bench's plate_min_v, over every driver output, read -0.98 V at
ss_cold (schematic) while the MSB plates stayed above -0.17 V. A rejected
trial bit opened its switch on the decision edge, when the LSB array was
still at vref and lsbtop near 1 V, so its floating plate went a volt below
ground once lsbtop was reset. The controller now keeps a rejected bit
grounded until the falling edge, after half a clock of lsbtop reset, and
plate_min_v rose to -0.48 V at ss_cold and -0.57 V at tt. The rest is the
trial plate on its own decision edge: the LSB array falls from vref and
lsbtop with it, and the plate, held only by its trim switch, follows to
-0.47 to -0.56 V for each trim bit (a run of the tt dc deck to the end of
calibration with the trim plates saved). Not fixed yet.

Delay cells as the controller's port buffers
--------------------------------------------

In the first run of the stock flow on the controller, the port buffers that
the flow inserts before placement were all sky130_fd_sc_hd__clkdlybuf4s15_1
delay cells (14 inputs and 47 outputs), chosen by the flow when it is given
no cell. The converter's benches drive the analog blocks from the
controller through sky130_fd_sc_hd__buf_2 at transistor level, so the routed
output cells were not the ones simulated, and the delay cell alone took
0.65 ns of the ng[1] output path at the slow corner. The flow is now given
sky130_fd_sc_hd__buf_2 for its port buffers (BUFFER_PORTS_ARGS), and the
worst setup slack at 16 MHz moved from 8.40 to 8.66 ns with no hold or
routing fault (flow bench).

Bridge capacitance read during a settling step
----------------------------------------------

The first characterisation deck of the model measured the bridge twice, as
the charge that held lsbtop gives up when top steps and as the charge that
held top gives up when lsbtop steps, and the two read 316.5 and 258.7 fF
(tt, extracted DAC). The top step came 10 ns after the last lsbtop step
had fallen, and lsbtop's charge meter was still settling from it. With the
top step moved ahead of the trim windows the two agreed within 0.3 fF,
and the one that is left as the parameter is the top step, where lsbtop is
held and no trim plate moves. The other is printed as a check.

Model clock half a period early
-------------------------------

The first run of the model on the dc set gave ready 2.825 µs after reset
release where the transistor run gave 2.858 µs. The model's testbench
started its clock with a falling edge, so every rising edge came half a
period early against the transistor frame, whose clock rises at t = 0.
The testbench now puts both clock edges and the reset release at the
midpoints of the frame's 1 ns edges, and the model gives 2.856 µs.

Linear settling in the model at 32 MHz
--------------------------------------

The model's comparator sees top through two poles, the DAC's settling
(0.52 ns at tt, from the drivers engaging at code 768) and the preamplifier
chain's bandwidth taken as one pole (3.4 ns at tt). At 16 MHz this leaves
0.03 LSB of a first-bit step at the latch, close to the 0.04 LSB that the
dc bench reads at the latch input. At 32 MHz the same linear residue gave a
DNL of 3.2 LSB on the model (tt, sample 1), while the transistors convert
the dc set within 1.23 LSB and leave 0.60 LSB at the latch input. The
preamplifiers saturate on the first bit steps and recover faster than a
linear chain would, which the model does not hold. The model is therefore
used at 1 MS/s only, and the 32 MHz rows stay on transistors. Not fixed.

Model sampling the input at the boost edge
------------------------------------------

The logic bench found that the model could return the code of an input
that had moved during tracking. The model evaluates only when a control
moves, and at the sampling edge it froze the charge of top from plate
voltages that it had last set when bst rose, two and a half clocks
earlier. A step of the input from 0.2 to 1.2 V after bst rose converted to
136, the code of 0.2 V (nominal parameter set, storage ending before the
resets). Ramps and sines saw only a constant delay. The model now brings
the MSB plates to the present input, with its tracking lag, before any
edge is applied while the gates are on.

Trim plates coupled in the drawn bank
-------------------------------------

The first drawn trim bank had neither a ring nor a shield. Its floating
plates sat 1.2 µm apart in met3 and their met2 lines ran under other bits'
plates, so the extraction held 16.1 fF from t3 to t4, 11.4 fF from t2 to t3
and 6.1 fF from t1 to t4. Each step then depended on the state of the other
bits, and the cdac bench's 31 steps showed jumps at codes 12 and 20 (0.190
and 0.271 LSB between neighbours near 0.26 and 0.22 LSB, tt, extracted). The
bank now has a ring of dummy units, a met3 fence 1.2 µm from every bottom
plate, a met2 vss plane under the plates, met1 plate lines with met1 vss
lines between them and vss between the buses. The three couplings are 1.4,
0.8 and 0.7 fF, and no step departs from the mean of its neighbours by more
than 0.007 LSB at any corner (trim_step_departure row).

The model had built lsbtop's trim capacitance from single-switch steps. A
single step grounds the coupling of its plate to the floating ones, so the
sum counts each coupling about twice, and the model put code 15 at
+0.015 LSB of carry error where the carry run of the same DAC gave -0.127.
The model now solves the extracted capacitance network of the DAC at each
code, closed plates grounded and open ones floating on their switches'
drain junctions, and adds the difference to the steps measured through the
drivers. On the unshielded bank that difference was -36 fF at code 15, and
the model then gave -0.121 LSB.

A fence that broke the MIM rules
--------------------------------

The first fence filled the 1.2 µm gaps between trim plates and broke
capm.2b_a, capm.11 and met3.3d. The gaps were widened so that the fence
keeps 1.2 µm from every bottom plate, and the trim pitch grew by 1.8 µm.

Trim steps shrunk by the shield
-------------------------------

With the shield each trim plate's load to ground rose to 15 to 20 fF, and
the mean step fell from 0.241 to 0.208 LSB. The small bits lost more,
because their plate lines are long for their size (20.3 fF a unit on t0
against 15.5 fF on t4), and their carry steps came out 10 to 20 % wide. The
trim units are now sized bit by bit, 6.205 to 6.33 µm, by a least-squares
fit on the extracted network, and the half-step capacitor, whose bottom plate
fills a whole unit's footprint, was 0.40 of a step until it grew from 4.355
to 4.755 µm. The bridge was then re-sized from the new extraction to
13.02 µm (Cp 458.7 fF, of which 233.6 fF are the floating trim plates).

The trim steps taper by construction
------------------------------------

The steps fall smoothly from 0.32 LSB at the first code to 0.20 LSB at the
last, and the worst step departs from the mean of all steps by 0.07 LSB.
No drawing can change this. The weighing error goes as one over lsbtop's
whole capacitance, so each step goes as one over its square, and the 31
codes add about 24 % to it. The same network with ideal capacitors gives
0.074 LSB. The row of the project's own therefore holds the departure from
the mean of a step's two neighbours, which sees a coupling between plates
and not the taper. The search itself is not hurt by the taper, since every
step is positive and none is wider than twice the mean.

cdac bench at 1.8 V at every corner
-----------------------------------

The circuit of the cdac bench moved into an include file so that the
model's forced-trim deck could share it. Its ``.param`` line for the
supplies came with it, and ngspice keeps the last definition of a
parameter, so the cdac bench and the forced-trim runs were at 1.8 V at every
corner. The model's forced-trim comparison showed it first, as a 0.01 LSB
difference at every code at ss_cold. The supplies' ``.param`` line is back in
the top deck, where the corner's values follow it.

Reset charge partly stored in the weighing
------------------------------------------

In a 4-clock calibration slot the resets opened half a clock before offset
storage ended, but stage 1's output settles on the storage node through
about 28.7 kΩ and 0.40 pF (11.5 ns, 14.2 ns at ss_cold), so only about 95 %
of the reset step was stored and -56 µV (-0.041 LSB) were left in every
weighing at tt. The offset bench drove top through 50 Ω and saw none of it.
The slot is now six clocks, the resets open three clocks before storage
ends (187.5 ns at 16 MHz, 93.7 ns at 32 MHz), and ready rises 56 clocks
after reset release. The offset bench adds a search in the slot's edge
order with top floating on the extracted DAC: it reads +57 µV with the old
half clock and the held search's figure with the new gap (tt).

Trim plates below ground at the end of a weighing
-------------------------------------------------

After the previous fix the trial trim plate still went to -0.43 to
-0.53 V at the end of each weighing, when the LSB array fell from vref while
the plate was held at ground by its switch, so 2.51 V stood across the
switch's gate oxide at ff_hot. The LSB array now returns in two steps of
half its weight with lsbtop floating, the conversion's park does the same
and lsbtop is reset only when tracking starts, and the LSB and termination
pull-downs are 0.5 µm long, as the MSB ones, so that lsbtop falls about
three times more slowly. The trim plates now reach -0.167 V at ff_hot.
The row stays open, because every downward step of lsbtop pulls a grounded
trim plate below ground through its switch, and the bit cycles of a
conversion make such steps. The three tries are recorded with the
trim_stress row.

Offset samples moved by the bench's own devices
-----------------------------------------------

Putting the DAC and the reset switches ahead of the comparator in the offset
deck changed the order of the mismatch draws, and the offset's 3σ over the
10 samples read 0.123 LSB against 0.096 LSB. The comparator and its clock
buffers are now instantiated first, and the samples are the old ones.

Floating nodes at the operating point
-------------------------------------

The first measurement of one LSB at top left top and lsbtop on 1e15 Ω paths.
Junction leakage then moved top by volts at the operating point, which
unbalanced the first preamplifier and threw the attenuation off by 0.4 %.
Paths of 1 GΩ, far above the nodes' reactance at the measuring frequency,
fixed it.

Storage order as a switch in the model
--------------------------------------

In conversion offset storage and the top switch end on one edge, and which
falls first is a matter of picoseconds (storage 16 ps earlier at tt and
ff_hot). The model stored the whole top-switch step (1.03 mV) or none of it
by the sign of that skew, so a few picoseconds could move it by about
0.7 LSB where the circuit does not move. The model now stores the share
1 - exp(-Δt/τ) of the step, with Δt from the top switch to the end of
storage and τ the preamplifier chain's time constant, and none when storage
ends first.

One LSB at the comparator referred to the reference
---------------------------------------------------

The noise, offset and comparator benches divided by 1.5 V / 1024, and the
model converted the offset back to volts the same way. One LSB at top is
that times the DAC's attenuation (0.930 at tt), so both figures read 7 %
low. Each bench now measures the attenuation on the extracted DAC with
top's loads, and the model takes the offsets in microvolts at top.

Switched load resistors loading the drain
-----------------------------------------

The first fast mode of the preamplifiers put a second load resistor in
parallel through a PMOS switch. With the switch open the idle resistor's own
capacitance still hung on the drain, and the chain's time constant at
ss_cold rose from 3.7 to 4.3 ns in the 1 MS/s mode (cmp bench, schematic).
Each load is now two resistors in series, and the switch shorts the upper
one in fast mode, so the 1 MS/s mode carries no idle element on the drain.

Smaller stage-1 storage capacitors raised the stored offset
-----------------------------------------------------------

Cutting stage 1's storage capacitors from 400 to 165 fF for speed raised
the offset left after storage from σ 0.061 to 0.071 LSB (offset bench, tt,
10 samples). They went back to 400 fF, whose bottom plates on the drains
cost speed: the chain's time constant at ss_cold went from 3.2 to 4.2 ns,
still inside the 4.5 ns budget.

Offset after storage with the 1 MS/s current
--------------------------------------------

With half the comparator current the offset left after storage is 3σ
0.193 LSB over 10 samples at tt (offset bench, schematic), against 0.104
with the full-current chain and the 0.15 LSB of the stretch row. Four times
the area of the followers and latch moved the samples by at most 0.03 LSB,
and four times the width of stage 2's pair by at most 0.006 LSB, so the
residue comes from stage 1 and its storage. It is open and listed in
signoff/pending. The weighing takes it one for one, and the carry rows over
mismatch carry it.

A vector named e in an ngspice control block
--------------------------------------------

In ngspice's control language e is Euler's number, so a vector named e in
the comparator bench silently became a constant. Vectors in the benches
have whole-word names.

Enable time read through a combinational block in Verilator
-----------------------------------------------------------

The model stamped the time of an enable change in ``always @(a, b, c) t =
$realtime``. Verilator took the block as combinational logic reading none
of its listed signals and never ran it again, so the model saw no enable
change and passed a controller whose stretch was one clock. The stamp is
taken on the enables' edges now, and the logic bench catches a shortened
stretch.

Power-down from a weighing drove the LSB array back up
------------------------------------------------------

The first power-down from a calibration slot started from the controls
captured at the weighing, which held the LSB array at vref. At the lsbtop
reset step it drove the array back to vref and then returned all 32 units
at once. The logic bench's LSB-return check caught it, and the LSB array is
held at ground from the reset step on.

Storage dropped together with the enables
-----------------------------------------

The first power-down opened offset storage on the same edge as bias_pd and
cmp_en, where the enables must move last and alone. Storage now opens half a
clock earlier, with the trim switches.

Bootstrap capacitor left floating in idle
-----------------------------------------

With start low the converter used to hold at its boosted tracking point, so
the bootstrap capacitor floated for the whole idle. After 100 µs at ff_hot
the boosted gate's overdrive had fallen by 0.87 V (sampler bench). Idle now
tracks with the boost released. The capacitor is then not recharged either,
but its charging device leaks it only to a floor, and the next boost loses
56 mV at ff_hot after 100 µs or 2 ms of idle. With the high-threshold
PMOS devices of the next note the loss is under a millivolt at tt and
ss_cold, and at ff_hot the capacitor ends a long idle 29 mV higher than a
short one (sampler bench of the sign-off run).

Power-down current at ff_hot in the sampler
-------------------------------------------

The first modes run read 1.07 µA in power-down at ff_hot against the 1 µA
row, 0.80 µA of it in the sampler. About 0.35 µA went from vdda through the
bootstrap's pass device MG, off with the full supply across it, into the
trkw inverter, and most of the rest through the off PMOS devices of the
sampler's control inverters, all at L = 0.15 µm. The eight PMOS devices that
hold the full supply off in hold and power-down (MG, MGP, MGH, MVP and the
PMOS of the trkw, trkl, bstl and bstw inverters) are now pfet_01v8_hvt. The
sampler alone in its power-down state then draws 0.85 nA at ff_hot instead
of 810 nA (a transient of the sampler cell at ff_hot), the sampler bench's
figures at tt and ss_cold stay as they were, and the modes bench reads
0.27 µA at ff_hot, most of it the comparator's bias.

Reset level quantised by a measure
----------------------------------

ngspice's meas keeps seven significant figures, so reading top at 0.75 V
quantised the residue to 0.1 µV and printed exactly zero for two matching
conversions. The modes bench measures top minus vcm as one vector.

pd not obeyed while rst_n is low
--------------------------------

The controls left by a reset had the bias on, and pd reaches the analog
blocks only through the synchroniser and the power-down steps, so a part
held in reset with pd high while vdda ramped drew the comparator's bias.
The reset controls now hold the bias off, and the wait state turns it on on
the first edge after the reset synchroniser lets go. The bias then starts
from its forced zero-current state, and the calibration's first storage is
more than a microsecond after its wake.

Stretch too short for the fast mode at 32 MHz
---------------------------------------------

The stretch after an enable change was three clocks, 187.5 ns at 16 MHz
but 93.75 ns at 32 MHz, while the full-current chain needs 126 ns at
ss_cold to settle its stored offset after an enable (startup bench). The
stretch is six clocks with fast high, 187.5 ns at the clock that mode is
specified for.

Reset level of the storage disturbed on enable
----------------------------------------------

Switching the tails at their drains keeps vbn still (20 to 43 mV on
enable), but the preamplifier outputs fall by about 0.34 V when the tails
come on, and the storage capacitors carry that step onto the storage nodes,
which sit on vcmi. vcmi dips by 270 to 435 mV and recovers with a time
constant of about 1.5 clocks (startup and modes benches). The dip is common
mode and ends well inside the stretch, so the first conversion after an
idle matches a back-to-back one (first_after_idle row). It is printed by
the modes bench as vcmi_step_mv.

Storage nodes discharged above vdda at 85 °C and 1.62 V
-------------------------------------------------------

At 1.62 V and 85 °C the DC set converted 0.01 V to code 10 and 1.49 V to
1014 with fast transistors (worst 3.67 LSB), and 0.1 V to 70 with typical
ones (2.23 LSB), while the three sign-off corners passed (dc bench,
extracted DAC). The comparator bench's residue sequence showed the cause.
After six overdriven bit cycles of one sign the latch input had moved by
2.94 LSB (fast) and 1.40 LSB (typical), and +1 and +0.5 LSB were decided
wrongly. An overdriven stage lifts its high storage node about 0.4 V above
vcmi (1.08 V), and each latch reset kicks the latch inputs up by another
0.4 V through the followers, so latp reached 1.85 V against a vdda of
1.62 V. The PMOS half of each storage switch was an lvt device with its
gate and well at vdda, which already passes 0.28 µA with its drain at vdda
at ff and 85 °C (a DC sweep of the device), and the high storage node lost
charge with the sign of the early decisions. At ff_hot the same leak moved
the latch input by 0.040 LSB. Three changes were tried on the sequence at
ff, 1.62 V, 85 °C (comparator alone, schematic):

- Diode-connected lvt NMOS clamps (1/0.5 µm) across each stage's drains
  held the overdriven level 0.27 V below vdda, but the latch reset still
  took latp above vdda and the latch input moved by 24 mV (0.38 LSB).
- An hvt PMOS of the former size (2/0.35 µm) left 4 µV of movement, but
  its on-resistance doubled the storage nodes' time constant (45 against
  22 ns at tt, for a 10 LSB step at top during storage).
- An hvt PMOS of 4/0.15 µm stays off with latp 0.23 V above vdda, and the
  storage nodes' time constant stays within 2 % of the lvt device's at tt
  and ss_cold with both currents (22.4 and 27.2 ns with the 1 MS/s
  current).

The last is the storage switch's PMOS half in both preamplifiers. With it
the latch input moves by at most 0.0014 LSB at 1.62 V and 85 °C and every
decision of the sequence is right, and the DC set converts within 1.23 LSB
with fast transistors and 1.03 LSB with typical ones (cmp and dc benches,
extracted DAC). The same leak had slowed the recovery from the comparator
bench's 100 LSB step at the sign-off corners too, so its settling-tail time
constant at tt fell from 3.00 to 1.23 ns. The latch reset's 0.4 V kick on
the latch inputs is still there and is common mode.

The hvt device has less overdrive where vcmi dips on an enable at ss_cold,
so the stored offset now settles 174 ns after the enable with the 1 MS/s
current, against 71 ns before (startup bench, ss_cold). A wider device
gained little (152 ns at 8/0.15 µm). It stays inside the three-clock
stretch of 187.5 ns, storage ends 437.5 ns after the enable, and the first
conversion after an idle matches a back-to-back one within 0.0009 LSB at
ss_cold (modes bench).
