Bias enable switch in series with IREF
======================================

The first bias cell turned off with an HV NMOS switch between the IREF pin and the cascode diode, gated by ENH.
At ss, -20 C and VDDH = 3.0 V the switch source sits at the top of the diode stack (1.88 V), so body effect leaves it about 1.1 V of gate drive, below what 5 uA needs.
The pin rose to 2.87 V, the reference source ran out of compliance and VSET fell to 48 mV instead of 87 mV.
The switch now shunts the IREF pin to VSS while ENH is low, and a second switch clears the lower diode gate, so nothing sits in series with the reference when it is on.
The disabled pin then stays near 0 V, which also keeps an ideal current source in a testbench solvable.
The failure showed in an operating-point run of the first bias netlist over the corners. The bias testbench now meets its figures at every corner and crossing.
