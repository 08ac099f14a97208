Nodes beyond the rails while the supplies come up and go down
=============================================================

The rows startup_device_excess and startup_rail_excess hold every HV device's \|V_GS\| and \|V_DS\| within 0.2 V of VDDH, and every node within 0.2 V of VDDH and VSS, while VDD and then VDDH ramp up from zero and the first pulse runs.
The rows startup_reverse_device_excess and startup_reverse_rail_excess hold the same while both supplies are cycled off and back with VDDH first.
The first attempt left 1.08 to 1.32 V in the start-up bench and 1.84 to 2.45 V (device) and 1.51 to 2.23 V (rail) in the power-cycle bench, worst at ff, 85 C, 3.6 V.
This note records where those figures come from and two further attempts, numbered 2 and 3.

Where the start-up figure comes from
------------------------------------

In the start-up bench VDD is up at 3 us and VDDH starts to rise only at 5 us.
At ff, 85 C, 3.6 V the figure of 1.32 V is set at 3 us, with VDDH still at zero, by nodes of the VDD domain that are terminals of HV devices.
These are the VDD pin itself, which drives the gate of the input NMOS of the VDD-present detector, the IN_N nodes of the twelve level shifters whose input is low (the eight DAC bits, EN, CATH, ANOD and SHORT), and the DUMP pin, which the sequencer holds high in its reset and which drives the gate of the DUMP shifter's input NMOS directly.
Each of these sits at VDD, so the excess equals VDD at every corner, 1.32 V at ff and 1.08 V at ss, -20 C, 3.0 V.
Floating nodes add nothing beyond that.
The next node in the same window is EN_SOURCE of the DUMP shifter at 0.33 V at ff, raised through its input NMOS from the DUMP pin.
After VDDH is up, the largest excess is the pulse's own, 0.43 V at ff on the bridge shifters' latch nodes and 0.45 V at ss on SHORT_PRE_ACT_STACK (see "Nodes beyond the rails in the pulse bench").

No circuit inside the IP can move this figure while the pins and VDD itself are gates of HV devices.
Holding it within 0.2 V would need every VDD-domain signal to reach the HV devices only through low-voltage gates that are held low until VDDH is present, with that VDDH-present signal made in the VDD domain without an HV device (a resistive divider from VDDH into a low-voltage gate), and a VDD-present detector whose HV input is gated the same way.
That changes all thirteen level shifters and the detector and adds the divider's standing current on VDDH.
It was not attempted.

Where the power-cycle figure comes from
---------------------------------------

In the power-cycle bench EN falls at 11 us, both supplies fall from 12 to 14 us, VDDH returns from 18 to 20 us and VDD from 22 to 24 us.
At ff, 85 C, 3.6 V the figure was set at 14 us, the moment VDDH reaches zero.

The DAC's cascode nodes C0 to C7 reached -2.06 to -2.23 V, and the steering switches to OUT saw \|V_GS\| up to 2.45 V with VDDH at zero.
With EN low the unit sources are off and the bits steer to dump, so each C node settles near 1.1 V, where the PMOS steering switch to VSS stops conducting.
The node is then held only by its junctions in the VDDH n-well and by the cascode's overlap to VC.
When VDDH falls by 3.6 V the node follows it down by about 3.4 V (1.14 V at 12 us, -0.56 V at 13 us, -2.23 V at 14 us), and no junction stops a p+ node that goes below its own well.
The sources S0 to S7 fell to -0.51 to -0.57 V and the cascode bias VC to -0.60 V the same way.

Four interlock stack nodes came next.
HOLD_ACT_STACK and HOLD_RET_STACK fell to -1.83 V.
With the LOW_OFF device at the rail off, the node discharges through the DUMP_FULL device to HOLD, which is low, stops near 0.97 V and is then pulled down by its well.
SHORT_REQUEST_STACK stayed at 1.73 V.
While the bridge is disabled the ENABLE_LATE device at the rail is off and the SHORT_HN device charges the node from the high output, and nothing discharges an NMOS stack node when VDDH falls.
LOW_PRE_ACT_STACK and LOW_PRE_RET_STACK stayed at 1.68 V, with both of their devices off since the last pulse.

Below those, at ff, came EN_SOURCE of the DUMP shifter at 0.53 V and of three DAC shifters and the SHORT shifter at 0.47 V, raised from their inputs as at start-up, SINK at 0.51 V above VDDH, and the latch nodes of the pulse.
At ss SINK lags the falling VDDH by up to 0.77 V, since the dump's diode-connected PMOS stops conducting once VDDH drops below it, and the sink cascode then sees 1.16 V from SINK to X.

Attempt 2: the DAC held while it is off
---------------------------------------

An inverter on ENH gives ENH_N in the DAC.
Each C node gets a 2/0.6 um HV NMOS to VSS gated by ENH_N, and each S node, RA and VC a 1/0.5 um HV PMOS to VDDH gated by ENH.
While the DAC is off, the C nodes are held at VSS and the upper nodes at VDDH, so each falls with its own rail.
All of these devices are off while ENH is high.
The NMOS keeps a C node near VSS while VDDH falls as long as its gate, which falls with VDDH, still drives it.

In a bench of the bias cell, the DAC and the core alone, power-cycled as in the power-cycle bench, the C nodes fell to -0.09 to -0.20 V at ff and -0.16 to -0.23 V at ss, against -2.06 to -2.23 V and -1.43 to -1.51 V without the change.
The whole circuit gave the following.

=================================  ================  ================
Run                                ff, 85 C, 3.6 V   ss, -20 C, 3.0 V
=================================  ================  ================
startup_reverse_device_excess      1.825 V           1.369 V
startup_reverse_rail_excess        1.825 V           1.369 V
startup_reverse (ready)            8.71 us           8.57 us
startup_device_excess              1.32 V            1.08 V
startup_rail_excess                1.32 V            1.08 V
startup (ready)                    8.72 us           8.57 us
=================================  ================  ================

The DAC's nodes left the top of the list, and the interlock's stack nodes set both figures at both corners.
At EN rising the new NMOS's gate overlap and the cascode's turn-on pull the C nodes to -0.24 V at ff and -0.34 V at ss for up to 1.6 us, until VC has settled and the units conduct.

Attempt 3: the interlock's stack nodes held while their device is off
---------------------------------------------------------------------

On top of attempt 2, each of the five stack nodes was given a path that holds it while the device at its end of the stack is off.
HOLD_ACT_STACK and HOLD_RET_STACK get a 0.3/0.6 um NMOS to VSS gated by LOW_OFF_ACT and LOW_OFF_RET, which turn the rail device off and pull HOLD low at the same time, so the node sits at VSS instead of a threshold above it.
LOW_PRE_ACT_STACK and LOW_PRE_RET_STACK get a 0.5/0.6 um NMOS to VSS gated by DUMP_H_N, so the node is at VSS while the DUMP_H device above it is off.
None of these draws current, since the path they close ends at VSS on both sides.
No device already in the interlock was changed, and the sense devices stay at the rail end of their stacks.

SHORT_REQUEST_STACK first got a 0.3/20 um NMOS to VSS gated by ENABLE_N, which bleeds the node while the bridge is disabled, so that it falls with VDDH.
The whole circuit then gave the following.

=================================  ================  ================
Run                                ff, 85 C, 3.6 V   ss, -20 C, 3.0 V
=================================  ================  ================
startup_reverse_device_excess      0.733 V           1.163 V
startup_reverse_rail_excess        0.534 V           0.771 V
startup_reverse (ready)            8.71 us           8.57 us
startup_device_excess              1.32 V            1.08 V
startup_rail_excess                1.32 V            1.08 V
startup (ready)                    8.71 us           8.57 us
vdd_loss_supply                    10.64 uA          9.32 uA
enable_safe                        0.019 us          0.021 us
enable_charge                      19.6 pC           17.4 pC
enable_drop_device_excess          0.432 V           0.478 V
enable_drop_rail_excess            0.432 V           0.509 V
vdd_loss_device_excess             0.558 V           0.639 V
vdd_loss_rail_excess               0.602 V           0.691 V
=================================  ================  ================

The pulse bench at ss, -20 C with VDDH at 3.0 V met settling (0.067 us), net_charge (0.0072 %), function (0.0078 %) and idle_supply (115.7 uA), and its node stress stayed at 0.450 V device and 0.451 V rail, as before.
The enable and VDD-loss figures match the project's last full run to the third digit, except vdd_loss_supply, which rose from 5.08 and 5.14 uA to 9.32 and 10.64 uA.
The bleed causes that rise: with the bridge disabled it carries the current of SHORT_REQUEST's pull-up through the SHORT_HN device.

SHORT_REQUEST_STACK therefore got instead a 1/0.5 um HV PMOS held off, gate and source at VDDH, whose drain junction in the VDDH well keeps the node within a diode drop of VDDH as VDDH falls and draws nothing while VDDH is up.

The power-cycle bench with this device gave the same figures as with the bleed, 0.733 V device and 0.533 V rail at ff and 1.163 V and 0.771 V at ss, with SHORT_REQUEST_STACK at 0.17 V above VDDH at ff and 0.37 V at ss, against 1.73 V and 1.30 V before.
The VDD-loss bench with it gave vdd_loss_supply of 5.07 uA at ss and 5.14 uA at ff, as before any of these changes, and the same node stress, 0.639 V and 0.691 V at ss and 0.558 V and 0.602 V at ff.
The bridge's block bench at ss, -20 C, 3.0 V, run with the bleed in place, kept no gap and no overlap (0 ns each), with the shorts closing 4.9 ns and the high side off 11.8 ns after ENH fell.
Run again with the held-off PMOS in its place, it kept no gap and no overlap, with the shorts closing 4.5 ns and the high side off 11.8 ns after ENH fell.
With the circuit as adopted, the start-up bench gave 1.32 V at ff and 1.08 V at ss with the ready time at 8.72 and 8.57 us, and the pulse bench at ss, -20 C with VDDH at 3.0 V met settling (0.067 us), net_charge (0.011 %), function (0.0078 %) and idle_supply (115.7 uA), with its node stress at 0.450 V and 0.451 V.
The enable-drop bench gave enable_safe of 0.021 us at ss and 0.019 us at ff and enable_charge of 17.9 and 20.1 pC, with its node stress unchanged at 0.478 V and 0.509 V at ss and 0.432 V at ff.
The level shifters were not changed, and their block bench was not run again.
The linearity bench at ff, 85 C, 3.6 V gave INL 0.0094 LSB, DNL 0.014 LSB and no step that does not rise, and its first five mismatch samples gave INL 0.13 to 0.28 LSB and DNL 0.13 to 0.26 LSB; the run was stopped at the sixth sample.

What is left
------------

Attempts 2 and 3 together are in the schematics.
They took the power-cycle figures from 2.455 to 0.733 V (device) and from 2.234 to 0.533 V (rail) at ff, from 1.844 to 1.163 V and from 1.507 to 0.771 V at ss, and from 2.152 to 0.996 V and from 1.868 to 0.681 V at tt, 27 C, 3.3 V.
The start-up figures stay at VDD, 1.32 V at ff, 1.20 V at tt and 1.08 V at ss, with the ready time at 8.57 to 8.72 us in both benches.
All four rows stay unmet.

In the power-cycle bench at ss the figure is now set by SINK, which lags the falling VDDH by 0.77 V, and by the sink cascode, whose drain is SINK and whose source X falls to -0.39 V.
SINK is held by nothing once VDDH drops below it, since the dump's diode-connected PMOS then stops conducting and the sink and the low sides are off.
Below it come the op-amps' mirror nodes DM at 0.52 V above VDDH, the VDD-present detector's DETECT at 0.50 V below VSS, the NMOS stack nodes of HIGH_PRE_ACT and HIGH_PRE_RET at 0.49 V below VSS, IB_MAIN and IB_SERVO at 0.48 V below VSS, and DUMP_SOURCE at 0.47 V above VDDH, all with VDDH at zero.
The bias cell's cascode sources also go 0.51 V below VSS when EN falls, with VDDH up.
At ff the figure is set by the sink cascode (0.73 V from SINK at 0.51 V to X at -0.22 V) and by EN_SOURCE of the DUMP shifter at 0.53 V, which its input NMOS charges from the DUMP pin, as in the start-up bench.
Each of these needs its own holding path, and EN_SOURCE belongs to the level shifter's input, where the start-up figure sits too.

The C nodes' pull-downs leave a kick of their own at EN rising.
The NMOS's gate overlap, and then the cascodes' overlap as VC falls from VDDH to its bias, take the C nodes to -0.24 V at ff and -0.34 V at ss for up to 1.6 us, where they had stayed above VSS before.
In the bench of the bias cell, the DAC and the core, leaving out the pull-up on VC and slowing the fall of ENH_N with a 0.3/10 um NMOS in its inverter kept that kick within 0.11 V at ss and 0.08 V at ff, with the C nodes still within 0.21 V at the power cycle, but VC then falls to -0.57 V at ss when VDDH does, as it did before.
That variant was not run in the whole circuit.
