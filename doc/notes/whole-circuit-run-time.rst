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

The clock then reached the bridge through its 1 kOhm source resistance at a
flop's input load of 5 fF, the whole-circuit decks factored with KLU, and the
start-up bench was split into one bench for each case, so that the cases ran
side by side. The pulse bench fell from 382 s to 136 s of CPU time at the
typical corner and from 882 s to 186 s at the slow one, and its figures moved by
less than a hundredth of their margins. At the slow corner the start-up cases
took 1,902 s in one transient, and the five benches that replaced them took 116,
161, 145, 97 and 52 s and printed the same start-up times.

Supply events in one run
------------------------

The split left 22 whole-circuit runs in CI, 70 core-minutes of user CPU (see
"CPU time" below), against a share of 50 core-minutes of the CI budget. Every
supply-event bench powered up from zero and ran a first pulse before its event,
and the pulse bench ran twice at each corner, once at VDDH 3.0 V for the
specification's rows and once at the corner's own VDDH for the node stress.

The start-up bench now runs all supply events in one transient at the corner's
own VDDH, after one power-up, and the post step measures each event over its
own span of the run. The spans touch and do not overlap, so an excess in one
span can neither hide nor stand in for another's. Every pulse is the pulse
bench's code-100 pulse of 40/6/40 us into 2 kOhm and 100 nF.

============  ====================================================  ==============================================
span (us)     event                                                 rows
============  ====================================================  ==============================================
0 to 112      VDD, then VDDH from zero, EN at 12 us, first pulse    startup, startup_device_excess, startup_rail_excess
112 to 145    code 0, 255, 0 and 100 while idle                     code_step_up (step measured to 142 us)
145 to 245    a pulse and nothing else                              pulse_device_excess, pulse_rail_excess
245 to 365    power cycle with VDDH back first, EN, a pulse         startup_reverse, startup_reverse_device_excess, startup_reverse_rail_excess
365 to 465    a pulse with VDD lost 6.5 us into its cathodic phase  vdd_loss_supply, vdd_loss_device_excess, vdd_loss_rail_excess
465 to 489    a pulse with EN falling 10.1 us into its cathodic     enable_safe, enable_charge, enable_drop_device_excess, enable_drop_rail_excess
============  ====================================================  ==============================================

Each event keeps the timing of the bench that it replaces relative to its own
phase or supply edges. The pulse bench now runs only at VDDH 3.0 V, for the
specification's rows and idle_supply, and prints no node stress. CI runs 7
whole-circuit simulations in place of 22: the start-up bench and the pulse bench
at ss, tt and ff, and the supply bench at tt.

The power cycle runs before the VDD loss and the EN drop. In the first order
that was run it came last. Both of those events take charge out of a cathodic
phase and leave up to 0.1 V on the electrode, which decays with its 200 us time
constant, and with that charge the power cycle at ss gave 1.248 V of device and
node excess on DUMP_SOURCE, against 1.004 V and 0.772 V in its own bench. Run
straight after the plain pulse it gives 1.004 V and 0.772 V again.

Clock and step size
-------------------

The clock is an XSPICE square source of 1 MHz with 1 ns edges behind its 1 kOhm
source resistance, and the 5 fF on the pin is gone. The bridge that reads the
pin draws no current, so the capacitor only set a 5 ps time constant. A pulse
source registers its corners as breakpoints, after which ngspice cuts the next
step to a tenth and regrows it by doubling, and the 5 fF held the steps near
16 ps after each corner. The square source sets temporary breakpoints, which
cut the integration order but not the step. Between events the run now takes 18
time points per microsecond against 60 before.

The edges are now exact. The sequencer sees each edge at its end, 1 ns after it
starts and 0.5 ns after the pin crosses half the supply, unless another event
puts a time point inside it. With the pulse source,
steps that depended on the circuit's own activity placed the sampled edge up to
a nanosecond apart, and in the pulse bench at VDDH 3.0 V the cathodic phase came
out 1.01 ns shorter than the anodic one at tt and 1.26 ns shorter at ff. Now
both phases last 40 us to within 5 ps at ss, tt and ff, which took 1.0 pC
and 1.3 pC of bench error out of net_charge_pc at tt and ff.

The maximum step is 250 ns in the pulse, supply and start-up benches, where
ngspice chose 50 ns from the print step. No figure is read from the flat
stretches that this affects.

The review decks maxwidth and windup take the same clock from the shared drive
file and were not run again. The dump_early deck keeps its own drive with the
clock through a kit buffer.

What was tried
--------------

Each attempt below was run on the EN-drop bench at ss, -20 C, 3.0 V (34 us,
whole circuit with the core extracted) as it stood before these changes. The
CPU times come from a machine shared with other simulations and vary by up to
43 % between identical runs, so the time points and Newton iterations are the
better measure.

=========================================  ===========  ==========  ========  ============================================
attempt                                    time points  iterations  user CPU  figures
=========================================  ===========  ==========  ========  ============================================
as it was                                  7,255        29,037      150 s     enable_safe 0.02596 us, excess 0.17885 V
itl4 = 40                                  7,255        29,037      128 s     identical: no step failed on iterations
the 5 fF on the clock pin removed          6,534        27,144      119 s     the same
1 pF on the clock pin                      9,756        33,894      140 s     not read
square source, 5 ns edges                  6,162        26,640      151 s     enable_safe 7.6 ps later
square source, 1 ns edges                  6,214        26,608      161 s     the same as with the 5 fF removed
the same, maximum step 250 ns              5,957        26,123      134 s     the same
and trtol = 10 in .options                 5,957        26,123      95 s      identical
and maxord = 3                             5,957        26,123      118 s     identical
and xtrtol = 3                             4,299        20,167      101 s     excess 0.17288 V, 6.0 mV lower
and xtrtol = 7                             3,375        17,011      85 s      excess 0.17303 V, enable_safe 0.02617 us
uic, no operating point at t = 0           6,538        27,132      131 s     enable_safe 0.02588 us
=========================================  ===========  ==========  ========  ============================================

The t = 0 operating point fails at DUMP_ON_N_STACK2 with a singular matrix,
then in gmin and source stepping, and ends in a transient operating point. It
costs about 2.5 s of the 150 s run, which uic saves. It was kept, so that every
run starts from a solved operating point and not from every node at zero.

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit,
so trtol in .options does nothing, and only the control variable xtrtol moves
it. At 3 or 7 the node-stress peak of the EN drop came out 6 mV low at ss,
three times a tenth of its margin, so the start-up bench keeps 1. The pulse
bench at ss with xtrtol = 7 kept every figure within a hundredth of its margin
in 5,603 time points against 8,923, but the same deck at tt stopped at 3.8 us on
a timestep too small in the deep n-well diode of the cascode cell's isolbox,
as looser settings did in the first attempts above.
The pulse and supply benches therefore keep trtol at 1 as well.

CPU time
--------

User CPU from GNU time around ``signoff sim`` of each run, post step included,
on the shared machine, and the accepted time points of each run. The whole circuit is simulated with the
core extracted and the bias, DAC and bridge as schematics. The pulse at the
slow corner's own VDDH is the same simulation as the one at 3.0 V. The pulse
bench at ss was run more than once, and its second run before and its second
run after ran side by side, 254 s against 198 s.

=========================  ======================  ======================  ======================
run                        ss, -20 C, 3.0 V        tt, 27 C, 3.3 V         ff, 85 C, 3.6 V
=========================  ======================  ======================  ======================
before: pulse at 3.0 V     239, 254 s; 13,708      198 s; 13,550           223 s; 13,356
before: pulse at own VDDH  same run as at 3.0 V    226 s; 13,593           229 s; 13,533
before: startup            160 s; 10,300           155 s; 10,225           151 s; 10,131
before: startup_reverse    267 s; 14,286           285 s; 14,007           263 s; 13,813
before: vdd_loss           242 s; 13,403           265 s; 13,009           254 s; 12,838
before: enable_drop        151 s; 7,255            111 s; 6,987            132 s; 6,896
before: code_step          122 s; 5,722            96 s; 5,524             80 s; 5,475
before: supply                                     115 s; 7,604
after: startup             634 s; 36,439           631 s; 35,626           642 s; 34,881
after: pulse at 3.0 V      149, 198, 213 s; 8,923  135 s; 8,552            153 s; 8,304
after: supply                                      139 s; 5,497
=========================  ======================  ======================  ======================

The runs before took 4,200 s together, 70 core-minutes, in 22 runs, and the
seven runs after take about 2,500 s, 42 core-minutes. Counted at the slow
corner's times for every corner, with the slowest pulse run, they
take 2,680 s, 45 core-minutes.

Every figure of these benches moved by less than a tenth of its margin at ss,
tt and ff. The largest moves were the node stress of the EN drop at ff, from
0.1874 V to 0.1881 V, code_step_up at tt, from 1.683 us to 1.731 us, and
enable_charge, 0.7 pC higher at every corner. The power cycle's charge before
EN now counts from the start of its own span and no longer from t = 0.
