Bridge held its phase after EN fell
===================================

With EN low the bias cell stopped the sink within 20 ns, but the bridge kept its phase state until the sequencer reached SHORTING, up to two clock periods later (1.1 to 2.0 us).
Both pins floated near VDDH in that time.
The bridge's level shifters and its short request are now enabled by PWR_OK and ENH together, so EN low forces the safe state in the HV domain without the clock, as a lost VDD does.
In the hbridge bench at tt, with ENH dropped in the cathodic phase, the shorts close within 4 ns, the high side is off within 11 ns and the low side within 14 ns.
