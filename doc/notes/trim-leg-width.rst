Trim legs drawn as fingers of one narrow unit
=============================================

The first trim legs were binary multiples of one unit of 0.3/111 um, drawn as fingers, with the fixed copy and the reference M5 at 10/10 um.
A 0.3 um finger at the reference's current density carries only 0.72 of its drawn ratio, and that ratio moved by -12 % at -20 C and +14 % at 85 C against 27 C, at tt, ss and ff alike.
The sign leg carries 8.6 % of IB_DAC at trim code 0, so full scale at the trimmed code would have drifted by about -1.0 % and +1.2 % at the extremes, against the 0.5 % that the trim rows allow.
The figures come from operating points of single legs against a 10/10 copy of M5 on the kit's models, in exploratory decks that are not part of the project.

The legs are now weighted by width at one length of 80.5 um, from 0.3 um for one step to 6.9 um for the sign leg's 32, and each width is set in simulation for its own narrow-width loss.
A leg's share of the drift then falls with its width, and on the bias alone IB_DAC moves by at most 0.2 % between 27 C and either extreme at the trim codes tried from -16 to +31, at tt, ss and ff.
The length keeps the legs at M5's density, in strong inversion, and over the 20 mismatch samples of the trim bench the steps lie between 0.21 and 0.32 % against a nominal 0.27 %, inside half a step.
