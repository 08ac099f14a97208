Dump path too weak for the sink current
=======================================

The first dump path was a 20/0.5 um HV PMOS switch in series with a 20/0.5 um diode-connected HV PMOS.
At ss, 85 C and VDDH = 3.0 V it carried 1 mA only with SINK at 0.37 V, which is at the sink's compliance limit, and the 1 mA stand-in sank 0.90 mA through the whole INTERPHASE state of the hbridge bench.
The HV PMOS gives about 50 uA per um of width at these conditions, so the dump could not have carried 2.55 mA at all.
Both devices are now 100/0.5 um (ng = 10), which holds SINK at 1.0 V for 2.55 mA at ss, 85 C, 3.0 V and at 2.44 V for 1 mA at ff, 3.6 V.
