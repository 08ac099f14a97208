Bias cleared under the trim legs
================================

The bias testbench applies IREF from the start, before VDDH is up, so M5's gate GR rises while the enable level shifter cannot yet clear it.
The trim legs then conduct, and at 1 V of VDDH the sign leg's dump to VDDH cannot carry its 0.43 uA, so its drain sits at VSS.
When VDDH reached 1.0 V the enable level shifter woke, M2 (then 1/0.6 um) cleared GR within 0.2 us as VDDH rose, and the legs' gate-drain charge drove the sign leg's drain 0.36 V below VSS.
ngspice stopped there on a timestep too small at tt and ss, in the bias testbench on the schematic.
M2 is now 0.3/4 um, so the drain follows, and the testbench runs at tt, ss and ff with the same off-state figures as before the trim (3.1 nA of IB_DAC, 11 nV of VSET at tt).
When EN falls at full VDDH, GR now falls to a tenth in 0.28 us instead of 6 ns. From EN the DAC's reference settles in 1.36 us instead of 0.47 us, since GR carries the legs' gate area as well, and the start-up time of the whole circuit at tt stays 8.81 us.
