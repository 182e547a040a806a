# rapgmc datasheet

rapgmc is a fifth-order differential Gm-C Bessel low-pass filter for SKY130 with cutoffs of 10 MHz and 20 MHz. An on-chip switched-capacitor master loop holds the cutoff over process, supply and temperature, except in the 20 MHz range with fast transistors at 85 C, where it falls below 18 MHz. The filter needs only a reference current and a 50 MHz two-phase clock.

The tables below are written by `make tables` (`doc/tables.py`) from the last `signoff run signoff/rapgmc.toml` and `signoff run signoff/rapgmc_bq1r.toml`, and each block names its run. The Source column says where a figure comes from:

- extracted: the first biquad with the replica, `rapgmc_bq1r`, is its extracted layout (capacitance only, fingers merged) and every other block is its schematic with estimated wire loads. Every whole-IP bench and the benches on the replica cells are of this kind. signoff's own table calls these rows "on the schematic", because the other blocks are not drawn.
- schematic: the schematic of one block alone.
- model: the real-number model of the filter.
- drawn layout: the drawn cell itself.

A value that misses its limit is marked, and `signoff/pending` gives the reason.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |
| `inp`, `inn` | input | Differential input, 300 mVpp differential full scale, common mode on `vcm` within 5 mV |
| `outp`, `outn` | output | Differential output into the slicer (150 fF a side with wiring) |
| `vcm` | output | Common-mode reference for the driving stage, high impedance |
| `iref` | input | 20 uA reference current sunk into the IP |
| `phi1`, `phi2` | input | 50 MHz two-phase non-overlapping clock, full swing, 1 ns gaps |
| `range` | input | 0 selects 10 MHz, 1 selects 20 MHz |
| `enable` | input | 1 runs the filter; 0 turns every current off and clears the tuning voltage |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Corners simulated | tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 85 C, high passives), ff_cold (1.98 V, -40 C, low passives), ff_hot (1.62 V, 85 C, low passives) |

## Response in both ranges

The cutoff is the -3 dB point against the 0.5 MHz tone of a transient multitone, with the whole IP running from enable and its loop settled. `core_ac` is an AC run of the core with the loop amplifier holding the replica at the corner's own Rs, and gives the group delay, the stopband and the gain from the supply to the output common mode. The distortion is measured in the 10 MHz range only.

<!-- tables.py: ranges -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Cutoff, 10 MHz range (MHz) | 9.99 | 10.1 | 9.98 | 9.76 | 9.25 | 9.2 to 10.8 MHz | `multitone_low` | extracted |
| Cutoff, 20 MHz range (MHz) | 19.9 | 21.1 | 20.8 | 18.5 | 17.0 (missed) | 18 to 22 MHz | `multitone_high` | extracted |
| Passband gain at 0.5 MHz, 10 MHz range (dB) | -0.60 | -0.76 | -0.80 | -0.57 | -0.64 | none | `multitone_low` | extracted |
| Passband gain at 0.5 MHz, 20 MHz range (dB) | -0.59 | -0.75 | -0.80 | -0.55 | -0.64 | none | `multitone_high` | extracted |
| THD, 300 mVpp differential at 1 MHz, 10 MHz range (dBc) | -50.7 | -50.9 | -53.2 | -42.7 | -38.3 | -34 dBc or less | `thd` | extracted |
| Core cutoff, 10 MHz range (MHz) | 10.0 | 10.3 | 10.2 | 9.78 | 9.18 | none | `core_ac` | extracted |
| Core cutoff, 20 MHz range (MHz) | 19.9 | 21.7 | 21.3 | 18.5 | 16.8 (missed) | 18 to 22 MHz | `core_ac` | extracted |
| Group-delay variation up to the cutoff, 10 MHz range (%) | 0.57 | 1.09 | 0.98 | 1.30 | 2.89 (missed) | 2 % or less | `core_ac` | extracted |
| Group-delay variation up to the cutoff, 20 MHz range (%) | 1.23 | 3.41 (missed) | 3.36 (missed) | 2.01 (missed) | 5.25 (missed) | 2 % or less | `core_ac` | extracted |
| Gain at twice the cutoff, 10 MHz range (dB) | -14.1 | -14.5 | -14.4 | -13.7 | -13.0 | -13 dB or less | `core_ac` | extracted |
| Gain at twice the cutoff, 20 MHz range (dB) | -14.2 | -15.4 | -15.3 | -13.5 | -12.4 (missed) | -13 dB or less | `core_ac` | extracted |
| Gain at three times the cutoff, 10 MHz range (dB) | -28.1 | -28.9 | -28.7 | -27.2 | -25.7 | none | `core_ac` | extracted |
| Gain at three times the cutoff, 20 MHz range (dB) | -27.8 | -30.1 | -29.8 | -26.2 | -23.3 | none | `core_ac` | extracted |
| Largest gain from vdd to the output common mode, 10 MHz range (dB) | -8.53 | -8.38 | -8.02 | -9.24 | -10.3 | -6 dB or less | `core_ac` | extracted |
| Largest gain from vdd to the output common mode, 20 MHz range (dB) | -8.42 | -8.30 | -7.93 | -9.05 | -10.3 | -6 dB or less | `core_ac` | extracted |
<!-- end -->

With fast transistors at 85 C the 20 MHz cutoff misses 18 MHz at both ends of the supply range. It reads 17.0 MHz at ff_hot (1.62 V) in the table above, and it fails at 1.98 V too. The 10 MHz cutoff holds there, and `signoff/pending` lists the miss.

In the 20 MHz range the group delay varies more than the design aim away from typical, because the cells' gate resistors cancel the phase lead of Gm at typical only.

![Tone gains of the multitone in both ranges at the five corners](plots/response.png)

The plot is made by `doc/plots/plot.py` from the `multitone_low` and `multitone_high` waveforms of a sign-off run.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise of the running filter is not simulated. We estimate it instead with `.noise` on the core with the loop amplifier holding the replica at Rs, as in `core_ac` (`benches/noise.sp`, run by `make noise` at tt). The estimate leaves out the noise that the 50 MHz clock folds down from the switched-capacitor resistors into `vtune`, which reaches the differential output only through mismatch. The driver's source resistors and the testbench's reference are silent in the deck.

ngspice refuses `.noise` with the KLU solver, which the sign-off configuration sets for every run, so `make noise` runs plain ngspice with the kit's models on the netlists that the sign-off runs use, the extracted `rapgmc_bq1r` first.

<!-- tables.py: noise -->
Written by `make tables` from doc/runs/noise.txt, which was written by make noise from build/extracted/rapgmc_bq1r.merged.spice and build/xschem/*.spice, plain ngspice (.noise, Sparse solver) at tt, 1.8 V, 27 C. It is an estimate from .noise at tt on the extracted rapgmc_bq1r.

| Figure | 10 MHz range | 20 MHz range |
|---|---|---|
| Cutoff of the noise run (MHz) | 10.0 | 20.0 |
| Output noise, 1 kHz to twice the cutoff (uVrms) | 378 | 514 |
| Full scale (300 mVpp differential) over that noise (dB) | 49.0 | 46.3 |
| Input-referred noise density at 1 MHz (nV/rtHz) | 106 | 106 |
| Output noise density at 1 MHz (nV/rtHz) | 98.8 | 98.8 |
<!-- end -->

## Tuning loop

The loop holds the replica at 1/Rs. `scr_cal` gives Rs as the cycle mean of v0 over a DC current with the 50 MHz clock, and Rs follows the MIM corner, so the replica's lock follows it too. `loop_ac` takes each corner's own Rs from a clocked switched-capacitor block in the same deck and stands the loop's switched-capacitor resistors as that mean resistance behind a 10 ns delay.

<!-- tables.py: loop -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Switched-capacitor resistance Rs (ohm) | 2,495 | 2,272 | 2,257 | 2,799 | 2,807 | none | `scr_cal` | schematic |
| Largest transmission-gate resistance (ohm) | 49.4 | 108 | 87.8 | 26.8 | 51.9 | 125 ohm or less | `scr_cal` | schematic |
| vtune at the replica's lock (V) | 1.00 | 1.04 | 1.21 | 0.86 | not measured | none | `tuning_range` | extracted |
| Lock above the replica's turn-on (V) | 0.34 | 0.25 | 0.51 | 0.23 | not measured | 0.15 V or more | `tuning_range` | extracted |
| Replica Gm at vtune = VDD - 0.2 V over its target | 2.01 | 1.94 | 1.24 | 3.21 | not measured | 1.15 or more | `tuning_range` | extracted |
| Loop phase margin, broken at the replica's triode gates (deg) | 78.2 | 75.8 | 85.0 | 63.9 | 77.1 | 60 deg or more | `loop_ac` | extracted |
| Loop unity-gain frequency (MHz) | 0.61 | 0.94 | 0.29 | 1.31 | 0.44 | none | `loop_ac` | extracted |
<!-- end -->

## Start-up and step response

After `enable` rises, the bias lines charge, the loop amplifier slews the tuning voltage up from vss at its full current and then settles. The tuning voltage never rests with the triode devices off, because the disabled state pulls the hold node to vss and the replica's Gm is then zero, so the loop amplifier sees its largest error and climbs. `startup` runs both start states, from enable and from the start of a 0.5 us supply ramp with enable high, and then steps the clock. `cmfb` steps the core's `vcm` pin by 20 mV in the 20 MHz range.

<!-- tables.py: startup -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| vtune within 5 mV of final, from enable (us) | 2.36 | 2.12 | 4.02 | 1.88 | 2.78 | 5 us or less | `startup` | extracted |
| vtune within 5 mV of final, from the start of a supply ramp (us) | 3.46 | 3.58 | 4.84 | 3.26 | 3.70 | 5 us or less | `startup` | extracted |
| Time with the replica under 10 % of its Gm, from enable (us) | 1.74 | 1.82 | 2.04 | 1.44 | 0.28 | none | `startup` | extracted |
| Time with the replica under 10 % of its Gm, from the start of a supply ramp (us) | 0.64 | 3.12 | 0.68 | 2.58 | 0.62 | none | `startup` | extracted |
| Replica loop error at the end of start-up, from enable (%) | 0.038 | 0.080 | 0.0018 | 0.0039 | 0.31 | 2 % or less | `startup` | extracted |
| Replica loop error at the end of start-up, after a supply ramp (%) | 0.035 | 0.081 | 0.0074 | 0.00093 | 0.31 | 2 % or less | `startup` | extracted |
| vtune overshoot after a clock step from 50 MHz to 52.6 MHz (%) | 0.21 | 0.37 | 0.27 | 7.18 | 0.55 | 15 % or less | `startup` | extracted |
| Largest distance of a core node's common mode from vcm (mV) | 0.13 | 0.057 | 0.51 | 0.043 | 0.079 | 2 mV or less | `startup` | extracted |
| CMFB overshoot for a 20 mV step of vcm, C2 node of bq1 (%) | 2.76 | 2.27 | 1.66 | 4.65 | 2.98 | 15 % or less | `cmfb` | extracted |
| CMFB overshoot for a 20 mV step of vcm, C1 node of bq1 (%) | 7.50 | 5.40 | 6.65 | 8.11 | 5.07 | 15 % or less | `cmfb` | extracted |
| CMFB overshoot for a 20 mV step of vcm, replica (%) | 0.24 | 0.35 | 0.42 | 0.15 | 0.19 | 15 % or less | `cmfb` | extracted |
<!-- end -->

![vtune from enable at the five corners](plots/startup.png)

The plot is made by `doc/plots/plot.py` from the `startup` waveforms of a sign-off run.

## Supply current

The supply current is stated at tt. The other corners are given for reference.

<!-- tables.py: supply -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|---|
| Supply current, loop running, quiet input (mA) | 2.26 | 2.22 | 2.27 | 2.28 | 2.21 | 4 mA or less at tt | `startup` | extracted |
<!-- end -->

## Disabled state

With `enable` low every bias line is off, the clock is gated off inside the switched-capacitor resistors, the hold node sits at vss, and `vcm` and the outputs are not driven. `disabled` is a 2 us transient of the whole IP with `enable` low and the clock running, averaged over its last microsecond, and the sign-off run holds it at tt only. The supply current leaves out the reference current that the testbench sinks into `iref`, which the IP keeps biased.

<!-- tables.py: disabled -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Figure | tt | Limit | Bench | Source |
|---|---|---|---|---|
| Supply current, clock running, less the testbench's reference (uA) | 2.33 | 5 uA or less at tt | `disabled` | extracted |
| `vcm` (V) | 0.042 | none | `disabled` | extracted |
| `outp` (V) | 1.79 | none | `disabled` | extracted |
| `outn` (V) | 1.79 | none | `disabled` | extracted |
| vtune (uV) | 2.47 | none | `disabled` | extracted |
<!-- end -->

The outputs drift up towards vdd through the switched-off loads, and `vcm` falls towards vss, so a slicer that follows must not be enabled before the filter.

## Matching

Mismatch runs take fixed-seed samples at tt, and no figure is trimmed. Each `mismatch` sample holds the loop for its operating point, runs it with the clock until vtune settles, then applies that vtune to an AC run and an operating point of the core. The single-cell and loop-amplifier runs are of those blocks alone.

<!-- tables.py: matching -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Figure | Result | Limit | Bench | Source |
|---|---|---|---|---|
| Low-range cutoff sigma over mean, untrimmed, settled loop tuning voltage applied to an AC run of the core | 1.74 % (sigma/mean of 30 samples at tt) | 2 % or less | `mismatch` | extracted |
| High-range cutoff sigma over mean, untrimmed, same runs | 1.96 % (sigma/mean of 30 samples at tt) | 2 % or less | `mismatch` | extracted |
| Differential output offset sigma, untrimmed | 4.17 mV (sigma of 30 samples at tt) | 8 mV or less | `mismatch` | extracted |
| Input offset sigma of one transconductor at the typical lock point | 1.92 mV (sigma of 40 samples at tt) | 2.5 mV or less | `gm_offset` | schematic |
| Loop amplifier input offset sigma | 0.68 mV (sigma of 30 samples at tt) | 1 mV or less | `dda_offset` | schematic |
<!-- end -->

## Model

The real-number model (`model/rapgmc.sv`, described in the README) takes its parameters from block runs at each corner and finds its own lock. Its cutoffs are compared with the core's at the vtune to which the transistor loop settles at the same corner. The group-delay variation and the long records below come from the model alone.

<!-- tables.py: model -->
Written by `make tables` from `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|---|
| `fc_low_error_pct` | 0.86 | 0.54 | 1.89 | 0.51 | 0.94 | `model` | model |
| `fc_high_error_pct` | 0.014 | 0.50 | 1.36 | 0.66 | 2.61 | `model` | model |
| `gd_variation_pct` | 1.94 | 3.32 | 3.90 | 0.99 | 2.47 | `model` | model |
| `fc_low_model_mhz` | 10.1 | 10.2 | 10.2 | 9.88 | 9.21 | `model` | model |
| `fc_high_model_mhz` | 20.0 | 21.2 | 21.2 | 18.5 | 16.6 | `model` | model |
| `fc_low_reference_mhz` | 10.0 | 10.2 | 10.0 | 9.83 | 9.30 | `model` | model |
| `fc_high_reference_mhz` | 20.0 | 21.3 | 20.9 | 18.6 | 17.0 | `model` | model |
| `settle_us` | 1.36 | 1.15 | 2.79 | 0.69 | 1.75 | `model` | model |
| `vtune_error_mv` | 0.78 | 0.71 | 2.77 | 0.92 | 5.72 | `model` | model |

The `_reference_mhz` figures are the transistors' own (the core at the vtune to which the transistor loop settles, extracted first biquad), which the model bench runs beside the model.

| Row | Limit | tt | Worst corner | Bench | Source |
|---|---|---|---|---|---|
| Model cutoff against transistors at the same corner, low range (`model_fc_low`) | 3 % or less | 0.86 % | 1.89 % at ss_hot | `model` | model |
| Model cutoff against transistors at the same corner, high range (`model_fc_high`) | 3 % or less | 0.014 % | 2.61 % at ff_hot | `model` | model |
| Passband group-delay variation up to the cutoff, from the model (`group_delay_variation`) | 5 % or less, stretch | 1.94 % | 3.90 % at ss_hot | `model` | model |
| Cutoff of the model in the 10 MHz range, from its own lock on the block parameters (`model_cutoff_low`) | 9.2 to 10.8 MHz at tt | 10.1 MHz | tt only | `model` | model |
<!-- end -->

## Drawn block and area

Only `rapgmc_bq1r`, the first biquad with the replica, is drawn. The area is its bounding box, and each of its six transconductors is the drawn `rapgmc_gm`. The other blocks are not drawn. `bq1r_ac` holds the drawn biquad alone at a held tuning voltage, so f0 follows each corner's Gm and capacitance.

<!-- tables.py: area -->
Written by `make tables` from `signoff run signoff/rapgmc_bq1r.toml` (verdict PASS, report.json sha256 e9315a4ee56c), and the stretch row `drawn_area` of `signoff run signoff/rapgmc.toml` (verdict OPEN, report.json sha256 39cbe974fa12).

| Cell | Area (um2) | DRC | LVS |
|---|---|---|---|
| `rapgmc_bq1r` | 56,163 | pass | pass |
| `rapgmc_gm` | 6,729 | pass | pass |

The stretch row `drawn_area` of the IP reads 56,163 um2.

| Figure | tt | ss_hot | ff_cold | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| f0, 10 MHz range (MHz) | 17.0 | 11.3 | 27.0 | 8 to 32 MHz | `bq1r_ac` | extracted |
| Q, 10 MHz range | 0.55 | 0.52 | 0.58 | 0.45 to 0.7 | `bq1r_ac` | extracted |
| f0, 20 MHz range (MHz) | 34.0 | 23.7 | 50.6 | 14 to 64 MHz | `bq1r_ac` | extracted |
| Q, 20 MHz range | 0.54 | 0.50 | 0.61 | 0.45 to 0.7 | `bq1r_ac` | extracted |
<!-- end -->
