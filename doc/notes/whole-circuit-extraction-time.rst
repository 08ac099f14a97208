Run time of the whole circuit with the core extracted
=====================================================

With the three leaves listed with their layouts, signoff's own extraction gave the sink array as 180 transistors, the 102 units of M1 and MR and 78 dummies, each a separate PSP instance, and the cascode as 51.
The code-100 pulse at tt then took 307 s of ngspice time against about 180 s on the schematic, and one linearity run 202 s, on a CI that runs 23 linearity runs and eleven whole-circuit benches at three corners.
With the sink's wire resistance extracted as well, the pulse took 7 minutes.

The whole-circuit configuration now takes the sink array and the cascode cell from klayout-pex, whose netlist ``python3 -m sentrode.netlists extracted`` reduces by merging fingers in parallel (same gate, body, model and length, drain and source in either order) into one device with their widths, junction areas and perimeters summed, as LVS merges them.
The dummies fall into one device with every terminal on VSS.
The pulse at tt then took 251 s and the linearity run 155 s, with the same figures within 0.01 % of the current.
The op-amp stays on signoff's extraction, and the core's own configuration keeps signoff's extraction of the sink with its wire resistance.
