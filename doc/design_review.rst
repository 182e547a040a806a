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
     - ``scr_cal`` at tt, ss_hot and ff_cold (mean Rs within 0.5 % of 2.5 kOhm at tt), then ``multitone_low`` at tt.
   * - DR2
     - Tuning range. The loop must follow the MIM corner and a 2.2 times fall of triode mobility from -40 C to
       85 C. With body effect and a ceiling of VDD - 0.35 V, Gm pins at 0.9 of target at ss_hot.
     - high
     - Triode devices in an isolated p-well with the body on the string's mid node, gm R about 4, loop amplifier
       output to VDD - 0.2 V, W/L set from the ff_cold floor and 1.15 times the target reachable at ss_hot.
     - ``tuning_range`` at the four corners and the crossings; ``multitone_low`` and ``multitone_high`` at
       ss_hot and ff_cold.
   * - DR3
     - Loop gain spread. S = dln(Gm)/dvtune is about 4 times larger at ff_cold than at ss_hot; a loop set for
       500 kHz at tt gives 15 to 26 % overshoot after a clock step at ff_cold.
     - high
     - Unity gain set at ff_cold for 60 degrees or more, Cs/Cf of 0.4, hold capacitor about 20 pF, ss_hot checked
       for 5 us settling.
     - ``startup`` clock step at every corner; ``loop_ac`` at ff_cold and ss_hot.
   * - DR4
     - Loop amplifier near saturation. Plain pairs carry the standing 200 mV at 88 % steering and pull down with
       2.5 uA; from a hold node at vdd, settling takes up to 7.4 us.
     - high
     - Degenerated pairs linear to 400 mV, up and down currents within 20 %; the disabled state pulls the hold
       node to vss, so start-up climbs at full current.
     - ``dda_updown`` at each corner; ``startup`` from both start states at every corner.
   * - DR5
     - Cutoff sigma budget. The replica's own offset enters the lock as the amplifier's does, so the budget
       reaches 1.7 to 2.2 % against the 2 % row.
     - medium
     - Replica of doubled devices, amplifier offset 1 mV or less with its tail ratio; budget about 1.3 %.
     - ``mismatch`` at tt, with the loop settled to 0.5 mV in its last microsecond before each AC run.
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
     - ``scr_cal`` at every corner and crossing, printing Rs over 1/(fclk Cs) and Ron.
   * - DR8
     - The loop sets the chord Gm at v1 - v2 while the poles follow Gm at zero input; at a lock 85 mV above
       turn-on the two differ by 4.6 % at ff_cold.
     - high
     - Lock floor 0.15 V above turn-on at ff_cold, v1 - v2 from 100 mV to 200 mV, chord error within 1.5 %.
     - ``tuning_range`` prints the chord error at every corner and crossing; ``multitone_low`` at ff_cold.
   * - DR9
     - The input common mode tunes Gm at 0.44 to 0.81 %/mV; +-30 mV at the port moves passband gain by 2 dB at
       ff_cold.
     - high
     - Input common mode within 5 mV of vcm (the driver references vcm); every core node within 2 mV of vcm.
     - ``thd`` and ``multitone_low`` with the input common mode 5 mV off vcm at ff_cold (recorded);
       ``startup`` prints the worst core-node common-mode error at every corner.
   * - DR10
     - Split-tail mismatch reaches the input as dI times R and load mismatch as dI over Gm; a representative
       cell gave 4.0 mV a cell and 9.8 mV at the output.
     - high
     - Offset budgeted by device class (pair 1 mV, tails 1.5 mV, loads 1.5 mV) with about 240 um2 a tail and
       250 um2 a load.
     - ``gm_offset`` single-cell run (recorded), then ``mismatch`` at tt.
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
     - ``tuning_range`` prints Gm times rout; every whole-IP bench prints its vtune drift over its window.
   * - R1
     - Model agreement. If the model's reference AC run of the core takes the vtune at which the model itself
       puts Gm on target, an error in the model's Rs cancels out of the comparison, and a model 5 % off the
       running filter still passes its 3 % rows.
     - high
     - The model bench must take its reference from the vtune to which the transistor loop settles at that
       corner (as ``mismatch`` does), or from the multitone cutoff, and the model must find its own lock from
       block parameters.
     - Not built yet: the ``model`` bench is on the pending list with this rule.
