Main op-amp wound up while the sink had no path
===============================================

In IDLE the dump is open and no low side is on, so the sink has no path, X falls to VSS and the main op-amp drives M2's gate up to its clamp near 2 V.
When WARM closed the dump, M2 was fully on and the sink drew more than 5 mA from VDDH for about 0.4 us at code 255 (9.6 mA peak) until the op-amp slewed back.
The bridge now gives the core SINK_IDLE, high while neither the dump nor a low side is asked for, and a 1/0.6 um NMOS in the core holds M2's gate at VSS while it is high.
The switch's off state adds only its drain junction to M2's gate.
The main op-amp then starts from VSS when the dump closes.
At code 255, tt, VDDH 3.0 V, M2's gate sits at 17 mV in IDLE and the VDDH current peaks at 2.70 mA in WARM against its settled 2.67 mA.
