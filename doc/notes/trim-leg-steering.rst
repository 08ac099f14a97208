Trim legs switched at the drain alone
=====================================

The first trim legs had one switch each, between the leg's drain and the cascoded node ND of the DAC's reference copy.
An open switch let the leg pull its drain to VSS, so the leg closed in triode, and closing the switch drew the channel charge out of ND and the DAC's reference diode.
At the carry from -1 to 0 the sign leg took about 0.2 pC: full scale rose 9 % within 0.2 us and was still 0.7 % low 2 us later, in the trim bench at tt on the schematic.
Holds of 4 us were needed, and the ramp of 64 codes took 26,000 Newton iterations, about 60 s of CPU time.

Each leg is now steered by a complementary pair, an NMOS to ND and a PMOS to VDDH, on the same level-shifter output, so it stays in saturation.
An NMOS dump to VDDH was tried first: it leaves the drain floating once it is within a threshold of VDDH, and in the pulse bench at tt the drain of leg 4 rose to 10.4 V as GR came up at power-up, which the device-stress rows caught.
With the PMOS dump the drain stays between ND and VDDH, a code changes full scale by less than 0.5 % on the way, and 3 us holds settle within 0.003 % of an operating point at every code.
The ramp now takes about 6,500 iterations at tt.
The dump carries the off legs' current, 0.42 uA at trim code 0, which the supply figure of the trim bench counts.
