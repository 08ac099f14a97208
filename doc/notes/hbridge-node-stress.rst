Nodes beyond the rails in the pulse bench
=========================================

The rows pulse_device_excess and pulse_rail_excess hold every HV device's \|V_GS\| and \|V_DS\| within 0.2 V of VDDH, and every node within 0.2 V of VDDH and VSS, in the code-100 pulse at the corner's own VDDH.
The rows enable_drop_* and vdd_loss_* hold the same in a code-100 cathodic phase while EN falls or VDD is lost and comes back.
This note records where the excess sat and what three attempts did to it.
The third attempt is in the schematics, and so is the third attempt on the VDD-loss rows, which holds them within 0.2 V at all three corners.

Attempt 1
---------

The sense transistors were moved to the rail end of their stacks (see "Interlock sense nodes driven below VSS").
The pulse bench still gave 0.45 V at ss, -20 C, 3.0 V, 0.41 V at tt, 27 C, 3.3 V and 0.43 V at ff, 85 C, 3.6 V.
EN drop gave 0.42 to 0.51 V and VDD loss 0.56 to 0.69 V, worst at ss.

Where the excess sat after attempt 1
------------------------------------

At ss the PMOS stack nodes SHORT_PRE_ACT_STACK and SHORT_PRE_RET_STACK rose 0.45 V above VDDH, and SINK_IDLE_STACK1, HIGH_REQUEST_ACT_STACK, HIGH_REQUEST_RET_STACK, HOLD_ACT_STACK and HOLD_RET_STACK rose 0.31 to 0.34 V.
The NMOS stack nodes DUMP_ON_N_STACK1, DUMP_ON_N_STACK2, HIGH_PRE_ACT_STACK1, HIGH_PRE_RET_STACK1, LOW_PRE_ACT_STACK and LOW_PRE_RET_STACK fell 0.32 to 0.34 V below VSS.
The latch nodes of the bridge's four level shifters fell below VSS by 0.32 V on LA and 0.35 V on LB, and LA in the DAC's shifters for bits 2, 5 and 6 fell 0.38 V.

At ff the latch nodes set the figure, with LB of the bridge's shifters at 0.43 V below VSS and LA at 0.39 V in the bridge's and the DAC's shifters.
The stack nodes reached 0.24 to 0.37 V there.
Thirteen plain gate outputs and sense nodes also went 0.20 to 0.29 V beyond a rail at ff, among them DUMP_ON_N at 0.29 V above VDDH, the DAC's BIT2_N, BIT5_N and BIT6_N at 0.28 V above VDDH, and the low sides' gates GATE_LOW_ACT and GATE_LOW_RET at 0.23 V below VSS.

Cause at the latch nodes
------------------------

When a shifter's input switches, the 8/0.6 um pull-down of the latch node that is low turns off, and its channel and gate-to-drain charge pull that node below VSS.
The only other device driving the node is the weak cross-coupled PMOS load, which is still off at that moment, so nothing holds the node.
A bench of sentrode_levelshift alone, with 100 ps input edges through 500 Ohm and the block bench's output loads, showed LA at -0.35 V and LB at -0.40 V at ss, -20 C, 3.0 V.

The stack nodes float while the device at the rail end is off, and they take the channel charge of the device above them when that one turns off.

Attempt 2
---------

A 2/0.6 um HV NMOS from each latch node to VSS, gated by the other latch node, was added to sentrode_levelshift and sentrode_dac_levelshift.
The NMOS on the low node is still on when that node's pull-down turns off, because the other node has not fallen yet, and it sinks the kick.
In the single-shifter bench a 1/0.6 um NMOS held the latch nodes within 0.11 V of VSS at ss, -20 C, 3.0 V but left 0.21 V at ff, 85 C, 3.6 V.
The 2/0.6 um NMOS held them within 0.07 V at sf, -20 C, 3.6 V and within 0.18 V at ff.
The DAC's shifter with the 2/0.6 um NMOS stayed within 0.16 V of VSS at ff.
The block bench of the level shifter at sf, -20 C, VDD 1.08 V and VDDH 3.6 V gave 4.3 ns rising, 4.3 ns falling and 5.5 ns from ENH to OUT low, against 4.1, 3.6 and 5.0 ns without the NMOS, and OUT stayed low at power-up.

Together with these NMOS, a 4x4 um cap_cmim (24 fF) was added from each of 19 stack nodes to the rail of its stack, 11 PMOS stack nodes to VDDH and 8 NMOS stack nodes to VSS.
The pulse bench then gave 0.21 V at ss, -20 C, 3.0 V, 0.24 V at tt, 27 C, 3.3 V and 0.27 V at ff, 85 C, 3.6 V, against 0.45, 0.41 and 0.43 V before.
Settling, net_charge, function and idle_supply stayed met at all three corners.
At ss SHORT_OFF_ACT and SHORT_OFF_RET were left at 0.21 V above VDDH and HIGH_ON_RET at 0.20 V below VSS.
At tt the DAC's BIT2_N, BIT5_N and BIT6_N were left at 0.22 to 0.24 V above VDDH, and SHORT_OFF_ACT, SHORT_OFF_RET and HIGH_ON_RET at 0.21 V.
At ff the DAC's BIT2_N, BIT5_N and BIT6_N were left at 0.25 to 0.27 V above VDDH, GATE_LOW_ACT and GATE_LOW_RET at 0.23 V below VSS, DUMP_ON_N at 0.21 V and HIGH_ON_RET at 0.20 V, with about 15 more nodes between 0.17 and 0.20 V.
The bridge block bench with both changes at ss, -20 C, 3.0 V kept no gap and no overlap.
In that bench EN_SOURCE of one level shifter fell to -0.30 V when VDD was lost at 110 us, an event the pulse bench does not have, and the bench was not run without the changes to compare.
A capacitor on a stack node can share its charge with the gate's output when the outer device turns on while the stack node sits at the other rail, and this was not examined beyond the function rows and the bridge block bench.

The nodes left were the DAC's slow BIT_N drivers, the low sides' gate drivers and the weakly held sense nodes, each of which sets a switching order in the DAC or the bridge.
Attempt 2 was not put in the schematics, because the figure stayed above 0.2 V at all three corners.

Attempt 3
---------

This is the third attempt on the pulse rows and the second on EN drop and VDD loss.
The changes of attempt 2 were rebuilt from this note.
The note did not name its 19 stack nodes, so the 4x4 um capacitor went on 21, the 13 PMOS stack nodes to VDDH (DUMP_ON_N_PULLUP1 to 3, LOW_PRE_*_PULLUP, HOLD_*_STACK, HIGH_REQUEST_*_STACK, SHORT_PRE_*_STACK, SINK_IDLE_STACK1 and 2) and the 8 NMOS stack nodes of DUMP_ON_N_STACK1 and 2, LOW_PRE_*_STACK and HIGH_PRE_*_STACK1 and 2 to VSS.
The pulse bench then gave 0.21 V at ss, 0.24 V at tt and 0.27 V at ff, as attempt 2 had, with settling, net_charge, function and idle_supply met.
EN drop at ss gave 0.48 V on a device and 0.51 V on a node, and VDD loss at ss 0.47 and 0.51 V.

Each node left was traced in those runs.

- BIT2_N, BIT5_N and BIT6_N rose 0.27 V above VDDH at ff when the code stepped to 100.
  LB_N rises from 0 to 3.2 V in 0.3 ns, and through the gate capacitance of the last inverter it lifts OUT_N before the 2/0.6 um NMOS conducts, while only the 1/2 um PMOS holds OUT_N.
  OUT takes the same kick from LA_N, which set BIT2, BIT5 and BIT6 at 0.24 V above VDDH when EN fell.
- GATE_LOW_ACT and GATE_LOW_RET fell 0.23 V below VSS at ff when the shorts closed after the anodic phase.
  E_ACT and E_RET fall from 3.6 V to 0 in 0.5 ns, and the gate-drain capacitance of the 80 um low sides pulls the off gates down, held only by the 1/0.6 um clamp.
- HIGH_ON_ACT and HIGH_ON_RET fell 0.20 V below VSS as each phase began.
  GATE_HIGH_* falls 1.6 V in 0.3 ns and pulls the sense node down through the gate capacitance of its own inverter while only the 0.3/3 um NMOS holds it.
  The sense node's fast rise that follows lifted SHORT_PRE_*_STACK 0.18 V above VDDH through M118 and M128.
- SHORT_OFF_ACT and SHORT_OFF_RET rose 0.21 V above VDDH at ss in the same way when GATE_SHORT_* rose, held only by the 0.3/4 um PMOS.
- DUMP_ON_N rose 0.21 V above VDDH at ff at the end of the cathodic phase.
  DUMP_H and CATH_HN rise in 0.2 ns and lift DUMP_ON_N and its pull-up stack through the gate capacitance of M22, M28 and M30 before M30 pulls the node down.
- When EN fell, the bias's mirror nodes ND, NM, NS and NP went to 0.51 V below VSS, where their junctions clamp.
  IREF falls in 0.6 ns and turns the cascodes off, and GR's fall over the next 5 ns reaches the floating nodes through the channel capacitance of the 10/10 um mirror devices.
- X and Y of the core went to 0.37 and 0.46 V below VSS as VDAC fell below the threshold of M1 and MR and their gate-drain capacitance pulled the floating drains down.
- EN_SOURCE fell 0.30 V below VSS in the bridge's level shifters and 0.25 V in the DAC's when ENH's fall reached it through M7.

The repairs:

- In sentrode_dac_levelshift a 5x5 um cap_cmim (38 fF) from OUT_N and from OUT to VDDH.
  The make edge of a steering gate is slower by the added load on the 2/0.6 um NMOS, and the break edge on the 1/2 um PMOS slower still, so the make-before-break order holds.
- A 4x4 um cap_cmim from HIGH_ON_* to VSS and from SHORT_OFF_* to VDDH, and a 6x6 um cap_cmim (54 fF) from DUMP_ON_N to VDDH.
- For the low sides' gates a series pair of 4/0.6 um NMOS to VSS, gated by LOW_PRE_* and LOW_OFF_*, with a 4x4 um cap_cmim and a 0.3/10 um NMOS bleeder from its stack node to VSS (see "Low side held off against its own turn-on").
- A 4x4 um cap_cmim from DUMP_ON_N_STACK3 and 4 to VSS.
- In sentrode_bias a 2/0.6 um NMOS from each of ND, NM, NS and NP to VSS, gated by ENH_N.
- In sentrode_core a 2/0.6 um NMOS from X and from Y to VSS, gated by ENB.
- A 5x5 um cap_cmim from EN_SOURCE to VSS in sentrode_levelshift and in sentrode_dac_levelshift.
  In sentrode_levelshift this capacitor and the two keepers of attempt 2 are the only changes.

The runs of attempt 3, in order, gave these figures for the device row and the node row (V), with every other row of the bench met unless said.
Widening the low sides' clamp M58 and M93 to 4/0.6 um stopped the low side's gate at 0.87 V in the pulse bench at ff (see "Low side held off against its own turn-on"), and no figure came out.

.. list-table::
   :header-rows: 1

   * - circuit
     - bench
     - ss, -20 C, 3.0 V
     - tt, 27 C, 3.3 V
     - ff, 85 C, 3.6 V
   * - attempt 2 rebuilt
     - pulse
     - 0.211, 0.211
     - 0.235, 0.235
     - 0.268, 0.268
   * - with the DAC, sense node and DUMP_ON_N capacitors and the series gate hold
     - pulse
     - stopped early
     - 0.236, 0.206
     - 0.193, 0.189
   * - with the hold's stack capacitor and the EN drop repairs
     - pulse
     - 0.200, 0.181
     - 0.194, 0.192
     - 0.189, 0.189
   * - the same
     - EN drop
     - 0.217, 0.179
     - not run
     - not run
   * - with the hold's bleeder
     - pulse
     - 0.182, 0.182
     - 0.192, 0.192
     - 0.190, 0.190
   * - the same
     - EN drop
     - 0.179, 0.179
     - not run
     - 0.210, 0.210
   * - the same
     - VDD loss
     - 0.241, 0.224
     - not run
     - 0.342, 0.346
   * - with DUMP_ON_N's capacitor at 6x6 um, as adopted
     - pulse
     - 0.182, 0.182
     - 0.193, 0.193
     - 0.190, 0.190
   * - the same
     - EN drop
     - 0.178, 0.178
     - not run
     - 0.185, 0.185
   * - the same
     - VDD loss
     - 0.242, 0.224
     - not run
     - 0.342, 0.346

In the second run the hold's stack node fell 0.21 V below VSS at tt when LOW_OFF_* fell, and in the third M152 saw 3.20 V from drain to source at ss, with the gate kicked above VDDH while the stack node still sat 0.06 V below VSS from the last turn-on.
The bleeder returns that node to VSS within a few nanoseconds.
With a 4x4 um capacitor on DUMP_ON_N, EN drop at ff left that node 0.21 V above VDDH, because there CATH_HN rises without DUMP_H and nothing pulls the node down after the kick, so the capacitor became 6x6 um.
In the adopted circuit the pulse bench's worst nodes are HIGH_FULL_* at 0.18 to 0.19 V above VDDH, where the 0.3/4 um PMOS holds the node while GATE_HIGH_* rises.
Settling, net_charge, function and idle_supply were met in every pulse run, the adopted circuit giving 0.070, 0.109 and 0.240 us and 0.015, 0.014 and 0.016 % at ss, tt and ff.
In the adopted circuit EN drop kept enable_safe at 0.025 us at ss and 0.024 us at ff and enable_charge at 21.8 and 25.4 pC, and VDD loss kept vdd_loss_supply at 5.1 uA at both corners.

The level shifter's block bench at sf, -20 C, VDD 1.08 V, VDDH 3.6 V gave 4.3 ns rising, 4.3 ns falling and 6.0 ns from ENH to OUT low, and OUT stayed below 0.18 V at power-up.
The DAC's carry bench gave cascode drain dips of at most 99, 105 and 116 mV, rises of at most 17, 20 and 25 mV and VC dips of at most 12, 12 and 13 mV at ss, tt and ff, within what the steering order gave before, so make-before-break holds.
The bridge's block bench at ss, -20 C, 3.0 V kept no gap and no overlap with the 4x4 um capacitor on DUMP_ON_N and again with the 6x6 um one, with the shorts closing 4.5 ns after EN fell and the dump held 168 ns after DUMP fell.

Attempt 3 on the VDD-loss rows
------------------------------

This attempt starts from the circuit above merged with the power-down holds of "Nodes beyond the rails while the supplies come up and go down", with the core simulated from its layout.
That merged circuit gave 0.365 V on a device and 0.341 V on a node at ss, -20 C, 3.0 V and 0.342 and 0.346 V at ff, 85 C, 3.6 V.
At ff the interlock set both figures, with HIGH_PRE_ACT_STACK1 and 2 at 0.35 V below VSS and M105 at 0.342 V, and GATE_LOW_ACT came next at 0.19 V above VDDH.
At ss the DAC set them, since its C nodes are now released when ENH rises (see "DAC cascode nodes driven below VSS when EN rises"), and the interlock's stack nodes and GATE_LOW_ACT followed at 0.22 V.

The repairs:

- In sentrode_interlock a 1/0.6 um NMOS, M165, from HIGH_PRE_ACT_STACK2 to VSS, gated by CATH_H, and the same, M166, on HIGH_PRE_RET_STACK2, gated by ANOD_H.
  In the level shifter LB falls through the 8 um pull-down while LA rises only through the weak load, so CATH_H crosses mid-rail 3.3 ns before CATH_HN at ss and 3.4 ns before at ff, and the keeper already holds the node when M106 turns off.
  While CATH_H is high M106 is off, so the keeper never reaches HIGH_PRE_ACT.
- STACK1 reaches HIGH_PRE_ACT through M105 alone and cannot have such a keeper, so C169 and C171 grew from 4x4 to 6x6 um (54 fF).
- M54 and M89, the low sides' gate pull-ups, from 6/0.5 to 12/0.5 um.
- In sentrode_dac the C nodes' pull-downs are held on until VC has come down, as that note describes.

The runs, at each corner's own VDDH, gave these figures for the device row and the node row (V).
The second and third circuits were run from the merged circuit's deck with its netlist changed in place, the others from the schematics.
The power-cycle bench is the one with VDDH brought back first.

.. list-table::
   :header-rows: 1

   * - circuit
     - bench
     - ss, -20 C, 3.0 V
     - tt, 27 C, 3.3 V
     - ff, 85 C, 3.6 V
   * - merged
     - VDD loss
     - 0.365, 0.341
     - not run
     - 0.342, 0.346
   * - merged
     - EN drop
     - not run
     - 0.304, 0.219
     - not run
   * - merged
     - pulse
     - not run
     - not run
     - 0.251, 0.191
   * - merged
     - power cycle
     - 0.991, 0.772
     - not run
     - not run
   * - interlock repairs, and ENH_N slowed by a 0.3/10 um NMOS in its inverter
     - VDD loss
     - 0.303, 0.303
     - not run
     - not run
   * - interlock repairs, and the C-node hold with its ENH device next to the output
     - VDD loss
     - 0.200, 0.200
     - not run
     - 0.192, 0.192
   * - interlock repairs, and the C-node hold with its ENH device at the rail
     - VDD loss
     - 0.182, 0.182
     - not run
     - 0.192, 0.192
   * - the same
     - EN drop
     - not run
     - 0.190, 0.190
     - not run
   * - the same
     - pulse
     - not run
     - not run
     - 0.190, 0.190
   * - the same
     - power cycle
     - 1.294, 0.997
     - not run
     - not run
   * - the ENH device next to the output again, with a 2/0.6 um VC_DOWN device
     - VDD loss
     - 0.290, 0.290
     - not run
     - not run
   * - the same
     - power cycle
     - 0.991, 0.772
     - not run
     - not run
   * - the ENH device at the rail, with the held-off PMOS on the stack node, as adopted
     - VDD loss
     - 0.182, 0.182
     - 0.193, 0.193
     - 0.192, 0.192
   * - the same
     - power cycle
     - 0.991, 0.772
     - not run
     - not run
   * - the same
     - EN drop
     - 0.179, 0.179
     - 0.190, 0.190
     - 0.187, 0.187
   * - the same
     - pulse
     - 0.182, 0.182
     - 0.193, 0.193
     - 0.190, 0.190

In the adopted circuit HIGH_PRE_ACT_STACK1 and 2 stayed within 0.06 V of VSS at ss and 0.08 V at ff, against 0.22 and 0.35 V in the merged circuit.
GATE_LOW_ACT rose 0.12 and 0.10 V above VDDH, against 0.22 and 0.19 V, and M152 saw 0.14 and 0.13 V beyond VDDH, against 0.24 and 0.22 V.
The keeper and the larger capacitor went in together, and which of the two does most was not run.
The VDD-loss figure is now set at ss by HIGH_FULL_ACT at 0.18 V above VDDH at the end of the anodic phase, and at ff by HIGH_FULL_RET at 0.19 V, the nodes that set the pulse bench's figure.
vdd_loss_supply stayed at 5.09, 5.11 and 5.16 uA at ss, tt and ff.
The power-cycle bench at ss kept startup_reverse at 8.58 us, and its stress figures at the merged circuit's 0.991 and 0.772 V, set by the sink cascode and SINK.
In the pulse bench with VDDH at 3.0 V the adopted circuit met settling (0.073, 0.097 and 0.206 us), net_charge (0.010, 0.010 and 0.018 %), function (0.008, 0.008 and 0.012 %) and idle_supply (115.7 uA) at ss, tt and ff.
EN drop kept enable_safe at 0.026, 0.024 and 0.024 us and enable_charge at 22.3, 23.5 and 25.9 pC at ss, tt and ff.
The start-up bench at ss gave startup at 8.58 us, with its stress figures at VDD, 1.08 V, as before.

The bridge's block bench at ss, -20 C, 3.0 V, run with the interlock repairs, kept no gap and no overlap (0 ns each).
The shorts closed 4.5 ns after ENH fell, as before, but the high side took 14.2 ns to turn off, against 11.8 ns when the power-sequence repairs were adopted, and the only change on that path is the larger capacitor on HIGH_PRE_RET_STACK1, which the pull-up charges through M70 as HIGH_PRE_RET rises.
The bench's other figures were 36.6 Ohm for the high sides and 24.9 Ohm for the low sides, the dump held 168 ns after DUMP fell, and SINK_IDLE held in IDLE and after VDD was lost.

What is left
------------

VDD loss and EN drop are within 0.2 V at all three corners.
The pulse bench is within 0.2 V at all three corners too.
The margin is small throughout, with HIGH_FULL_* at 0.18 to 0.19 V above VDDH in every bench run and the bridge's latch nodes LB at 0.17 V below VSS at ff.
At ss the DAC's units now reach OUT when the C-node hold lets go, 1.86 us after ENH rises, about 0.15 us later than before, and the start-up bench was run only at ss.
The bridge's block bench at tt and ff, the level shifter's and the DAC's carry benches, and the rows of linearity, output, loop and supply were not run on this circuit.
The clamps on X and Y add the drain junction of a 2/0.6 um NMOS to the loop's sensed nodes, and the loop's margins were not run again.
