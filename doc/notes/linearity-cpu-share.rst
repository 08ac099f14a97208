Linearity bench within its CPU share
====================================

The linearity testbench runs 23 times in CI, at tt, ss and ff for the row inl
and in 20 mismatch samples at typical for dnl, monotonic and inl_mismatch. Its
share of CI's budget is 45 core-minutes, so one run at ss may take about 100 s
of user CPU on the machine where it took 170 s, with at most one other run
beside it. Every run below is on the schematic bias and DAC with the drawn core
(op-amps from signoff's extraction with fingers merged, sink array and cascode
from klayout-pex), on a shared 8-core machine. Their CPU seconds varied by up
to half between repeats under the other loads there (runs base_ss, itl10_ss and
pair_base_ss made the same 60,475 iterations in 98 s, 116 s and 120 s, and
new_ss and pair_new_ss the same 29,499 in 43 s and 62 s), so the Newton
iterations are given too, since they do not vary.

Where the time went
-------------------

With reltol 3e-4 and a charge tolerance of 0.1 pC the run at ss (base_ss) took
16,274 time points, 3,051 of them rejected, and 60,475 Newton iterations, of
which 4,180 went to the two operating points (code 1 before the transient and
code 0 after it, both by dynamic gmin stepping). Loading the devices took 84 s
of the 97 s of analysis. Of the 13,223 accepted points, 8,606 lay within 10 ns
after a code edge. At each edge the step fell to about 0.05 ns and then grew by
about a fifth a step, because the truncation error of the charges followed the
level shifters' latches and output stages through their switching, so it took
some 300 ns and 40 points to reach the 0.25 us cap again. Only 2,210 points
lay more than 200 ns after an edge.

Attempts
--------

All attempts ran at ss. The runs up to c11e5_ss kept the earlier holds of
1.2 us + 7 us/sqrt(code), and their largest move of a sample is against
base_ss. From new_ss on they have the lead-in and holds described below.

.. list-table::
   :header-rows: 1

   * - run
     - change
     - time points (rejected)
     - iterations
     - user CPU
     - largest move of a sample
   * - base_ss
     - reltol 3e-4, chgtol 0.1 pC
     - 16,274 (3,051)
     - 60,475
     - 98 s
     -
   * - r1e3_ss
     - reltol 1e-3
     - 10,778 (1,016)
     - 40,141
     - 78 s
     - 0.0001 LSB
   * - r1e3c12_ss
     - reltol 1e-3, chgtol 1 pC
     - 7,422 (381)
     - 30,185
     - 49 s
     - 0.0003 LSB
   * - r1e3c11_ss
     - reltol 1e-3, chgtol 10 pC
     - 6,195 (0)
     - 26,848
     - 51 s
     - 0.0006 LSB
   * - c11tol_ss
     - as r1e3c11_ss, vntol 10 uV, abstol 0.1 nA
     - 6,194 (0)
     - 25,574
     - 59 s
     - 0.0006 LSB
   * - c11t5_ss
     - as r1e3c11_ss, step cap 0.5 us
     - 5,421 (0)
     - 25,446
     - 48 s
     - 0.045 LSB
   * - c11e5_ss
     - as r1e3c11_ss, 5 ns code edges
     - 5,392 (0)
     - 28,800
     - 52 s
     - 0.001 LSB
   * - new_ss
     - as r1e3c11_ss, lead-in and holds of 2.3 us + 8 us/sqrt(code)
     - 7,513 (0)
     - 29,499
     - 43 s
     - (holds changed)
   * - f0e2_ss
     - as new_ss, 2 ns code edges
     - 7,242 (0)
     - 29,104
     - 55 s
     - 0.0001 LSB against new_ss
   * - f0c12_ss
     - as new_ss, chgtol 1 pC
     - 8,756 (381)
     - 32,872
     - 59 s
     - 0.0001 LSB against new_ss

A charge tolerance of 10 pC lies far above the charges on the level shifters'
nodes, so the truncation error no longer resolves their switching. The step
falls to a tenth of the 1 ns edge at each edge and doubles straight back to
0.25 us in about 13 points, and no point is rejected. Against base_ss the same
settings (runs c11_tt, c11_ff, c11_s1 and c11_s2 at the other corners and in
mismatch samples 1 and 2) moved no sample by more than 0.004 LSB, and INL and
DNL by at most 0.0003 and 0.0009 LSB. The operating point solved at reltol
1e-3 at every corner and in both samples, unlike the earlier record in
Linearity samples ahead of the operating point.

The following were not kept. A step cap of 0.5 us saved 5 % of the iterations
and moved the samples by 0.045 LSB. Code edges of 5 ns needed fewer points but
more iterations, and 2 ns edges saved 1.3 %. A node tolerance of 10 uV with an
absolute tolerance of 0.1 nA saved 5 %. An iteration limit of 10 or 15 a time
point (runs itl10_ss, f0i10_ss and f0i15_ss) changed nothing, since no point
needed that many. For the operating points, source stepping (gminsteps=0,
run op_src_ss) failed, and the transient operating point that ngspice then ran
stopped on a timestep too small after singular matrices at the servo op-amp's
rppd. A gmin factor of 3 failed both operating points at ss, and a factor of 30 saved 1,000 of their
4,700 iterations there (runs op0_gminfactor30_ss and op1_gminfactor30_ss) but
was not tried at the other corners.

Lead-in and holds
-----------------

Code 1 is now held for 20 us before the holds start. The testbench compares
its current at the end of the lead-in with its sample, and a difference above
0.001 LSB leaves no table, so an operating point left unsolved fails the run
instead of starting it unsettled. In every run here the difference was at most
2e-8 LSB. A transient started with uic (run new_uic_ss) reached only 7.0 uA by
the end of the lead-in, moved 3.0 uA by its sample and left no table.

With the edges cheap, the holds were lengthened, since the earlier ones had
left the samples up to 0.036 LSB at tt and 0.061 LSB at ff from the operating
points. Runs long_tt and long_ff held each code for 4 us + 14 us/sqrt(code),
which showed the main loop ringing at the top codes (+0.068 LSB 1.5 us after an
edge at ff, +0.005 LSB after 2.5 us) and the replica's pole at the low codes
(code 2 at ff still 0.08 LSB short after 4 us). From those runs, holds of
2.3 us + 8 us/sqrt(code) leave every code within 0.005 LSB of its end value at
tt and ff. They cost about 2,700 iterations (10 %).

Result
------

Each run of base_* and new_* below ran beside one other run of the pair
(runs pair_base_* and pair_new_*). The operating points are the deck that
linearity_gen.py --points writes, at codes 1, 2, 3, 8, 15, 16, 64, 100, 127,
128, 192 and 255 (runs pts12_*). Samples 1 and 2 are the first two mismatch
samples at typical.

.. list-table::
   :header-rows: 1

   * - corner
     - user CPU before, after
     - iterations before, after
     - INL before, after
     - DNL before, after
     - largest sample minus operating point, before, after
   * - ss
     - 120 s, 62 s
     - 60,475, 29,499
     - 0.0021, 0.0007 LSB
     - 0.0035, 0.0006 LSB
     - +0.0086, -0.0012 LSB
   * - tt
     - 112 s, 53 s
     - 57,260, 28,755
     - 0.0049, 0.0020 LSB
     - 0.0069, 0.0014 LSB
     - +0.0358, -0.0044 LSB
   * - ff
     - 126 s, 61 s
     - 58,825, 28,516
     - 0.0106, 0.0040 LSB
     - 0.0161, 0.0041 LSB
     - +0.0614, -0.0042 LSB
   * - sample 1
     - 125 s, 64 s
     - 57,556, 28,187
     - 0.1901, 0.1921 LSB
     - 0.2255, 0.2204 LSB
     - +0.0373, -0.0050 LSB
   * - sample 2
     - 128 s, 58 s
     - 56,864, 28,533
     - 0.3543, 0.3483 LSB
     - 0.1577, 0.1547 LSB
     - +0.0397, -0.0050 LSB

Both samples stayed monotonic, and no run of the new deck stopped on a
timestep or rejected a point. A run at ss now takes about half the iterations
and half the CPU time of the earlier deck, so about 90 s on the machine where
the earlier deck took 170 s.
