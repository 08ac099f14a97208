Loop bench operating point with the stack capacitors
====================================================

Once the interlock's stack and sense nodes had their 4x4 um cap_cmim capacitors, the loop bench stopped at code 1 on every corner: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the sweep that finds SINK's free voltage had no data.
The capacitors change nothing at DC, but each cap_cmim brings an inner node behind its 55 mOhm series resistor, and with 32 more nodes the bridge's operating point no longer converged from the bench's nodesets.
The same deck with the interlock's capacitors removed converged, and nodesets on the low sides' gates and their hold nodes did not help.
The bench now sets rshunt to 1 TOhm, which joins every node to ground and moves SINK's free voltage at code 1 by 2 uV at tt.
