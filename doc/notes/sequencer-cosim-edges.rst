Sequencer clock edges lost under d_cosim
========================================

The first pulse bench gave a cathodic phase of 33 cycles where the sequencer was
set to 40, although the same RTL gave 40 in Icarus alone. The clock reached the
co-simulation through an adc_bridge with in_low of 0.4 V and in_high of 0.8 V,
so a timestep that fell inside an edge left the bridge output unknown for that
step, and some of those edges were never seen as rising. The bridges now switch
at one threshold, half the logic supply, so that no edge passes through an
unknown state. The phase widths then matched the RTL cycle for cycle.

Ports wider than 32 bits lose their upper bits in ngspice's ivlng bridge, so the
co-simulation wrapper carries only the live pins and takes the phase widths as
compile-time parameters.
