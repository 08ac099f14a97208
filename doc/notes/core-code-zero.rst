Operating point at code 0
=========================

At code 0 the DAC delivers no current, so V_DAC, Y and the servo's input are held only by junction and subthreshold leakage in the picoampere range.
At ss, -20 C the operating point of bias, dac and core at code 0 did not converge by gmin stepping or source stepping, and the transient fallback stopped with a timestep too small.
Where the fallback did return, the sink current came out at -1.8 uA (ss) or 0.5 uA (tt), against 0.2 nA once the point converges.
The circuit itself is sound at code 0 (M1 is off and the sink current is about 0.3 nA), so nothing in the core was changed.
The linearity testbench puts 10 GOhm from V_DAC to VSS, which moves the current at code 1 by less than 0.001 LSB, and the code-0 point then converges by gmin stepping at tt, ss and ff.
A global `rshunt` did the same for the operating point, but with it the transient of the same testbench stopped on a timestep too small at ff.
The failure showed in the first linearity runs at ss with the drawn DAC.
