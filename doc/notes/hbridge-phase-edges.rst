Sink dips at the phase edges
============================

With only the low side interlocked to the dump, SINK still fell at the phase edges in the hbridge bench.
At the start of CATHODIC the low side closed before the opposite high side had lifted the electrode, so SINK dropped from the dump level to 0.34 V (ss, 85 C, 3.0 V) and the 1 mA stand-in fell to 0.85 mA.
At the end of a phase the high side opened on the command edge while the low side was still held for the dump, so the sink drew its current from the few hundred femtofarads on E_RET and SINK dropped to 0.36 V (sf, -20 C, 3.6 V).
The dump now stays closed at a phase start until the opposite high side's gate is within about a fifth of VDDH of VSS, and the same hold term that keeps a low side on until the dump conducts also keeps the opposite high side on.
The high side's gate driver releases through a 2 um PMOS, so the 1 ns skew between the level-shifted CATH falling and DUMP rising cannot open it before the hold takes over.
