Full-scale spread on the extracted core
=======================================

The project's own row full_scale_spread holds the signed full-scale error at code 255, mean plus and minus three sigma over 20 fixed-seed mismatch samples at tt, within 5 %.
On the schematic it gave -3.75 to +3.97 %, with a sigma of V_X - V_Y of 1.13 mV.
With the op-amps taken from signoff's extraction of their layout, each finger of each device is a transistor of its own with its own mismatch draw, and the same 20 seeds gave -5.07 to +4.96 %, a sigma of 1.67 % and a sigma of V_X - V_Y of 1.30 mV, in the CI run of the drawn core.
One sample alone sits at +4.05 % with 2.99 mV between X and Y.

The expected sigma of the input stages did not change, since the fingers add up to the schematic's areas, and a sigma taken from 20 samples is uncertain by about 16 %.
The sizing left too little room for that, as three sigma was already 4 % on the schematic.

Second attempt: the input stage grown where its mismatch comes from
-------------------------------------------------------------------

One op-amp alone, held at 80 mV by an ideal DC feedback at tt, was run over 200 fixed seeds with the kit's mismatch switched on for one pair of devices at a time (mm_ok).
Its offset sigma of 0.91 mV came from the pair (0.59 mV), the loads (0.50 mV), the followers (0.39 mV) and the followers' sources (0.13 mV); the rest gave nothing measurable.
A load's share goes as 1/L at a given current, so only a longer load lowers it, and the pair's and followers' shares go as one over the root of their area.

Three things held the sizes back, each found on the loop bench with the schematic op-amp:

- A larger pair loads the followers' outputs and lowers the replica margin at code 1: a 72/3 um pair with the 28 x 28 um capacitor left 55 degrees at tt, and 54/4 um 35 degrees.
- A larger Miller capacitor lowers the unity-gain frequency below the pole at node Y, which MRC drives at 200 nA: 36 x 36 um alone raised the replica margin from 55 to 80 degrees.
- At ff, 85 C, the pair's drain-source voltage is the followers' and the pair's source-gate voltages plus V_SET less the loads' gate-source voltage. A 72/3 um pair with 96/4 um followers and the 2/16 um loads left it at 60 mV, the pair left saturation, the op-amp's output fell to 15 mV and the loop crossed over at 62 kHz. The first op-amp already had only 0.14 V there.

The op-amp now has 48/8 um followers (the same area as 96/4 um, with a higher source-gate voltage), a 72/3 um pair, 4/16 um loads (twice the width, which lowers their gate-source voltage) and a 44 x 44 um Miller capacitor.
At ff the pair keeps 0.38 V, and the 200-seed sigma of one op-amp's offset is 0.71 mV (pair 0.42, loads 0.37, followers 0.32 mV).
With the schematic op-amp the loop bench gave replica margins at code 1 of 65.5, 63.4 and 65.0 degrees at tt, ss and ff, main margins of 88 degrees or more, and a main crossover at code 255 of 0.26 to 0.43 MHz against 0.42 to 0.80 MHz before.
The layout grew to 139.2 x 69.4 um; its 61 um wide pair well needed a tie row along its top for the kit's latch-up rule (20 um to a tie).

``signoff sim signoff/sentrode.toml output loop`` on the redrawn, extracted op-amp gave full_scale_spread -2.26 to +2.67 % (sigma 0.82 %, sigma of V_X - V_Y 0.63 mV over the same 20 seeds), replica margins at code 1 of 62.8 to 64.9 degrees and main margins of 88.1 degrees or more.

The lower crossover costs speed that the rows leave room for. In the CI run of commit a3225ce, settling after a phase edge is 0.25 to 0.41 us against 0.07 to 0.21 us before (limit 1.5 us), the net charge of a code-100 pulse 0.018 to 0.025 % against 0.0095 to 0.018 %, and V_DAC settles after a step from code 0 to 255 in 1.48 to 2.14 us against 0.96 to 1.88 us (limit 8 us).
The same run gave full_scale_spread -2.26 to +2.67 %, replica margins at code 1 of 62.8 to 64.9 degrees, and caught the fault dac_bias_copy_wide on that row.
