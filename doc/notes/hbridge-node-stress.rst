Nodes beyond the rails in the pulse bench
=========================================

The rows pulse_device_excess and pulse_rail_excess hold every HV device's |V_GS| and |V_DS| within 0.2 V of VDDH, and every node within 0.2 V of VDDH and VSS, in the code-100 pulse at the corner's own VDDH.
With the sense transistors already at the rail end of their stacks (see "Interlock sense nodes driven below VSS"), the pulse bench still gave 0.45 V at ss, -20 C, 3.0 V and 0.43 V at ff, 85 C, 3.6 V.
This note records where the excess sits and what two changes did to it.
Neither change is in the schematics, because the figure stayed above 0.2 V at both corners.

Where the excess sits
---------------------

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

What was tried
--------------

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

What is left
------------

The nodes left at ff are the DAC's slow BIT_N drivers, the low sides' gate drivers and the weakly held sense nodes, each of which sets a switching order in the DAC or the bridge.
Their cause was not traced.
Holding them within 0.2 V needs a change at each of them that is checked against the bridge's gap and overlap and the DAC's steering order, together with the two changes above.
