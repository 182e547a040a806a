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

RESULTS_TABLE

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
