Full-scale spread on the extracted core
=======================================

The project's own row full_scale_spread holds the signed full-scale error at code 255, mean plus and minus three sigma over 20 fixed-seed mismatch samples at tt, within 5 %.
On the schematic it gave -3.75 to +3.97 %, with a sigma of V_X - V_Y of 1.13 mV.
With the op-amps taken from signoff's extraction of their layout, each finger of each device is a transistor of its own with its own mismatch draw, and the same 20 seeds gave -5.07 to +4.96 %, a sigma of 1.67 % and a sigma of V_X - V_Y of 1.30 mV, in the CI run of the drawn core.
One sample alone sits at +4.05 % with 2.99 mV between X and Y.

The expected sigma of the input stages did not change, since the fingers add up to the schematic's areas, and a sigma taken from 20 samples is uncertain by about 16 %.
The sizing left too little room for that, as three sigma was already 4 % on the schematic.
About a third more area in both op-amps' input stages (followers, their sources, the pair and the loads) would bring the expected three sigma near 4 %, but that changes the drawn op-amp and the replica loop's margin at code 1, which fell with a larger pair before, so the row is listed unmet.
