Op-amp layout at its first DRC run
==================================

The first drawn op-amp matched its schematic in LVS but broke 685 rules of the kit's KLayout deck, in a DRC run of a configuration of kind analog that held the op-amp alone.
Most of them, 648 in all, were Via1 shapes off the 5 nm grid, because the layout script spread the vias along a strap or a tap row at arithmetic fractions of its length.
Nine Via2 sat at the very end of a Metal2 line, which had been stretched only to the centre of the Metal3 trunk it met, so neither metal had its 0.05 um endcap (V2.c1, M3.c1).
Eighteen Metal1 width and space errors came from notches where a source strip, led down to a tap row, ended exactly on the edge of the tap's Metal1 (M1.a, M1.b).
Via centres now snap to a 10 nm grid and every wire to 5 nm, Metal2 runs 0.2 um past the trunk it meets, and each tap row reaches 0.5 um beyond the end strips of its devices.
The clamp wells and the VDDH well grew by 0.2 to 0.5 um to keep the 0.62 um enclosure of the longer ties.
The next run had no violation.
