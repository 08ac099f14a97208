Low side released before the dump at the end of a phase
=======================================================

In the first bridge the low side's gate driver fell in about 1 ns, and its hold term needed the level-shifted DUMP to be high already.
At the ANODIC to SHORT edge the ANOD shifter's output falls about 1.5 ns before the DUMP shifter's output rises, so the low side started to open before the hold could take effect.
SINK fell from 1.2 V to 0.40 V and the 1 mA sink stand-in dropped to 0.83 mA for a few nanoseconds (hbridge bench, tt, 27 C), although the gate-based gap count stayed at zero.
The low side's driver now pulls its gate down through a 0.5/3 um NMOS, so the gate takes about 30 ns to fall and the hold latches before the gate leaves the on state.
The dump's driver releases through a 1/2 um PMOS for the same reason at the start of a phase.
