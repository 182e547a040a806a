# rapgmc

rapgmc is a fifth-order differential Gm-C Bessel low-pass filter on SKY130 (sky130A, 1.8 V devices) with two cutoffs, 10 MHz and 20 MHz, chosen by the `range` pin. It is the receive filter of a transceiver's management channel and drives a DC-coupled slicer. Ten identical triode-degenerated transconductors and grounded MIM capacitors form two biquads and a first-order section. A switched-capacitor master loop sets the triode gates of all ten, and of their replica, so that the cutoff follows a capacitor ratio and the 50 MHz clock instead of process, supply and temperature.

```
           range                       vtune (all eleven cells)
             |        +-----------------------------------------------+
 inp/inn --> [ bq1: 4 gm, C1/C2 ] --> [ bq2: 4 gm, C3/C4 ] --> [ lp1: 2 gm, C5 ] --> outp/outn --> slicer
                                                                        |
 v1/v2 --> [ replica gm ] --> [ scr: switched-capacitor R, Cf ] --> [ dda + hold ] --+
 iref  --> [ bias: NMOS mirror tree, vcm, vcmr, v1/v2, enable and range drivers ]
```

The transconductor is an nfet_01v8 pair with split tails and two nfet_01v8_lvt triode devices in series between its sources, their body on the string's mid node, with a split PMOS load and its own CMFB. The replica is the same cell with every device doubled. The loop amplifier compares the replica's output across two switched-capacitor resistors with v1 - v2 and integrates the difference onto its hold capacitor.

## Results

Figures from the schematic (leaf cells in xschem, levels above in SPICE), with the run named in each row. Each row's limit is the specification's; `signoff/pending` lists what is not met yet.

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Low-range cutoff (`fc_low`, `function_typical`) | 9.2 MHz to 10.8 MHz | 10.00 MHz | 9.86 MHz at ff_cold (10.08 MHz at ss_cold) | `multitone_low` |
| High-range cutoff (`fc_high`) | 18 MHz to 22 MHz | 19.88 MHz | 19.20 MHz at ff_cold (20.21 MHz at ss_cold) | `multitone_high` |
| THD, 300 mVpp differential at 1 MHz, low range | -34 dBc or less (stretch -40 dBc) | -56.4 dBc | -49.7 dBc at ff_cold | `thd` |
| Supply current at typical | 4 mA or less | 2.23 mA | | `startup` |
| Low-range cutoff sigma over mean | 2 % or less | 1.17 % (30 samples) | | `mismatch` |
| High-range cutoff sigma over mean | 2 % or less | 1.21 % (30 samples) | | `mismatch` |
| Differential output offset sigma | 8 mV or less | 4.38 mV (30 samples) | | `mismatch` |
| Tuning voltage within 5 mV of final after enable (after a supply ramp) | 5 us or less | 2.24 us (3.46 us) | 4.78 us at ss_hot after a supply ramp | `startup` |
| Replica loop error at the end of start-up | 2 % or less | 0.05 % | 0.11 % at ff_cold | `startup` |
| Tuning voltage overshoot after a clock step | 15 % or less | 0.4 % | 12.2 % at ff_cold | `startup` |
| CMFB overshoot, shared core node and replica | 15 % or less | 4.8 % and 0.1 % | 6.5 % at ff_cold | `cmfb` |
| Model against transistors, group delay from the model | 3 %, 3 % (stretch 5 %) | not built | | `model` |
| Area of the drawn first biquad and replica | stretch | not drawn | | |

The figures come from a whole `signoff run signoff/rapgmc.toml`, the command that `make test` runs, which also leaves `build/signoff/rapgmc/spec/table.md`. The project's own block rows (switched-capacitor calibration, tuning range, chord error, offsets, loop margin, core common mode) are in the same table; `tuning_ceiling` (1.08 at ss_hot against 1.15) and `node_common_mode` (2.05 mV at ss_cold against 2 mV) are not met and stand in `signoff/pending` with the model and the layout.

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/xschem/` and runs the main benches at typical |
| `make test` | What CI runs: the measurement tests, the netlists, then `signoff run signoff/rapgmc.toml` |
| `make review` | The recorded block runs of the design review at every corner and crossing, into `doc/runs/` |

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, xschem and the sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | Leaf schematics: `rapgmc_gm`, `rapgmc_gmr`, `rapgmc_dda`, `rapgmc_scr`, `rapgmc_bias` |
| `spice/` | `rapgmc_bq1r`, `rapgmc_bq2`, `rapgmc_lp1` and the top level `rapgmc` |
| `benches/` | ngspice decks, the slicer load, and `measure.py`, which takes figures from their waveforms |
| `signoff/` | The configuration, the copy of the locked limits, and `pending` |
| `doc/` | Datasheet, design review table, design notes and recorded runs |
| `tests/` | Tests of `measure.py`, planted faults, and inputs the project writes itself |
