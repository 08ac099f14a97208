Level shifters enabled below their working supply
=================================================

With a 4/1 um detector transistor, PWR_OK rose at VDD = 0.62 to 0.82 V over the corners, where a level shifter with its input high flips in 0.1 to 1.5 us or not at all, because its HV NMOS pull-down has almost no overdrive against the latch load.
While the SHORT shifter was still flipping, the short request saw PWR_OK high and SHORT not yet shifted, so both shorts opened during IDLE.
The hbridge bench also stopped with "timestep too small" in one corner or another at these slow flips while VDD ramped, which moved from corner to corner with every small change of the netlist or the options.
The latch loads are now 0.3/2 um and the detector transistor is 1/1 um, so PWR_OK rises at 0.75 to 0.92 V, above the supply at which the shifters flip within 40 ns at the same corner, and the short request takes the bridge's enable through a 10 ns rising delay.
The shorts then stay on through the VDD ramp, and every corner and crossing of the bench runs to the end with abstol = 1e-14 and a 10 ns maximum step.
