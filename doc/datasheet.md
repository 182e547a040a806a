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

PERFORMANCE

## Start-up

After `enable` rises, the bias lines charge, the loop amplifier slews the tuning voltage up from vss at its full current and then settles. The tuning voltage never rests with the triode devices off, because the disabled state pulls the hold node to vss and the replica's Gm is then zero, so the loop amplifier sees its largest error and climbs.

STARTUP

## Matching

MATCHING
