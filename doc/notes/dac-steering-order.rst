DAC steering opened before it closed
====================================

In the first DAC each bit's level shifter drove the dump switch's gate from an inverter on LB and the output switch's gate from an inverter on LA.
The latch pulls one of its nodes low before its weak PMOS load lifts the other, so the gate that turns a switch off moved on the first event and the gate that turns the other switch on moved on the second, about 0.8 ns later.
For that time neither switch of a bit conducted, and the cascode drains C3 to C7 rose by 0.35 to 0.38 V while the shared cascode gate VC rose by 43 mV at the 127 to 128 carry (dac_carry bench, tt, 27 C).
The linearity transient of mismatch sample 3 stopped on a timestep too small at the step from code 39 to 40.

The DAC now has a level shifter of its own, sentrode_dac_levelshift.
Its outputs follow the node on their own side through two inverters, OUT after LA and OUT_N after LB, so each steering gate falls on the first latch event and rises on the second.
The last inverter rises through a 1/2 um PMOS and falls through a 2/0.6 um NMOS, which widens the overlap.
The cascode drains now dip by 96 to 123 mV while both switches of a bit conduct, rise by at most 33 mV, and VC dips by at most 15 mV, at tt, at ss -20 C, 3.0 V and at ff 85 C, 3.6 V.
The shared sentrode_levelshift is unchanged.

A first version gated the outputs with a pair of NOR gates.
Each NOR left its series PMOS node floating in one of the two states, and with them the operating point of the loop bench failed at ff 85 C, 3.6 V at every code, in dynamic and true gmin stepping, source stepping and the transient fallback.
The inverter version has no such node and converges at all three corners.
