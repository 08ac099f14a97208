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
pair_base_ss made the same 60,475 iterations in 98 s, 116 s and 120 s), so the
Newton iterations are given too, since they do not vary.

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

Integration settings
--------------------

All attempts in the table ran at ss on the earlier holds of
1.2 us + 7 us/sqrt(code), and the largest move of a sample is against base_ss.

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
   * - c3_ss
     - chgtol 30 pC
     - 6,212 (0)
     - 27,255
     - 61 s
     - 0.0005 LSB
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

A charge tolerance of 30 pC lies far above the charges on the level shifters'
nodes, so the truncation error no longer resolves their switching. The step
falls to a tenth of the 1 ns edge at each edge and doubles straight back to
0.25 us in about 13 points, and no point is rejected. At tt, ff and in mismatch
samples 1 and 2 (runs c3_tt, c3_ff, c3_s1 and c3_s2) it also took under half
the iterations of the earlier deck, and it moved no sample by more than
0.0035 LSB, INL by at most 0.0004 LSB and DNL by at most 0.0009 LSB.

A reltol of 1e-3 saved only 1.5 % more, and it does not solve every operating
point. With it and the new holds, the 20 mismatch samples (run new_mc20) left
code 1 of sample 15 at -2.8 nA against 9.88 uA, from an operating point that
dynamic gmin stepping reported as solved, and failed the operating point at
code 0 in samples 3, 5, 6, 7, 8, 16 and 18. The deck keeps reltol at 3e-4.

The following were not kept either. A step cap of 0.5 us saved 5 % of the
iterations and moved the samples by 0.045 LSB. Code edges of 5 ns needed fewer
points but more iterations, and 2 ns edges saved 1.3 % (run f0e2_ss). A node
tolerance of 10 uV with an absolute tolerance of 0.1 nA saved 5 %. An iteration
limit of 10 or 15 a time point (runs itl10_ss, f0i10_ss and f0i15_ss) changed
nothing, since no point needed that many.

Operating point at code 0
-------------------------

With the op-amps from the merged extraction, the earlier deck fails the
operating point at code 0 in mismatch samples 3 and 19 (runs b3 and b19).
Dynamic gmin stepping, true gmin stepping and source stepping fail there, and
the transient operating point that ngspice then runs stops on a timestep too
small in the isolbox diode of M2. The deck still wrote its table, with a code-0
current of 0 in sample 3, and signoff voids such a run on ngspice's error, so
the rows dnl, monotonic and inl_mismatch could not be measured.

The operating point at code 0 alone was run in each of the 20 samples at
reltol 3e-4 (runs o0*_1 to o0*_20):

.. list-table::
   :header-rows: 1

   * - options
     - samples that failed
   * - defaults (itl1 100, itl2 50, gminfactor 10)
     - 3, 19
   * - gminfactor 5
     - 1, 16
   * - gminfactor 30
     - 1, 14
   * - itl1 400
     - 3, 19
   * - itl2 200
     - 19
   * - itl1 400, itl2 200
     - 19
   * - itl2 100, gminfactor 30
     - 5, 15
   * - itl2 200, gminfactor 30
     - none
   * - gmin 1 pS
     - 3, 19
   * - itl1 400, itl2 200, gminfactor 30
     - none

Without KLU, or with rshunt of 1 TOhm, sample 3 solved too, but the solver is
set for the whole run and rshunt moved the code-0 current by 5 %. The deck now
sets itl1 400, itl2 200 and gminfactor 30 for the code-0 operating point alone,
which solved it in all 20 samples and at tt, ss and ff (runs o0a_*) for about
900 to 2,600 more iterations, 2,576 of them at ss. Without itl1 400 (runs
o0f_*) it solved them all as well, with 300 fewer iterations in some samples
and the same at ss. The deck also writes no table when that operating point
fails: without the settings, sample 3 (run f3noopt_s3) printed "no operating
point at code 0" and left no table. Source stepping alone
(run op_src_ss) failed at ss, and its transient operating point stopped on a
timestep too small after singular matrices at the servo op-amp's rppd.

Six pass devices added to the trim legs change the order of the mismatch
draws, and in the CI run of commit c1e028a the code-0 operating point of
sample 8 failed with itl1 400, itl2 200 and gminfactor 30 (dynamic and true
gmin stepping, source stepping and the transient operating point all failed),
so signoff voided dnl and monotonic. Trying smaller factors in turn solved it
on the second attempt, but the first attempt's error still voided the run
(CI run of commit 10919d3). The code-0 operating point alone, from scratch, was
then run at the three corners, the 20 samples and 20 further seeds (21 to 40)
with three settings: itl1 400, itl2 200 and gminfactor 3 failed seed 32, while
itl1 1000, itl2 400 and gminfactor 10, and itl1 400, itl2 200 and gminfactor 10,
solved all 43, and the three agreed on every code-0 current within 1 pA (6.018
nA in sample 8). The deck now uses itl1 1000, itl2 400 and gminfactor 10 in one
attempt.

Lead-in and holds
-----------------

Code 1 is now held for 20 us before the holds start. The testbench compares
its current at the end of the lead-in with its sample, and a difference above
0.0001 LSB leaves no table, so an operating point that was not solved fails the
run instead of starting it unsettled. A transient started with uic (run
new_uic_ss) reached only 7.0 uA by the end of the lead-in, moved 3.0 uA by its
sample and left no table. The threshold was first 0.001 LSB, which sample 15 at
reltol 1e-3 passed with a drift of 4.9 nA, so that only its negative sample
stopped the run.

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

The deck was run at tt, ss and ff and in all 20 mismatch samples through
signoff (runs final_corners and final_mc20). For CPU time and iterations the
earlier and the new deck ran side by side as a pair, twice (runs p2_* and
p3_*, one pair for sample 2). The operating points are the deck that
linearity_gen.py --points writes, at codes 1, 2, 3, 8, 15, 16, 64, 100, 127,
128, 192 and 255 (runs pts12_*).

.. list-table::
   :header-rows: 1

   * - corner
     - user CPU before, after
     - iterations before, after
     - INL before, after
     - DNL before, after
     - largest sample minus operating point, before, after
   * - ss
     - 105 and 111 s, 54 and 63 s
     - 60,475, 32,515
     - 0.0021, 0.0007 LSB
     - 0.0035, 0.0006 LSB
     - +0.0086, -0.0012 LSB
   * - tt
     - 142 and 104 s, 87 and 58 s
     - 57,260, 31,488
     - 0.0049, 0.0020 LSB
     - 0.0069, 0.0013 LSB
     - +0.0358, -0.0045 LSB
   * - ff
     - 125 and 137 s, 67 and 66 s
     - 58,825, 31,010
     - 0.0106, 0.0040 LSB
     - 0.0161, 0.0041 LSB
     - +0.0614, -0.0043 LSB
   * - sample 1
     - 102 and 146 s, 50 and 78 s
     - 57,556, 30,211
     - 0.1901, 0.1921 LSB
     - 0.2255, 0.2204 LSB
     - +0.0373, -0.0051 LSB
   * - sample 2
     - 104 s, 58 s
     - 56,864, 31,134
     - 0.3543, 0.3482 LSB
     - 0.1577, 0.1547 LSB
     - +0.0397, -0.0050 LSB

Over the 20 samples the earlier deck (runs base_mc for samples 1 and 2, b3 to
b20) gave no valid run in samples 3 and 19, and in the other 18 a largest DNL of
0.437 LSB (sample 15), a largest INL of 0.354 LSB (sample 2) and no
non-monotonic step. The new deck gave 0.431 LSB and 0.348 LSB in the same
samples and no non-monotonic step, in all 20. No sample's INL moved by more
than 0.0075 LSB, nor its DNL by more than 0.0055 LSB, and no run of the new
deck stopped on a timestep or rejected a time point.

A run at ss now takes 54 % of the earlier deck's iterations and 51 to 57 % of
its CPU time, which puts it at about 92 s on the machine where the earlier
deck took 170 s.
