# rapgmc

rapgmc is a fifth-order differential Gm-C Bessel low-pass filter on SKY130 (sky130A, 1.8 V devices) with two cutoffs, 10 MHz and 20 MHz, chosen by the `range` pin. It is the receive filter of a transceiver's management channel and drives a DC-coupled slicer. Ten identical triode-degenerated transconductors and grounded MIM capacitors form two biquads and a first-order section. A switched-capacitor master loop sets the triode gates of all ten, and of a replica made of two more cells of the same kind, so that the cutoff follows a capacitor ratio and the 50 MHz clock instead of process, supply and temperature.

```
           range                          vtunec (ten core cells)
             |        +--------------------------------------------------+
 inp/inn --> [ bq1r: 4 gm, C1/C2 ] --> [ bq2: 4 gm, C3/C4 ] --> [ lp1: 2 gm, C5 ] --> outp/outn --> slicer
             [ replica: 2 gm     ]                                       |
 v1/v2 --> replica --> [ scr: switched-capacitor R ] --> [ dda + hold ] --> vtune --> [ tline ] --+
 iref  --> [ bias: vbn, vbp with its trim, vcm, vcmr, v1/v2, enable and range drivers ]
```

The transconductor is an nfet_01v8 pair with split tails and two nfet_01v8_lvt triode devices in series between its sources, their body on the string's mid node, with a cascoded PMOS load split into a fixed part on `vbp` and a lag-compensated CMFB-driven part. The replica is two instances of that cell, placed in the drawn first biquad on the core's centroid. The loop amplifier compares v1 with one replica output and v2 with the other across two switched-capacitor resistors and integrates the difference onto its hold capacitor. The core's triode gates take `vtune` through an RC (`rapgmc_tline`), so that the replica's clock kicks stay off the core.

The bias block trims `vbp` from a copy of one side of a cell at balance, CMFB included, so that the fixed and CMFB-driven loads together carry the tail current when a cell sits at `vcm`. A pair holds the copy's output at `vcm` and returns the sink's surplus current into `vbp`.

## Results

Figures from `signoff run signoff/rapgmc.toml`, in which every whole-IP bench simulates the extracted `rapgmc_bq1r` and the schematics of the other blocks; the block rows (lower half) come from their own benches at the same corners. Each limit is the specification's or, below the line, the design's own. `signoff/pending` lists what is not met or not built.

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| Low-range cutoff (`fc_low`, `function_typical`) | 9.2 MHz to 10.8 MHz | 9.99 MHz | 9.76 MHz at ff_cold | `multitone_low` |
| High-range cutoff (`fc_high`) | 18 MHz to 22 MHz | 19.85 MHz | 18.51 MHz at ff_cold | `multitone_high` |
| THD, 300 mVpp differential at 1 MHz, low range (`thd`, `thd_stretch`) | -34 dBc (stretch -40 dBc) | -50.7 dBc | -42.7 dBc at ff_cold | `thd` |
| Supply current (`supply_current`) | 4 mA at tt | 2.26 mA | | `startup` |
| Cutoff sigma over mean, low and high range (`fc_low_sigma`, `fc_high_sigma`) | 2 % | 1.74 %, 1.96 % (30 samples) | | `mismatch` |
| Differential output offset sigma (`offset_sigma`) | 8 mV | 4.17 mV (30 samples) | | `mismatch` |
| vtune within 5 mV of final from enable, after a supply ramp (`startup_settle`) | 5 us | 2.36 us, 3.46 us | 4.84 us at ss_hot after a ramp | `startup` |
| Replica loop error at the end of start-up (`startup_lock`) | 2 % | 0.04 % | 0.08 % at ss_cold | `startup` |
| vtune overshoot after a clock step (`loop_step`) | 15 % | 0.2 % | 7.2 % at ff_cold | `startup` |
| CMFB overshoot for a reference step (`cmfb_step`) | 15 % | 7.5 % | 8.1 % at ff_cold | `cmfb` |
| Model against transistors (`model_fc_low`, `model_fc_high`, `group_delay_variation`) | 3 %, 3 % (stretch 5 %) | not built | | `model` |
| Area of the drawn first biquad and replica (`drawn_area`) | stretch | 56,163 um2 | | `rapgmc_bq1r` |
| Loop phase margin (`loop_margin`) | 60 deg | 78 deg | 64 deg at ff_cold | `loop_ac` |
| Core-node common mode from vcm, and from the replica's input common mode (`node_common_mode`, `replica_common_mode`) | 2 mV | 0.13 mV, 0.11 mV | 0.51 mV, 0.50 mV at ss_hot | `startup` |
| Core cutoff, 20 MHz range, loop amplifier holding the replica (`core_fc_high`) | 18 MHz to 22 MHz | 19.93 MHz | 21.66 MHz at ss_cold | `core_ac` |
| Core group-delay variation up to the cutoff (`core_delay_low`, `core_delay_high`) | 2 % | 0.57 %, 1.23 % | 1.30 % at ff_cold, 3.41 % at ss_cold (missed) | `core_ac` |
| Core gain at twice the cutoff (`core_stopband_low`, `core_stopband_high`) | -13 dB | -14.07 dB, -14.22 dB | -13.66 dB, -13.46 dB at ff_cold | `core_ac` |
| Supply current with enable low and the clock running, less the testbench's reference (`disabled_current`) | 5 uA at tt | 2.3 uA | | `disabled` |
| Largest gain from vdd to the output common mode (`supply_common_mode`, `supply_common_mode_high`) | -6 dB | -8.5 dB, -8.4 dB | -8.0 dB, -7.9 dB at ss_hot | `core_ac` |
| Replica Gm at vtune = VDD - 0.2 V over its target (`tuning_ceiling`) | 1.15 or more | 2.01 | 1.24 at ss_hot | `tuning_range` |
| Lock above the replica's turn-on (`tuning_floor`) | 0.15 V or more | 0.34 V | 0.23 V at ff_cold | `tuning_range` |
| Chord error (`chord_error`) | 1.5 % | 0.27 % | 1.10 % at ss_cold | `tuning_range` |
| Gm times rout at full swing (`gm_output_resistance`) | 50 or more | 86.7 | 59.8 at ss_hot | `tuning_range` |
| Switched-capacitor resistance at tt, worst switch resistance (`scr_calibration`, `scr_switch`) | 0.5 %, 125 ohm | -0.22 %, 49 ohm | 108 ohm at ss_cold | `scr_cal` |
| Cell and loop-amplifier offset sigma (`gm_offset_sigma`, `dda_offset_sigma`) | 2.5 mV, 1 mV | 1.92 mV, 0.68 mV | | `gm_offset`, `dda_offset` |
| Loop amplifier up/down ratio, balance at VDD - 0.2 V (`dda_symmetry`, `dda_balance_top`) | 1.2, 0.5 mV | 1.04, -0.02 mV | 1.05 at ss_cold, -0.05 mV at ss_hot | `dda_updown` |
| vtune drift and replica lock over the measurement windows (`window_*`, `startup_drift`) | 0.5 mV, 2 % | | 0.25 mV at ss_hot, 0.06 % at ss_cold | every whole-IP bench |

The run ends with `core_delay_high` missed and the model rows open, both listed. The crossings of supply, temperature and passives that the specification's ranges allow are recorded in `doc/runs/crossing_*.txt` by `make crossings`. The other records in `doc/runs/` come from `make review` on an earlier cut of the schematic, before the drawn block and the present vbp trim, and are kept as the runs that the review table cites.

## Drawn block

`rapgmc_bq1r`, the first biquad with the replica, is drawn by `layout/rapgmc_bq1r.tcl` with Magic's device generators: the transconductor once as its own cell, placed six times in the row gm1, replica A, gm2, gm3, replica B, gm4, with common-centroid input pairs and the triode devices in a p-well isolated by deep n-well. C1 and C2 are arrays of one MIM unit each with a dummy ring and their bottom-plate range switches. The block measures 56,163 um2 against the 0.06 mm2 budget, each cell 6,729 um2.

![rapgmc_bq1r](doc/plots/layout.png)

`signoff/rapgmc_bq1r.toml` holds the block alone: DRC in both rule decks, LVS, and f0 and Q of the biquad at a held vtune at three corners on the extracted netlist, with a planted layout fault for LVS. `make extract` writes the block's extraction (capacitance only) and merges the fingers of each transistor into one device, and every whole-IP bench of `signoff/rapgmc.toml` then simulates that netlist in place of the block's schematic. The schematic carries the drawn finger widths, because the models bin on them. The other blocks are simulated from their schematics with estimated wire loads.

## Departures from the plan

| Part | Plan | Design | Reason |
|---|---|---|---|
| `vbn` | Plain NMOS mirror tree | A 100 uA diode fed by a short-channel PMOS line | 20 uA charged some 60 pF of tail gates in 2 us, and the loop could start only at 4 us |
| Hold capacitor | 20 pF grounded | 5 pF Miller capacitor in the loop amplifier's second stage, with a 5 kOhm zero resistor | Loop gain with v1 - v2 of 120 mV, area, and 60 degrees of margin at ff_cold with each corner's own Rs |
| `vbp` | Mirror from the reference | Trimmed from a copy of a cell at balance | A plain mirror left the cells' common mode 6 mV to 29 mV from `vcm` |
| Core tuning line | `vtune` on the triode gates | `vtune` through 20 kOhm and 2 pF (`rapgmc_tline`) | The replica's switched loads kick `vtune` by about 11 mV at each clock edge |

The design notes (`doc/design_notes.md`) keep each failure met on the way, with its cause and fix, and the review table (`doc/design_review.rst`) each finding of the reviews with its test.

rapgmc has no logic, so there is no OpenROAD flow and no logic fault. Its planted faults are patches applied to a copy: the range switches of bq2's C3 bank with their gates on vdd (caught by `core_fc_high`), and one switched unit a side in both banks of the drawn block shorted as a spare instead of strapped (caught by LVS).

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/xschem/` and runs the main benches at typical |
| `make layout` | Draws `rapgmc_bq1r` into `build/layout/` |
| `make extract` | Extracts the drawn block and merges its fingers into `build/extracted/` |
| `make test` | What CI runs: the measurement tests, the netlists, the extraction, then `signoff run` of the drawn block and of the IP |
| `make review` | The recorded block runs of the design review at every corner and crossing, into `doc/runs/` |
| `make crossings` | Each block's shortest bench at the crossings of `benches/crossings.toml`, into `doc/runs/` |

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, xschem, Magic, netgen and the sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | Leaf schematics: `rapgmc_gm`, `rapgmc_dda`, `rapgmc_scr`, `rapgmc_bias` |
| `spice/` | `rapgmc_bq1r`, `rapgmc_bq2`, `rapgmc_lp1`, the core `rapgmc_core`, the loop `rapgmc_tuning` with `rapgmc_tline`, and the top level `rapgmc` |
| `layout/` | The Magic script of the drawn block and the finger merge of its extraction |
| `benches/` | ngspice decks, the slicer load, and `measure.py`, which takes figures from their waveforms |
| `signoff/` | The configurations, the copy of the locked limits, and `pending` |
| `doc/` | Datasheet, design review table, design notes, recorded runs and plots |
| `tests/` | Tests of `measure.py` and of the finger merge, and the planted faults |
