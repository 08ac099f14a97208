Detector hysteresis stack stopped the transient
===============================================

The first VDD-present detector made its hysteresis with a second HV NMOS gated by VDD in series with a switch gated by the detector's own output.
When VDD fell below threshold the node between the two devices floated, and ngspice stopped with "timestep too small" at the detector's snap in the hbridge bench at sf, -20 C, VDDH 3.6 V (VDD rising) and at ff, 85 C, VDDH 3.6 V (VDD falling).
The hysteresis is now a weak HV PMOS (0.3/10 um) in parallel with the load, switched on while VDD is absent, so the detector has no stacked internal node.
