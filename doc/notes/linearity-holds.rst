Linearity samples ahead of the operating point
==============================================

The linearity testbench held each code for 0.7 us + 5 us/sqrt(code) and let the step grow to 2 us.
Against separate operating points its samples at tt were off by -0.020 LSB at code 2 and by +0.058, +0.063, +0.086 and +0.081 LSB at codes 100, 127, 128 and 255, against the 0.03 LSB the deck stated.
A run of codes 127 to 128, 99 to 100 and 254 to 255 with steps of at most 50 ns settles within 0.001 LSB of the operating point by 1.5 to 2 us and does not overshoot.
The error came from Gear integration over steps of several hundred nanoseconds, which carried the current past its final value late in the hold.

The testbench now holds each code for 1.2 us + 7 us/sqrt(code) and limits the step to 0.25 us.
The samples then agree with the operating points at codes 1, 2, 15, 16, 100, 127, 128 and 255 within 0.008 LSB at tt, 0.004 LSB at ss -20 C and 0.028 LSB at ff 85 C, and INL at tt falls from 0.040 to 0.005 LSB.
At ff the largest difference is at code 255, where the main loop crosses over lowest.
`benches/linearity_gen.py --points FILE` writes the operating-point deck for that check.

The old schedule took 250 s at tt, beside two other runs, with 31,181 accepted and 13,079 rejected time points.
Nine in ten of them lay within 20 ns of a code edge, mostly where the 10 ns input ramp crossed the level shifters' threshold, and the settled part of each hold took about eight points.
With 1 ns edges, a charge tolerance of 0.1 pC and a reltol of 1e-3 the new schedule kept 8,579 accepted and 885 rejected points, and the samples moved by at most 0.0001 LSB against a reltol of 1e-4 and 10 fC.
At ss -20 C that reltol left the initial operating point unsolved, and the transient started from a code-1 current of 2.9 uA that had not settled when it was sampled, so the testbench uses a reltol of 3e-4, which solves it.
Raising trtol to 20 stopped the run on a timestep too small in M2's isolbox diode, and 100 ns edges did the same.

With three runs side by side on a shared machine the testbench now takes 81 s at tt, 145 s at ss -20 C and 84 s at ff 85 C.

With the grown op-amp the main loop crosses over at 0.26 to 0.43 MHz at code 255, and the holds no longer settle to 0.01 LSB at the top codes.
Against separate operating points on the schematic the samples lag by up to 0.035 LSB at tt, 0.008 LSB at ss and 0.061 LSB at ff, at code 255, and the lag grows with the code, so the best-fit line takes most of it; the holds were kept, since settling to 0.01 LSB at ff would take about half again the simulated time.
In the CI run of commit 893c7e6 each linearity run took 270 to 345 s with eight runs side by side; KLU gave the same samples to 1e-6 LSB at tt, ss, ff and one mismatch sample in 191 to 215 s with two runs side by side, against 257 s for the default solver at tt, and the deck now uses it.

The holds were later lengthened to 2.3 us + 8 us/sqrt(code) after a lead-in of 20 us at code 1, which brings the samples to within 0.0051 LSB of the operating points at tt, ss, ff and two mismatch samples (Linearity bench within its CPU share).
