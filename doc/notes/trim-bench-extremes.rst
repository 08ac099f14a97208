Trim extremes after the ramp
============================

The trim bench first ran the held code at -20 C and 3.0 V as an operating point after the ramp.
From the kit's default start no solution was found by gmin or source stepping, and ngspice fell back to a transient operating point that took 18 s, most of the bench's budget.
A temperature sweep from 27 C instead gave -0.37 % of drift at ss and -0.39 % at ff, against -0.05 % from an operating point at -20 C, because a DC sweep run after the transient started on a wrong solution: 2.68 mA at 27 C where an operating point gives 2.55 mA at the same code.
Every analysis starts afresh, so each operating point cost about 1,100 Newton iterations, as much as ten codes of the ramp.

The bench now includes `benches/trim_nodeset.inc`, the typical run's node voltages without the nets that follow the trim code, which are only initial guesses.
With them each operating point converges in 25 to 100 iterations at tt, ss and ff.
An operating point at -20 C and 3.0 V still found no solution from them, so each extreme starts from its temperature at the trim point's VDDH, and VDDH moves to 3.0 or 3.6 V in 1 us of a transient and settles for 3 us.
At tt the settled values agree with separate operating points within 0.003 % of full scale.
`python3 -m sentrode.trim --nodeset RUN/trim_nodes.txt` rewrites the guesses from a typical run once the circuit changes; stale guesses cost time, not accuracy.
