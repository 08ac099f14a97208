Full scale set by the op-amps' random offset
============================================

The sink current is about 50 I_DAC g(V_X)/g(V_Y), so at V_SET = 80 mV each millivolt between X and Y moves full scale by about 1.1 %.
In the first op-amp the input followers were 10/1 um, their sources 4/4 um, the pair 20/2 um and the NMOS loads 4/2 um.
Over 20 fixed seeds at tt the output bench gave a full-scale error from -10.7 % to +9.8 %, with a sigma of 4.8 % and a sigma of V_X - V_Y of 4.2 mV.
In the op-amp block bench, run with the kit's mismatch models, one instance's offset had a sigma of 2.7 mV over 20 seeds, and lengthening only the loads to 4/8 um brought it to 1.8 mV in a 12-seed run.
The loads' threshold mismatch, scaled by the ratio of their gm to the pair's, was the largest share.

The input stage is now sized for area against that.
The loads are 2/16 um, long and narrow, which lowers their gm/I and so the part of their mismatch that reaches the input.
The followers are 64/4 um, their sources 16/16 um and the pair 36/3 um, and the Miller capacitor is 28 x 28 um with a 0.5/90 um rppd zero resistor.
Each op-amp's input offset then has a sigma near 0.8 mV, and the output bench gives a sigma of V_X - V_Y of 1.13 mV and a full-scale sigma of 1.29 %, from -2.2 % to +3.1 % over the same 20 seeds.
DC gain is 105 dB at tt, 108 dB at ss -20 C and 89 dB at ff 85 C, and each instance draws 20.7 uA.

A larger pair failed the replica loop first.
With an 80/4 um pair the replica margin at code 1 fell from 66 to -5 degrees at tt, and a 40/4 um pair still left 38 degrees.
At code 1 node Y is driven only through MRC at 200 nA, so it sees a large part of the follower's gate capacitance once the pair's gate capacitance slows the follower's output.
A capacitor on V_SET and twice the follower current did not help, while a smaller pair and the later zero did.
The 36/3 um pair with the 28 x 28 um capacitor keeps the replica margin at code 1 at 57 to 60 degrees over the three corners.
The main loop crosses over at 1.3 MHz at code 255 and tt, against 1.4 MHz before.

These sizes left three sigma of full scale near 4 % on the schematic and above 5 % on the extracted core; the input stage was grown again as told in the note on the full-scale spread on the extracted core.
