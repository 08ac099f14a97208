DAC cascode nodes driven below VSS when EN rises
================================================

The power-down holds of the DAC pull C0 to C7 to VSS through a 2/0.6 um NMOS while ENH is low (see "Nodes beyond the rails while the supplies come up and go down").
With those holds merged into the circuit of the pulse and EN-drop repairs, the release at ENH's rise set three stress figures.
The pulse bench gave 0.251 V on the bit-0 cascode M11 at ff, 85 C, 3.6 V when EN first rose, so pulse_device_excess was missed where each set of changes alone had met it.
The EN-drop bench gave 0.304 V on M11 and 0.219 V at C0 at tt, 27 C, 3.3 V, and the VDD-loss bench 0.365 V on M11 and 0.341 V at C3 at ss, -20 C, 3.0 V when VDD came back.

ENH_N fell in a few nanoseconds, and the pull-downs' channel charge took C0 to -0.26 V at ss.
The C nodes then floated while VC fell from VDDH to its bias, which takes about 1.6 us at ss because a 1 uA mirror discharges the gates of all the cascodes, and the cascodes' overlap pulled them down to -0.34 V until the units conducted.
At the same moment ENH's rise lifted S0 0.11 V above VDDH through its own pull-up, so M11 saw both excursions.
Slowing ENH_N's fall with a 0.3/10 um NMOS in its inverter took the first kick at C0 to -0.18 V but left the C nodes at -0.30 V at ss as VC fell.

The C nodes are now held until VC has come down.
The inverter that made ENH_N became a NAND of ENH and VC_DOWN, whose output CASCODE_HOLD gates the pull-downs.
VC_DOWN is pulled up by a 2/0.5 um PMOS gated by VC and down by a 0.3/10 um NMOS gated by CASCODE_HOLD, so it rises only once VC is close to its bias and the units already conduct, and then nothing flows through either device.
In the VDD-loss bench the hold lets go 1.86 us after ENH rises at ss, with VC at 1.95 V, and 1.80 us after at ff, with the C nodes within 0.15 V of VSS throughout.
ENH falls before VC_DOWN when EN drops, so the NAND's stack node floats when the VC_DOWN device turns off if the ENH device sits above it.
In that order the stack node went 0.200 V below VSS at ss with a 0.5/0.6 um VC_DOWN device and 0.290 V with a 2/0.6 um one.
With the ENH device at the rail end, the node follows CASCODE_HOLD up instead, but nothing discharges it when VDDH falls.
In the power-cycle bench at ss it then stayed 1.0 V above the falling VDDH, and the VC_DOWN device saw 1.29 V from gate to source, where the bench had given 0.99 V on a device and 0.77 V on a node before.
A 1/0.5 um PMOS held off, gate and source at VDDH, now keeps the node within a diode drop of VDDH as VDDH falls, as on SHORT_REQUEST_STACK in the interlock.
