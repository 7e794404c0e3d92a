switch_stress, attempt 3
========================

Change
   MSB pull-ups at 5 µm a unit so that rise and fall match, and the DAC
   parked at 512 with the top switch, the lsbtop reset and offset storage
   closed before tracking starts. Kept.

Run
   dc bench at tt, ss_cold and ff_hot, whole circuit with the DAC extracted,
   on the dc set of 0.1, 1.4, 0.1, 0.55 and 0.95 V.

Figure
   stress_margin_v -0.181, -0.162 and -0.186 V. With matched edges a held
   plate still follows about 45 % of top's fall at a bit update, and staying
   within 1 mV of ground would need a 150 ns step.
