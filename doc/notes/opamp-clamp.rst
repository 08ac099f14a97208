Op-amp output clamp above 2.5 V
===============================

The first clamp was a stack of three diode-connected 4/1 um HV NMOS from OUT to VSS with their bodies on VSS.
The upper two devices carried up to 2 V of source-to-body bias, and with the 8 uA of the second-stage load the clamp held OUT at 2.99 V at tt, 2.72 V at ff 85 C and 3.15 V at sf -20 C, 3.6 V.
That is close to a full-swing gate on M2 and MRC, which the clamp is there to avoid.
The stack is now three diode-connected 40/1 um HV PMOS, each with its body on its own source, so no device sees body bias.
OUT now clamps at 2.17 V at tt, 2.47 V at ss -20 C, 1.82 V at ff 85 C and 2.23 to 2.39 V at the -20 C crossings.
The clamp's leakage at ff 85 C lowers the open-loop gain from 90 dB to 83 dB, which still meets the 70 dB target.
The failure showed in an operating-point run of the op-amp driven open loop (INP 0.2 V, INN 0.08 V) at the five process corners.
