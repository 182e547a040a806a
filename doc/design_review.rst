Design review
=============

The plan was reviewed before any circuit existed by reviewers who had no part in it and who had only the
specification and the plan. They worked concrete cases at the worst corner and reported the faults below, each
with its failing case. The plan carries every fix. A second reading of the plan, with no simulation, added R1.
The last column names the bench or recorded run that covers the case; recorded runs are make targets whose
results are kept in ``doc/runs/``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - Switched-capacitor resistor sized from the peak of v0, (1 + Cs/(2 Cf))/(fclk Cs), while the loop
       amplifier integrates the cycle mean. Gm locks 9 % off and fc_low leaves its window at tt.
     - high
     - Rs is the cycle mean of v0 over the current, (1 + d)/(fclk Cs); Cs is set from a calibration run.
     - ``scr_cal`` at every corner (row ``scr_calibration``: mean Rs within 0.5 % of 2.5 kOhm at tt), then
       ``multitone_low`` at tt.
   * - DR2
     - Tuning range. The loop must follow the MIM corner and a 2.2 times fall of triode mobility from -40 C to
       85 C. With body effect and a ceiling of VDD - 0.35 V, Gm pins at 0.9 of target at ss_hot.
     - high
     - Triode devices in an isolated p-well with the body on the string's mid node, gm R about 4, loop amplifier
       output to VDD - 0.2 V, W/L set from the ff_cold floor and 1.15 times the target reachable at ss_hot.
     - ``tuning_range`` (row ``tuning_ceiling``) at the four corners and the crossings; ``multitone_low`` and
       ``multitone_high`` at every corner.
   * - DR3
     - Loop gain spread. S = dln(Gm)/dvtune is about 4 times larger at ff_cold than at ss_hot; a loop set for
       500 kHz at tt gives 15 to 26 % overshoot after a clock step at ff_cold.
     - high
     - Unity gain set at ff_cold for 60 degrees or more, Cs/Cf of 0.4, ss_hot checked for 5 us settling. The
       design uses a 5 pF hold capacitor in the loop amplifier's second stage with a 5 kOhm zero resistor:
       1.31 MHz and 64 degrees at ff_cold, 0.29 MHz at ss_hot, with each corner's own Rs.
     - ``startup`` clock step at every corner; ``loop_ac`` (row ``loop_margin``) at every corner.
   * - DR4
     - Loop amplifier near saturation. Plain pairs carry the standing 200 mV at 88 % steering and pull down with
       2.5 uA; from a hold node at vdd, settling takes up to 7.4 us.
     - high
     - Up and down currents within 20 %; the disabled state pulls the hold node to vss, so start-up climbs at
       full current. The design pairs v1 with v0p and v2 with v0n instead, so that each pair sits at zero input
       at lock and carries no standing voltage.
     - ``dda_updown`` (row ``dda_symmetry``) at each corner; ``startup`` from both start states at every corner.
   * - DR5
     - Cutoff sigma budget. The replica's own offset enters the lock as the amplifier's does, so the budget
       reaches 1.7 to 2.2 % against the 2 % row.
     - medium
     - Replica of doubled devices, amplifier offset 1 mV or less with its tail ratio; budget about 1.3 %. With
       v1 - v2 at 120 mV (DR8) the offsets weigh 1.7 times more.
     - ``mismatch`` at tt, with vtune moving less than 0.25 mV between the last two half-microseconds before
       each AC run; rows
       ``gm_offset_sigma`` and ``dda_offset_sigma``.
   * - DR6
     - Two CMFB loops share every core node, so a cell that benches at 9 % overshoot rings at 22 % in the filter.
     - medium
     - Each CMFB compensated for twice its single-cell crossover; the bench steps the two cells that share bq1's
       C2 node in the 20 MHz range, and the replica on its switched-capacitor load.
     - ``cmfb`` at every corner.
   * - DR7
     - Standard-threshold transmission gates are nearly off around vcm at ss_cold, so the resistor reads 2.2
       times its value and fc_low falls near 5 MHz.
     - high
     - lvt transmission gates with Ron Cs of 1 ns or less over vcm +-150 mV; switch charge is a budget line; the
       switched capacitors return to their own decoupled vcm branch (vcmr).
     - ``scr_cal`` (row ``scr_switch``) at every corner and crossing, printing Rs and Ron.
   * - DR8
     - The loop sets the chord Gm at v1 - v2 while the poles follow Gm at zero input; at a lock 85 mV above
       turn-on the two differ by 4.6 % at ff_cold.
     - high
     - Lock floor 0.15 V above turn-on at ff_cold, v1 - v2 from 100 mV to 200 mV, chord error within 1.5 %. At
       200 mV the triode pair still gave 2.2 % to 3.9 %, so v1 - v2 is about 120 mV.
     - ``tuning_range`` (rows ``chord_error``, ``tuning_floor``) at every corner and the crossings;
       ``multitone_low`` at ff_cold.
   * - DR9
     - The input common mode tunes Gm at 0.44 to 0.81 %/mV; +-30 mV at the port moves passband gain by 2 dB at
       ff_cold.
     - high
     - Input common mode within 5 mV of vcm (the driver references vcm); every core node within 2 mV of vcm.
     - ``thd`` and ``multitone_low`` with the input common mode 5 mV off vcm at ff_cold (recorded);
       ``startup`` prints the worst core-node common-mode error at every corner (row ``node_common_mode``).
   * - DR10
     - Split-tail mismatch reaches the input as dI times R and load mismatch as dI over Gm; a representative
       cell gave 4.0 mV a cell and 9.8 mV at the output.
     - high
     - Offset budgeted by device class (pair 1 mV, tails 1.5 mV, loads 1.5 mV) with about 240 um2 a tail and
       250 um2 a load.
     - ``gm_offset`` single-cell run (row ``gm_offset_sigma``, 40 samples), then ``mismatch`` at tt.
   * - DR11
     - A pfet_01v8 load needs its gate at 0.26 to 0.39 V at ss_cold, below an NMOS-input CMFB's reach; two cells
       with 2 mV of CMFB offset split their currents 120/1 uA at a CMFB gain of 100.
     - high
     - Load split into a fixed part on a PMOS mirror (about 70 %) and a CMFB-driven part.
     - ``cmfb`` with the two cells' vcm pins 2 mV apart at every corner.
   * - DR12
     - Finite output resistance moves the cutoff by 3.5 % and the replica's lock by 2 %; a window opened 5 mV from
       the final vtune carries 3.4 % of Gm at ff_cold.
     - medium
     - Output resistance is a line of the corner budget; windows open once vtune moves less than 0.5 mV in 1 us,
       with vtune averaged over whole clock periods.
     - ``tuning_range`` (row ``gm_output_resistance``); every whole-IP bench prints its vtune drift over its
       window (rows ``window_drift``).
   * - R1
     - Model agreement. If the model's reference AC run of the core takes the vtune at which the model itself
       puts Gm on target, an error in the model's Rs cancels out of the comparison, and a model 5 % off the
       running filter still passes its 3 % rows.
     - high
     - The model bench must take its reference from the vtune to which the transistor loop settles at that
       corner (as ``mismatch`` does), or from the multitone cutoff, and the model must find its own lock from
       block parameters.
     - The ``model`` bench at every corner (rows ``model_fc_low``, ``model_fc_high``). Its reference is the
       ``mismatch`` deck without mismatch, whose loop settles on its own clock, and the model locks on the Rs
       and replica Gm of its own block runs. With one Cs unit of a switched-capacitor resistor on vss (the
       planted fault ``scr_unit_on_vss``) both move together, 8.67 MHz in the model against 8.63 MHz in the
       transistors at tt (bench run of the patched copy), so the reference follows the transistor loop.

Review of the departures from the plan
--------------------------------------

The design departs from the plan in five places: the loop amplifier's pairing and two-stage output, v1 - v2 of
about 120 mV with a 5 pF hold capacitor, the bias block's start-up and vbp trim, the transconductor's cascoded
loads and lag-compensated CMFB, and an RC between vtune and the core's triode gates. A reviewer who had no part
in them worked cases through them with schematic runs at the corners and crossings. The table keeps what they
showed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R2
     - At ff, nfet_01v8 L=0.15 um with 3.5 um fingers (bq1's C2 range switch, W=7 nf=2) stops ngspice at
       parameter checking (Pclm not positive), so a whole-IP run at ff can abort.
     - high
     - The switch is W=8 nf=2 (4 um fingers), which the model accepts at every corner.
     - Every whole-IP bench at ff_cold; ``cmfb`` holds the same switch.
   * - R3
     - Each loop-amplifier pair compares a replica output with v1 or v2, so a common-mode offset of the replica's
       outputs drives the two pairs against each other: with the full 120 mV error the climb current falls from
       7.5 uA to 1.5 uA at 200 mV of offset (ss_hot). During start-up the outputs sit 50 mV to 330 mV off vcm while
       vcmr charges its switched capacitors, and vtune stalls for about 0.6 us.
     - medium
     - Not fixed: start-up still meets 5 us at every corner, with the least margin at ss_hot. The stall ends as
       vcmr settles, so a faster vcmr start-up is the cure that keeps the offset benefit of the pairing.
     - ``startup`` at every corner from both start states (row ``startup_settle``).
   * - R4
     - After a supply ramp vtune overshoots to 1.56 V at ss_hot and vcm rises 66 mV above its final value for
       about 2 us; settling takes 4.8 us of the 5 us allowed.
     - medium
     - Not fixed; listed with R3, which shares its cause.
     - ``startup`` ramp case at every corner.
   * - R5
     - ``tuning_range`` held the replica to a fixed 400 uS, while the loop sets 1/Rs, which follows the MIM corner
       (Rs 2258 ohm at ss_hot, 2802 ohm at ff_cold). At ss_hot the ceiling ratio against the corner's own target
       is 1.10, not 1.22, and ``loop_ac``'s crossover is 0.26 MHz, not 0.31 MHz.
     - medium
     - The bench scales the target with a reference MIM's capacitance at the corner. Against it the ss_hot
       ceiling was 1.08 with W=6 triode devices. They are W=7, which gives 1.24 on the drawn cell, and the zero
       resistor of FR3 keeps the clock-step overshoot at ff_cold within its limit.
     - ``tuning_range`` (row ``tuning_ceiling``) at every corner and the crossings.
   * - R6
     - The chord error reaches 1.81 % at the ff 85 C 1.62 V crossing, above 1.5 % (1.64 % in the recorded
       ``tuning_range`` run).
     - low
     - Not fixed. At the four corners the chord error is 1.10 % at most (ss_cold, drawn cell); at ff 85 C 1.62 V
       the present ``tuning_range`` finds no turn-on, so the row is not measured there, which is listed.
     - ``tuning_range`` at every corner; ``make crossings`` (``doc/runs/crossing_*.txt``).
   * - R7
     - vtune itself carries 17 mV to 20 mV peak to peak, mostly an 11 mV spike at each phi1 edge, against the
       1 mV ripple budget; the core's filtered line carries 0.22 mV to 0.34 mV.
     - low
     - The budget applies to the core's gates, which the RC (now ``rapgmc_tline``) keeps within it; only the
       replica sees the spike.
     - None yet; a ripple row on the core's tuning line is listed as ``vtune-ripple``.

Review of the first cut
-----------------------

The first cut met every locked transistor row at the four corners on the schematic. A review that read its
netlists, reran its benches and ran checks of its own at typical found the cases below. Figures in the second
column are from the first cut; the fix column says what the design does now and names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - FR1
     - The replica's inputs sat on vcm while the core nodes sat -2.05 mV (ss_cold) to +1.07 mV (ff_cold) from
       it, so the core's Gm sat 1 % to 2 % off the replica's, which the loop cannot see.
     - medium
     - Removed at its cause. The schematic now carries the drawn finger widths (the layout's tails, cascodes
       and sense tails had others, which put the extracted cells 5 mV lower at tt), and vbp is trimmed from a
       full-size copy of one side of a cell at balance, CMFB included, whose output a pair holds near vcm. At an
       operating point every core node sits within 0.5 mV of vcm at the four corners and seven crossings, and
       the replica's inputs sit on vcm. An earlier try, a common-mode reference cell for the v1/v2 string,
       added 3.4 mV sigma of its own and was removed (design notes).
     - ``startup`` (row ``replica_common_mode``, last microsecond before the clock step, every corner);
       ``multitone_low`` and ``multitone_high`` at ff_cold.
   * - FR2
     - Biquad Q 5 % to 15 % under the prototype, group delay drooping ten times the prototype's 0.4 % and the
       stopband 1.5 dB to 4 dB short at two and three times the cutoff.
     - high
     - The cause was mostly a 2.5 degree lead of Gm at 20 MHz from the source nodes, cancelled by 5.5 kOhm gate
       resistors, and banks set by two global trims, now fitted section by section from the cell's measured
       admittances. ``core_ac`` at tt with the extracted block: 0.57 % and 1.23 % of delay variation, -14.07 dB
       and -14.22 dB at twice the cutoff (prototype -14.02 dB). The 20 MHz range reaches 3.41 % at ss_cold and
       3.36 % at ss_hot, because the lead follows the corners; that miss is listed.
     - ``core_ac`` at every corner (rows ``core_delay_low``, ``core_delay_high`` at 2 %, ``core_stopband_low``,
       ``core_stopband_high`` at -13 dB).
   * - FR3
     - ``loop_ac`` took one Rs at every corner, hung the core's gates on vtune without the tuning-line RC, left out
       the sampled pole and the half-cycle delay, and read only the first crossing; ff_cold lands near 61 degrees.
     - high
     - Rebuilt on ``rapgmc_core``, ``rapgmc_dda``, ``rapgmc_tline`` and ``rapgmc_scr``: each corner's Rs is
       measured in the same deck by a clocked ``rapgmc_scr``, the mean resistors act through a 10 ns delay,
       the shunt capacitance is the block's own with its switches open, and every 0 dB crossing counts. It read
       54 degrees at ff_cold, so the loop was mended with a 5 kOhm resistor in series with the hold capacitor
       (64 degrees at ff_cold to 85 degrees at ss_hot, one crossing at every corner).
     - ``loop_ac`` (row ``loop_margin``, every corner).
   * - FR4
     - 4.78 us of the 5 us start-up after a supply ramp at ss_hot, before extraction.
     - high
     - Not met as aimed. With the extracted block and the zero resistor of FR3, start-up takes at most 4.02 us
       from enable and 4.84 us after a supply ramp, both at ss_hot. The 4 us aim is
       listed. The clock-step overshoot at ff_cold is 7.2 %, within the 10 % aim. A hold capacitor at 0 V with
       the triode devices off is one of the two start states, and the loop leaves it at every corner.
     - ``startup`` from both start states at every corner.
   * - FR5
     - At ss_hot the core's load cascode had 5 mV above Vdsat and the replica's was in triode; Gm rout fell to
       about 55 at +-75 mV, and the row read it only at rest.
     - medium
     - Cascode-bias diode of L=2.6 (was L=3 at twelve times the cascodes' density) and vcm about 25 mV lower. Gm
       rout at +-75 mV a side is 55 at ss_hot, 63 at ss_cold, 79 at ff_cold and 81 at tt (one-cell runs).
     - ``tuning_range`` (row ``gm_output_resistance``) at full swing, every corner.
   * - FR6
     - With enable low and the clock running the IP drew 117 uA, vcm fell to 52 mV and the outputs floated.
     - medium
     - The first stage of each clock phase in ``rapgmc_scr`` is a NAND with enable, and two sneak paths of the
       loop amplifier's disabled state are closed (design notes). The IP draws 2.3 uA at tt with enable low and
       the clock running, besides the testbench's 20 uA reference; the datasheet states the levels of ``vcm``
       and the outputs.
     - ``disabled`` at every corner (row ``disabled_current``, 5 uA at tt).
   * - FR7
     - Seven of eleven one-line slips of ``benches/measure.py`` passed its tests; ``settle_time`` returned 0 for a
       loop that never starts.
     - high
     - Every bench function has a file-level test with a known answer; 40 of 41 planted slips are caught (the
       cmfb step taken at half swing moves the overshoot by less than the tests can see, listed). A loop that never
       leaves its start band fails; ``startup`` prints the time the replica stays under 10 % of its target and
       has a drift row.
     - ``tests/test_measure.py``; row ``startup_drift``.
   * - FR8
     - The cutoff was taken against the 1 MHz tone (0.5 % high) and the window showed no lock.
     - medium
     - The reference is a 0.5 MHz tone, whose whole periods fit the 2 us window, within 0.1 % of DC for the
       prototype; the window prints the replica's lock error and the passband gain. The stimulus is held once, in
       the deck.
     - ``multitone_low``, ``multitone_high`` (rows ``window_lock``, ``window_lock_high``).
   * - FR9
     - The planted fault reran an 8.5 us whole-IP transient at four corners.
     - low
     - The range-switch fault sits in bq2's C3 bank (schematic, so that the drawn block's extraction cannot hide
       it) and is caught by the core AC bench.
     - ``tests/faults/c3_switch_on_vdd.patch`` against row ``core_fc_high``.
   * - FR10
     - ``mismatch`` rebuilt the top level, ``cmfb`` copied bq1's C2 bank and the tuning-line RC, ``loop_ac`` hung
       the core gates by hand, so none would see the drawn block's extraction.
     - high
     - The core (``rapgmc_core``) and the loop (``rapgmc_tuning``, with the tuning-line RC) are subcircuits of their
       own; ``rapgmc`` is the bias, the core and the loop, and every bench instantiates these. ``cmfb`` steps the
       core's own vcm pin in the 20 MHz range and reads bq1's C2 and C1 nodes and the replica.
     - ``mismatch``, ``cmfb``, ``core_ac``, ``loop_ac``.
   * - FR11
     - ``chord_error`` missed at the ff 85 C 1.62 V crossing unlisted, the ``tuning_ceiling`` line quoted a stale S,
       the ripple line quoted unrecorded runs, and the ceiling was read at VDD - 0.2 V.
     - medium
     - Triode devices of W=7 reach 1.24 times the target at ss_hot on the drawn cell. The ceiling is read at
       vtune = VDD - 0.2 V, the top of the range over which the loop amplifier holds balance (within 0.05 mV at
       every corner, ``dda_updown``), which its own row now holds. The pending list names only what fails.
     - ``tuning_range`` (row ``tuning_ceiling``) and ``dda_updown`` (row ``dda_balance_top``) at every corner.
   * - FR12
     - From vdd to the output common mode the core peaked near 0 dB between 4 MHz and 7 MHz.
     - medium
     - With the present vbp trim the peak is -8.5 dB at 2.7 MHz at tt and at most -7.9 dB (ss_hot) over the
       corners, against -15.4 dB to -12.4 dB at 1 MHz. The path that still peaks has not been traced or damped
       and mismatch samples are not run, so the item stays listed as ``supply-common-mode``.
     - ``core_ac`` at every corner, both ranges (rows ``supply_common_mode``, ``supply_common_mode_high``,
       at most -6 dB).
   * - FR13
     - vtune, vtunec, vcm, vbn and vbp crossed the filter with no wire estimate, and the plain NMOS tree and the
       20 pF grounded hold capacitor were departed from without a stated reason.
     - low
     - 40 fF estimates on the lines in ``rapgmc_core`` and 20 fF on vtune in ``rapgmc_tuning``; the departures are
       stated in ``README.md``.
     - Every whole-IP bench.
   * - FR14
     - bq1's C2 node carried about 455 fF of cell capacitance against 50 fF of fixed MIM in the 20 MHz range, so the
       20 MHz cutoff followed the transistors (18.5 MHz at ss with low passives).
     - high
     - Lighter cells (40 fF in, 50 fF out a side): about 220 fF of cells on that node against 415 fF of MIM. The
       MIM still moves 16 % against the cells at the crossings, and with the extracted block ``multitone_high``
       reads 16.98 MHz at ff 85 C 1.62 V, 17.44 MHz at ss -40 C 1.62 V with low passives and 22.27 MHz at
       ff -40 C 1.98 V with high passives (10 MHz range 9.25 MHz to 10.45 MHz). The 5 % aim is missed and listed.
     - ``make crossings`` (``doc/runs/crossing_*.txt``).
   * - FR15
     - With fast transistors at 85 C the 20 MHz cutoff falls below 18 MHz at both supply ends, unstated in the
       datasheet.
     - high
     - Listed, not mended. ff_hot is a sign-off corner, and the datasheet states the miss.
     - ``multitone_high`` at ff_hot.

Drawn core
----------

The review of the plan's section on the drawn core found DR13 to DR17. Each is now covered by a check that runs
in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR13
     - Ideal wire-load capacitors inside the drawn block's schematic, which LVS refuses.
     - high
     - The transconductor leaf and ``rapgmc_bq1r`` hold devices only; the estimates of the lines that leave
       the block sit in ``rapgmc_core`` and ``rapgmc_tuning``.
     - LVS of ``rapgmc_bq1r`` and ``rapgmc_gm`` in ``signoff/rapgmc_bq1r.toml``.
   * - DR14
     - MIM units against the bank values: no whole count of one unit came within 1 % of every bank, and a fixed
       half of one unit cannot be common-centroid.
     - high
     - Each array has its own unit (C1 5.0 um, C2 4.5 um), the banks are repeated unit instances, the smallest
       half holds four units, and every node's rounding error is under 0.6 %.
     - LVS; ``core_ac`` at tt on the extracted block.
   * - DR15
     - Area budget of 0.06 mm2 against generator footprints.
     - medium
     - The block is 56,163 um2 with six cells of 6,729 um2 each.
     - Row ``drawn_area`` (stretch) and ``rapgmc_bq1r.area_um2``.
   * - DR16
     - A model whose node capacitances are fitted from the core would hide every fault.
     - high
     - Node capacitances from block data only: MIM units and the open bank switches run one device each at the
       corner, wiring from the extracted block's capacitors and the SPICE levels' wire loads, the cells' two-port
       from a one-cell run and the slicer's input from its own run. The model steps by the trapezoidal rule at
       0.1 ns, and its testbench checks its multitone gain and phase against the frequency response of the
       same equations.
     - ``model`` rows at every corner; the planted fault ``scr_unit_on_vss`` moves the model's cutoff to
       8.67 MHz at tt and is caught by ``model_cutoff_low``. The bench's log names the netlist it simulates,
       which begins with the extracted ``rapgmc_bq1r``.
   * - DR17
     - ``cmfb.sp`` copied bq1's C2 node by hand, so the extraction would never reach it.
     - medium
     - ``cmfb`` instantiates ``rapgmc_core`` and steps its vcm pin; the extracted ``rapgmc_bq1r`` is what it
       simulates (its run's cells begin with the extracted netlist).
     - ``cmfb`` at every corner with the extracted block.

Review of the vbp trim
----------------------

The trim from a copy of a cell at balance is a change of the bias block, so a reviewer who had no part in it
worked cases through it with operating points, AC runs and short transients of the whole IP with the loop held,
at the corners and at crossings of supply, temperature and passives. The table keeps what they showed; the fix
column says what the design does now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - TR1
     - The copy's output sat at vbp plus the follower's VGS, 0.19 V below to 0.48 V above vcm, and the core nodes
       sat up to +3.4 mV from vcm at ss, 85 C, 1.98 V with low passives (+3.2 mV at ff, 85 C, 1.98 V).
     - high
     - A pair on a 20 uA tail compares the copy's output with vcm and drives vbp through a PMOS mirror. The
       copy's output sits within 53 mV of vcm and every core node within 0.5 mV of it, at those points too.
     - Operating points at the four corners and seven crossings (design notes); ``startup`` (row
       ``node_common_mode``) at every corner.
   * - TR2
     - The trim loop had 27 degrees of margin at ff_cold (UGF 7.2 MHz), and a 2 uA step drawn from vbp overshot
       by 50 %.
     - medium
     - A 75 kOhm zero in series with the 0.5 pF compensation capacitor: 67 to 78 degrees at tt, ss_cold, ff_cold
       and ff 85 C 1.62 V.
     - AC runs of the trim loop broken at the pair's input (recorded in the design notes, not in CI).
   * - TR3
     - After enable the copy's output jumps to about 1.55 V for a few hundred nanoseconds, then falls below vcm
       before it settles.
     - low
     - No resting state other than the intended one was found at any corner tried; start-up is held by
       ``startup``.
     - ``startup`` at every corner from both start states.
   * - TR4
     - With enable low vbp sits at vdd, the copy's output at vss, and every copy draws under 2 nA.
     - info
     - None needed.
     - The review's operating points.
   * - TR5
     - The follower's comment gave 2 to 8 uA in weak inversion; it carried 4.3 uA to 10.7 uA in moderate inversion.
     - low
     - The follower is gone; the pair's tail is sized for the 5 uA to 11 uA that vbp needs.
     - Reading of the schematic.
   * - TR6
     - The copy's cascode had a bias copy of its own (3 uA) identical to the vbp line's cascode bias, and a comment
       said that no cell needs a CMFB error, which held only with the copy at vcm.
     - low
     - The copy's cascodes sit on vbp_cascode, the duplicate is removed, and the comments say what the trim does.
     - Reading of the schematic.
