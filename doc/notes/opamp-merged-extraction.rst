Op-amp extraction for the whole-circuit runs
============================================

signoff's own extraction of the op-amp gives 70 transistors for each instance, one for every finger and dummy, against 18 devices in the schematic.
A linearity run at ss took 189 s with that netlist and 170 s with the fingers merged, and an EN-drop run 183 s against 156 s, with three runs side by side (runs made while preparing the CI budget, extracted core).

klayout-pex was tried first, as for the sink and the cascode cell.
It extracted the 44 x 44 um Miller capacitor as 2.9 pF of wire capacitance between two nets, not as a cap_cmim, so the netlist no longer matched the schematic and the capacitor would have lost its corners.
It also left the substrate as a port of its own (sub!) and the clamp devices' wells behind ntap1 devices.

The whole-circuit configuration now takes signoff's own Magic extraction of the op-amp (``signoff extract``), whose devices and nets match the schematic, and ``python3 -m sentrode.netlists merged`` joins the fingers in parallel into 20 devices, as it does for the klayout-pex netlists.
At ss the four loop margins moved by 0.6 to 1.6 degrees against the README's figures from the full extraction, and INL by 0.0001 LSB.
signoff/core.toml keeps every finger.
