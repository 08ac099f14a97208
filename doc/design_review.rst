Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer had only the
specification and the plan, and worked concrete cases through them by hand. A
second reading of the plan added R11. Every finding below was taken into the
design. The last column names the run or test that covers it, and says where
that run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - With the servo closed through the gate capacitance of V_DAC, the gain
       from V_DAC to Y moves from about 15 at code 1 to 0.2 at code 255. A loop
       tuned for margin at code 1 settles in 10 us to 0.2 ms at code 100, which
       is far longer than the 8 cycles of WARM.
     - rows fail
     - The replica branch copies the output branch. The DAC current flows into
       MRC (M2/50), MR's gate is tied to MRC's drain (V_DAC), and a second
       op-amp holds Y at V_SET through MRC's gate.
     - rows replica_margin_code1 and replica_margin_code255 (loop bench broken
       at MRC's gate), and the code step 0 to 255 and back in the startup bench
   * - R2
     - At code 255 with the sink at 2.5 V, M2 carries 2.4 V. Impact ionisation
       in the kit's model gives 1 to 2 uA from drain to substrate that rises
       with voltage, which alone brings Rout to about 0.15 MOhm.
     - rows fail
     - M2 and MRC sit in isolated p-wells with body tied to source, so the
       avalanche current returns through M1 and is regulated.
     - row rout at every corner (output bench to 2.5 V), and the planted fault
       that ties M2's body to VSS, which brings Rout to 0.13 MOhm at tt
   * - R3
     - VDD lost mid-phase, or VDDH up before VDD, leaves the cross-coupled
       level shifters in their last or a random state. The sink can keep
       drawing current into the electrode, or a high side and a short on one
       pin can meet.
     - damages the load
     - A VDD-present detector on the VDDH side forces the safe state (high and
       low sides and DUMP off, shorts on, sink off). The level shifters power
       up off.
     - startup bench: both supply orders, VDD lost mid-phase, with the
       electrode charge and the peak VDDH current printed
   * - R4
     - At VDDH of 3.6 V every full-swing gate sees 3.6 V, above the 3.3 V
       rating.
     - not adopted
     - The kit's own I/O cells run the same devices at 3.0 to 3.6 V with
       full-swing gates. No node is boosted above VDDH or below VSS, and the
       op-amp outputs are clamped near 2 V.
     - the startup bench prints the largest HV V_GS and V_DS and the pin
       voltages for each of its events
   * - R5
     - The level shifter is weakest at sf, -20 C, VDD 1.08 V and VDDH 3.6 V,
       a pairing no corner makes. A bridge gate stuck on after CATHODIC puts DC
       into the electrode.
     - blocks function
     - The shifter is sized for that crossing.
     - level-shifter block bench at the crossings (make crossings, recorded in
       the crossing table): 4.1 ns rising and 3.6 ns falling at sf, -20 C,
       VDD 1.08 V, VDDH 3.6 V
   * - R6
     - A phase longer than the electrode's R*C lifts the driven pin above VDDH
       at the next phase. At code 40 and 400/6/400 us, E_RET reaches about
       3.8 V and net charge is near 1%.
     - degrades charge balance
     - The datasheet gives the safe widths, and the pulse bench prints the
       highest pin voltage.
     - make review, case maxwidth (figures below); the safe widths wait for
       the datasheet (listed as pending)
   * - R7
     - A gap of 20 to 40 ns between DUMP opening and a low side closing starves
       M2. The op-amp slews, and the current overshoots by about 20% and takes
       about 1 us to recover.
     - degrades settling
     - An HV interlock releases DUMP only once a low side is on, and closes
       DUMP before the low side opens.
     - rows settling and net_charge; make review, case dump_early (figures
       below)
   * - R8
     - MR as one small unit has sigma(dV_T) near 2 mV against M1, which gives a
       step of about 0.9 LSB near code 20 at one sigma.
     - degrades margin
     - MR is 2 units of M1's 12.8/4 um unit, placed in M1's array.
     - stretch row inl_mismatch
   * - R9
     - Switch resistance was budgeted cold. Hot, a 60 Ohm switch becomes 85 to
       105 Ohm, and the code-100 compliance margin at 3.0 V falls to 0.06 V.
     - degrades margin
     - R_on of 60 Ohm or less is met at ss, 85 C and 3.0 V.
     - rows settling and net_charge at 3.0 V; the hbridge block bench at the
       ss, 85 C, 3.0 V crossing (44.3 Ohm high side, 37.9 Ohm low side)
   * - R10
     - The stretch net-charge row (40 pC) can't close with 100 pC of edge
       transients.
     - minor
     - Edges are budgeted at 20 pC each and matched between phases. A stretch
       miss is printed with its figure.
     - stretch row net_charge_stretch
   * - R11
     - At the end of a pulse, SHORT turns DUMP on for one cycle and then off
       with both low sides off. An interlock that releases DUMP only once a low
       side is on keeps DUMP closed through SHORT and IDLE, so the sink draws
       its full current from VDDH indefinitely. No row sees it.
     - wastes supply
     - The interlock holds DUMP only while CATH or ANOD is asserted. Otherwise
       DUMP follows its own command.
     - the project's own row idle_supply: current from both supplies in IDLE
       after a code-100 pulse, at most 200 uA at every corner (pulse bench)

Review of the first landed circuit
----------------------------------

A second review read the netlists and waveforms of the first whole circuit at
tt and at ff, 85 C, VDDH 3.6 V, ran 20 mismatch samples at typical, and tried a
new user's set-up. Its findings and their repairs are below. Where a covering
run gives a figure, the figure comes from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1
     - In the interlock, the device gated by a weakly held sense node sat next
       to the stack output, so the stack node's charge landed on the sense
       node. HIGH_ON_ACT and HIGH_ON_RET reached -0.85 V at tt, VDDH 3.0 V and
       -1.1 V at ff, 85 C, 3.6 V (\|V_DS\| 4.71 V, \|V_GS\| 4.31 V). The low-side
       gates dipped to -0.45 V when the shorts closed.
     - risks silicon
     - Every device gated by a sense node sits at the rail end of its stack,
       the dump's sense node is buffered before it enters a stack, and each
       low-side gate is clamped to VSS by a 1/0.6 um NMOS once it is off.
     - hbridge block bench at tt, ss, ff and the sf crossing (sense nodes
       within 0.24 V of the rails); the project's own rows
       pulse_device_excess and pulse_rail_excess at 0.2 V, not yet met (0.41
       to 0.45 V, from stack-node channel charge and the level shifters'
       latch nodes; a second attempt, described in the note on nodes beyond
       the rails in the pulse bench, reached 0.21 to 0.27 V and is not
       adopted)
   * - C2
     - The driven pin's high side closed before the return pin's low side, so
       the floating return pin rose to VDDH plus the stored I*T/C: 3.43 V at
       tt, 3.0 V and 3.99 V at ff, 85 C, 3.6 V.
     - risks silicon
     - At a phase start the return pin's low side closes first with the dump
       still on, the driven pin's high side closes once that low side
       conducts, and the dump opens once the high side is fully on.
     - pulse bench: E_RET peaks at 3.10 V at tt, 3.0 V and 3.75 V at ff,
       3.6 V, 0.10 to 0.18 V above VDDH at the start of ANODIC (listed in
       signoff/pending)
   * - C3
     - The DAC's steering broke before it made at the major carries: the
       steering nodes jumped 0.38 V and the cascode gate VC 43 mV, and
       mismatch sample 3 stopped on a timestep too small at the step from
       code 39 to 40, which left DNL and monotonicity unmeasured.
     - blocks rows
     - A DAC level shifter of its own drives each steering gate from its own
       latch node with a slow rise and a fast fall, so the switch that turns
       on closes first.
     - rows dnl and monotonic over all 20 samples (0.304 LSB, no step that
       does not rise); dac_carry block bench at three corners (steering nodes
       within 33 mV)
   * - C4
     - Full scale followed the random offset between X and Y at 1.1 % per
       mV: sigma 4.8 %, from -10.7 % to +9.8 % over 20 samples.
     - degrades the product
     - Both op-amps' input stages were resized (loads 2/16 um, followers
       64/4 um, their sources 16/16 um, pair 36/3 um), which gives
       sigma(V_X - V_Y) of 1.13 mV and a full-scale sigma of 1.29 %.
     - the project's own row full_scale_spread: three sigma of the signed
       full-scale error over 20 samples within 5 %
   * - C5
     - EN low stopped the sink at once, but the bridge kept its phase state
       until the sequencer's break cycle, 1.1 to 2.0 us later, with both pins
       floating near VDDH.
     - degrades safety
     - The bridge's level shifters and its short request are enabled by ENH
       as well as by the VDD-present detector, so EN low forces the safe
       state in the HV domain.
     - EN drop in the startup bench with the project's own rows enable_safe (0.2 us) and
       enable_charge; hbridge block bench (safe within 15 ns at tt, ss, ff
       and sf)
   * - C6
     - In IDLE the sink had no path and the main op-amp drove M2's gate to
       its clamp. When WARM closed DUMP at code 255 the sink drew over 5 mA
       from VDDH for 0.4 us (9.6 mA peak).
     - wastes supply
     - The bridge flags SINK_IDLE while neither the dump nor a low side
       conducts, and a 1/0.6 um NMOS in the core holds M2's gate at VSS
       meanwhile.
     - make review, case windup at tt, VDDH 3.0 V, code 255 (2.70 mA peak
       against 2.67 mA settled); the pulse bench prints the peak VDDH current
       at WARM and at the phase edges
   * - C7
     - The loop bench held SINK with an ideal source. With the electrode
       reached through the low side, the main loop at code 255 moved from
       1.42 to 1.04 MHz and from 83.6 to 78.9 degrees.
     - degrades margin
     - SINK is loaded with the bridge in its cathodic state and the
       electrode, at an operating point where the DC hold on SINK carries no
       current. At code 255 the electrode is taken as charged so that SINK
       sits at 0.5 V, since no mid-phase charge keeps a 2.55 mA sink in
       compliance through 2 kOhm.
     - loop rows at tt, ss and ff (main loop 82.7 degrees or more, replica
       loop 57.3 degrees or more)
   * - C8
     - make pulse, the first command a new user runs, failed on a fresh
       machine because the post steps called a Python without scipy. The
       README's results came from an earlier revision.
     - user-facing
     - The Makefile sets up its own Python environment in build/venv and puts
       it first on the path of every step, checks PDK_ROOT and the machine's
       tools before netlisting, and writes the plot into build/. The results
       table is written from one named run.
     - make pulse on a fresh clone with an empty HOME
   * - C9
     - CI took 53 minutes against 30, set by the start-up bench at ss (42
       minutes in one 240 us transient).
     - blocks the check
     - The clock reaches the sequencer's bridge through 1 kOhm into a flop's
       load instead of a kit buffer, the whole-circuit decks factor with KLU,
       the start-up bench is split into one bench for each case, and the
       linearity bench spends fewer points at its code edges. The cases later
       went back into one run, each measured over its own span, with a clock
       source that costs few steps.
     - CI time of the landing
   * - C10
     - The linearity bench's samples ran ahead of the operating points by up
       to 0.09 LSB at code 128, against the 0.03 LSB it stated.
     - degrades margin
     - Holds of 1.2 us + 7 us/sqrt(code) with the step capped at 0.25 us.
     - operating-point deck of linearity_gen.py at 8 codes and three corners
       (within 0.028 LSB)

The review's two recorded runs of the plan's findings are made by
``make review`` (configuration benches/review.toml, outside CI), at tt and
VDDH 3.0 V.

R6, maximum width. A full 400/6/400 us run was not made. A stand-in of code 40,
40/6/40 us into 2 kOhm and 10 nF has the same I*T/C of 1.6 V and the same T/RC.
E_RET reached 3.63 V, 0.63 V above VDDH, and stayed more than 0.3 V above it for
10.7 us. About 0.60 nC went back into VDDH through the high side's drain
junction (about 6 nC at 100 nF), the net charge was 3.78 %, and the current
settled 9.3 us after the anodic start. The safe widths belong in the datasheet,
which is not written yet.

R7, DUMP early. With CATH and ANOD rising 50 ns after DUMP falls, the sink did
not starve (SINK stayed at 0.91 V or more), the current peaked at 1.0012 mA,
settled in 0.104 us, and the net charge was 0.011 %. Before the bridge held the
dump for about 150 ns after DUMP falls, the same case settled in 0.55 us with
15 % and 18 % overshoot.

Node stress
-----------

The start-up bench prints how far any HV device's \|V_GS\| or \|V_DS\| goes
beyond VDDH and how far any node goes beyond a rail over each of its events, the
plain code-100 pulse among them, and the project holds both to 0.2 V at every
corner. The faults below were found with those figures
after the repairs of the second review. The notes "Nodes beyond the rails in
the pulse bench" and "Nodes beyond the rails while the supplies come up and go
down" record each attempt.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - The level shifters' latch nodes fell 0.32 to 0.43 V below VSS when a
       pull-down turned off, and interlock stack nodes went 0.3 to 0.45 V
       beyond a rail from the channel charge of the device above them.
     - risks silicon
     - 2/0.6 um keepers on each latch node, gated by the other one, and a
       4x4 um capacitor from each stack node to its stack's rail.
     - pulse at ss, tt and ff
   * - S2
     - The DAC's BIT2_N, BIT5_N and BIT6_N rose 0.27 V above VDDH at ff,
       kicked through the last inverter's gate while only its weak device held
       the output.
     - risks silicon
     - 5x5 um capacitors from OUT and OUT_N to VDDH in the DAC's shifter.
     - pulse at ss, tt and ff; dac_carry at ss, tt and ff
   * - S3
     - The low sides' gates fell 0.23 V below VSS at ff when the shorts closed
       and the pins fell 3.6 V in 0.5 ns.
     - risks silicon
     - A series 4/0.6 um hold gated by LOW_PRE and LOW_OFF, with a capacitor
       and a bleeder on its stack node.
     - pulse at ss, tt and ff; bridge block bench at ss
   * - S4
     - On EN falling, the bias copies' cascode nodes fell to -0.51 V, X and Y to
       -0.37 and -0.46 V, and the shifters' EN_SOURCE to -0.30 V.
     - risks silicon
     - Clamps gated by ENH_N on the bias nodes and by ENB on X and Y, and a
       5x5 um capacitor on EN_SOURCE.
     - EN drop in the startup bench at ss, tt and ff
   * - S5
     - With EN low, the DAC's C nodes floated near 1.1 V and followed a
       falling VDDH to -2.2 V at ff, and interlock stack nodes to -1.8 V and
       +1.7 V.
     - risks silicon
     - C nodes held at VSS and S nodes, RA and VC at VDDH while the DAC is off;
       stack nodes held by NMOS to VSS or by a held-off PMOS diode to VDDH.
     - power cycle in the startup bench at ss, tt and ff
   * - S6
     - When VDD returned in a cathodic phase, CATH_HN fell with both devices of
       the HIGH_PRE stack off and pulled its nodes to -0.35 V at ff, and the
       low side's gate was kicked 0.22 V above VDDH as the shorts opened.
     - risks silicon
     - 1/0.6 um keepers on the second stack nodes, gated by CATH_H and ANOD_H,
       6x6 um capacitors on the first, and 12/0.5 um pull-ups on the low
       sides' gates.
     - VDD loss in the startup bench at ss, tt and ff
   * - S7
     - With the DAC's power-down holds, releasing the C nodes at EN rising
       took them to -0.34 V while VC fell, so the bit-0 cascode saw 0.37 V
       beyond VDDH when VDD returned at ss and 0.25 V in the pulse at ff.
     - risks silicon
     - The C nodes are held until VC has come down (a NAND of ENH and
       VC_DOWN), with the ENH device at the rail end of its stack.
     - pulse, EN drop and VDD loss in the startup bench at ss, tt and ff
   * - S8
     - While VDD ramps up before VDDH, HV gates driven from VDD (the
       VDD-present detector, the shifters' inputs, DUMP) sit at VDD with VDDH
       at zero, 1.08 to 1.32 V beyond it.
     - minor
     - None inside the IP: it would take gating every VDD-domain input from
       VDDH's presence. A gate at 1.32 V is far inside the devices' rating.
     - startup rows, listed unmet in signoff/pending

Drawing the core
----------------

The core's op-amp, sink array and cascode cell were drawn as three leaf cells,
and the faults below were met while drawing and extracting them. The core's
topology did not change (L7 resized devices inside the op-amp), so the plan
was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - L1
     - The first sink array joined its rows through one 2 um Metal3 strap at
       each end for X and for VSS. With wire resistance extracted, full scale
       fell 4.7 % at tt, since M1 is only 31 Ohm at code 255.
     - degrades the product
     - A 3 um Metal4 strap over every source and drain column, gathered by a
       Metal5 plate for X and one for VSS. Full scale is then 0.17 % low.
     - output bench in signoff/core.toml, sink extracted with resistance
   * - L2
     - klayout-pex left each isolbox's NWell ring on a net joined to the cell
       only through capacitors, which gives ngspice no DC path.
     - blocks rows
     - An n+ tap in an NWell widened past each box, joined to the ring.
     - ``make pex`` refuses a net held only by capacitors
   * - L3
     - signoff's LVS refuses the isolbox, and the kit's KLayout LVS deck leaves
       the isolbox's n-side on an unnamed net.
     - blocks the check
     - The kit's deck stands in (``make lvs-cascode``) on a CDL that gives each
       n-side a net of its own; the VDDH tie is seen in the klayout-pex netlist.
     - ``make lvs-cascode``; pending row core:lvs:sentrode_cascode
   * - L4
     - The first op-amp layout broke 685 rules of the kit's deck: Via1 off the
       5 nm grid, Via2 without an endcap at Metal2 line ends, and Metal1
       notches where source strips met a tie row.
     - blocks the check
     - Via centres on a 10 nm grid, wires on 5 nm, Metal2 past the trunks it
       meets, tie rows 0.5 um beyond their devices.
     - drc in signoff/core.toml
   * - L5
     - Magic's extraction of the sink holds 180 transistors (102 units and 78
       dummies), which made the code-100 pulse at tt 307 s against 251 s with
       the fingers merged, on a CI that must stay within 30 minutes.
     - blocks the check
     - The whole-circuit configuration takes the sink and the cascode from
       klayout-pex with parallel fingers merged as LVS merges them; the core's
       own configuration keeps Magic's extraction with wire resistance.
     - CI time of the landing
   * - L6
     - The planted fault that ties M2's body to VSS in the schematic no longer
       reaches a simulation once the cascode is drawn, because the rows run on
       its extraction.
     - test gap
     - Kept and listed as a miss. A new circuit fault (the DAC's bias copy
       drawn 10 % wide) moves the full-scale spread, and the layout fault
       shorts MR's drain to X in the sink array.
     - faults in signoff/sentrode.toml and signoff/core.toml
   * - L7
     - With the op-amps extracted finger by finger, the full-scale spread over
       the 20 fixed seeds was -5.07 to +4.96 %, outside the project's 5 %;
       the schematic had left three sigma at 4 %.
     - degrades the product
     - Both op-amps' input stages grown where their offset comes from: pair
       72/3 um, followers 48/8 um, loads 4/16 um, with a 44 x 44 um Miller
       capacitor to keep the replica margin and followers and loads chosen to
       keep the pair in saturation at ff, 85 C. The op-amp was redrawn.
     - the project's own row full_scale_spread and the four margin rows, on
       the extracted core; fault dac_bias_copy_wide, judged once its row
       passes

Review of the plan for the trim
-------------------------------

The plan's sections on the per-chip trim and on CI's budget were reviewed
before they were built, by a reader who had the specification, the plan and
the landed netlists. T1 and T5 are built and covered. T2 and T4 concern the
drawn bias and bridge leaves and the modes, which are not built yet, and their
covering runs do not exist yet. T3's hold is not built, and the shipped
sequencer fails its case. Each of the three stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - T1
     - CI spent 222 core-minutes against 150, which is 111 minutes on a
       2-core machine before the build and the flow, and the trim, the modes
       and more drawn leaves would add about 90. The 23 linearity runs took
       about 77 core-minutes, and the whole-circuit benches powered up from
       zero once for every event, with three of every four time points spent
       on the clock's edges.
     - blocks the check
     - The whole-circuit runs take the op-amp with its fingers merged (20
       devices for 70). The supply events share one power-up in one transient
       for each corner, each measured over its own span, and the pulse bench
       runs only at VDDH 3.0 V. The clock source no longer cuts the time step
       at its edges. The linearity bench takes a charge tolerance of 30 pC, so
       the step regrows at once after a code edge. The loop bench skips plain
       Newton before each AC operating point. The trim runs in one ngspice
       session from stored initial guesses.
     - CI's own wall time and user CPU, in the README's table
   * - T2
     - A bias leaf row that holds V_SET to 2 % of 80 mV fails at every layout,
       since rppd's sheet resistance and temperature coefficient give 87.4 mV
       at ss, -20 C and 72.8 mV at ff, 85 C. A bridge row over the worst
       switch would include the dump's diode-connected PMOS, which drops about
       2 V at full scale.
     - blocks a row
     - The bias leaf's row holds IB_DAC/IREF, which its layout sets, and the
       bridge leaf's row holds the high, low and short switches.
     - not built yet: the rows of the drawn bias and bridge leaves
   * - T3
     - A code step down ends on MR's subthreshold slope: 255 to 1 takes about
       20 us to 1 %, 0 to 1 about 100 us, which no fixed gap or WARM's 8
       cycles covers, and a fixed longer gap breaks the 6 us interphase.
     - blocks a row
     - The sequencer holds the sink in the dump for a time looked up by the
       target code whenever the code falls or leaves 0, and adds nothing for
       equal codes.
     - failing with the shipped sequencer's fixed WARM; the hold and the
       steps-down bench are not built
   * - T4
     - An asymmetric pulse lifts the return pin to VDDH + Q/C - I2 (R + R_on)
       at its second phase: code 255 then 25 into 500 Ohm and 100 nF gives
       +0.89 V, and the high side's drain junction conducts. The datasheet's
       rule of T <= R C whatever the code does not hold for unequal codes.
     - risks silicon
     - The safe first-phase width is T1 <= R C code_second / code_in, stated in
       the datasheet, and the modes run at the widest width that it allows.
     - not built yet: the modes transient's pin and stress figures
   * - T5
     - The trim range was skewed the wrong way for a gain (-8.0 to +7.75 %,
       where a chip at 0.924 of nominal needs +8.2 %), legs sized like the
       bias copies would give a step sigma of about 1.2 steps at the carry from
       -1 to 0, and a binary search would measure neither the steps nor the
       range.
     - risks yield
     - 0.27 % steps from -8.6 to +8.3 %. The legs are 80.5 um long at the
       reference's density, in strong inversion, weighted by width with each
       width set in simulation for its narrow-width loss, and steered between
       the DAC and a dump to VDDH so that no leg's drain floats. The trim bench
       steps all 64 codes.
     - the trim bench's fifteen rows at three corners and over 20 fixed-seed
       samples, and the planted fault trim_sign_leg_true
