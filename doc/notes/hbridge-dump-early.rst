Dump opened before a late phase command
=======================================

The interlock kept the dump closed at a phase start only while a phase command was present.
With the DUMP command falling 50 ns ahead of CATH and ANOD (the design review's crossing run at tt, VDDH 3.0 V), the dump opened with no low side on, SINK_IDLE pulled M2's gate to VSS, and the sink stopped for those 50 ns.
The electrode current then overshot by 15% at the start of CATHODIC and 18% at the start of ANODIC and settled in 0.55 us, and E_RET rose to 3.38 V, because the high side closed while the sink was still restarting.
A copy of DUMP that falls about 150 ns late (a 0.3/20 um NMOS into 340 fF) now keeps the dump closed while neither phase command is present, and ENABLE low resets it at once.
The same run now settles in 0.10 us at both phase starts with no overshoot, SINK stays above 0.9 V and E_RET peaks at 3.10 V.
In IDLE the dump now opens about 140 ns after DUMP falls (hbridge bench, tt).
