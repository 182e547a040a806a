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

The table is written by `make tables` from the sign-off runs of the IP and of the drawn block. Each limit above the line is the specification's, and each below it is the design's own. Source says whether a figure comes from the extracted layout (`rapgmc_bq1r` extracted, the other blocks from their schematics, as in every whole-IP bench), the schematic of one block alone, the model, or the drawn layout. `signoff/pending` lists what is not met or not built, among it the 20 MHz cutoff with fast transistors at 85 C, which falls below 18 MHz at both ends of the supply range.

<!-- tables.py: results -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12) and `signoff run signoff/rapgmc_bq1r.toml` (verdict PASS, report.json sha256 e9315a4ee56c).

| Row | Limit | tt | Worst corner | Bench | Source |
|---|---|---|---|---|---|
| Low-range -3 dB cutoff at typical, whole IP on transistors, loop running (`function_typical`) | 9.2 to 10.8 MHz at tt | 9.99 MHz | tt only | `multitone_low` | extracted |
| Low-range -3 dB cutoff from a transient multitone, loop running (`fc_low`) | 9.2 to 10.8 MHz | 9.99 MHz | 9.25 MHz at ff_hot | `multitone_low` | extracted |
| High-range -3 dB cutoff from a transient multitone, loop running (`fc_high`) | 18 to 22 MHz | 19.9 MHz | 17.0 MHz at ff_hot (missed) | `multitone_high` | extracted |
| THD for a 300 mVpp differential 1 MHz tone, low range (`thd`) | -34 dBc or less | -50.7 dBc | -38.3 dBc at ff_hot | `thd` | extracted |
| Supply current, loop running, quiet input (`supply_current`) | 4 mA or less at tt | 2.26 mA | tt only | `startup` | extracted |
| Low-range cutoff sigma over mean, untrimmed, settled loop tuning voltage applied to an AC run of the core (`fc_low_sigma`) | 2 % or less | 1.74 % (sigma/mean of 30 samples) | tt only | `mismatch` | extracted |
| High-range cutoff sigma over mean, untrimmed, same runs (`fc_high_sigma`) | 2 % or less | 1.96 % (sigma/mean of 30 samples) | tt only | `mismatch` | extracted |
| Differential output offset sigma, untrimmed (`offset_sigma`) | 8 mV or less | 4.17 mV (sigma of 30 samples) | tt only | `mismatch` | extracted |
| Time from enable until the tuning voltage stays within 5 mV of its final value (`startup_settle`) | 5 us or less | 2.36, 3.46 us | 4.84 us at ss_hot | `startup` | extracted |
| Replica loop error at the end of start-up, also from a hold capacitor that starts at 0 V with the triode devices off (`startup_lock`) | 2 % or less | 0.038, 0.035 % | 0.31 % at ff_hot | `startup` | extracted |
| Tuning voltage overshoot after a step of the clock frequency (`loop_step`) | 15 % or less | 0.21 % | 7.18 % at ff_cold | `startup` | extracted |
| Output common-mode overshoot of a transconductor for a step of its reference, at its lightest and heaviest loads (`cmfb_step`) | 15 % or less | 2.76, 7.50, 0.24 % | 8.11 % at ff_cold | `cmfb` | extracted |
| Model cutoff against transistors at the same corner, low range (`model_fc_low`) | 3 % or less | 0.86 % | 1.89 % at ss_hot | `model` | model |
| Model cutoff against transistors at the same corner, high range (`model_fc_high`) | 3 % or less | 0.014 % | 2.61 % at ff_hot | `model` | model |
| Passband group-delay variation up to the cutoff, from the model (`group_delay_variation`) | 5 % or less, stretch | 1.94 % | 3.90 % at ss_hot | `model` | model |
| THD for a 300 mVpp differential 1 MHz tone, low range (`thd_stretch`) | -40 dBc or less, stretch | -50.7 dBc | -38.3 dBc at ff_hot (missed) | `thd` | extracted |
| Area of the drawn first biquad with the replica transconductor (`drawn_area`) | none, stretch | 56,163 um2 | no corner | `rapgmc_bq1r` | drawn layout |
| **The design's own limits** | | | | | |
| Replica Gm over its target at vtune = VDD - 0.2 V, the top of the range over which the loop amplifier holds balance (`tuning_ceiling`) | 1.15 or more | 2.01 | 1.24 at ss_hot, not measured at ff_hot | `tuning_range` | extracted |
| Lock point above the replica's turn-on (10 % of target Gm) (`tuning_floor`) | 0.15 V or more | 0.34 V | 0.23 V at ff_cold, not measured at ff_hot | `tuning_range` | extracted |
| Small-signal Gm over the chord Gm at v1 - v2, less one (`chord_error`) | -1.5 to 1.5 % | 0.27 % | 1.10 % at ss_cold, not measured at ff_hot | `tuning_range` | extracted |
| Gm times output resistance of one cell at lock (`gm_output_resistance`) | 50 or more | 86.7 | 59.8 at ss_hot, not measured at ff_hot | `tuning_range` | extracted |
| Phase margin of the tuning loop, broken at the replica's triode gates (`loop_margin`) | 60 deg or more | 78.2 deg | 63.9 deg at ff_cold | `loop_ac` | extracted |
| Cycle-mean switched-capacitor resistance against 2.5 kOhm, after calibration of Cs (`scr_calibration`) | -0.5 to 0.5 % at tt | -0.22 % | tt only | `scr_cal` | schematic |
| Largest transmission-gate resistance over vcm +-150 mV, so that Ron Cs stays under 1 ns (`scr_switch`) | 125 ohm or less | 49.4 ohm | 108 ohm at ss_cold | `scr_cal` | schematic |
| Input offset sigma of one transconductor at the typical lock point (`gm_offset_sigma`) | 2.5 mV or less | 1.92 mV (sigma of 40 samples) | tt only | `gm_offset` | schematic |
| Loop amplifier: larger over smaller of the up and down currents for a 120 mV error either way (`dda_symmetry`) | 1.2 or less | 1.02 | 1.05 at ss_cold | `dda_updown` | schematic |
| Loop amplifier's balance point at an output of VDD - 0.2 V against mid range (`dda_balance_top`) | -0.5 to 0.5 mV | -0.020 mV | -0.23 mV at ff_hot | `dda_updown` | schematic |
| Loop amplifier input offset sigma (`dda_offset_sigma`) | 1 mV or less | 0.68 mV (sigma of 30 samples) | tt only | `dda_offset` | schematic |
| Largest distance of a core node's common mode from vcm, loop running (`node_common_mode`) | 2 mV or less | 0.13 mV | 0.51 mV at ss_hot | `startup` | extracted |
| Movement of vtune over the last microsecond of the multitone window (`window_drift`) | 0.5 mV or less | 0.032 mV | 0.071 mV at ss_hot | `multitone_low` | extracted |
| Movement of vtune over the last microsecond of the multitone window, 20 MHz range (`window_drift_high`) | 0.5 mV or less | 0.030 mV | 0.036 mV at ss_hot | `multitone_high` | extracted |
| Movement of vtune over the last microsecond of the distortion window (`window_drift_thd`) | 0.5 mV or less | 0.0015 mV | 0.052 mV at ss_hot | `thd` | extracted |
| Movement of vtune over the last microsecond of start-up, from enable and after a supply ramp (`startup_drift`) | 0.5 mV or less | 0.00013, 0.000072 mV | 0.25 mV at ss_hot | `startup` | extracted |
| Replica loop error over the multitone window, as in startup_lock (`window_lock`) | 2 % or less | 0.044 % | 0.32 % at ff_hot | `multitone_low` | extracted |
| Replica loop error over the multitone window, 20 MHz range (`window_lock_high`) | 2 % or less | 0.039 % | 0.32 % at ff_hot | `multitone_high` | extracted |
| 20 MHz range cutoff of the core with the loop amplifier holding the replica at 1/Rs (`core_fc_high`) | 18 to 22 MHz | 19.9 MHz | 16.8 MHz at ff_hot (missed) | `core_ac` | extracted |
| Group-delay variation of the core up to the cutoff, 10 MHz range (`core_delay_low`) | 2 % or less | 0.57 % | 2.89 % at ff_hot (missed) | `core_ac` | extracted |
| Group-delay variation of the core up to the cutoff, 20 MHz range (`core_delay_high`) | 2 % or less | 1.23 % | 5.25 % at ff_hot (missed) | `core_ac` | extracted |
| Core gain at twice the cutoff against DC, 10 MHz range; the Bessel prototype gives -14.0 dB (`core_stopband_low`) | -13 dB or less | -14.1 dB | -13.0 dB at ff_hot | `core_ac` | extracted |
| Core gain at twice the cutoff against DC, 20 MHz range (`core_stopband_high`) | -13 dB or less | -14.2 dB | -12.4 dB at ff_hot (missed) | `core_ac` | extracted |
| Largest gain from vdd to the output common mode, 100 kHz to 100 MHz, 10 MHz range (`supply_common_mode`) | -6 dB or less | -8.53 dB | -8.02 dB at ss_hot | `core_ac` | extracted |
| Largest gain from vdd to the output common mode, 100 kHz to 100 MHz, 20 MHz range (`supply_common_mode_high`) | -6 dB or less | -8.42 dB | -7.93 dB at ss_hot | `core_ac` | extracted |
| Supply current with enable low and the clock running, less the bench's own reference into iref (`disabled_current`) | 5 uA or less at tt | 2.33 uA | tt only | `disabled` | extracted |
| Largest distance of a core node's common mode from the replica's input common mode, last microsecond before the clock step (`replica_common_mode`) | 2 mV or less | 0.12 mV | 0.51 mV at ss_hot | `startup` | extracted |
| Cutoff of the model in the 10 MHz range, from its own lock on the block parameters (`model_cutoff_low`) | 9.2 to 10.8 MHz at tt | 10.1 MHz | tt only | `model` | model |
| **The drawn block alone, `signoff/rapgmc_bq1r.toml`** | | | | | |
| First biquad f0 at a held tuning voltage, 10 MHz range; the Bessel prototype gives 15.59 MHz at the lock (`bq1r_f0_low`) | 8 to 32 MHz | 17.0 MHz | 11.3 MHz at ss_hot | `bq1r_ac` | extracted |
| First biquad Q at a held tuning voltage, 10 MHz range; the prototype gives 0.564 (`bq1r_q_low`) | 0.45 to 0.7 | 0.55 | 0.52 at ss_hot | `bq1r_ac` | extracted |
| First biquad f0 at a held tuning voltage, 20 MHz range; the prototype gives 31.18 MHz at the lock (`bq1r_f0_high`) | 14 to 64 MHz | 34.0 MHz | 23.7 MHz at ss_hot | `bq1r_ac` | extracted |
| First biquad Q at a held tuning voltage, 20 MHz range; the prototype gives 0.564 (`bq1r_q_high`) | 0.45 to 0.7 | 0.54 | 0.50 at ss_hot | `bq1r_ac` | extracted |

`fc_high` is missed: 16.99 MHz at ff_hot against 18 MHz (multitone_high, extracted first biquad), and 18.5 MHz to 21.1 MHz at the other corners; the cells still carry a large share of the 20 MHz nodes, and their phase lead at 20 MHz, which the DC replica does not see, reaches about 7 degrees at ff and 85 C before the gate resistors take 1.3 to 2.0 degrees off it.
`thd_stretch` is missed: -38.3025 dBc (at most -40) at ff_hot; 5 values from -53.23 to -38.303, 1 outside.
`tuning_ceiling` is not measured at every corner: the tuning_range run at ff_hot gives no value, as for rapgmc:spec:tuning_floor.
`tuning_floor` is not measured at every corner: the tuning_range run at ff_hot gives no value, because the replica's Gm at vtune = 0 V is already 87 uS, 2.5 times the 35 uS turn-on level (a print added to a copy of that run's deck), so the deck finds no turn-on and ngspice voids the run.
`chord_error` is not measured at every corner: the tuning_range run at ff_hot gives no value, as for rapgmc:spec:tuning_floor.
`gm_output_resistance` is not measured at every corner: the tuning_range run at ff_hot gives no value, as for rapgmc:spec:tuning_floor.
`core_fc_high` is missed: 16.80 MHz at ff_hot against 18 MHz (core_ac, extracted first biquad), with the cause of rapgmc:spec:fc_high.
`core_delay_low` is missed: 2.89 % at ff_hot against 2 % (core_ac, extracted first biquad); 1.30 % or less at the other corners.
`core_delay_high` is missed: 5.25 % at ff_hot against 2 % (3.41 % at ss_cold, 3.36 % at ss_hot, 2.01 % at ff_cold, 1.23 % at tt; extracted first biquad); the gate resistors cancel the phase lead of Gm at typical only, because they and the source-node capacitance follow different corners.
`core_stopband_high` is missed: -12.38 dB at ff_hot against -13 dB (core_ac, extracted first biquad), with the 20 MHz cutoff at 16.80 MHz.
<!-- end -->

The crossings of supply, temperature and passives that the specification's ranges allow are recorded in `doc/runs/crossing_*.txt` by `make crossings`, the noise estimate in `doc/runs/noise.txt` by `make noise`, and the model's long records in `doc/runs/model_records.txt` by `make model-records`. The other records in `doc/runs/` come from `make review` on an earlier cut of the schematic, before the drawn block and the present vbp trim, and are kept as the runs that the review table cites.

## Drawn block

`rapgmc_bq1r`, the first biquad with the replica, is drawn by `layout/rapgmc_bq1r.tcl` with Magic's device generators: the transconductor once as its own cell, placed six times in the row gm1, replica A, gm2, gm3, replica B, gm4, with common-centroid input pairs and the triode devices in a p-well isolated by deep n-well. C1 and C2 are arrays of one MIM unit each with a dummy ring and their bottom-plate range switches. Its area against the 0.06 mm2 budget is in the table above and in the datasheet.

![rapgmc_bq1r](doc/plots/layout.png)

`signoff/rapgmc_bq1r.toml` holds the block alone: DRC in both rule decks, LVS, and f0 and Q of the biquad at a held vtune at three corners on the extracted netlist, with a planted layout fault for LVS. `make extract` writes the block's extraction (capacitance only) and merges the fingers of each transistor into one device, and every whole-IP bench of `signoff/rapgmc.toml` then simulates that netlist in place of the block's schematic. The schematic carries the drawn finger widths, because the models bin on them. The other blocks are simulated from their schematics with estimated wire loads.

## Model

`model/rapgmc.sv` is a real-number model of the filter, the tuning loop and the offsets. The five node pairs of the filter are stepped by the trapezoidal rule at 0.1 ns. Each transconductor is stamped as its measured two-port (Gm, output conductance, and input, output, feed-forward and reverse capacitance, each against vtune), and each node carries its MIM units, wiring, bank switches and, at the output, the slicer's input. In the loop the replica drives its current into the cycle-mean resistance Rs of the switched-capacitor resistors and their shunt capacitance, and the loop amplifier integrates the error on its Miller capacitor within its up and down currents, with its zero resistor and the tuning line's RC after it. `range` and `enable` act as in the IP, and the model finds its own lock.

The `model` bench of `signoff/rapgmc.toml` makes the parameters at each corner from block runs through the netlist that signoff gives it, with the extracted `rapgmc_bq1r` first:

| Parameter | Run |
|---|---|
| Two-port of a transconductor against vtune | `benches/model_cell.sp`, one `rapgmc_gm` with its outputs held on vcm |
| Replica chord Gm against vtune | `benches/model_cell.sp`, the drawn block's replica with its outputs at the lock's levels |
| MIM units, open bank switches, resistors, slicer input | a deck that the bench writes from the netlists, one device of each kind |
| Wiring of each node | the capacitors of the extracted block and the wire loads of the SPICE levels |
| Rs | `benches/model_scr.sp`, `rapgmc_scr` with real clocks and the loop amplifier on its outputs |
| Loop amplifier Gm, slewing currents and offset | `benches/model_dda.sp` |

No node capacitance is fitted from the core. The testbench (`model/rapgmc_tb.sv`) starts the loop from enable and checks the settled vtune against the lock that the parameters give, the settling time against a slew and single-pole estimate, the multitone gain and phase of each range against the frequency response of the same equations, and the output offset of a second instance with a known offset in each cell. It fails on a NaN output, and the bench requires zero failed checks in Icarus Verilog and in Verilator and the same figures from both. The transistor reference is the `mismatch` deck without mismatch: the transistor loop settles on its own clock (2 us, or 4 us where it had not settled), and the core's AC run at that vtune gives the cutoffs. The model's own cutoff is printed too, and at tt it is held to the 10 MHz window (`model_cutoff_low`), which catches the planted fault `scr_unit_on_vss`.

`make model-records` runs the model from the parameters of the sign-off run's model bench at tt for the records too long for CI: the response on a 0.1 MHz and 0.2 MHz grid with its group delay, PRBS7 at 12.5 Mbit/s and 25 Mbit/s with the eye, and the spectrum of each record. The specification names no data rate, so the rates are taken at 0.8 times each cutoff. The results are in `doc/runs/model_records.txt` and the eyes in `doc/plots/eye.png`.

![Eyes from the model](doc/plots/eye.png)

## Departures from the plan

| Part | Plan | Design | Reason |
|---|---|---|---|
| `vbn` | Plain NMOS mirror tree | A 100 uA diode fed by a short-channel PMOS line | 20 uA charged some 60 pF of tail gates in 2 us, and the loop could start only at 4 us |
| Hold capacitor | 20 pF grounded | 5 pF Miller capacitor in the loop amplifier's second stage, with a 5 kOhm zero resistor | Loop gain with v1 - v2 of 120 mV, area, and 60 degrees of margin at ff_cold with each corner's own Rs |
| `vbp` | Mirror from the reference | Trimmed from a copy of a cell at balance | A plain mirror left the cells' common mode 6 mV to 29 mV from `vcm` |
| Core tuning line | `vtune` on the triode gates | `vtune` through 20 kOhm and 2 pF (`rapgmc_tline`) | The replica's switched loads kick `vtune` by about 11 mV at each clock edge |

The design notes (`doc/design_notes.md`) keep each failure met on the way, with its cause and fix, and the review table (`doc/design_review.rst`) each finding of the reviews with its test.

rapgmc has no logic, so there is no OpenROAD flow and no logic fault. Its planted faults are patches applied to a copy: the range switches of bq2's C3 bank with their gates on vdd (caught by `core_fc_high`), one of the four Cs units of a switched-capacitor resistor with its top plate on vss (caught by the model's own cutoff, `model_cutoff_low`), and one switched unit a side in both banks of the drawn block shorted as a spare instead of strapped (caught by LVS).

## Use

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/xschem/` and runs the main benches at typical |
| `make layout` | Draws `rapgmc_bq1r` into `build/layout/` |
| `make extract` | Extracts the drawn block and merges its fingers into `build/extracted/` |
| `make test` | What CI runs: the measurement tests, the netlists, the extraction, then `signoff run` of the drawn block and of the IP |
| `make review` | The recorded block runs of the design review at every corner and crossing, into `doc/runs/` |
| `make crossings` | Each block's shortest bench at the crossings of `benches/crossings.toml`, into `doc/runs/` |
| `make noise` | The `.noise` estimate of `benches/noise.sp` at tt in plain ngspice, into `doc/runs/noise.txt` |
| `make model-records` | The model's long records at tt from the sign-off run's parameters, into `doc/runs/model_records.txt` and `doc/plots/eye.png` |
| `make tables` | The results tables of this file and of `doc/datasheet.md` from the runs in `build/signoff/` (`RUNS=folder` for another copy) |

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, xschem, Magic, netgen, Icarus Verilog, Verilator and the sky130A PDK under `$PDK_ROOT`, and Python 3.11 or later with NumPy and pytest (and Matplotlib for `make model-records`). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | Leaf schematics: `rapgmc_gm`, `rapgmc_dda`, `rapgmc_scr`, `rapgmc_bias` |
| `spice/` | `rapgmc_bq1r`, `rapgmc_bq2`, `rapgmc_lp1`, the core `rapgmc_core`, the loop `rapgmc_tuning` with `rapgmc_tline`, and the top level `rapgmc` |
| `layout/` | The Magic script of the drawn block and the finger merge of its extraction |
| `benches/` | ngspice decks, the slicer load, `measure.py`, which takes figures from their waveforms, and `model.py`, the model bench |
| `signoff/` | The configurations, the copy of the locked limits, and `pending` |
| `doc/` | Datasheet, its table generator `tables.py`, design review table, design notes, recorded runs and plots |
| `model/` | The real-number model, its self-checking testbench, the records testbench and `records.py`, which measures the records |
| `tests/` | Tests of `measure.py`, of the finger merge, of `doc/tables.py`, of the model bench's parsing and of `records.py`, and the planted faults |
