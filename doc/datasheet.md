# rapgmc datasheet

rapgmc is a fifth-order differential Gm-C Bessel low-pass filter for SKY130 with cutoffs of 10 MHz and 20 MHz. An on-chip switched-capacitor master loop holds the cutoff over process, supply and temperature, so the filter needs only a reference current and a 50 MHz two-phase clock. Every figure below names the run that made it and comes from the schematic (leaf cells in xschem with junction areas and estimated wire loads, levels above them in SPICE). No figure comes yet from an extracted layout or from the model.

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

The cutoff is the -3 dB point against the lowest tone of a transient multitone on a 1 MHz grid, with the whole IP running from enable and its loop settled (vtune moves less than 0.1 mV over the last microsecond at every corner). Figures are from `signoff run signoff/rapgmc.toml` on the schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Cutoff, 10 MHz range | 10.00 MHz | 10.08 MHz | 9.94 MHz | 9.86 MHz | 9.2 MHz to 10.8 MHz |
| Cutoff, 20 MHz range | 19.88 MHz | 20.21 MHz | 19.92 MHz | 19.20 MHz | 18 MHz to 22 MHz |
| THD, 300 mVpp differential at 1 MHz, 10 MHz range | -56.4 dBc | -50.1 dBc | -51.0 dBc | -49.7 dBc | -34 dBc or less |
| Supply current, loop running, quiet input | 2.23 mA | | | | 4 mA or less at tt |

The passband gain is -0.56 dB at 100 kHz (AC run of the core at the settled vtune, tt), set by the cells' finite output resistance (Gm times rout of 60 to 95 over the corners). The group delay has not been computed yet; it will come from the model.

![Tone gains of the multitone in both ranges at the four corners](plots/response.png)

The plot is made by `doc/plots/plot.py` from the `multitone_low` and `multitone_high` waveforms of a sign-off run (schematic).

The tuning loop holds the replica at 1/Rs, with Rs = 2495 ohm at tt from `scr_cal` (cycle mean of v0 over a DC current, 50 MHz clock), and v1 - v2 is 118 mV at tt (103 mV to 131 mV over the resistor corners). The replica locks at vtune = 1.11 V at tt (0.96 V at ff_cold, 1.35 V at ss_hot against the corner's own Rs).

## Start-up

After `enable` rises, the bias lines charge, the loop amplifier slews the tuning voltage up from vss at its full current and then settles. The tuning voltage never rests with the triode devices off, because the disabled state pulls the hold node to vss and the replica's Gm is then zero, so the loop amplifier sees its largest error and climbs.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| vtune within 5 mV of final, from enable | 2.24 us | 2.44 us | 4.22 us | 2.08 us | 5 us or less |
| vtune within 5 mV of final, from the start of a 0.5 us supply ramp with enable high | 3.46 us | 3.88 us | 4.78 us | 3.54 us | 5 us or less |
| Replica loop error at the end of start-up | 0.05 % | 0.04 % | 0.05 % | 0.11 % | 2 % or less |
| vtune overshoot after a step of the clock from 50 MHz to 52.6 MHz | 0.4 % | 2.2 % | 0.2 % | 12.2 % | 15 % or less |
| Loop phase margin, AC run broken at the replica's triode gates | 80 deg | 73 deg | 84 deg | 72 deg | |

![vtune from enable at the four corners](plots/startup.png)

The figures and the plot (made by `doc/plots/plot.py` from the `startup` waveforms) are from `startup` and `loop_ac` on the schematic. The `loop_ac` run stands the switched-capacitor resistors as their mean resistance and leaves out the half-cycle delay, which together cost about 7 degrees at ff_cold. The CMFB loops are shown by `cmfb`: a 20 mV step on the reference of the two cells that share the smallest core node (20 MHz range, references 2 mV apart) overshoots 2.0 % to 6.5 %, and the replica on its switched-capacitor load 0.1 % to 0.6 %, over the four corners.

## Matching

Mismatch runs take 30 fixed-seed samples at tt. Each runs the loop until vtune moves less than 0.5 mV in its last microsecond, then applies that vtune to an AC run and an operating point of the core.

| Figure | Result | Limit |
|---|---|---|
| Cutoff sigma over mean, 10 MHz range | 1.17 % | 2 % |
| Cutoff sigma over mean, 20 MHz range | 1.21 % | 2 % |
| Differential output offset sigma | 4.38 mV | 8 mV |
| Transconductor input offset sigma (40 samples, one cell) | 1.93 mV | 2.5 mV (design) |
| Loop amplifier input offset sigma | 0.68 mV | 1 mV (design) |

No figure here is trimmed. The core's common mode stays within 2.05 mV of vcm at every corner (worst at ss_cold), which moves Gm by about 0.5 % per mV.
