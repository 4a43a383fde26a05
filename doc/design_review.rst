=============================
Shevra design review findings
=============================

1. Findings
===========

The plan was reviewed before design work, by hand calculation and short behavioural
loop models, and each finding below was then closed in the plan, the circuit or the
measurement. The table lists every finding with its failing case, severity, fix and the
test or run that covers it. A cover marked pending is listed in the pending list that CI
prints, with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 5 mV comparator offset sigma (0.17 step) lowered the ideal SQNR to a median of
       60 to 61 dB, with an in-band second harmonic at -59 dBc.
     - serious
     - Offset-stored preamplifier ahead of each StrongARM, whose auto-zero capacitor also
       samples the ladder tap. Budget 0.05 step sigma with kickback.
     - comparator bench (offset_mv). Threshold characterisation inside the model bench is
       pending with the model.
   * - 2
     - A plain correlation at 1.1 MHz read the -20 dBFS tone (-49.5 dBFS with no ripple),
       and the sinc3 droop hid 8.9 dB of a real spur.
     - serious
     - DC, tone and ripple fitted together by least squares and corrected for the
       decimation filter, tone on a whole number of cycles.
     - pytest: a -50 dBFS spur through the ideal loop reads -50 dBFS within 0.5 dB, four
       records with no ripple read below -65 dBFS.
   * - 3
     - A 32-sample residual spread 1.6 to 2.1 dB, so a 3 dB agreement bound failed by
       chance in 40 to 50% of CI runs.
     - serious
     - 1024-cycle transistor record as two 512-cycle segments, compared with the median
       of the noise-free model over 32 start states.
     - modulator bench (record in place). The model side is pending with the model.
   * - 4
     - A cycle costs 3 to 5 s of CPU, not 2 s, which put CI over 120 minutes on 2 cores.
     - serious
     - Device budget per cell, CPU time per cycle measured and printed, long benches set
       minutes, faults aimed at short benches.
     - modulator bench (devices, cpu_s_per_cycle), figures in the README.
   * - 5
     - A summer reset on phi2 landed during regeneration, 0.1 to 0.4 ns after the latch
       edge.
     - serious
     - Separate phase phi2r, 1.5 ns after the latch edge, resets the summer and
       auto-zeroes the preamplifiers.
     - modulator bench (late_decisions must be 0).
   * - 6
     - Seven StrongARMs kicked a floating summing node by 117 mV common mode and 33 mV
       differential.
     - serious
     - Preamplifiers isolate the latches from the summing node, which stays untouched
       until phi2r.
     - comparator bench with a summer stand-in. The whole-quantizer threshold
       characterisation is pending with the model.
   * - 7
     - The DAC closed on the previous code for about 2.7 ns, and x1 peaked at 0.35 V.
     - moderate
     - DAC reference switches close on phi2v once POS/NEG are valid. The clock devices of
       each tri-state driver sit next to the plate.
     - modulator bench (x1_peak_v). The flow bound on T to POS/NEG is pending with the
       flow.
   * - 8
     - Transmission gates at mid-supply do not conduct at slow_cold.
     - moderate
     - Top plates at VCMI near ground with NMOS switches, zero units on VREFN, mid-supply
       switches with long-channel NMOS beside the PMOS.
     - startup bench at slow_cold (met) and switch table in the datasheet. The
       modulator bench at slow_cold stops on a simulator timestep failure so far
       (pending).
   * - 9
     - The thermal noise line assumed a noiseless folded cascode.
     - moderate
     - Table 5 carries -73 dBc and the model takes its noise from .noise at each corner.
     - pending with the model.
   * - 10
     - The second integrator swings as much as the first.
     - minor
     - OTA2 keeps +/-0.5 V differential at slow_cold.
     - modulator bench (x2_peak_v).
   * - 11
     - The latch-to-DAC path left less settling time at 45% duty.
     - minor
     - phi2v at latch + 3.8 ns, at least 7 ns of settling.
     - pending with the flow and the 45% duty make target.
   * - 12
     - Slow bridge delays at every corner hide the fast race between the DAC switches
       opening and the pointer moving.
     - minor
     - Bridge delays at each corner from the standard-cell Liberty of the matching corner.
     - modulator bench at fast_hot (delays from the fast Liberty), which stops on a
       simulator timestep failure so far (pending).
   * - 13
     - A diode-loaded preamplifier auto-zeroes near 0.55 V, too low for an NMOS StrongARM
       at slow_cold.
     - moderate
     - Resistive or current-source preamplifier loads with common-mode control.
     - comparator bench at slow_cold (0.69 ns decision at 1 mV). late_decisions at
       slow_cold waits on the timestep failure of that run (pending).
   * - 14
     - The 1024-cycle main record as one serial run took 53 to 88 minutes.
     - moderate
     - Two 512-cycle segments run in parallel from set start states, residuals pooled.
     - modulator bench (cpu_s_per_cycle, wall time in the README).
   * - 15
     - The latch-to-DAC budget was 3.3 ns against phi2v at 3.5 ns.
     - minor
     - phi2v at latch + 3.8 ns.
     - pending with the flow's bound on T to POS/NEG.
   * - 16
     - A ripple fit with the tone near 1.1 MHz or a record under 256 cycles read above
       -55 dBFS on an ideal loop.
     - minor
     - Tone at 0.3125 MHz, record 256 cycles.
     - pytest cases with no ripple at that tone and record.

2. Second review
================

A second reading of the plan found the two cases below, both of which held. They are
kept with the findings above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - With the main tone unset (say 5 cycles in 512), an input-switch HD3 of -59 dBc
       falls at 1.17 MHz, where sinc3 hides 9 dB of it. The residual row and the model
       agreement still pass while the true SNDR is near 58 dB, and the model has no
       sampling distortion at all.
     - serious
     - The main tone is 2 cycles in 512 (0.156 MHz), so harmonics up to the seventh lie
       in band, and the residual spectrum is divided by the sinc3 response before its
       power is taken. The model's SNDR must carry the simulated sampling distortion of
       each corner.
     - modulator bench (tone and droop correction in place), pytest on the droop
       correction. The model part is pending with the model.
   * - 18
     - Nothing supplied VCMI, the 0.2 to 0.3 V top-plate level that both integrators
       need. A bench-only source would pass every row while the delivered IP lacked it.
     - serious
     - VCMI is VREFN (0.267 V), wired inside the analog top, so it comes through the
       VREFN pin's 20 ohm and 50 pF in every bench, start-up and ripple included.
     - modulator, ripple and startup benches.

3. Review of the changed plan
=============================

The plan was changed after the first circuit in three places (the DWA path, the
comparator row and the simulation time), and one more reading of the changes found the
four cases below. They join the findings above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - With T = 0b0001101 at pointer 5, forming NEG as the rotation of {~T, 0} gives unit
       7 both POS and NEG, which shorts VREFP to VREFN for the whole of phi2v. Forming NEG
       from ~POS gives a half level that DOUT does not report.
     - moderate
     - POS is the rotation of {0, T} and NEG the rotation of {0, ~T}, so for all 128
       words they never overlap, one unit (the one before the pointer) is zero and the
       level is 2 x (ones in T) - 7. T to POS/NEG is 0.92 ns at the slow Liberty.
     - dwa bench (failures 0 over all 128 words at all 8 pointers, with a planted
       pointer slip caught) and the flow bench (T to POS/NEG within 1.5 ns at the
       slow corner with 5% derate, 0.215 ns of slack).
   * - 20
     - A stage with its load from VDDA gains at most (gm/I)(VDDA - Vout), under 10 at
       the 0.8 V level, and rhigh loses 15% at bcs and 2300 ppm/K, so the two
       preamplifier stages could not reach a gain of 15 at fast_hot.
     - serious
     - PMOS current-source loads in each preamplifier stage (design notes).
     - comparator bench (preamp_gain) and the 30-sample threshold run.
   * - 21
     - Two closed-loop runs part at their first differing decision, so a waveform
       comparison of two step settings fails at any setting or must stop early.
     - serious
     - The accuracy study replays one recorded DWA sequence through d_cosim, so every
       run makes the same decisions, and compares x1's step per cycle referred to the
       input and decimated.
     - make study (design notes).
   * - 22
     - The first trial ran at fast_hot only, against a reference whose own error was not
       shown, and a deck's own options replace the configuration's reltol.
     - moderate
     - The study runs at slow_cold and fast_hot against trtol 1 and reltol 1e-4, whose
       convergence a reltol 1e-5 run over 64 cycles shows. The whole-modulator benches
       fail unless their log shows the trtol they were set up for.
     - make study, and the log check of every whole-modulator bench.

4. Review of the first circuit
==============================

The first whole circuit was read and simulated (40-cycle whole-modulator runs at the
three corners with internal nodes saved, the block benches at the three corners, and
small decks of single blocks). The eleven cases below held for it. Each is fixed at its
cause, and a figure printed by a bench at every corner covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator input switches (NMOS 0.3/0.4 um) measured 186 kohm at 0.60 V and
       872 kohm at 0.65 V at slow_cold. The summer lost a median 56% of its value after
       the latch edge and 23 of 35 codes differed from ideal thresholds.
     - serious
     - Transmission gates (NMOS 0.5/0.4 um, PMOS 0.5/0.13 um), 80 kohm worst at slow_cold.
     - comparator bench settle_mv (0.003, 0.040, 0.001 mV at typical, slow_cold,
       fast_hot) and the modulator bench's summer_disagreements.
   * - R2
     - The outer tap switches (NMOS 1/0.5 um) left a 1.5 mV history on the t3 threshold at
       slow_cold. Later runs found the cause in Caz settling through about 85 kohm and in
       a slow preamplifier common mode, which also reached t1.
     - serious
     - Caz 16 fF, tap transmission gates 0.75 um, a fast common-mode path in each stage.
     - comparator bench history_mv (0.11, 0.91, 0.06 mV); the 0.91 mV at slow_cold stands
       in the pending list.
   * - R3
     - Preamplifier gain 4.2 at fast_hot with rhigh loads.
     - serious
     - PMOS current-source loads biased from the midpoint of the sense resistors, each
       stage auto-zeroed on its own through a coupling capacitor.
     - comparator bench preamp_gain, a row of at least 15 (29.0, 38.0, 17.2), and the
       30-sample threshold run (make sigma, pending).
   * - R4
     - The auto-zero loop around both stages had 34 degrees of phase margin at slow_cold.
     - moderate
     - One loop per stage with one dominant pole.
     - comparator_loop bench az_pm_deg, a row of at least 45 degrees (94.4, 90.9, 98.4).
   * - R5
     - At each phi1d rise the bootstrap's bottom plate floated while xmp_on drew the gate
       charge, and reached -0.33 V at typical and -0.38 V at slow_cold. The top plate fell
       to 0.68 V, which put xmp_top's VDDA source up to 0.40 V above its well.
     - moderate
     - A transmission gate on phi1d ties the bottom plate to vin, a 96 fF capacitor holds
       the plate while it floats, and a weak bottom-plate reset (0.5/0.5 um) lets xmp_top
       keep the top plate at VDDA.
     - switch bench boot_forward_mv, a row of at most 200 mV (52, 72, 65 mV at typical,
       slow_cold, fast_hot on the schematic).
   * - R6
     - At slow_cold x1 still moved 2.45 mV in the last ns of phase 2, because phi2v came
       at latch + 4.77 ns after a 3.82 ns latch-to-POS/NEG path.
     - moderate
     - POS and NEG are rotations of T (0.92 ns at the slow Liberty against 2.77 ns), and
       phi2v comes at latch + 3.03 ns at slow_cold.
     - modulator bench x1_settle_mv, x2_settle_mv and late_unit_changes (must be 0);
       make duty45 (pending).
   * - R7
     - No bench ran the switched-capacitor CMFB loops, because the ota1 and ota2 benches
       replace them with an ideal 1 uS transconductor.
     - moderate
     - cmfb1 and cmfb2 benches step each integrator's output common mode, directly and
       through the CMFB sense node, with the real CMFB, clock generator and integrator.
     - cmfb1 and cmfb2 settle_cycles and overshoot_pct (6 to 8 cycles to 1%, under 1%
       overshoot at the three corners).
   * - R8
     - The switch bench sampled before the sample was taken and never drove the plates to
       the references, so its -117 dB was not the THD of the held samples.
     - minor
     - The bench holds the real DAC array with its reference switches and the summer and
       integrates the charge each side delivers in phase 2, one held sample a cycle. The
       DAC sample freezes on phi1 (top plates), the summer's on phi1d.
     - switch bench thd_db (-106.7, -91.8, -116.9 dB on the schematic, -97.9 and -86.7 dB
       at typical and slow_cold with the drawn array).
   * - R9
     - residual_dbc without droop correction divided the tone but not the residual by
       the sinc3 response, 11 dB apart for a tone at 1.23 MHz.
     - minor
     - Each mode corrects both sides or neither.
     - pytest case with a tone at 1.23 MHz.
   * - R10
     - Comment values that measurement contradicts, and a switch table without the
       comparator and CMFB switches.
     - minor
     - Comments restated from the switch table and the benches; the switch table now
       lists the comparator and CMFB switches. The comparator cell was rewritten.
     - doc/switch_table.py, regenerated.
   * - R11
     - The ladder was sized for a summer gain of 0.2 (about 0.225 measured), its end
       resistors were 1 um wide, and the OTAs' CMFB switches kick the shared vbn line at
       each phi2 edge.
     - minor
     - Ladder sized for the measured summer gain of 0.207, 2 um end resistors. In the
       whole-quantizer deck, with a vbn kick larger than the real line's, the t1 threshold
       moved -0.08, -0.82 and -0.02 mV (an earlier cell, not rerun).
     - quantizer deck (make quantizer) summer_gain and vbn_effect_mv; comparator bench
       threshold_mv.
   * - R12
     - Documents gave OTA1 UGF, phase margin and untrimmed offset as the drawn core's.
     - minor
     - Labelled as extracted OTA1 with an estimated array load, and as the schematic
       array's offset.
     - Documents only; no run.

