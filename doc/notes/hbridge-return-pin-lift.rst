Return pin lifted above VDDH at a phase start
=============================================

The first landed interlock closed a low side only after the opposite high side was fully on.
In that gap the return pin floated while the driven pin rose to VDDH, so the electrode's stored I*T/C lifted the return pin above VDDH and forward-biased the drain junction of its high side.
The pulse bench showed E_RET at 3.43 V at the start of ANODIC at tt, VDDH 3.0 V, and 3.99 V at ff, 85 C, 3.6 V.
The return pin's low side now closes first on its command, with the dump still closed, and the driven pin's high side closes once that low side's gate is above 2/3 VDDH.
The dump opens only when the driven pin's high side is fully on, so the sink always has a path.
At the end of a phase the dump closes first, and the low side and the high side open together once it conducts.
The pin that the low side connects still floats near VDDH through INTERPHASE, and the low side's rising gate lifts it by about 0.14 V before the low side conducts.

Where the pins went beyond the rails
------------------------------------

The pulse bench was run on the circuit above at tt, 27 C, with VDDH at 3.3 V and at 3.0 V, and at ff, 85 C, 3.6 V, and the pins were read from its raw file with ``python3 -m sentrode.pins``.
E_RET rose 0.173 V above VDDH at tt and 0.179 V at ff at the start of ANODIC, and E_ACT rose 0.077 V and 0.062 V in the second cycle of SHORT.
Both pins fell 0.05 V below VSS at every run.

Three effects are behind these figures.
When the high side of a pin opens at the end of a phase, its 200/0.5 um gate rises by VDDH and lifts the floating pin through the gate-drain capacitance, so E_RET sits about 0.05 V above VDDH through INTERPHASE and both pins sit there through the first cycle of SHORT.
The low side's gate then adds its own lift at the start of ANODIC, and the short's gate adds about 0.02 V when the shorts close.
When the shorts open in the last cycle of WARM, and once while the supplies come up, their falling gates pull both pins 0.05 V below VSS, because nothing else drives the pins at that moment.

Second attempt
--------------

A 1/1 um HV PMOS, M15 in sentrode_hbridge, was placed from E_RET to SINK with its gate on GATE_DUMP and its body at VDDH.
While the dump runs it pulls E_RET down to SINK, about 1 V below VDDH, so the pin no longer floats near VDDH through INTERPHASE and the low side's rising gate starts from there.
At the start of CATHODIC it also passes current from E_RET's high side into SINK until the dump opens, which the dump would otherwise supply, and the electrode current changes by a few microamperes in that window.

.. list-table::
   :header-rows: 1

   * - run
     - E_ACT above VDDH, below VSS (V)
     - E_RET above VDDH, below VSS (V)
     - settling (us), net charge (%), function (%), idle supply (uA) at VDDH 3.0 V
     - device and node excess (V) at the corner's VDDH
   * - ss, -20 C, 3.0 V
     - 0.003, 0.046
     - 0.002, 0.044
     - 0.247, 0.026, 0.014, 115.8
     - 0.182, 0.182
   * - tt, 27 C, 3.3 V
     - 0.004, 0.032
     - 0.003, 0.028
     - 0.319, 0.027, 0.016, 115.7
     - 0.192, 0.192
   * - ff, 85 C, 3.6 V
     - 0.006, 0.023
     - 0.023, 0.019
     - 0.406, 0.031, 0.019, 115.7
     - 0.190, 0.190

The lift at the start of ANODIC fell from 0.17 V to 0.003 V at tt, but at ff E_RET still reached 0.023 V above VDDH there.
At ff with VDDH at 3.6 V the dump holds SINK at 2.44 V, and the low side, whose body is at VSS, does not conduct with its gate at VDDH until the dump opens and SINK falls.
E_ACT's high side closes in that interval, and the 0.4 V left on the electrode from the cathodic phase drives E_RET towards VDDH plus 0.4 V, held back only by M15.
GATE_DUMP's rise as the dump opens then lifts E_RET through M15's own gate capacitance.
The dips below VSS in WARM were smaller but still there, and the phase ends left a few millivolts above VDDH, because a 1/1 um device drains the lift of a 200 um gate too slowly.
The bridge's block bench at tt kept no gap and no overlap, with 29.7 Ohm for the high sides and 25.9 Ohm for the low sides.
The attempt was not kept, because E_RET still left the rails at ff.

Third attempt
-------------

The third attempt kept M15 and grew it to 4/0.5 um, added a second 4/0.5 um HV PMOS, M16, from E_RET to SINK with its gate on ANOD_HN, and made the shorts open one after the other.
M16 is on from the start of ANODIC and carries the anodic current from E_RET into SINK until the low side conducts, so no interval is left in which E_RET floats, and during ANODIC it only sits beside the low side.
The larger M15 drains the lift of a high side's gate at a phase end, and pulls the electrode down from VDDH through E_RET in the first cycle of SHORT.
In sentrode_interlock the pull-ups of SHORT_BUFFER_ACT and SHORT_BUFFER_RET, M122 and M132, became 0.3/2 um and 0.3/1 um, each with a 4x4 um cap_cmim to VSS.
The shorts still close as fast as before, but E_RET's short now opens a few nanoseconds before E_ACT's, so M15 lifts E_RET off VSS first and the electrode carries E_ACT up as its short lets go.
Short runs of the pulse bench to 22 us at tt with VDDH at 3.0 V left dips of 16 mV below VSS with the wider M15 alone, 2.9 mV with E_ACT's short opening late, and 1.3 mV with both shorts' opening slowed as above.
A run to 70 us at ff with VDDH at 3.6 V then showed E_RET within VDDH at the start of ANODIC once M16 was in.

.. list-table::
   :header-rows: 1

   * - run
     - E_ACT above VDDH, below VSS (V)
     - E_RET above VDDH, below VSS (V)
     - settling (us), net charge (%), function (%), idle supply (uA) at VDDH 3.0 V
     - device and node excess (V) at the corner's VDDH
   * - ss, -20 C, 3.0 V
     - 0, 0.0045
     - 0, 0.0046
     - 0.251, 0.041, 0.014, 115.8
     - 0.180, 0.180
   * - tt, 27 C, 3.3 V
     - 0, 0.0012
     - 0, 0.0002
     - 0.326, 0.039, 0.016, 115.7
     - 0.191, 0.191
   * - ff, 85 C, 3.6 V
     - 0, 0.0011
     - 0, 0.0007
     - 0.406, 0.045, 0.019, 115.7
     - 0.189, 0.189

Neither pin rose above VDDH at any corner.
The dips below VSS come from the shorts' last few hundred millivolts of gate swing in the last cycle of WARM, at 4.6 mV at ss, where M15 has only SINK at 1.63 V to work from.
The net charge rose from 8 to 10 pC to 16 to 18 pC, because M15 passes current from E_RET's high side into SINK at the start of CATHODIC until the dump opens, and nothing matches it at the start of ANODIC.
At ff with VDDH at 3.0 V the device figure, which the row does not hold at that supply, was 0.2007 V at the ANOD shifter's latch node LB, against 0.1995 V at the CATH shifter's LB for the circuit before the attempt.
At tt the EN-drop bench kept enable_safe at 0.025 us, enable_charge at 23.1 pC and both stress figures at 0.190 V, and the VDD-loss bench kept vdd_loss_supply at 5.11 uA and both stress figures at 0.193 V.
In the VDD-loss bench E_RET rose 0.050 V above VDDH when its high side opened into the safe state, since M15 and M16 are off there, against 0.191 V at the start of ANODIC for the circuit before the attempt.
The bridge's block bench kept no gap and no overlap at tt, 27 C, 3.3 V, at ss, -20 C, 3.0 V, at ff, 85 C, 3.6 V and at sf, -20 C, 3.6 V with VDD at 1.08 V.

.. list-table::
   :header-rows: 1

   * - bridge block bench
     - ss, -20 C, 3.0 V
     - tt, 27 C, 3.3 V
     - ff, 85 C, 3.6 V
     - sf, -20 C, 3.6 V
   * - high side and low side resistance (Ohm)
     - 36.6, 24.9
     - 29.7, 25.9
     - 26.2, 27.6
     - 22.9, 21.0
   * - lowest sink current (mA)
     - 0.979
     - 0.998
     - 1.014
     - 1.011
   * - shorts closed after ENH fell (ns)
     - 4.9
     - 4.5
     - 4.3
     - 3.8
   * - dump held after DUMP fell (ns)
     - 169
     - 144
     - 129
     - 114
   * - E_ACT and E_RET lowest (mV)
     - -9.4, -6.0
     - -13.6, -0.1
     - -16.3, -0.5
     - -12.2, -0.1

The circuit before the attempt, run in the same bench at ss, -20 C, 3.0 V, gave the same switch resistances, 0.944 mA as the lowest sink current, E_RET 0.161 V above VDDH, both pins 0.054 V below VSS, and the shorts closed 4.5 ns after ENH fell, so the slower SHORT_BUFFER edges cost 0.4 ns there.
The attempt was not kept, because the pins still went a few millivolts below VSS.

What is left
------------

The circuit is as the first attempt left it, so E_RET still rises 0.17 V above VDDH at tt and 0.18 V at ff at the start of ANODIC, E_ACT 0.06 to 0.08 V in SHORT, and both pins fall 0.05 V below VSS when the shorts open.
The third attempt is the best found, with neither pin above VDDH at ss, tt or ff and at most 4.6 mV below VSS, at the cost of about 8 pC of net charge.
Its dips come from the last part of the shorts' gate swing as they open, when M15 has little drive from SINK at ss and E_ACT is reached only through the electrode's 2 kOhm.
Removing them would need both pins driven off VSS before their shorts let go.
It was not run at code 255, in the start-up and power-cycle benches, in EN drop and VDD loss at ss and ff, or in the mismatch run.
