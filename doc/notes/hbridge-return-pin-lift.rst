Return pin lifted above VDDH at a phase start
=============================================

The first landed interlock closed a low side only after the opposite high side was fully on.
In that gap the return pin floated while the driven pin rose to VDDH, so the electrode's stored I*T/C lifted the return pin above VDDH and forward-biased the drain junction of its high side.
The pulse bench showed E_RET at 3.43 V at the start of ANODIC at tt, VDDH 3.0 V, and 3.99 V at ff, 85 C, 3.6 V.
The return pin's low side now closes first on its command, with the dump still closed, and the driven pin's high side closes once that low side's gate is above 2/3 VDDH.
The dump opens only when the driven pin's high side is fully on, so the sink always has a path.
At the end of a phase the dump closes first, and the low side and the high side open together once it conducts.
The pin that the low side connects still floats near VDDH through INTERPHASE, and the low side's rising gate lifts it by about 0.14 V before the low side conducts.
