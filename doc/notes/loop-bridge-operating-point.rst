Loop bench operating point with the bridge load
===============================================

The loop bench found no operating point at ss, -20 C and VDDH = 3.0 V once SINK
was loaded by the bridge and the electrode model. Gmin stepping, source stepping
and the transient fallback all failed, and the same failure showed with the
bridge alone and SINK held by a source. The bridge's logic has several
regenerative stages that Newton does not settle from a cold start at this
corner. Stepping a resistive hold from 1 Ohm to 1 TOhm with ``alter`` did not
help, because every ``op`` restarts gmin stepping from scratch.

The bench now gives nodesets for the bridge's cathodic state and holds SINK
through 1 GH at the voltage where the hold carries no current, which a DC sweep
finds. At the final point the hold carries 0.8 nA at code 1 and 1.9 nA at code
255. The four margin rows then run at every corner.
