Trim level shifter below VSS
============================

The trim level shifter first had 0.3/10 um PMOS loads, chosen to lose clearly to its 2/0.6 um pull-downs at sf, -20 C, VDD 1.08 V and VDDH 3.6 V.
When an output fell, the load whose gate it drives turned on, and its channel charge pulled the other output 0.57 V below VSS at that crossing and 0.55 V at tt, in the block testbench on the schematic.
With 0.3/2 um loads the dip is 0.14 V and the outputs still switch within 6 ns at the crossing, where pull-downs of 0.4 um no longer switch, so 2 um was kept.
