Interlock sense nodes driven below VSS
======================================

The sense inverters of the interlock (HIGH_ON_*, LOW_OFF_*, HIGH_FULL_*, DUMP_CONDUCTS) hold one state only through a weak device.
In the first landed interlock the transistor gated by such a node sat next to the output of its series stack, so when the other input switched, the stack node's charge reached the sense node through that transistor's gate capacitance.
In the pulse bench HIGH_ON_ACT and HIGH_ON_RET fell to -0.85 V at tt, VDDH 3.0 V when SHORT released in WARM's last cycle, and to -1.1 V at ff, 85 C, 3.6 V, where a 3.3 V device saw 4.7 V from drain to source.
LOW_OFF_ACT and LOW_OFF_RET dipped the same way when DUMP_H rose.
Every sense transistor now sits at the rail end of its stack, and the dump's sense node is buffered by two inverters before it enters a stack, because the hold NOR would otherwise have two sense nodes in one stack.
The low sides' gates were held off only by the slow 0.5/3 um pull-down and reached -0.45 V when the shorts closed.
A 1/0.6 um NMOS gated by LOW_OFF_* now clamps each gate to VSS once it is below 2/3 VDDH, and the shorts close in about 15 ns instead of 5 ns.
In the hbridge bench the sense nodes and the low sides' gates now stay within 0.24 V of the rails at tt, ss, ff and the sf crossing.
Two kinds of node still go up to 0.45 V beyond a rail for a fraction of a nanosecond.
These are the internal nodes of series stacks, which take the channel charge of the last device to turn off, and the level shifters' latch nodes, which the input's falling edge pulls below VSS through the 8 um pull-down before the weak load takes over.
