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

RESULTS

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
