Wire resistance of the sink array
=================================

The first drawn sink array joined its rows at the two ends only, with X and VSS each on a 2 um Metal3 strap running the height of the array.
Its layout was clean in DRC and LVS, and with capacitance alone extracted the output bench gave the same 2.5501 mA at code 255 as the schematic.
With the wire resistance extracted as well (parasitics = "rc"), full scale fell to 2.4293 mA at tt, 4.7 % low.
M1 is about 31 Ohm at full scale, so the 1.5 Ohm of strap and bus between the port and the units stood in series with it, while MR's path carried only 51 uA and lost almost nothing.

Each source and drain column now has a 3 um Metal4 strap of its own, drains to X and sources to VSS, and the straps meet two Metal5 plates, X over the upper half of the array and VSS over the lower half.
Current then runs at most half a finger pitch along a row's Metal2 bus before it reaches a strap.
The same output bench with resistance extracted gives 2.5457 mA at tt, 0.17 % low, and the sink is simulated with its wire resistance in the core's own configuration.
Each plate is split in two, since Metal5 wider than 30 um needs slits.
