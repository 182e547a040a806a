# rapgmc datasheet

rapgmc is a fifth-order differential Gm-C Bessel low-pass filter for SKY130 with cutoffs of 10 MHz and 20 MHz. An on-chip switched-capacitor master loop holds the cutoff over process, supply and temperature, so the filter needs only a reference current and a 50 MHz two-phase clock. Every figure below comes from one `signoff run signoff/rapgmc.toml` in which the first biquad with the replica, `rapgmc_bq1r`, is its extracted layout (capacitance only) and every other block its schematic with estimated wire loads. No figure comes yet from the model.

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
| Corners simulated | tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 85 C, high passives), ff_cold (1.98 V, -40 C, low passives) |

## Performance

The cutoff is the -3 dB point against the 0.5 MHz tone of a transient multitone, with the whole IP running from enable and its loop settled (vtune moves less than 0.1 mV over the last microsecond at every corner).

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| Cutoff, 10 MHz range | 9.99 MHz | 10.08 MHz | 9.98 MHz | 9.76 MHz | 9.2 MHz to 10.8 MHz | `multitone_low` |
| Cutoff, 20 MHz range | 19.85 MHz | 21.10 MHz | 20.78 MHz | 18.51 MHz | 18 MHz to 22 MHz | `multitone_high` |
| Passband gain, 10 MHz range | -0.60 dB | -0.76 dB | -0.80 dB | -0.57 dB | | `multitone_low` |
| THD, 300 mVpp differential at 1 MHz, 10 MHz range | -50.7 dBc | -50.9 dBc | -53.2 dBc | -42.7 dBc | -34 dBc or less | `thd` |
| Group-delay variation up to the cutoff, 10 MHz range | 0.57 % | 1.09 % | 0.98 % | 1.30 % | 2 % (design) | `core_ac` |
| Group-delay variation up to the cutoff, 20 MHz range | 1.23 % | 3.41 % | 3.36 % | 2.01 % | 2 % (design) | `core_ac` |
| Gain at twice the cutoff, 10 MHz range (prototype -14.0 dB) | -14.07 dB | -14.48 dB | -14.39 dB | -13.66 dB | -13 dB (design) | `core_ac` |
| Gain at twice the cutoff, 20 MHz range | -14.22 dB | -15.40 dB | -15.33 dB | -13.46 dB | -13 dB (design) | `core_ac` |
| Largest gain from vdd to the output common mode, 10 MHz range | -8.5 dB | -8.4 dB | -8.0 dB | -9.2 dB | -6 dB (design) | `core_ac` |
| Supply current, loop running, quiet input | 2.26 mA | | | | 4 mA or less at tt | `startup` |

`core_ac` is an AC run of the core with the loop amplifier holding the replica at the corner's own Rs. The group delay in the 20 MHz range varies more than the 2 % design aim at ss_cold, ss_hot and ff_cold, because the phase lead of Gm that the cells' gate resistors cancel at typical follows the corners.

![Tone gains of the multitone in both ranges at the four corners](plots/response.png)

The plot is made by `doc/plots/plot.py` from the `multitone_low` and `multitone_high` waveforms of the same run.

The tuning loop holds the replica at 1/Rs, with Rs = 2495 ohm at tt from `scr_cal` (cycle mean of v0 over a DC current, 50 MHz clock), 2272 ohm at ss_cold, 2257 ohm at ss_hot and 2799 ohm at ff_cold as Rs follows the MIM corner. The replica locks at vtune = 1.00 V at tt, 1.04 V at ss_cold, 1.21 V at ss_hot and 0.86 V at ff_cold (`tuning_range`).

## Start-up

After `enable` rises, the bias lines charge, the loop amplifier slews the tuning voltage up from vss at its full current and then settles. The tuning voltage never rests with the triode devices off, because the disabled state pulls the hold node to vss and the replica's Gm is then zero, so the loop amplifier sees its largest error and climbs.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| vtune within 5 mV of final, from enable | 2.36 us | 2.12 us | 4.02 us | 1.88 us | 5 us or less | `startup` |
| vtune within 5 mV of final, from the start of a 0.5 us supply ramp with enable high | 3.46 us | 3.58 us | 4.84 us | 3.26 us | 5 us or less | `startup` |
| Replica loop error at the end of start-up | 0.04 % | 0.08 % | 0.01 % | 0.004 % | 2 % or less | `startup` |
| vtune overshoot after a step of the clock from 50 MHz to 52.6 MHz | 0.2 % | 0.4 % | 0.3 % | 7.2 % | 15 % or less | `startup` |
| Largest distance of a core node's common mode from vcm | 0.13 mV | 0.06 mV | 0.51 mV | 0.04 mV | 2 mV or less | `startup` |
| Loop phase margin, broken at the replica's triode gates | 78 deg | 76 deg | 85 deg | 64 deg | 60 deg (design) | `loop_ac` |
| Loop unity-gain frequency | 0.61 MHz | 0.94 MHz | 0.29 MHz | 1.31 MHz | | `loop_ac` |

![vtune from enable at the four corners](plots/startup.png)

The plot is made by `doc/plots/plot.py` from the `startup` waveforms of the same run. `loop_ac` takes each corner's own Rs from a clocked switched-capacitor block in the same deck and stands the loop's switched-capacitor resistors as that mean resistance behind a 10 ns delay. The CMFB loops are shown by `cmfb`: a 20 mV step on the core's `vcm` pin in the 20 MHz range overshoots 1.7 % to 4.6 % on bq1's C2 node and 5.4 % to 8.1 % on its C1 node, and the replica on its switched-capacitor load 0.1 % to 0.4 %, over the four corners.

## Disabled state

With `enable` low every bias line is off, the clock is gated off inside the switched-capacitor resistors, the hold node sits at vss, and `vcm` and the outputs are not driven. The table is from `disabled` (tt in the sign-off run, the other corners from a run of the same bench at those corners), a 2 us transient of the whole IP with `enable` low and the clock running, averaged over its last microsecond. The supply current leaves out the 20 uA that the testbench's reference sinks into `iref`, which the IP keeps biased.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Supply current, clock running | 2.3 uA | 1.2 uA | 1.4 uA | 4.0 uA | 5 uA at tt (design) |
| `vcm` | 42 mV | 175 mV | 2 mV | 188 mV | |
| `outp`, `outn` | 1.79 V | 1.52 V | 1.58 V | 1.93 V | |

The outputs drift up towards vdd through the switched-off loads, and `vcm` falls towards vss, so a slicer that follows must not be enabled before the filter.

## Matching

Mismatch runs take 30 fixed-seed samples at tt. Each holds the loop for its operating point, runs it for 2 us with the clock until vtune moves less than 0.25 mV between the last two half-microseconds, then applies that vtune to an AC run and an operating point of the core.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Cutoff sigma over mean, 10 MHz range | 1.74 % | 2 % | `mismatch` |
| Cutoff sigma over mean, 20 MHz range | 1.96 % | 2 % | `mismatch` |
| Differential output offset sigma | 4.17 mV | 8 mV | `mismatch` |
| Transconductor input offset sigma (40 samples, one cell) | 1.92 mV | 2.5 mV (design) | `gm_offset` |
| Loop amplifier input offset sigma | 0.68 mV | 1 mV (design) | `dda_offset` |

No figure here is trimmed. The single-cell and loop-amplifier runs are schematic runs of those blocks alone.

## Area

The drawn `rapgmc_bq1r` measures 56,163 um2 (bounding box, `signoff run signoff/rapgmc_bq1r.toml`), each of its six transconductors 6,729 um2. The other blocks are not drawn.
