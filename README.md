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

```
 IREF 5 uA --> bias --> V_SET (rppd 16 kOhm) ------------+----------------+
           \-> IB_DAC --> dac --> V_DAC                   |                |
 CODE[7:0] --> dac (own level shifters)   |               |                |
   replica:  V_DAC - MRC - Y - MR - VSS   +- gates of MR and M1            |
             Y --> op-amp (servo) --> MRC gate <----------+                |
   output:   SINK - M2 - X - M1 - VSS                                      |
             X --> op-amp (main) --> M2 gate <-----------------------------+
 CATH ANOD DUMP SHORT --> hbridge: E_ACT, E_RET <--> SINK
 sequencer (rtl/sequencer.sv) --> CODE, CATH, ANOD, DUMP, SHORT
```

## Results

Every figure below is from the schematic netlists (bias, dac, core and hbridge on
transistors, the sequencer in Icarus under ngspice's d_cosim), none from an
extracted layout, since nothing is drawn yet. The rows were run by `signoff run
signoff/sentrode.toml` on 2026-12-20 on an earlier revision with the same circuits. The start-up
figures come from a later whole run (`.ci/run` on a clean clone), in which the
start-up bench at ss did not finish within its 30 minutes; it now has 90. The INL figures come from
`signoff sim signoff/sentrode.toml linearity` runs of the same day, at tt and ss
with the trapezoidal rule and at ff with Gear integration, which the linearity
bench now uses throughout. The CI run of this revision prints every figure
again. Settling, charge and the function rows run at VDDH = 3.0 V at every
corner.

| row | limit | tt 27 C | ss -20 C | ff 85 C |
|---|---|---|---|---|
| rout (MOhm) | >= 1 | 26.2 | 37.6 | 9.9 |
| compliance (%) | <= 1 | 0.0011 | 0.0008 | 0.0027 |
| full_scale (%, stretch) | <= 10 | 0.002 | 0.000 | 0.006 |
| inl (LSB) | <= 2 | 0.020 | 0.021 | 0.057 |
| settling (us) | <= 1.5 | 0.057 | 0.103 | 0.067 |
| net_charge (%) | <= 0.5 | 0.011 | 0.009 | 0.013 |
| net_charge_stretch (%, stretch) | <= 0.1 | 0.011 | 0.009 | 0.013 |
| function (%) | <= 20 (3 at tt) | 0.007 | 0.007 | 0.008 |
| phase_margin_code1 (deg) | >= 50 | 76.5 | 81.2 | 72.7 |
| phase_margin_code255 (deg) | >= 50 | 83.6 | 84.7 | 82.8 |
| replica_margin_code1 (deg) | >= 50 | 66.3 | 71.1 | 63.3 |
| replica_margin_code255 (deg) | >= 50 | 74.7 | 75.6 | 74.9 |
| startup (us) | <= 20 | 8.61 | not finished | 8.63 |
| model_agreement (%) | <= 2 | 0.0015 | 0.0004 | 0.0073 |
| supply_current (uA) | <= 200, tt only | 116.6 | | |
| idle_supply (uA, the project's own) | <= 200 | 116.3 | 116.4 | 116.2 |

DNL, monotonicity and the stretch row of INL with mismatch are taken over 20
fixed-seed samples at tt. In the linearity runs above, the samples that the
trapezoidal rule finished gave DNL of at most 0.31 LSB and no step that does not
rise, and samples 4 and 14, run with Gear, gave INL of 0.42 and 0.51 LSB. The
CI run gives these rows over all 20 samples. The sequencer's rows are met: its self-checking
testbench makes 10,800 checks with no failure, no output is unknown after reset,
and through the kit's OpenROAD flow it routes with no violation, with 0.601 ns
of slack at the slow corner and 0.192 ns at the fast one after a 5% derate.
Rows that are not met, and parts not built yet, stand in `signoff/pending`.

The pulse bench also prints the largest |V_GS| and |V_DS| of any HV device
(3.57 V and 3.90 V at VDDH 3.0 V) and the pin voltages. Both exceed the supply
for a few nanoseconds at phase edges, and stand in `signoff/pending`.

![code-100 pulse at typical](doc/pulse_typical.png)

## Use

Two commands do all set-up and the work on a fresh machine:

| command | what it does |
|---|---|
| `make pulse` | netlists the schematics, builds the sequencer for co-simulation, simulates a code-100 biphasic pulse at the typical corner and writes `doc/pulse_typical.png` |
| `make check` | what CI runs: builds everything from source, runs the pytest cases, runs `signoff run signoff/sentrode.toml` whole and prints `signoff/pending` |

`.ci/run` installs the Debian and Python packages first (`requirements.txt` in a
virtual environment under `build/`) and then calls `make check`.

The project needs these tools of the machine: `signoff` (the sign-off command),
ngspice 45 with its ivlng co-simulation bridge, Icarus Verilog, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol for each block |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `benches/` | ngspice decks of the specification's rows; `benches/blocks/` holds the block benches |
| `sentrode/` | measurements that ngspice's `meas` can't make (INL, DNL, settling, charge, start-up, device voltages) |
| `tests/` | pytest cases of the measurements, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the specification's limits and the list of open items |
| `doc/` | design review, notes on design failures, plots |
