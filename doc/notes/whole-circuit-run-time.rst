Whole-circuit benches too slow for CI
=====================================

A whole check took 53 minutes against CI's 30. The start-up bench alone took 42
minutes at the slow corner, because it ran every case in one 240 us transient,
and each pulse run took about 18 minutes there.

Two causes lay in the decks, not in the circuit. The sequencer's clock entered
the co-simulation through a kit buffer, which switched twice a period in steps
of 20 to 30 ps, so 15,450 of the 18,500 time points of the pulse bench at the
typical corner fell within 100 ns after a clock edge. At the slow corner Sparse
1.3 ordered the matrix with 20,583 fill-ins against 2,657 at the typical corner,
and factoring took 167 s of a 306 s run of the first 25 us.

Looser integration settings were tried on the first 25 us of the pulse bench
and none of them ran: relative tolerance 1e-3, the trapezoidal rule and a
charge tolerance of 1e-13 each stopped on a timestep too small in the isolbox
diode model during the supply ramp. The benches keep Gear integration at a
relative tolerance of 1e-4.

The clock now reaches the bridge through its 1 kOhm source resistance at a
flop's input load of 5 fF, the whole-circuit decks factor with KLU, and the
start-up bench is split into one bench for each case, so that the cases run side
by side. The pulse bench fell from 382 s to 136 s of CPU time at the typical
corner and from 882 s to 186 s at the slow one, and its figures moved by less
than a hundredth of their margins. At the slow corner the start-up cases took
1,902 s in one transient, and the five benches that replace it take 116, 161,
145, 97 and 52 s and print the same start-up times. The co-simulation's own
bridges switch only at phase edges and cost little, and the node list that the
device-voltage check needs was kept.
