Linearity by DC sweep with the drawn DAC
========================================

The first linearity testbench swept one code source through eight bit decoders in a single DC sweep, so that each code started Newton from the previous code's solution.
With an ideal current source standing in for the DAC, 512 points (up and down) took 5 s at tt.
With the drawn DAC every code step failed to converge from the previous solution and fell back to dynamic gmin stepping of the whole circuit, about 2000 iterations or 4 s a code, so one corner would take about 15 minutes.
The failure does not come from the level-shifter latches: it remains with ideal switching levels in their place, and it appears only when a bit's steering switches change state while the core is connected.
Sweeping SINK at a fixed code, or stepping an ideal DAC current by up to 32 LSB, converges by continuation.
Node sets on the core's nets did not help. At ss and code 255 they made the operating point fail outright, so no testbench uses them.
The testbench now steps the codes in one transient with a hold of 0.7 us + 5 us/sqrt(code), because the replica's gate pole falls with the code, and samples the current at the end of each hold.
Against separate operating points at codes 1, 2, 3, 15, 16, 100, 127, 128 and 255 the samples agree within 0.023 LSB at tt.
At ff the transient then stopped on a timestep too small in the isolbox diodes of M2, at a different code from run to run and with trapezoidal and Gear integration alike, and it ran through once gmin was raised to 10 pS.
Staggering the bit edges by 10 ns did not cure it and left a 0.13 LSB settling error at the major carry, so the edges stay together.
The runs took 81 s at tt and 144 s at ss on an otherwise idle machine and 105 s at ff under load, so ss is still above the 90 s target.
