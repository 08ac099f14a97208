Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer had only the
specification and the plan, and worked concrete cases through them by hand. A
second reading of the plan added R11. Every finding below was taken into the
design. The last column names the run or test that covers it, and says where
that run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - With the servo closed through the gate capacitance of V_DAC, the gain
       from V_DAC to Y moves from about 15 at code 1 to 0.2 at code 255. A loop
       tuned for margin at code 1 settles in 10 us to 0.2 ms at code 100, which
       is far longer than the 8 cycles of WARM.
     - rows fail
     - The replica branch copies the output branch. The DAC current flows into
       MRC (M2/50), MR's gate is tied to MRC's drain (V_DAC), and a second
       op-amp holds Y at V_SET through MRC's gate.
     - rows replica_margin_code1 and replica_margin_code255 (loop bench broken
       at MRC's gate), and the code step 0 to 255 and back in the startup bench
   * - R2
     - At code 255 with the sink at 2.5 V, M2 carries 2.4 V. Impact ionisation
       in the kit's model gives 1 to 2 uA from drain to substrate that rises
       with voltage, which alone brings Rout to about 0.15 MOhm.
     - rows fail
     - M2 and MRC sit in isolated p-wells with body tied to source, so the
       avalanche current returns through M1 and is regulated.
     - row rout at every corner (output bench to 2.5 V), and the planted fault
       that ties M2's body to VSS, which brings Rout to 0.13 MOhm at tt
   * - R3
     - VDD lost mid-phase, or VDDH up before VDD, leaves the cross-coupled
       level shifters in their last or a random state. The sink can keep
       drawing current into the electrode, or a high side and a short on one
       pin can meet.
     - damages the load
     - A VDD-present detector on the VDDH side forces the safe state (high and
       low sides and DUMP off, shorts on, sink off). The level shifters power
       up off.
     - startup bench: both supply orders, VDD lost mid-phase, with the
       electrode charge and the peak VDDH current printed
   * - R4
     - At VDDH of 3.6 V every full-swing gate sees 3.6 V, above the 3.3 V
       rating.
     - not adopted
     - The kit's own I/O cells run the same devices at 3.0 to 3.6 V with
       full-swing gates. No node is boosted above VDDH or below VSS, and the
       op-amp outputs are clamped near 2 V.
     - pulse and startup benches print the largest HV V_GS and V_DS and the
       pin voltages
   * - R5
     - The level shifter is weakest at sf, -20 C, VDD 1.08 V and VDDH 3.6 V,
       a pairing no corner makes. A bridge gate stuck on after CATHODIC puts DC
       into the electrode.
     - blocks function
     - The shifter is sized for that crossing.
     - level-shifter block bench at the crossings, run outside CI
   * - R6
     - A phase longer than the electrode's R*C lifts the driven pin above VDDH
       at the next phase. At code 40 and 400/6/400 us, E_RET reaches about
       3.8 V and net charge is near 1%.
     - degrades charge balance
     - The datasheet gives the safe widths, and the pulse bench prints the
       highest pin voltage.
     - a maximum-width case, not built yet (listed as pending)
   * - R7
     - A gap of 20 to 40 ns between DUMP opening and a low side closing starves
       M2. The op-amp slews, and the current overshoots by about 20% and takes
       about 1 us to recover.
     - degrades settling
     - An HV interlock releases DUMP only once a low side is on, and closes
       DUMP before the low side opens.
     - rows settling and net_charge; the crossing run with DUMP 50 ns early is
       not built yet (listed as pending)
   * - R8
     - MR as one small unit has sigma(dV_T) near 2 mV against M1, which gives a
       step of about 0.9 LSB near code 20 at one sigma.
     - degrades margin
     - MR is 2 units of M1's 12.8/4 um unit, placed in M1's array.
     - stretch row inl_mismatch
   * - R9
     - Switch resistance was budgeted cold. Hot, a 60 Ohm switch becomes 85 to
       105 Ohm, and the code-100 compliance margin at 3.0 V falls to 0.06 V.
     - degrades margin
     - R_on of 60 Ohm or less is met at ss, 85 C and 3.0 V.
     - rows settling and net_charge at 3.0 V; the hbridge block bench at ss,
       85 C
   * - R10
     - The stretch net-charge row (40 pC) can't close with 100 pC of edge
       transients.
     - minor
     - Edges are budgeted at 20 pC each and matched between phases. A stretch
       miss is printed with its figure.
     - stretch row net_charge_stretch
   * - R11
     - At the end of a pulse, SHORT turns DUMP on for one cycle and then off
       with both low sides off. An interlock that releases DUMP only once a low
       side is on keeps DUMP closed through SHORT and IDLE, so the sink draws
       its full current from VDDH indefinitely. No row sees it.
     - wastes supply
     - The interlock holds DUMP only while CATH or ANOD is asserted. Otherwise
       DUMP follows its own command.
     - the project's own row idle_supply: current from both supplies in IDLE
       after a code-100 pulse, at most 200 uA at every corner (pulse bench)
