# Sentrode

Sentrode is a programmable biphasic current driver for the electrode pins of a
neuromodulation chip, on IHP SG13G2 with the 3.3 V sg13_hv devices, rppd
resistors and cap_cmim capacitors. It delivers 8-bit pulses from 10 uA to
2.55 mA in 10 uA steps from an electrode supply of 3.0 to 3.6 V, a logic supply
of 1.08 to 1.32 V, over -20 to 85 C.

One sink serves both phases. Sink transistor M1 works in triode with its drain
held at V_SET = 80 mV by an op-amp that drives the gate of cascode M2, so the
output current follows M1's conductance. M1's gate is set by a replica branch
at 1/50 scale, into which the DAC current flows, so M1 carries 50 times the DAC
current whatever its mobility or threshold. An H-bridge steers the one sink
through the cathodic and anodic phases and shorts the electrode between pulses.
While the sink has no path, the bridge flags SINK_IDLE and the core holds M2's
gate low, so the loop does not wind up between pulses.

A six-bit trim, set once for each chip at test, scales the DAC's reference
current, and with it every DAC unit, by -8.6 to +8.3 % of full scale.

```
 IREF 5 uA --> bias --> V_SET (rppd 16 kOhm) ------------+----------------+
           \-> IB_DAC --> dac --> V_DAC                   |                |
 CODE[7:0] --> dac (own level shifters)   |               |                |
   replica:  V_DAC - MRC - Y - MR - VSS   +- gates of MR and M1            |
             Y --> op-amp (servo) --> MRC gate <----------+                |
   output:   SINK - M2 - X - M1 - VSS                                      |
             X --> op-amp (main) --> M2 gate <-----------------------------+
 CATH ANOD DUMP SHORT EN --> hbridge: E_ACT, E_RET <--> SINK, SINK_IDLE --> core
 sequencer (rtl/sequencer.sv) --> CODE, CATH, ANOD, DUMP, SHORT
```

## Pins

The top cell `sentrode` (`xschem/sentrode.sch`):

| pin | domain | function |
|---|---|---|
| VDDH | 3.0 to 3.6 V | electrode and analog supply |
| VDD | 1.08 to 1.32 V | logic supply |
| VSS | 0 V | ground |
| IREF | VDDH | 5 uA reference current into the pin |
| EN | VDD | bias, replica and sink on; low forces the bridge's safe state at once |
| CODE0 to CODE7 | VDD | DAC code, 10 uA for each LSB, from the sequencer |
| CATH, ANOD | VDD | cathodic and anodic phase, from the sequencer |
| DUMP | VDD | sink current into the dump between phases, from the sequencer |
| SHORT | VDD | both electrodes shorted to VSS, from the sequencer |
| E_ACT, E_RET | VDDH | active and return electrode |
| TRIM0 to TRIM5 | VDD | full-scale trim in two's complement, TRIM5 the sign; code 0 leaves full scale as it is, each step adds about 0.27 % |

In the safe state both high sides, both low sides and the dump are off and both
shorts are on. The bridge enters it while VDD is absent or EN is low.

The sequencer `sequencer` (`rtl/sequencer.sv`, for sg13g2_stdcell, 1 MHz
clock):

| pin | width | direction | function |
|---|---|---|---|
| clk | 1 | in | clock |
| rst_n | 1 | in | asynchronous reset, active low |
| en | 1 | in | enable; low ends a pulse through one break cycle |
| trig | 1 | in | starts a pulse from IDLE; ignored while busy |
| code_in | 8 | in | amplitude code, registered while idle; set it at least one cycle before trig |
| t_cath, t_anod | 10 each | in | cathodic and anodic widths in clock cycles |
| t_gap, t_short | 8 each | in | interphase and shorting widths in clock cycles |
| code | 8 | out | DAC code to CODE0 to CODE7, held while busy |
| cath, anod, dump, short | 1 each | out | bridge controls to CATH, ANOD, DUMP and SHORT |
| busy | 1 | out | a pulse is running |
| phase | 3 | out | state: 0 IDLE, 1 WARM, 2 CATHODIC, 3 INTERPHASE, 4 ANODIC, 5 SHORTING |

## Results

Every figure below comes from one run of `make check` (`.ci/run` on a clean
clone of commit 79e973e, with an empty HOME). Later commits change only
documents. The core is drawn: in `signoff/sentrode.toml` the op-amps come from
signoff's own extraction of their layout, and the sink array and the cascode
cell from klayout-pex with parallel fingers merged, while the bias, the DAC and
the H-bridge are schematics with estimated wire loads and the sequencer runs in
Icarus under ngspice's d_cosim. A row with an `at` VDDH runs at that supply at
every corner; the others run at the corner's own VDDH in the heading. Rows held
at one corner, and the mismatch rows (20 fixed-seed samples at typical), fill
only the first column. The tables and the row descriptions below them are
written by `python3 -m sentrode.results CONFIG VALUES`, from the run's
`values.csv`.

| row | unit | limit | tt 27 C, VDDH 3.3 V | ss -20 C, VDDH 3.0 V | ff 85 C, VDDH 3.6 V |
|---|---|---|---|---|---|
| rout | MOhm | >= 1 | 196.6 | 323.6 | 56.55 |
| compliance | % | <= 1 | 0.000142 | 0.0001026 | 0.0004646 |
| full_scale | % | <= 10 (stretch) | 0.02004 | 0.05027 | 0.08765 |
| inl | LSB | <= 2 | 0.002045 | 0.0006626 | 0.003989 |
| dnl | LSB | <= 0.9 | 0.2733 |  |  |
| inl_mismatch | LSB | <= 2 (stretch) | 0.4175 |  |  |
| monotonic | steps | <= 0 | 0 |  |  |
| settling | us | <= 1.5 | 0.3192 | 0.2474 | 0.4064 |
| net_charge | % | <= 0.5 | 0.02074 | 0.01755 | 0.02534 |
| net_charge_stretch | % | <= 0.1 (stretch) | 0.02074 | 0.01755 | 0.02534 |
| function_typical | % | <= 3 | 0.002207 |  |  |
| function | % | <= 20 | 0.002207 | 0.06436 | 0.06335 |
| supply_current | uA | <= 200 | 116.5 |  |  |
| phase_margin_code1 | deg | >= 50 | 99.92 | 105 | 89.57 |
| phase_margin_code255 | deg | >= 50 | 90.66 | 95.16 | 87.73 |
| replica_margin_code1 | deg | >= 50 | 62.29 | 61.18 | 61.11 |
| replica_margin_code255 | deg | >= 50 | 80.96 | 91.81 | 73.03 |
| startup | us | <= 20 | 8.808 | 8.748 | 8.879 |
| model_agreement | % | <= 2 | 0.01939 | 0.05071 | 0.07245 |
| sequencer_bench | checks | <= 0 | 0 |  |  |
| sequencer_reset | outputs | <= 0 | 0 |  |  |
| slack_slow | ns | >= 0 | 0.601 |  |  |
| slack_fast | ns | >= 0 | 0.192 |  |  |
| routing | violations | <= 0 | 0 |  |  |
| full_scale_spread | % | 3 sigma within -5 and 5 | -4.07 to 3.33 |  |  |
| idle_supply | uA | <= 200 | 116.2 | 116.1 | 116.2 |
| startup_reverse | us | <= 20 | 8.812 | 8.748 | 8.89 |
| vdd_loss_supply | uA | <= 200 | 5.11 | 5.091 | 5.163 |
| enable_safe | us | <= 0.2 | 0.02418 | 0.02594 | 0.02397 |
| enable_charge | pC | <= 200 | 24.3 | 23.07 | 26.6 |
| code_step_up | us | <= 8 | 1.731 | 1.486 | 2.124 |
| pulse_device_excess | V | <= 0.2 | 0.1918 | 0.1813 | 0.1894 |
| pulse_rail_excess | V | <= 0.2 | 0.1918 | 0.1813 | 0.1894 |
| startup_device_excess | V | <= 0.2 | 1.2 | 1.08 | 1.32 |
| startup_rail_excess | V | <= 0.2 | 1.2 | 1.08 | 1.32 |
| startup_reverse_device_excess | V | <= 0.2 | 0.9 | 1.004 | 0.7983 |
| startup_reverse_rail_excess | V | <= 0.2 | 0.6824 | 0.7721 | 0.7983 |
| vdd_loss_device_excess | V | <= 0.2 | 0.1933 | 0.1818 | 0.1922 |
| vdd_loss_rail_excess | V | <= 0.2 | 0.1933 | 0.1818 | 0.1922 |
| enable_drop_device_excess | V | <= 0.2 | 0.1904 | 0.1788 | 0.1868 |
| enable_drop_rail_excess | V | <= 0.2 | 0.1904 | 0.1788 | 0.1868 |
| trim_range_low | % | <= -7 | -8.578 | -8.559 | -8.6 |
| trim_range_high | % | >= 8 | 8.309 | 8.309 | 8.31 |
| trim_step_min | % | >= 0.125 | 0.2623 | 0.2506 | 0.2603 |
| trim_step_max | % | <= 0.4 | 0.2757 | 0.273 | 0.2952 |
| trim_monotonic | steps | <= 0 | 0 | 0 | 0 |
| trim_residual | % | >= -0.25 and <= 0.25 | 0.02 | 0.001176 | 0.04039 |
| trim_drift | % | >= -0.5 and <= 0.5 | -0.05254 | -0.05255 | -0.05253 |
| trim_supply | uA | <= 5 | 4.821 | 4.82 | 4.822 |
| trim_range_low_mismatch | % | <= -7 | -8.527 |  |  |
| trim_range_high_mismatch | % | >= 8 | 8.257 |  |  |
| trim_step_min_mismatch | % | >= 0.125 | 0.221 |  |  |
| trim_step_max_mismatch | % | <= 0.4 | 0.3219 |  |  |
| trim_monotonic_mismatch | steps | <= 0 | 0 |  |  |
| trim_residual_mismatch | % | >= -0.25 and <= 0.25 | 0.1333 |  |  |
| trim_drift_mismatch | % | >= -0.5 and <= 0.5 | 0.2673 |  |  |

- rout: output resistance at code 255, least over 0.5 to 2.5 V at the sink output, extracted core.
- compliance: largest change of I_OUT at code 255 from its value at 1.5 V, over 0.35 to 1.5 V, extracted core.
- full_scale: untrimmed I_OUT at code 255 and 1.5 V against 2.55 mA.
- inl: largest |INL| over codes 0 to 255 after best-fit gain and offset, untrimmed.
- dnl: largest |DNL| over codes 0 to 255, fixed-seed mismatch at typical (over 20 fixed-seed mismatch samples).
- inl_mismatch: largest |INL| in the fixed-seed mismatch run at typical (over 20 fixed-seed mismatch samples).
- monotonic: code steps whose current does not rise, fixed-seed mismatch at typical (over 20 fixed-seed mismatch samples).
- settling: longest time after any of the four phase edges until the electrode current stays within 1% of its final value (at VDDH 3 V at every corner).
- net_charge: |cathodic minus anodic charge| over the cathodic phase charge, before shorting (at VDDH 3 V at every corner).
- net_charge_stretch: the same, to a tenth (at VDDH 3 V at every corner).
- function_typical: mean cathodic and anodic current at code 100 against 1.00 mA, whole circuit on transistors (at VDDH 3 V at every corner).
- function: mean cathodic and anodic current at code 100 against 1.00 mA, whole circuit on transistors (at VDDH 3 V at every corner).
- supply_current: current from VDDH and VDD, less the stimulus, at code 255 during a phase.
- phase_margin_code1: phase margin of the regulation loop at code 1, extracted core.
- phase_margin_code255: phase margin of the regulation loop at code 255, extracted core.
- replica_margin_code1: phase margin of the replica servo loop at code 1, extracted core.
- replica_margin_code255: phase margin of the replica servo loop at code 255, extracted core.
- startup: VDDH and VDD ramped from zero, then EN: time from EN until the code-100 current is within 1% of its final value.
- model_agreement: Verilog-A model against the transistors: full-scale current at code 255 and 1.5 V.
- sequencer_bench: failed checks of the self-checking sequencer testbench.
- sequencer_reset: sequencer outputs unknown after reset, Icarus.
- slack_slow: worst setup and hold slack at the slow corner after routing.
- slack_fast: worst setup and hold slack at the fast corner after routing.
- routing: detailed-routing and DRC violations of the routed sequencer.
- full_scale_spread: signed error of I_OUT at code 255 and 1.5 V against 2.55 mA, mean plus and minus three sigma over the fixed-seed mismatch run at typical, set by the random offset between X and Y (over 20 fixed-seed mismatch samples).
- idle_supply: current from VDDH and VDD in IDLE after a code-100 pulse, where a dump switch left closed would draw the sink current (at VDDH 3 V at every corner).
- startup_reverse: both supplies cycled off and brought back with VDDH before VDD, then EN, and the time from EN until the code-100 current is within 1% of its final value, held to the start-up limit of the specification.
- vdd_loss_supply: mean VDDH current while VDD is lost in a code-100 cathodic phase, where a sink left on would draw the phase current.
- enable_safe: time from EN falling in a code-100 cathodic phase until both high sides, both low sides and DUMP are off and both shorts on, which must not wait for the sequencer's 1 us clock.
- enable_charge: cathodic charge through the electrode from EN falling until the bridge is safe, held to the net charge that the specification allows a whole code-100 pulse.
- code_step_up: V_DAC within 1% of its final value after the code steps from 0 to 255 while idle, inside the 8 cycles of WARM that precede a phase.
- pulse_device_excess: how far any HV device's |V_GS| or |V_DS| goes beyond VDDH in the code-100 pulse, at the corner's own VDDH.
- pulse_rail_excess: how far any node of the circuit goes above VDDH or below VSS in the code-100 pulse, at the corner's own VDDH.
- startup_device_excess: how far any HV device's |V_GS| or |V_DS| goes beyond VDDH while VDD and then VDDH ramp up from zero and the first pulse runs.
- startup_rail_excess: how far any node of the circuit goes above VDDH or below VSS while VDD and then VDDH ramp up from zero and the first pulse runs.
- startup_reverse_device_excess: how far any HV device's |V_GS| or |V_DS| goes beyond VDDH while both supplies are cycled off and back with VDDH first and a pulse runs.
- startup_reverse_rail_excess: how far any node of the circuit goes above VDDH or below VSS while both supplies are cycled off and back with VDDH first and a pulse runs.
- vdd_loss_device_excess: how far any HV device's |V_GS| or |V_DS| goes beyond VDDH while VDD is lost and comes back in a code-100 cathodic phase.
- vdd_loss_rail_excess: how far any node of the circuit goes above VDDH or below VSS while VDD is lost and comes back in a code-100 cathodic phase.
- enable_drop_device_excess: how far any HV device's |V_GS| or |V_DS| goes beyond VDDH while EN falls in a code-100 cathodic phase.
- enable_drop_rail_excess: how far any node of the circuit goes above VDDH or below VSS while EN falls in a code-100 cathodic phase.
- trim_range_low: full scale at trim code -32 against code 0, at code 255 and SINK at 1.5 V, 27 C and VDDH 3.3 V.
- trim_range_high: full scale at trim code +31 against code 0, at code 255 and SINK at 1.5 V, 27 C and VDDH 3.3 V.
- trim_step_min: smallest rise of full scale from one trim code to the next, in % of the code-0 full scale.
- trim_step_max: largest rise of full scale from one trim code to the next, in % of the code-0 full scale.
- trim_monotonic: trim steps from -32 to +31 whose full scale does not rise.
- trim_residual: signed full-scale error against 2.55 mA at the trim code nearest it, at 27 C and VDDH 3.3 V.
- trim_drift: largest signed change of full scale at the trimmed code from 27 C, 3.3 V to -20 C, 3.0 V and 85 C, 3.6 V.
- trim_supply: current from VDDH and VDD at code 255 and trim +31 less that of the untrimmed circuit, which draws trim 0's current less what trim 0 steers into the dump.
- trim_range_low_mismatch: full scale at trim code -32 against code 0, every fixed-seed mismatch sample at typical (over 20 fixed-seed mismatch samples).
- trim_range_high_mismatch: full scale at trim code +31 against code 0, every fixed-seed mismatch sample at typical (over 20 fixed-seed mismatch samples).
- trim_step_min_mismatch: smallest trim step in % of the code-0 full scale, every fixed-seed mismatch sample at typical (over 20 fixed-seed mismatch samples).
- trim_step_max_mismatch: largest trim step in % of the code-0 full scale, every fixed-seed mismatch sample at typical (over 20 fixed-seed mismatch samples).
- trim_monotonic_mismatch: trim steps whose full scale does not rise, every fixed-seed mismatch sample at typical (over 20 fixed-seed mismatch samples).
- trim_residual_mismatch: signed full-scale error against 2.55 mA at the nearest trim code, every fixed-seed mismatch sample at typical (over 20 fixed-seed mismatch samples).
- trim_drift_mismatch: largest signed change of the trimmed full scale at the temperature and supply extremes, every fixed-seed mismatch sample at typical (over 20 fixed-seed mismatch samples).

The drawn core alone, in `signoff/core.toml` (the op-amps and the sink array
from signoff's extraction, the sink with its wire resistance, the cascode cell
from klayout-pex; bias and DAC as schematics):

| row | unit | limit | tt 27 C, VDDH 3.3 V | ss -20 C, VDDH 3.0 V | ff 85 C, VDDH 3.6 V |
|---|---|---|---|---|---|
| rout | MOhm | >= 1 | 197.9 | 322.1 | 56.62 |

- rout: output resistance at code 255, least over 0.5 to 2.5 V at the sink output, extracted core.

Every row of the specification is met at every corner with the core drawn
and extracted, and so are the project's full-scale spread, -4.07 to +3.33 %
over the 20 mismatch samples, and the trim rows. The start-up and
power-cycle node-stress rows are not met after three recorded attempts. They
stand in `signoff/pending` with their reasons, as do the cascode cell's LVS,
which signoff cannot read (a 'tool:' row, with `make lvs-cascode` standing
in), the return pin's lift above VDDH after three recorded attempts, one
planted fault that no longer reaches a simulation, and three parts of the
design review that are not built: the settling hold after the code leaves 0
or falls to a low code (T3), the drawn bias and bridge leaves with their rows
(T2) and the modes with their transient (T4). So both runs ended
`SIGNOFF OPEN`. The layout fault, the two DAC faults, the trim fault and the
sequencer fault were caught. The fault that ties M2's body to VSS in the
schematic no longer reaches a simulation once M2 is drawn.

The run took 18 minutes 20 s on 8 cores and 84 minutes of user CPU under
`time` (0.6 minutes of system time), inside the 30 minutes that CI aims at and
the 150 core-minutes it is held to; on 2 cores that CPU alone takes at least
42 minutes.

User CPU of one run of each bench, from `make cpu-table` on commit 79e973e
(GNU time around `signoff sim`, post step included, two runs at a time), with
the number of runs of each in that CI run (corners and mismatch samples).
The startup run exits 1 on its four node-stress rows, which stand in
`signoff/pending`; every other run exits 0.

| bench | corner | user CPU, s | runs in CI |
|---|---|---|---|
| startup | ss | 624.8 | 3 |
| pulse | ss | 144.5 | 3 |
| supply | tt (held at typical) | 91.5 | 1 |
| flow | none (its own Liberty corners) | 86.1 | 1 |
| loop | ss | 83.4 | 3 |
| linearity | ss | 64.0 | 23 |
| model | ss | 20.7 | 3 |
| trim | ss | 18.4 | 23 |
| output | ss | 12.7 | 23 |
| sequencer | none (RTL) | 1.2 | 1 |
| reset | none (RTL) | 1.1 | 1 |

The datasheet, `doc/datasheet.rst`, gives the pins, ratings, the
characteristics of this run with their least, typical and largest values, the
sequencer's timing, the safe phase widths and the drawn leaves. The crossings of
the ranges that the signoff corners do not pair are in `doc/crossings.rst`, and
the design review with the findings of both reviews, the node stress and the
layout in `doc/design_review.rst`.

![code-100 pulse at typical, VDDH 3.0 V, core extracted, from the CI run of commit 79e973e](doc/pulse_typical.png)

## Use

Two commands do all set-up and the work on a fresh machine:

| command | what it does |
|---|---|
| `make pulse` | checks the machine's tools, sets up the Python packages in `build/venv`, netlists the schematics, builds the sequencer for co-simulation, simulates a code-100 biphasic pulse at the typical corner and writes its plot to `build/pulse_typical.png` |
| `make check` | what CI runs: builds everything from source, runs the pytest cases and the cascode cell's LVS stand-in, runs `signoff run` whole on `signoff/core.toml` and on `signoff/sentrode.toml`, and prints `signoff/pending` |

`.ci/run` installs `make` from Debian's packages and calls `make check`. Every
Python step, the post steps of the benches included, runs in `build/venv`,
which the Makefile makes from `requirements.txt`.

The project needs these tools of the machine, which no package registry
serves: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with its ivlng co-simulation bridge, Icarus Verilog 13 or later (the ivlng
bridge needs it), xschem, OpenVAF for the Verilog-A model, OpenROAD-flow-scripts
under `$FLOW_HOME` for `make flow`, and `signoff`, the sign-off command. A
wrong `PDK_ROOT` or a missing tool stops the build with a message that names
it, before any netlist is written. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

Further targets run what CI does not:

| command | what it does |
|---|---|
| `make crossings` | runs each block's shortest testbench at the crossings of the specification's ranges and writes `doc/crossings.rst` |
| `make review` | the design review's maximum-width and DUMP-early cases and the wind-up case, at typical and VDDH 3.0 V |
| `make pulse-plot` | copies the plot of `make pulse` into `doc/` on purpose |
| `make datasheet-plots` | simulates and draws the datasheet's plots into `doc/` |
| `make layout-plots` | draws the three leaf cells into `doc/layout_*.png` |
| `make model-pulse` | a code-100 pulse with the Verilog-A model alone, `model/pulse.sp` |
| `make flow` | the sequencer through the kit's OpenROAD flow |
| `make trim-records` | the linearity bench at trim codes -32, 0 and +31 and the supply bench at +31, at typical, for the datasheet's trim section |
| `make cpu-table` | one run of each bench at ss under GNU time, two at a time, for the CPU table under Results |

`make check` also builds the layouts (`make layout`, one KLayout script for each
leaf in `layout/`), extracts the sink array and the cascode cell with
klayout-pex (`make pex`, in `build/kpex-venv` from `requirements-kpex.txt`,
Python 3.13) and the op-amp with `signoff extract`, merges each netlist's
parallel fingers for the whole-circuit runs, and runs the kit's KLayout LVS
deck on the cascode cell (`make lvs-cascode`), which signoff's LVS cannot read.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol for each block, every cell named `sentrode_*` |
| `layout/` | one KLayout script for each drawn leaf (op-amp, sink array, cascode cell), the kit's PCells placed and wired by coordinates, and the plot script of the layouts |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `tb/` | self-checking and reset testbenches of the sequencer for Icarus |
| `flow/` | the sequencer's configuration and scripts for the kit's OpenROAD flow |
| `model/` | the Verilog-A model of the sink, compiled by OpenVAF, and a pulse deck that uses it |
| `benches/` | ngspice decks of the specification's rows, the design review's runs (`review.toml`), and block testbenches in `benches/blocks/` |
| `sentrode/` | measurements that ngspice's `meas` can't make (INL, DNL, settling, charge, start-up, device voltages), the model and trim benches, the crossing runner and the results table |
| `tests/` | pytest cases of the measurements, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configurations of the whole circuit (`sentrode.toml`) and of the drawn core (`core.toml`), the specification's limits (locked copies) and the list of open items |
| `doc/` | datasheet, design review, notes on design failures, the crossing table, plots and pictures of the layouts |
| `.ci/` | the CI entry point |
