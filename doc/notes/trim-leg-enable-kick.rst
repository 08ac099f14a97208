Trim leg drain above VDDH when the bias comes on
================================================

In the first CI run with the trim (commit 76f8d8d, schematic bias), the VDD-loss span of the start-up bench failed its node-stress rows at ss, -20 C: the drain TL5 of the sign leg rose 0.44 V above VDDH (3.44 V at VDDH 3.0 V) when VDD came back.
At tt and ff the same span stayed at 0.19 V, and before the trim it was 0.18 V at ss.

When VDD returns, PWR_OK enables the bias and GR ramps from 0 V to about 1 V in about 0.5 us.
The six legs add about 1,000 um2 of gate on GR, and the ramp couples up to 0.6 uA from the sign leg's gate into its drain while the leg is still below threshold.
That charge has nowhere to go but through the NMOS switch into ND, which the rest of the mirror does not yet hold, so ND rose from 1.0 V to 1.9 V.
There the switch, with its gate at VDDH and its source near 2 V, opened under the body effect at ss, and TL5 floated up to 3.44 V.
A bench of the bias and the DAC alone, with VDD and PWR_OK dropped and restored at ss, repeats it (3.43 V), and with the sign leg steered to the dump it does not (TL5 at VDDH, ND at 0.98 V).

Each leg's switch now has a PMOS of 0.5/0.5 um in parallel, gated by the complement of the NMOS's gate, so a leg that is steered to the DAC stays joined to ND at any voltage.
In the same bias and DAC bench the sign leg's drain then follows ND to at most 2.09 V at ss (trim 0), 2.89 V at ss with legs 0 to 4 on (trim +31), and 1.80 V and 1.78 V at tt and ff.
The trim figures did not move: at tt range -8.578 and +8.309 %, steps 0.262 to 0.276 %, residual +0.020 %, supply added 4.82 uA, and at ss over the 20 samples steps of 0.207 to 0.302 %.
