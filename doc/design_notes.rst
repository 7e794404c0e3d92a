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
