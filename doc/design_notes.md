# Design notes

Failures met while building rapgmc, with their cause and fix. Figures are from schematic runs at the corner named.

## Bias and switched-capacitor resistors

- **res_high_po sheet resistance.** We first sized poly resistors at 2 kOhm/sq. The kit's res_high_po measures about 325 ohm/sq plus about 380 ohm of end resistance at W=1 um (10.9 kOhm for W=0.35 um, L=10 um). Every resistor is now sized from simulation.
- **v1/v2 midpoint.** A separate v1/v2 string hung on the vcm node gave a midpoint 1.05 mV off vcm and put vcmr 4.2 mV off vcm, because about 0.2 uA of mirror mismatch flowed into the 18 kOhm vcm branch. The two resistors now sit inside the vcm branch with the replica's gate at their midpoint, which removes the error at every corner and saves a branch.
- **Switch resistance at ss_cold.** A 30/60 um lvt transmission gate still reached 304 ohm at the low end of vcm +-150 mV at ss_cold. The gates are 40/180 um, 105 ohm at ss_cold (Ron Cs 0.94 ns).
- **Calibrated Cs.** The cycle-mean resistance was expected at (1 + d)/(fclk Cs) with d = 3.2 %. The switch parasitics on the sampling node add about 3 % to Cs, so fclk Cs Rs reads 0.998 at tt and Cs is set by the `scr_cal` run (8.00 pF, `scr_cal` at tt: 2495 ohm).

- **Slow start-up of the bias lines.** In the whole IP at tt (schematic, enable at 0.5 us) vbn reached its value only at 2 us and vbp at 3 us, because 20 uA charged about 60 pF of tail gates and 65 pF of load gates, and vcm, whose branch sat on vbp, followed at 3.5 us; the loop could start only at 4 us. The bias now drives vbn from a 100 uA diode fed by a short-channel PMOS line, sinks vbp's current from the iref line at the enable edge, and feeds the vcm strings from their own PMOS line. The lines settle within 0.83 us of enable at every corner with real gate loads. The bias draws 0.42 mA at tt instead of the 0.3 mA first planned.
- **vbp against the tails.** With the vbp branch's NMOS at VDS = vbp (0.25 V to 0.63 V) and the tails near 0.3 V, the fixed loads carried 0.680 to 0.709 of the tail current. A half-cell replica (load, cascode, input copy on vcm, tail copy on vbn at the tails' own VDS) now trims vbp through a follower that returns the sink's surplus current, and the ratio is 0.6992 to 0.7010 over the six corners and crossings.
- **Start-up deadlock.** With vcm fed from vbp and vbp trimmed through vcm, the bias could not start; vcm is fed from its own PMOS line.
- **Loop bandwidth at ss_hot.** With a 6 pF hold capacitor the loop's settling tail (0.6 us) left the tuning voltage 5 mV from final 5.3 us after a supply ramp (`startup` at ss_hot). The hold capacitor is 5 pF, which settles in 4.8 us there. With each corner's own Rs, `loop_ac` crosses at 0.26 MHz at ss_hot and 1.21 MHz at ff_cold with 69 degrees of margin, before the half-cycle delay and the sampled pole, which take about 7 degrees more.
- **Tuning ceiling against the corner's own Rs.** The loop sets the replica to 1/Rs, and Rs follows the MIM corner (2258 ohm at ss_hot in `scr_cal`). Held to that target, the replica reaches only 1.08 times it at ss_hot with vtune at VDD - 0.2 V, against 1.15. Triode devices of 6.6 um instead of 6 um give 1.16, but move the ff_cold lock closer to turn-on, where S rises from 4.1 to 5.3 per V, and the loop's overshoot after a clock step at ff_cold is already 12 %. The width stays at 6 um and the row is listed as unmet.
- **Range switch at ff.** At ff the nfet_01v8 model stops ngspice for L=0.15 um with 3.5 um fingers (Pclm not positive at parameter checking), which bq1's C2 switch (W=7 nf=2) had. It is W=8 nf=2.
- **Chord error and v1 - v2.** At v1 - v2 of 200 mV the chord error was 2.2 % to 3.9 % over corners. The error grows with the square of the drive, so v1 - v2 is now about 120 mV (103 mV to 131 mV over the resistor corners) and the chord error 1.03 % to 1.39 % (`tuning_range`, four corners). The loop amplifier's hold capacitor went from 10 pF to 6 pF to keep the loop gain (then to 5 pF, see below), and its offset and the replica's now weigh 1.7 times more in the cutoff sigma.

- **CMFB mirror threshold.** With a pfet_01v8 CMFB mirror, |Vt| near 1.2 V at ss_cold left the diode node at 0.31 V, pushed the sense pairs into triode and gave -15 mV of common-mode error. The mirror is pfet_01v8_lvt, which puts the node at 0.84 V.
- **Channel-length modulation in the CMFB mirror.** The mirror diode sat at VSD = VSG while the loads sat at vdd - vcm, which gave 6 to 20 mV of common-mode error over corners. A cascode shared by the fixed and CMFB-driven parts of each load, with a cascoded diode, makes the two VSDs equal.
- **CMFB overshoot.** An L=1 um mirror or wider sense devices gave 25 to 77 % overshoot for a 20 mV reference step. An L=0.5 um mirror, a 2:3 ratio and narrow sense devices brought it to 13 % or less with 0.3 pF a side.
- **Model bins.** pfet_01v8 with 3 um fingers at L=1 um stops ngspice (negative Vsat), and pfet_01v8_lvt with 2 um fingers gives a per-finger current that depends on nf. Ratioed lvt devices use 4 um fingers.
- **Cell offset.** The first cut read 4.9 mV sigma (40 seeds at tt) against the 2.5 mV budget. A pair-mismatch run put the cause in the small CMFB-driven loads (pfet_01v8_lvt W=12 L=0.5, 3.6 mV sigma of dVgs, about 3.3 mV at the input) and showed that the sense devices (3.9 mV) set the random common-mode error.
- **Common mode of the core nodes.** In the whole IP at tt every core node sat 29 mV below vcm (`startup` at tt, first cut), because the fixed part of the loads, mirrored from a diode at VSD = VSG, did not track the tails at the cascoded loads' small VSD.
- **Large CMFB loads and stability.** Making the CMFB-driven loads large for matching (W=48 L=2) put a pole near the common-mode crossover, 70 % overshoot. Each load is now split into a fast third that sets the crossover and a slow two thirds behind a 1.4 MOhm res_high_po, so that at DC the whole area counts for matching (lag compensation). Cell offset is 1.79 mV sigma (`gm_offset`, 40 seeds at tt).
- **Finger width in the vbp mirror.** pfet_01v8 current density depends on finger width. The bias diode at 5 um fingers gave the 21 um-finger loads 38.5 uA instead of 42 uA, which alone moved the common mode by about -15 mV. The diode and the vcm-branch PMOS now use 20 um fingers, and the diode has the loads' cascode.
- **No NMOS cascode under the vbp diode.** At ss_cold vbp sits at 0.25 V, below the 0.3 V at which the tails sit, so the vbp branch's NMOS cannot be cascoded to the tails' VDS. Its VDS follows vbp from 0.25 V to 0.63 V over corners, which leaves a systematic common-mode error of -5.9 mV to +6.5 mV in a cell (schematic, two cells on a node, six corners and crossings).
- **Chord error.** The triode pair makes Gm(0) 2.2 % to 3.9 % higher than the chord Gm at v1 - v2 (`tuning_range`, six corners and crossings); ideal resistors in its place give 0.4 %. Narrower triode devices lose the ss_hot ceiling (W=5 L=2: ratio 1.07), shorter ones raise the ss_cold error (W=6 L=1.5: 5.0 %), and a body on vss is excluded by the tuning range.

- **Common-mode step of the replica and the shared node.** In the first `cmfb` bench the replica and the two cells sharing bq1's C2 node hung on one bias block. The replica's step pulled vcmr by 17 mV through its switched resistors, vcmr's 16 kOhm moved vcm by 2 mV for 0.6 us, and the shared node followed, which read as 15.5 % overshoot at tt. The bench now gives each part its own bias block. The replica's own final value is set against vcmr's impedance, about 17 mV for the 20 mV step.
- **vcmr impedance.** vcmr was first two copies of the vcm string, about 8 kOhm. The replica's common-mode step pushed about 16 uA through the switched resistors into it, vcmr followed by 17 mV, and the replica settled at 17 mV for a 20 mV step with 14 % to 16 % overshoot against that value (`cmfb`, tt and ff_cold). vcmr is now a unity-gain buffer from vcm: a two-stage amplifier that removes the offset around a flipped voltage follower that gives the low output impedance. It stays within 0.25 mV of vcm at every corner and crossing and moves less than 3 uV for +-30 uA, and the replica's overshoot is 0.1 % to 0.6 %. A current source under the follower first gave a high-Q peak near 56 MHz, close to the clock, and the outer loop then oscillated at 11 MHz; a resistor in its place damps the inner loop and a 1.8 pF Miller capacitor slows the outer one to about 4 MHz. Its output impedance still peaks at 200 ohm to 490 ohm near 5 MHz.
- **vtune ripple on the core.** The replica's switched loads kick vtune at each phi1 edge, by about 11 mV for some 8 ns (17 mV to 20 mV peak to peak), and the kick reached the core nodes' common mode as +-0.7 mV. A 20 kOhm and 2 pF filter now feeds the core's triode gates from vtune, where the ripple is 0.22 mV to 0.34 mV peak to peak. It sits outside the loop, so it adds no pole to it.
- **Capacitor values.** Estimated from the cells' measured capacitance (75.5 fF input and 104 fF output a side, differential drive, at tt), the banks gave 9.30 MHz and 17.8 MHz in an AC run of the core at the settled vtune (`mismatch` at tt, nominal). That reads as about 2.7 % less core Gm than the replica sets and about 4.6 % of each node's capacitance in parasitics not counted, and every bank was trimmed by those two factors.

## Loop amplifier

- **Fold nodes.** In the first cut a weak cascode-bias diode left the fold nodes 0.7 V below vdd, so the output could not rise past about 1.0 V. A wider diode fixed that, but raising the fold nodes too far pushed the fold sources into triode and halved the gain. The fold nodes now sit about 0.35 V below vdd.
- **Offset with a standing input.** With the pairs taking (v0p, v0n) and (v1, v2), each carries the standing 200 mV at lock, so the tail ratio, the degeneration resistors and every current source enter the offset: 3.3 mV sigma (30 seeds at tt) against 1 mV.
- **Top of the output range.** The fold source and PMOS cascode need about 0.35 V, so the first cut held balance only to about VDD - 0.5 V.
- **Second cut.** The pairs now take v1 against v0p and v2 against v0n. Each sits at zero input at lock, so the tail ratio only scales Gm and the pairs need no degeneration. A folded-cascode first stage with large fold sources (980 um2) and a PMOS common-source second stage hold balance within 0.11 mV from 0.3 V to VDD - 0.3 V at every corner, with the hold capacitor from vtune to the output-side fold node (10 pF in that cut, 5 pF now, see the loop bandwidth note). Offset is 0.59 mV sigma (`dda_updown`, 30 seeds at tt).
- **Threshold of long PMOS devices.** pfet_01v8 near 1.06 V of threshold at long L left no headroom for a standard-threshold cascode and output stage at ss_cold. Those devices are lvt; the fold sources stay standard-threshold, whose mismatch is about half that of lvt.
- **Start-up of the bias lines.** The fold-source gate line carries about 16 pF of gate and charged from a few uA, so the tails collapsed the fold node and vtune jumped to the rail when it recovered. A header switch now holds the PMOS bias lines at vss while disabled, so they charge quickly at enable, and the output mirror's gate is pulled to vss while disabled, which removed a kick of vtune to 0.7 V.

## Second cut of the transconductor and the core

- **Cell capacitance on the smallest node.** In the first cut bq1's C2 node carried about 455 fF of cell capacitance against 48 fF of fixed MIM in the 20 MHz range, so the 20 MHz cutoff followed the transistor corner while the loop tracked the MIM (18.5 MHz in `multitone_high` with ss transistors and low passives). The CMFB sense devices (W=8 L=2, about 45 fF of each output's 104 fF) and the W=60 input pair (74 fF of input) were the largest parts. The sense devices are W=4 L=1 (same W/L, so the same CMFB gain) and the input pair W=30, which gives 40 fF in and 50 fF out a side (AC run of one cell at the tt lock) and about 220 fF of cells on that node.
- **Phase lead of Gm.** With the cell lighter, a fit of the banks to the Bessel sections still left 6.5 % of group-delay variation and 2 dB too little stopband in the 20 MHz range. The cause is a lead of Gm of 2.5 degrees at 20 MHz (two-port run of one cell at the tt lock): the triode devices' channel, the tails and the pair's Cgs load the source nodes, which puts a zero near 370 MHz into Gm, and forcing Gm real in a linear model of the core moved the cutoff by 13 %. A 5.5 kOhm res_high_po in series with each gate puts a pole on that zero with the input capacitance. The remaining phase is +0.07 degrees at tt and about +-1 degree at 20 MHz over the corners, because the resistor and the source-node capacitance follow different corners. An 8.6 kOhm resistor cancelled the lead best at tt but left ss_cold at 22.1 MHz in the 20 MHz range (`core_ac`), so the resistor is 5.5 kOhm.
- **Banks from two global trims.** The first cut scaled all banks by two factors from the cutoff at typical, which left the biquads' Q 5 % to 15 % under the prototype. Each bank is now fitted, section by section, to the Bessel poles in a linear model of the core built from the cell's measured two-port admittances at the typical lock (so the cells' loss, phase and capacitance are all in it), and then written as whole MIM units, one unit size for each array, with every node's rounding error under 0.3 %. The model's cutoff agreed with `core_ac` within 1 %. An earlier fit took the admittances at vtune = 1.04 V while the core held at 1.007 V, and the core came out 9 % slow, which is why the fit now takes the loop's own hold point.
- **Cascode headroom.** At 1.62 V the fixed loads and their cascodes share about 0.5 V above the output's positive peak. With the cascode-bias diode at twelve times the cascodes' density the loads took too much of it, and at ss_hot the cascodes went into triode. Shortening the diode (L=3 to L=1.8) moved the problem to the loads at ss_cold, and Gm rout at full swing fell to 40 there. The diode is L=2.6 and vcm is set from an input-device copy at a quarter of the cells' density, which lowers it by about 25 mV and moves that headroom from the tails (which keep 33 mV above Vdsat at the negative input peak at ff_cold) to the loads. Gm rout at +-75 mV a side is then 55 at ss_hot, 63 at ss_cold, 79 at ff_cold and 81 at tt (one-cell run at each corner's lock).
- **Replica and core at different common modes.** Two cells sharing a node settle +1.6 mV from vcm at ss_cold, -1.1 mV at ss_hot and +2.6 mV at ff_cold (one-node run), while the replica's inputs sit on vcm exactly, and at 0.4 % to 0.8 % of Gm per mV that moves the core 1 % to 2 % from the replica. We hung the v1/v2 string on the shorted outputs of one more transconductor with its inputs on vcm, which settles where the core nodes settle. Two things went wrong. The string's source (pref line) and sink (vbn line) gave 2.29 uA and 1.70 uA, which put the string's midpoint 8.5 mV above the reference cell and read 11.8 mV in `startup` at tt; a sink mirrored from a twin of the source brought that to 0.26 mV. The reference cell's own random common-mode error, though, is 3.4 mV sigma (20 seeds, one cell with its outputs shorted, tt), because load and tail mismatch over the CMFB's 0.16 uA/mV give 2.6 mV and the W=4 L=1 sense pairs the rest, and it enters the replica's Gm as one draw. Six mismatch samples read 2.8 % and 3.0 % cutoff sigma against 2 %. The reference cell and its string are removed, the replica's inputs sit on vcm again, and the systematic difference stays, held by the `replica_common_mode` row at 2 mV. Removing it at its cause needs a larger CMFB gain in every cell, which lowers the random and the systematic error together. (The systematic part was later removed at its cause with the vbp trim from a cell at balance, below.)
- **Tuning ceiling.** With the triode devices at W=6 the replica reached 1.08 times its target at ss_hot with vtune at VDD - 0.2 V. They are W=7 (1.24 in a one-cell sweep against the corner's own target), which raises S at ff_cold from 4.6 to 5.4 per V.
- **Wire loads inside the drawn cell.** The transconductor leaf carried 3 fF and 1 fF ideal capacitors on internal nodes, which LVS would refuse once the cell is drawn. They are gone: they were a few fF against hundreds of fF of device capacitance on the same nodes. The estimates of the lines that cross the filter now sit at the SPICE levels (`rapgmc_core`, `rapgmc_tuning`), and the drawn block's own nodes get their wiring from the extraction.
- **Phase lead at ff, 85 C, 1.62 V.** The gate resistors take a nearly fixed 1.3 to 2.0 degrees off the lead of Gm at 20 MHz, but without them the lead runs from 1.4 degrees (ss_cold) to 6.9 degrees (ff, 85 C, 1.62 V) in two-port runs of one cell at each corner's lock, so the 20 MHz cutoff falls to 16.8 MHz and the 10 MHz one to 9.2 MHz there (`core_ac`, extracted block). Shorter triode devices (L=1 or L=1.5 at the same W/L) did not move it. Tails of half the area at the same W/L (W=30 L=2) brought it to 2.1 degrees, which points at the tails sitting near triode at that crossing, where their gate capacitance lands on the source nodes. That change also needs the vbn mirror at L=2 and costs tail matching, so it is not made yet, and the miss stays listed.
- **Fast and hot as a sign-off corner.** The locked limits gained ff_hot (ff, 1.62 V, 85 C, low passives), the crossing above. The sign-off run of that change reads 16.99 MHz there in `multitone_high` and 9.25 MHz in `multitone_low`, and `core_ac` misses its 20 MHz cutoff (16.80 MHz), its 10 MHz group-delay variation (2.89 %) and its 20 MHz stopband (-12.38 dB), all on the extracted block. `tuning_range` gives no value there, because the replica's Gm at vtune = 0 V is already 87 uS, 2.5 times its turn-on level, and with `core_fc_high` missed without it the fault `c3_switch_on_vdd` can catch nothing. A `core_ac` run at ff, 1.98 V, 85 C with low passives (`signoff sim` at ff_hot with vdd=1.98) reads 16.96 MHz and 9.25 MHz, so the 20 MHz miss holds at both supply ends. That run stops after both cutoffs on the frequency of its 10 MHz supply-to-common-mode peak, because no swept point lies within 1e-6 dB of the peak that `meas` interpolates. The datasheet had said that the loop holds the cutoff over process, supply and temperature and showed four corners. It now names the exception, shows ff_hot, and every miss there stands in `signoff/pending`. No circuit was changed.

## The drawn block in the whole filter

- **Simulation time of the extraction.** Magic writes each finger of a drawn transistor as a device of its own, so the extracted rapgmc_bq1r holds 392 transistors where its schematic holds 154, and a whole-IP transient spent 3.4 times as long in model evaluation as on the schematic (0.3 us of the `mismatch` deck at tt: 18.2 s against 7.1 s). A CI run took 73 minutes. `make extract` now runs Magic's extraction through `signoff extract` and `layout/merge_fingers.py` writes the fingers of each device as one device of nf fingers with the total width and the summed junction areas, as the schematic writes it, so that the kit's mismatch model draws one value from the whole area. The same 0.3 us take 7.6 s, and `core_ac` at tt reads 10.09 MHz and 20.06 MHz on both netlists.
- **Mismatch samples.** Each `mismatch` sample ran the loop's whole start-up, 6 us of the IP, about 11 minutes on the extracted block, and one of the first ten samples of a CI run stopped on a time step too small at 4.9 us. The operating point is now taken with each replica output held to vcmr by a bench switch of the calibrated 2.5 kOhm, which puts it at the sample's own lock; the switches open at 2 ns and the clocked resistors settle the rest (about 3 mV of vtune at tt) within the 2 us run. A sample takes about a minute.
- **Loop margin at ff_cold.** With this corner's Rs (2.80 kOhm, from a clocked run of rapgmc_scr in the same deck) and a 10 ns delay for the sampling, `loop_ac` reads 54 degrees at ff_cold (UGF 1.28 MHz), 65 at ss_cold, 72 at tt and 81 at ss_hot, and the clock step overshot by 15.2 % at ff_cold on the extracted block. A zero resistor in series with the hold capacitor was tried: 12 kOhm gave 74 degrees at ff_cold in a deck run and a 0.6 % overshoot, but a slow doublet tail at ss_hot (5.08 us of start-up against 5 us) and an oscillation of vtune of about 30 mV with a period near 3 us at ss_cold (`startup`, extracted). The resistor is now about 5 kOhm: 64 degrees at ff_cold (UGF 1.31 MHz) to 85 degrees at ss_hot in `loop_ac`, and in `startup` on the extracted block a clock-step overshoot of 6.9 % at ff_cold and start-up within 3.52 us (tt), 3.62 us (ss_cold), 4.84 us (ss_hot) and 3.26 us (ff_cold).
- **Common mode of the drawn cells.** In the running filter the extracted cells of the first biquad sat 5 mV to 8 mV lower than the schematic cells of the second biquad (`startup` at tt, ss_hot, ss_cold, ff_cold: -4.9, -7.8, -10.3 and -3.2 mV from vcm against +0.7, -1.2, -2.0 and +1.7 mV). The layout script draws the tails as four fingers of 15 um, the load cascodes as five of 8 um, the sense tails as two of 6 um and the input pair as four of 7.5 um, where the schematic said six of 10 um, ten of 4 um, one of 12 um and two of 15 um. LVS compares total widths and passed, but the models bin on finger width, so the currents moved by about 1 %, and at the CMFB's 0.16 uA/mV that is -5 mV. Operating points of one biquad at a held vtune (schematic with the drawn finger widths against the extracted block, tt) read -5.00 and -4.95 mV; one change at a time put -2.7 mV on the sense tails, -1.6 mV on the tails, -1.1 mV on the cascodes and nothing on the pair. The schematic now carries the drawn finger widths.
- **vbp trim from a cell at balance.** The half-cell trim set the fixed loads to 0.70 of the tails, and the CMFB had to supply the other 0.30 from its sense tails (0.2 of a tail) through its 1.5 mirror. With the drawn finger widths the sense tails give 0.191 to 0.195 of a tail and the mirror 1.465 to 1.498, so the CMFB fell 3.5 % (tt) to 8 % (ss_cold) short, and a cell settled -3.3 mV (ff_cold) to -10.4 mV (ss_cold) from vcm at an operating point. The trim now copies one side of a cell at balance at full size: fixed load, cascode, input device, tail, and the common-mode loads driven by a copy of the CMFB with both sense pairs on vcm, each with the drawn finger widths. The trim then sets vbp so that fixed and common-mode loads together carry the tail current at vcm. With the old follower (an nfet_01v8_lvt from vdd into vbp, gate on the copy's output) the same operating points read +0.7 (tt), -1.5 (ss_cold), -0.5 (ss_hot) and +1.3 mV (ff_cold) on the extracted block, but +3.4 mV at ss, 85 C, 1.98 V with low passives, because the copy's output sat at vbp plus the follower's VGS, 0.19 V below to 0.48 V above vcm, and moved the copy's cascode source by up to 12 mV. A differential pair on a 20 uA tail now compares the copy's output with vcm and returns the sink's surplus (5 to 11 uA) into vbp through a PMOS mirror. The copy's output then sits within 53 mV of vcm, and every core node within 0.5 mV of vcm at the four corners and at seven crossings of supply, temperature and passives (operating points of the whole IP with the loop held, extracted block). The trim loop had 27 to 38 degrees of margin with the follower and 58 to 72 degrees with the pair and a 50 kOhm zero; the zero is now 75 kOhm, which gives 67 to 78 degrees (AC runs broken at the pair's input, tt, ss_cold, ff_cold and ff 85 C 1.62 V). The bias draws about 62 uA more than with the half-cell trim (2.275 mA against 2.213 mA for the whole IP at an operating point at tt).
- **Current with enable low.** With the clock running and enable low the IP drew about 117 uA, most of it in the phase buffers of the switched-capacitor resistors. The first stage of each phase is now a NAND with enable (its two series NMOS at twice the old width, so the 1.3 pF of PMOS switch gates is pulled down as before, and `scr_cal` at tt moves from -0.18 % to -0.22 %). A whole-IP transient with enable low (`disabled`) then still read 30 uA at tt in the loop amplifier: the hold plate (foldy) and n1 were pulled to vdd, the cascode gates and the fold-source line to vss, so the fold sources passed current from foldy back into the switched-off vdds and on through the bias diodes and cascodes into mx, which is held at vss. The cascode gates now rest at vdd, which left 17 uA through the fold source into the vdds bias diodes, and the plate's pull-up is a W=0.42 L=4 device that holds it near 1.33 V at tt. The IP then draws 2.3 uA at tt (1.2 uA to 4.0 uA over the corners) with enable low, besides the testbench's 20 uA reference.

## Real-number model

- **Reference start at ss_hot.** The `mismatch` deck holds each replica output to vcmr through a bench switch of 2440 ohm for its operating point, which lands near the clocked lock at tt only. Run as the model's reference at ss_hot it started 108 mV below the clocked lock and stopped on its settling check. The hold now follows the corner's Rs from the model's own SCR run (scaled by 2440/2495), but the held point still lay 40 mV below the clocked lock at ss_hot, because the held operating point sits at about Rs + 185 ohm there against Rs + 64 ohm at tt (the replica's chord Gm read at both vtune values). The cause of that offset is not traced. The model bench runs the deck again for 4 us where it has not settled in 2 us, and the clocked lock it then reads (1.2146 V) lies within 2.8 mV of the model's.
- **A fault that stopped the simulator.** The first planted fault for the model left one Cs unit's top plate on a net of its own. ngspice found no operating point with the floating plate, so the bench stopped instead of moving a figure. The slip is now the top plate labelled vss, which takes the unit out of the circuit, raises the positive resistor by a third and moves the model's cutoff from 10.12 MHz to 8.67 MHz at tt (`model` bench run of the patched copy).
- **Icarus Verilog.** Icarus accepts neither unpacked arrays as function arguments nor output arguments of functions, so the model's solver works on arrays of the module, and the frequency response is a task. Factoring the filter's matrix at every step took the testbench to 65 s in Icarus; the factors are now kept until vtunec has moved by 1 uV or the range changes, which moves Gm by a few parts per million, and the testbench takes about 40 s.
- **Model against transistors.** The model's 10 MHz cutoff reads 0.5 % to 1.9 % above the transistors' (largest at ss_hot), and its 20 MHz cutoff within 1.3 % (`model` bench, four corners, extracted block). The model's lock agrees with the clocked transistor loop within 0.7 mV to 2.8 mV of vtune, so the Rs taken from `rapgmc_scr` with the loop amplifier on its outputs and the replica's chord Gm at the lock's output levels carry the loop. The remaining low-range error is not traced; the cells of the drawn block are stamped with the schematic cell's two-port, and the extraction's wiring inside those cells is not counted.
