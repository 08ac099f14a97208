Low side held off against its own turn-on
=========================================

To hold the low sides' gates at VSS when the shorts close, the 1/0.6 um clamp gated by LOW_OFF_* (M58 and M93 in sentrode_interlock) was widened to 4/0.6 um.
In the pulse bench at ff, 85 C, 3.6 V the low side's gate then stopped at 0.87 V in both phases, the high sides never turned on, and the post-processing stopped because the cathodic and anodic currents did not have opposite signs.
LOW_OFF_* is still high when LOW_PRE_* asks the low side to turn on, and it only falls once the gate is past 2/3 VDDH.
Until then the clamp fights the 6/0.5 um PMOS pull-up, and at 4/0.6 um it wins, so the gate settles below the trip point and stays there.
The clamp is back at 1/0.6 um.
The added hold is a series pair of 4/0.6 um NMOS, the upper gated by LOW_PRE_* and the lower by LOW_OFF_*, so it lets go as soon as the pull-up turns on and holds only while the gate is both asked and sensed off.
Its stack node fell 0.23 V below VSS at ss, -20 C, 3.0 V when LOW_OFF_* fell, and a 4x4 um cap_cmim to VSS on that node holds it within 0.06 V.
