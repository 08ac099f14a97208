Linearity transient stopped in the isolbox diodes
=================================================

The linearity testbench first ran with the trapezoidal rule and a truncation
tolerance of 100, which served the three corners but stopped on a timestep too
small in M2's isolbox diodes in 19 of the 20 mismatch samples at tt. With a
tolerance of 20 the first sample ran, but the ff corner and samples 4 and 14
stopped in the same diodes or on the DAC's bias line, and slower code edges of
0.1 us made it worse. Gear integration ran each of those cases through, at about
six minutes a run against one to three, and gave INL of 0.06 LSB at ff and 0.42
and 0.51 LSB in samples 4 and 14. The testbench now uses Gear integration.
