Sentrode biphasic current driver
================================

Sentrode drives the electrode pins of a neuromodulation chip with biphasic
current pulses of 10 uA to 2.55 mA in 10 uA steps. It is built on IHP SG13G2
with the 3.3 V sg13_hv devices, rppd resistors and cap_cmim capacitors, and runs
from an electrode supply VDDH of 3.0 to 3.6 V and a logic supply VDD of 1.08 to
1.32 V over -20 to 85 C. A synthesisable sequencer for sg13g2_stdcell times
the phases from a 1 MHz clock.

Description
-----------

One sink serves both phases. Sink transistor M1 (100 units of 12.8/4 um) works
in triode with its drain X held at V_SET = 80 mV by the main op-amp, which
drives the gate of cascode M2. The output current then follows M1's
conductance, about 31 Ohm at full scale, so the sink keeps its current down to
0.35 V at its output without the headroom of a cascode mirror. M1's gate V_DAC
is set by a replica at 1/50 scale: the DAC's current flows through cascode MRC
into MR (2 units of M1's array), and a second op-amp holds MR's drain Y at
V_SET through MRC's gate. M1 therefore carries 50 times the DAC current
whatever its mobility or threshold. An H-bridge of sg13_hv switches steers the
one sink through the cathodic and the anodic phase, and shorts the electrode
between pulses.

.. code-block:: text

   IREF 5 uA --> bias --> V_SET (rppd 16 kOhm), IB_DAC, IB_MAIN, IB_SERVO
   CODE[7:0] --> DAC (binary units, own level shifters) --> V_DAC
     replica:  V_DAC - MRC - Y - MR - VSS         Y --> servo op-amp --> MRC gate
     output:   SINK - M2 - X - M1 - VSS           X --> main op-amp  --> M2 gate
   CATH ANOD DUMP SHORT EN --> H-bridge: E_ACT, E_RET <-> SINK; SINK_IDLE --> core
   sequencer (clk, trig, widths) --> CODE, CATH, ANOD, DUMP, SHORT

The core (both op-amps, the sink array with M1 and MR, and the cascode cell
with M2 and MRC) is drawn. The bias, the DAC and the H-bridge are schematics.

Pins
----

.. list-table:: Top cell ``sentrode``
   :header-rows: 1
   :widths: 18 18 64

   * - Pin
     - Domain
     - Function
   * - VDDH
     - 3.0 to 3.6 V
     - electrode and analog supply
   * - VDD
     - 1.08 to 1.32 V
     - logic supply
   * - VSS
     - 0 V
     - ground
   * - IREF
     - VDDH
     - 5 uA reference current into the pin
   * - EN
     - VDD
     - bias, replica and sink on; low puts the bridge in its safe state at once
   * - CODE0 to CODE7
     - VDD
     - amplitude code, 10 uA for each LSB
   * - CATH, ANOD
     - VDD
     - cathodic and anodic phase
   * - DUMP
     - VDD
     - sink current into the dump while no phase runs
   * - SHORT
     - VDD
     - both electrode pins shorted to VSS
   * - E_ACT, E_RET
     - VDDH
     - active and return electrode
   * - TRIM0 to TRIM5
     - VDD
     - full-scale trim in two's complement, TRIM5 the sign, static

In the safe state both high sides, both low sides and the dump are off and
both shorts are on. The bridge enters it while VDD is absent or EN is low,
without waiting for the clock.

Absolute maximum ratings and operating conditions
-------------------------------------------------

The design was simulated at VDDH of 3.0 to 3.6 V, VDD of 1.08 to 1.32 V and
-20 to 85 C, and at nothing beyond. The operating conditions below are
therefore also its ratings. Every gate of an sg13_hv device sees the full
VDDH, which the process specification rates at 3.3 V and the kit's own I/O
library runs at up to 3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDDH
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - IREF
     -
     - 5
     -
     - uA
   * - Sequencer clock
     -
     - 1
     -
     - MHz
   * - E_ACT, E_RET
     - VSS
     -
     - VDDH
     - V

The electrode pins must stay within the supplies. At the start of the anodic
phase E_RET rises 0.14 to 0.18 V above VDDH for a few nanoseconds in the
code-100 pulse (an open item, listed in ``signoff/pending`` as
pin_overshoot).

Phase widths against the electrode
----------------------------------

During the cathodic phase the electrode's capacitance C charges by I*T/C. At
the anodic start the high side ties E_ACT to VDDH, and E_RET rises to about
VDDH + I*T/C - I*(R + R_on), where R is the electrode's series resistance and
R_on the bridge's. The return pin therefore stays within VDDH only while the
phase width T is at most about R*C, whatever the code: 200 us for the
2 kOhm plus 100 nF electrode model. The design review's maximum-width run
(code 40, 40/6/40 us into 2 kOhm and 10 nF, so T = 2 R*C) put E_RET 0.63 V
above VDDH for 10.7 us, sent about 0.6 nC back into VDDH through the high
side's drain junction and left a net charge of 3.78 %, against 0.01 % for the
code-100 pulse of 40 us (T = 0.2 R*C). Phase widths of at most R*C are the safe
range.

Electrical characteristics
--------------------------

The table below gives every row of the specification and of the project, as
the least, typical (tt, 27 C, VDDH 3.3 V) and largest value over the three
corners of one run of ``make check`` (``.ci/run`` on a clean clone of commit
79e973e): tt at 27 C and VDDH 3.3 V, ss at -20 C and 3.0 V, ff
at 85 C and 3.6 V, with fast or slow resistors and capacitors to match. Rows
with mismatch give the span over 20 fixed-seed samples at typical. The
netlist column says what was simulated. In ``signoff/sentrode.toml`` the
op-amp comes from signoff's own extraction of its layout, the sink array and
the cascode cell from klayout-pex with parallel fingers merged, and the bias,
the DAC and the bridge are schematics with estimated wire loads. In
``signoff/core.toml`` the sink array also carries its wire resistance.

.. include:: characteristics.rst

Full scale is untrimmed. Over the 20 mismatch samples its error has the span
given by full_scale_spread, set mostly by the random offset between the two
op-amps' inputs. On the extracted core, in the same run, that span is -4.07 to
+3.33 % (sigma 1.23 %), inside the 5 % that the project holds it to; the
offset between X and Y has a sigma of 0.88 mV over the same samples, and full
scale moves about 1.3 % for each millivolt of it. INL is
taken after the best-fit gain and offset are removed.

Full-scale trim
---------------

Six static pins TRIM0 to TRIM5 scale the DAC's reference current IB_DAC, and
with it every DAC unit and the DAC's cascode bias, so INL and DNL in LSB do not
change. The sink, the replica and their loops do not see the trim. The code is
two's complement with TRIM5 as the sign. Code 0 leaves full scale as it is, and
each step adds about 0.27 % of it.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Code
     - TRIM5 to TRIM0
     - Full scale against code 0, tt
   * - -32
     - 100000
     - -8.58 %
   * - -1
     - 111111
     - -0.27 %
   * - 0
     - 000000
     - 0
   * - +1
     - 000001
     - +0.27 %
   * - +31
     - 011111
     - +8.31 %

The trim is set once for each chip at test. Full scale is measured at code 255
with the sink output at 1.5 V, 27 C and VDDH 3.3 V, and the code nearest
2.55 mA is kept. The trim bench (``sentrode/trim.py``) does the same on the
bias, the DAC and the core, steps all 64 codes in one transient, and then runs
the kept code at -20 C, 3.0 V and at 85 C, 3.6 V. Its figures, on the schematic
bias and DAC with the core extracted, from the same run of ``make check``:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss
     - ff
     - 20 samples, tt
   * - range at -32, %
     - -8.58
     - -8.56
     - -8.60
     - -8.64 to -8.53
   * - range at +31, %
     - +8.31
     - +8.31
     - +8.31
     - +8.26 to +8.36
   * - steps, % of full scale
     - 0.262 to 0.276
     - 0.251 to 0.273
     - 0.260 to 0.295
     - 0.221 to 0.322
   * - steps that do not rise
     - 0
     - 0
     - 0
     - 0
   * - kept code
     - 0
     - 0
     - 0
     - -7 to +9
   * - residual against 2.55 mA, %
     - +0.020
     - +0.001
     - +0.040
     - -0.123 to +0.133
   * - drift at the extremes, %
     - -0.053, +0.045
     - -0.053, +0.045
     - -0.053, +0.045
     - -0.243 to +0.267
   * - supply at code 255, trim 0 and +31, uA
     - 114.97, 119.37
     - 114.96, 119.36
     - 114.98, 119.38
     -
   * - supply added by the trim, uA
     - 4.82
     - 4.82
     - 4.82
     - 4.77 to 4.85

The trim leaves the transfer's shape alone. ``make trim-records`` runs the
linearity bench at trim codes -32, 0 and +31 and the whole-circuit supply bench
at +31, at typical, on the same cells as the table above. On commit 76f8d8d it
gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, tt
     - -32
     - 0
     - +31
   * - full scale, mA
     - 2.3315
     - 2.5505
     - 2.7624
   * - INL, LSB
     - 0.0026
     - 0.0020
     - 0.0017
   * - DNL, LSB
     - 0.0020
     - 0.0013
     - 0.0009
   * - supply at code 255, whole circuit, uA
     -
     - 116.0 (CI's supply bench)
     - 120.9

Each leg is steered between the DAC and a dump to VDDH, so a trim code below
+31 draws the current of its off legs from VDDH, 0.42 uA at code 0. The added
supply counts that current together with the rise of the DAC's current at
+31. The level shifters draw no static current. While VDD is absent the bias is
off, so the state of the trim pins does not matter.

Sequencer
---------

The sequencer ``sequencer`` (``rtl/sequencer.sv``) runs IDLE, WARM, CATHODIC,
INTERPHASE, ANODIC and SHORTING from a 1 MHz clock. Its outputs are registered,
so the bridge's controls never glitch.

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 52

   * - State
     - Width
     - Outputs
     - Purpose
   * - IDLE
     - until trig
     - SHORT
     - electrode shorted; the code follows code_in
   * - WARM
     - 8 cycles
     - DUMP, SHORT
     - the sink settles into the dump at the new code, except after the code
       leaves 0 or falls to a low code (design review T3); SHORT opens for the
       last cycle
   * - CATHODIC
     - t_cath
     - CATH
     - return high side and active low side on
   * - INTERPHASE
     - t_gap
     - DUMP
     - sink into the dump, electrode floating
   * - ANODIC
     - t_anod
     - ANOD
     - active high side and return low side on
   * - SHORTING
     - t_short, at least 2
     - DUMP, then SHORT
     - one break cycle with DUMP, then both shorts on

Widths are in clock cycles, and a width of zero still gives one cycle. A
pulse starts from IDLE when trig is high while en is high, and trig is ignored
while busy. The pulse runs at the code_in registered at the last clock edge in
IDLE, so code_in must be set at least one clock cycle before the edge that
samples trig. After the code leaves 0 or falls to a low code, WARM is too short
for the sink to settle, so the first pulse at the new code fails. Its first
phase starts away from its final current and leaves a large net charge. The
settling hold of design review T3 is not built.
Reset (rst_n low, asynchronous) lands in the break cycle of SHORTING. When en
falls the sequencer ends the pulse through SHORTING at the next clock, and the
bridge is already in its safe state within 0.03 us of EN falling (row
enable_safe).

.. code-block:: text

   clk      _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_
   trig     _|^^^|____________________________________________________
   phase     IDLE | WARM (8)      | CATHODIC    | INTER | ANODIC    | SHORTING
   DUMP     ______|^^^^^^^^^^^^^^^|_____________|^^^^^^^|___________|^^|_______
   SHORT    ^^^^^^^^^^^^^^^^^^^^|_______________________________________|^^^^^
   CATH     ______________________|^^^^^^^^^^^^^|_________________________
   ANOD     ____________________________________________|^^^^^^^^^^^|_____

Using the IP
------------

The top cell is the xschem symbol ``xschem/sentrode.sym``, with the pins
above. Its netlist, ``build/netlist/sentrode.spice`` after ``make netlist``,
holds every cell as a subcircuit named ``sentrode_*``. The drawn leaves
``sentrode_opamp``, ``sentrode_sink`` and ``sentrode_cascode`` are built by
``make layout`` into ``build/gds/`` from one KLayout script each in
``layout/``.

TRIM0 to TRIM5 are driven from the chip's fuses or a register in the VDD
domain and are meant to stay still. After a change of the trim code, full scale
settles within 0.003 % in 3 us at code 255 (trim bench, tt).

The sequencer is instantiated from SystemVerilog as follows, with its code,
phase and dump outputs wired to the pins of the same names through the chip's
VDD-domain routing:

.. code-block:: systemverilog

   sequencer stimulus (
       .clk(clk_1mhz), .rst_n(rst_n), .en(stim_en), .trig(stim_trig),
       .code_in(8'd100), .t_cath(10'd40), .t_gap(8'd6), .t_anod(10'd40), .t_short(8'd20),
       .code(code), .cath(cath), .anod(anod), .dump(dump), .short(short),
       .busy(busy), .phase(phase));

The Verilog-A model ``model/sentrode_sink.va`` gives I_OUT against code and
sink voltage, with finite output resistance and first-order settling. Its
parameters (i_unit, ratio, rout) come from block simulations of the extracted
core at each corner (bench ``model``), and it agrees with the transistors'
full-scale current within the model_agreement row. ``make model-pulse``
compiles it with OpenVAF and runs ``model/pulse.sp``, a code-100 pulse of
40/6/40 us into the electrode model with the bridge drawn as resistors that
turn on with their controls. It prints the cathodic and anodic charge and the
net charge in a fraction of a second.

Plots
-----

The plots were made by ``make datasheet-plots`` on commit 2d322af, with the
op-amps, the sink array and the cascode cell extracted and the bias, the DAC
and the bridge from their schematics. The pulse plot comes from the code-100
pulse at typical and VDDH 3.0 V in the run of ``make check`` on commit 79e973e.

.. figure:: plot_transfer.png

   I_OUT against code with INL and DNL, from the linearity bench.

.. figure:: plot_output.png

   I_OUT against the sink voltage at code 255 at each corner, from the output
   bench.

.. figure:: pulse_typical.png

   Code-100 pulse at typical and VDDH 3.0 V, from the pulse bench.

.. figure:: plot_loop.png

   Loop gain of the main loop at codes 1 and 255, from the loop bench.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Size
     - Matching
   * - sentrode_opamp
     - 139.2 x 69.4 um
     - input pair in units of two fingers, dummy-ABBAABBA-dummy, in one well
       with ties at both ends and along its top; followers mirrored about the
       cell's axis, each in its own well; their sources ABBA; loads side by
       side between dummies of their own size
   * - sentrode_sink
     - 165.0 x 86.7 um
     - 100 units of M1 and 2 of MR in three rows of 34 between end dummies,
       MR's two units sharing the drain at the array's centre, a dummy row
       above and below, a Metal4 strap over every source and drain column
   * - sentrode_cascode
     - 64.6 x 16.3 um
     - M2 (50 fingers of 6/0.6 um) and MRC each in an isolbox with its body
       tied to its source, and an n+ well tie beside each box

.. figure:: layout_opamp.png

   sentrode_opamp.

.. figure:: layout_sink.png

   sentrode_sink.

.. figure:: layout_cascode.png

   sentrode_cascode.

Each leaf has zero errors in the kit's KLayout DRC deck (density and antenna
rules not run). The op-amp and the sink array match their schematics in
signoff's LVS. signoff's LVS cannot read the cascode cell's isolboxes, so the
kit's KLayout LVS deck stands in (``make lvs-cascode``), and the VDDH tie of
the isolboxes is seen only in the klayout-pex netlist.
