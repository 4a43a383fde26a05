===================
Shevra design notes
===================

1. Design failures
==================

Each entry gives a failure met while building the first whole circuit, its cause and
its fix, in the order they were met.

1.1 Operating point of the whole modulator
------------------------------------------

The first whole run stopped before time zero with "Transient op failed, timestep too
small" after gmin and source stepping had failed. The switched-capacitor nodes (OTA
inputs behind Ci, the CMFB nodes, the summing nodes) have no DC path, so the operating
point had no solution. The benches now solve it with those nodes held at their settled
values by .ic, and with rshunt of 1e12 ohm on every other floating node. The rshunt
leak is below 1e-13 A at these levels.

1.2 Integrator sign
-------------------

The first run railed both integrators within 4 cycles. A bottom-plate integrator that
samples the input in phase 1 and switches the plate to the reference in phase 2 is
non-inverting from the P side to the OTA output that Ci feeds back to that side. The
plan had taken it as inverting. The parents integrator1 and integrator2 now cross the
OTA outputs, so x1 = outp - outn follows u - v. The first cycles of the next run
matched the ideal loop equations to 2 mV.

1.3 Input amplitude of the benches
----------------------------------

The benches first drove a 0.89 V peak differential tone, twice -1 dBFS, because the
amplitude was taken as peak-to-peak on one side. The loop overloaded and x1 reached
0.86 V. The stimulus is now given as peak differential volts (0.446 V at -1 dBFS).

1.4 CPU time per cycle
----------------------

The first whole netlist took 58 s of CPU per clock cycle. The transient step was
10 ps, and ngspice caps the step at the print interval, so every cycle had 3300
points. The print interval is now free with a 5 ns ceiling, the solver was KLU (later
the sparse solver, see 1.7), the method was trapezoidal (later gear, see 1.5) and
reltol is 3e-3. The cost fell to about 5 to 6 s per cycle. The first note here said
that reltol 3e-3 moved x1 by less than 0.03 mV against reltol 1e-3. A later comparison
over 13 cycles measured up to 0.44 mV, and two closed-loop runs part at their first
differing decision anyway, so the settings are now chosen by the accuracy study with
replayed decisions (1.9).

1.5 Trapezoidal integration in long runs
----------------------------------------

With the trapezoidal method the first sign-off run stopped on "timestep too small" in
both typical segments (at 2.2 and 4.1 us), in both slow_cold segments and in the ripple
runs, and the start-up run stopped during the supply ramp. A standalone typical run with
reltol 2e-3 had passed. Every whole-modulator run now uses gear integration at reltol 3e-3, which
passed the supply ramp at all three corners and costs about 15% more CPU than the
trapezoidal method over the same six cycles. Gear integration did not end the
failures (1.6 and 1.7).

1.6 Convergence at slow_cold
----------------------------

Even with gear integration, the slow_cold ripple run of mismatch sample 1 stopped on
"timestep too small" at 1.5906 us, as phi2r rose. The same deck stopped at the same
time with itl4 raised to 100, so more Newton iterations did not help, and it ran through
with gmin raised from 1e-12 to 1e-10 S. The whole-modulator benches now set gmin to
1e-10 S. Across an off switch that leaks 100 pA at 1 V, which moves a 100 fF plate by
12 uV in a 12 ns phase.

1.7 Timestep failures in long whole-modulator runs
--------------------------------------------------

With gear integration and gmin at 1e-10 S, whole-modulator runs still stop on "timestep
too small" at about one point in 250 to 600 simulated cycles. The two stops of the
second sign-off run were rebuilt outside it and stop at the same times (fast_hot
segment 0 at 600 ns, slow_cold segment 1 at 1.525 us). In both the last accepted point
lies exactly on a rising CLK edge in a quiet part of the cycle, and the step that follows
is cut eightfold from 10 ps down to 6.25e-21 s, a Newton failure at every size. Later
stops with looser steps fell on the other fast edge of the cycle, where phi1d falls and
the latches fire (n x 25 ns plus 13.2 to 13.7 ns).

What was found:

* After a stop every node of the last Newton solution is NaN (``show all`` after the
  run), so the step is not refused for accuracy but for an invalid solution.
* With the invalid-operation exception unmasked a few seconds into a run that stops at
  13.5 ns, the exception was raised inside the PSP103 evaluation (``eval_0`` of the
  kit's psp103.osdi) on an SR-latch NMOS of comparator 2 (xmb1). This does not place the
  first NaN of the transient: with ``set ngdebug`` a deck of the same kind reports NaN
  node voltages in the first Newton attempt of its operating point, before gmin
  stepping recovers it, so an exception armed by time can fire outside the transient.
  The compiled PSP103 has no voltage limiting (no ``$limit``), so nothing holds a wild
  Newton iterate back.
* ngspice's OSDI load evaluates every iteration at ``CKTrhsOld``, the last Newton
  iterate, and has no prediction from the accepted states that the built-in MOS models
  use after a rejected step. A retry at a smaller step therefore starts from the failed
  iterate again, which matches a failure that persists at every step size and that
  neither itl4 = 50 nor gmin 1e-9 moves.
* The earlier leads do not hold. minbreak at 1e-13 s left both stops at the same times,
  and the sparse solver with trtol 7 stopped 6 of 6 test segments within 30 cycles.

Looser steps make the first failure far more likely. In test segments of 40 cycles
(six start states at slow_cold and six at typical) xtrtol 7 stopped all 12 and trtol 1
stopped 1 (KLU, reltol 3e-3). At 20 cycles, xtrtol 7 stopped 5 to 10 of 12 with
gmin 1e-9, rshunt 1e11 or itl4 50 added.

Step guard
~~~~~~~~~~

A stop therefore needs one Newton failure, which is common, at a step that the retry
cannot recover. The failures come where a long step meets a fast edge, so a second set
of test segments looked for the edges and for a way to keep the step short there. They
ran at xtrtol 7, where stops are frequent, with the same twelve start states, KLU and
reltol 3e-3, on the decks of commit 44924b1 with only the listed change. The stop times
sort into three places in the cycle: the latch edge (12.5 ns plus 0.6 to 1.2 ns), the
phi2r edge at slow_cold (15.62 ns) and the CLK rise itself (n x 25 ns). The following
table gives the stops of each deck change.

=====================================================  ======  =====  ==========================
Deck change                                            Cycles  Stops  Where
=====================================================  ======  =====  ==========================
cshunt 10 aF on every node                             40      8      latch edge
input bridge delays 10 ps instead of 1 ps              40      7      latch edge
input bridge delays 100 ps                             40      5      latch edge
breakpoints at 12.8, 13.1, 13.4 and 13.7 ns            40      1      latch edge
breakpoints every 150 ps, 12.6 to 14.4 ns (PWL)        60      4      CLK rise 2, phi2r 2
the same as pulse sources, 12.6 to 14.85 ns            60      2      CLK rise
pulse sources, 12.6 to 16.65 ns                        60      1      CLK rise
pulse sources, 12.6 to 16.65 ns and 23.8 to 24.7 ns    60      0
pulse sources, 12.6 to 16.65 ns, tmax 1 ns             60      1      1.66 ns after CLK rise
=====================================================  ======  =====  ==========================

The last row but one is the step guard of shevra/bench.py: breakpoint-only pulse
sources on nodes of their own, every 150 ps from 0.1 to 4.15 ns after the CLK fall
and every 300 ps from 1.2 to 0.3 ns before the CLK rise. Before the CLK rise the step
otherwise grows to several ns across the quiet end of phase 2. A repeated PWL puts a
corner on every CLK rise, and one of its stops fell there, so the guard uses pulses.

The guard is not free. It adds about 100 short accepted points a cycle, and in 100-cycle
typical decks run four at once it raised the CPU per cycle from 10.6 to 11.9 s at
trtol 1 (232 to 333 points a cycle). At xtrtol 7 with the guard the same deck took
7.1 s a cycle (214 points). The sign-off run at trtol 1 already comes close to CI's
120 minutes, and with every run finishing it would do more work, so the sign-off decks
keep the guard off until the accuracy study (1.9) has passed an xtrtol to go with it.
The robustness run and the study take it as a switch. The rows whose runs stop stand in
the pending list, and no limit or record length was changed for them.

In the clean-clone CI run of commit 83aacc6, at trtol 1 without the guard, three runs
stopped, all on a CLK rise: the fast_hot modulator segment 1 at 1.175 us, the slow_cold
modulator segment 1 at 4.25 us and the fast_hot ripple run of sample 1 at 5.675 us.
The typical record and the other five ripple runs finished. At trtol 1 the stops
therefore fall where the guard's corners before the CLK rise act.

With the guard at xtrtol 7, the study's two recorded runs (294 cycles at slow_cold and
at fast_hot) finished, and so did the first three typical segments of the robustness run
(robust.py --xtrtol 7 at commit a168aed, where every deck had the guard): 550 cycles
each, residual -65.00, -61.34 and -65.11 dBc, no late decision or unit change, 6.1 s of
CPU a cycle on a shared machine and about 5 s on a free core. The robustness run was
stopped there, so its slow_cold and fast_hot segments were not run.

The accuracy study rejected xtrtol 7 (1.9), so the sign-off decks now take the guard
with the trapezoidal method at trtol 1. In the clean-clone CI run of commit 652e1a5 all
twelve whole-modulator runs at that setting finished: the six 550-cycle segments of the
three corners and the six 294-cycle ripple runs. In the study, the gear candidate at
trtol 1 without the guard stopped at 4.45 us at fast_hot, the trapezoidal candidate at
xtrtol 7 with the guard stopped at 88 ns at fast_hot, and the trapezoidal candidate at
trtol 1 with the guard finished at both corners.

The robustness run at that setting (robust.py at commit 652e1a5) ran its eight slow_cold
and fast_hot segments of 550 cycles with 0 stops: residual -63.59, -60.93, -60.65, -61.96, -63.34, -64.83, -66.77, -62.05 dBc
(slow_cold segments 0 to 3, then fast_hot segments 0 to 3), with no late decision or
unit change. Segments 0 and 1 repeat the decks of the CI run and gave the same
residuals. The four typical segments were not run, for lack of time.

Its typical segments 2 and 3 ran later, alone (robust.py --corner typical --start 2
--start 3 at commit 88ff882, same decks): both finished, residual -64.96 and -64.94 dBc,
no late decision or unit change, 8.8 s of CPU a cycle on a machine shared with up to
seven other runs. Typical segments 0 and 1 are the decks of the CI run's typical record,
which finished there (-62.26 and -64.28 dBc); the segments 0 and 1 of the other corners
gave the CI's residuals to the hundredth, so the typical pair was not run again. The
robustness run at the sign-off setting thus has 12 segments of 550 cycles across the
three corners and four start states, among them the two earlier stops (fast_hot segment 0
and slow_cold segment 1), with 0 stops. With the six ripple runs of the CI run and the
study's two runs of the setting, no run at the sign-off setting has stopped. Without the
guard the trapezoidal method stopped at both corners of the study (1.9), so the guard is
the remedy, and the cause stays as found above: a Newton failure at a long step into a
fast edge, which the OSDI load cannot recover from.

1.8 Bench time limit in the sign-off run
----------------------------------------

In the first sign-off run the typical modulator was stopped by its 75-minute limit at
cycle 545 of 550, because eleven ngspice processes shared eight cores and the failed
slow_cold and fast_hot segments had left their partner segments running to the end. A
segment that fails now stops the other segment of its record at once, and the
modulator bench allows 110 minutes.

The CI run of commit 61cf949 failed after 6743 s, with shevra's spec check failed. Only
the last lines of its output could be read here (the verdict and notes), so the failing
item is not known. Its decks equal those of the clean-clone run of commit 652e1a5, which
ran on this machine with the same arithmetic, finished every run and failed only on the
stale stretch row that 61cf949 had already moved. A stop is therefore unlikely. The
likeliest cause is a bench time-out: in that clean-clone run the modulator bench took 101
to 104 minutes against its 110-minute limit, and the spec check as a whole 114 minutes,
so a machine a few percent slower ends the modulator bench at its limit. This is not
shown, because the report of that run is not kept.

The schedule explains most of the wall time. In the clean-clone run of 652e1a5 the sign-off
command started eight benches at once (the three modulator records, each two segments,
and five of the six ripple runs) and queued the rest. The five ripple runs then shared
the eight cores with the six segments for 58 minutes, and only then did the sixth ripple
run and the three start-up runs start; the sixth ripple run ended 113 minutes in, after
the modulator records. The modulator bench now starts its segments at niceness 10, so the
five ripple runs and whatever the sign-off command starts next take the cores first, and
the segments take the free cores when those end. The CPU time of each run is unchanged.

A clean-clone run of .ci/run at commit ddbf8ab (empty HOME, with that priority) was
stopped by hand 66 minutes into the shevra configuration, with the modulator records at
cycle 152 of 550. Its ripple runs had ended and gave the spurs of the run of 652e1a5
to the hundredth (-62.59, -72.62, -61.98, -73.55 and -78.77 dBFS; the sixth was still
running), but at 9.2 to 9.6 s of CPU a cycle against 7.6 to 7.9 s there, on the same
decks. At that cost the whole work of the configuration, about 5450 whole-modulator
cycles, needs about 105 minutes of all eight cores, so no order of the runs would have
ended the modulator bench inside its limit. The machine was slower only for that
while: right after the stop, the 40-cycle typical deck took 398 s of CPU alone (392 s
in the morning under perf), 380 to 386 s each as one of eleven copies at equal priority
on the eight cores, and 345 to 371 s as one of eleven copies with six of them at niceness
10. Neither sharing the cores nor the niceness raises the CPU of a run; the speed of the
machine itself varies by a fifth between hours. With the CPU of the 652e1a5 run, the
order above should end the modulator records at about 96 minutes and the ripple runs at
about 80, which is an estimate from the runs' CPU, not a measurement. The modulator bench
now allows 115 minutes, since it is the last to end; CI stops the whole run at 120. The
margin is therefore about a fifth at the machine's better speed and none at its worse,
and only a lower cost per cycle (1.16) gives CI a margin that holds.

The CI run of commit b95bd50 failed after 6979 s, again with shevra's spec check failed
and again with only the verdict and notes readable. 6979 s is the modulator bench's
115-minute limit plus about a minute for pytest and the two drawn configurations, so a
time-out of the modulator bench is again the likeliest cause. The clean-clone run of the
same commit had projected about 104 minutes for that bench, so CI ran at least a tenth
slower than that run.

A fluid model of the sign-off run (benches/schedule.py: eight cores shared by CFS weight,
eight bench slots filled in the configuration's order) shows where the wall time goes.
Six ripple runs and three start-up runs must pass through the five slots that the three
modulator jobs leave, so with the segments at niceness 10 the ripple runs end early, the
segments starve, and at the end six segments run alone on eight cores. The model gives
the modulator bench 95.9 minutes at 7.7 s of CPU a cycle with the segments at niceness
10 and the start-up runs at 0, and 89.5 minutes with the segments at niceness 5 and the
start-up runs at 10, against 88.4 minutes for the whole CPU over eight cores (112.1
against 104.6 minutes at 9.0 s a cycle). The benches now run at those priorities, and
the start-up bench, which waits behind the ripple runs at low priority, allows 80
minutes. These are predictions of the model, not measurements.

The clean-clone CI run of commit 860501b (empty HOME), with these priorities, the model
bench and the 654-transistor netlist, passed in 5588 s. Its shevra spec check took 5502 s
and its modulator segments 5362 to 5498 s, at 6.95 to 7.12 s of CPU a cycle (6.25 to 7.05
s for the ripple runs). The sign-off command did not start the jobs in the
configuration's order: the model jobs and block benches ran in the first minutes, and
the ripple runs started about six minutes after the modulator segments. The margin to
the modulator bench's 115-minute limit was about 23 minutes on this machine at its speed
of that hour.

1.9 Time step accuracy study
----------------------------

Two closed-loop runs part at their first differing decision, so the time step settings
are checked with the decisions held. ``make study`` records one closed-loop run at the
sign-off settings, then replays its DWA codes through d_cosim (a replay module around the
same DWA logic) in a reference at trtol 1 and reltol 1e-4, a convergence run of the
reference at reltol 1e-5 over 64 cycles, and the candidate settings, at slow_cold and
fast_hot. The difference of x1's step in each cycle is referred to the input (c1 = 1),
sinc3-decimated and compared with 10 dB under the -66 dBc quantization line in band and
15 dB under the -55 dBFS ripple row at 1.1 MHz. The last T change of each cycle must
agree within 50 ps.

The study was started at commit 4aa28b7, before the comparator and bootstrap repairs,
with trtol 1 and reltol 3e-3 as the candidate. Both recorded closed-loop runs stopped on
"timestep too small" (slow_cold at 5.675 us, cycle 227, fast_hot at 4.075 us, cycle 163,
both on a rising CLK edge), so no replay was run and the study has no result yet. It
stands in the pending list. A first attempt with xtrtol 7 and the sparse solver as the
sign-off settings stopped at 188 ns (slow_cold) in the recorded run.

The study now takes the step guard (1.7) into its reference, its convergence run and
its recorded run, and compares three candidates with the reference: trtol 1 without the
guard (the sign-off decks), xtrtol 7 with it, and the trapezoidal method at trtol 1 with
it (1.16). The recorded run only supplies the
decisions, so it runs at xtrtol 7 with the guard. The reference at reltol 1e-4 costs
about 35 s of CPU a cycle over its first five cycles (900 accepted points a cycle), so
its 294 cycles take about three hours, and the study was not finished here.

A fourth candidate, the trapezoidal method at xtrtol 7 with the guard, joined the study
at commit cd80614. The T timing is compared over the record, after the eight settling
cycles, as the x1 step is, because the first cycles start from .ic and the convergence
run differed there by 169 ps in cycle 0 at slow_cold. The 64-cycle convergence run is
too short for a spectrum (three decimated samples), so its x1 step difference is judged
as white error, with 1/16 of its power in band, and 1.1 MHz is not measured for it.

The study's runs started at commit be7a87a (the fourth candidate at cd80614), on the
netlist of the CI run, and its summaries come from the study script of commit 2deddfb,
which kept those runs. The following table gives the in-band level and the
1.1 MHz level of the x1 step difference, and the largest difference in the last T change
of a cycle, against the reference (bounds -76 dBc, -70 dBFS and 50 ps).

===============================  ===============================  =================================
Setting                          slow_cold                        fast_hot
===============================  ===============================  =================================
convergence run, reltol 1e-5     -92.8 dBc (white), 252.6 ps      -116.0 dBc (white), 2.1 ps
gear, trtol 1                    -70.4 dBc, -87.8 dBFS, 319.5 ps  stopped at 4.45 us
gear, xtrtol 7, guard            -69.4 dBc, -87.6 dBFS, 277.1 ps  -82.2 dBc, -93.6 dBFS, 142.9 ps
trapezoidal, trtol 1, guard      -83.5 dBc, -95.0 dBFS, 251.6 ps  -103.9 dBc, -116.5 dBFS, 153.2 ps
trapezoidal, xtrtol 7, guard     -69.9 dBc, -84.9 dBFS, 435.7 ps  stopped at 88 ns
===============================  ===============================  =================================

Only the trapezoidal method at trtol 1 with the guard meets the in-band and 1.1 MHz
bounds at both corners, so the sign-off decks now use it. The start-up bench keeps gear
at trtol 1 without the guard, because the trapezoidal method stopped during the supply
ramp (1.5). The reference's decisions equal the recorded ones in 96.9% (slow_cold) and
97.2% (fast_hot) of the cycles.

Every setting misses the 50 ps bound on the last T change, and so does the convergence
run at slow_cold. The largest difference there falls in cycle 30, where the reference's
last decision came 0.71 ns after the latch edge, and it moved by about 250 ps between
reltol 1e-4 and 1e-5. At fast_hot the trapezoidal candidate's 153 ps falls in cycle 270,
where the reference's decision took 0.27 ns against about 0.12 ns in other cycles. A
comparator with almost no overdrive regenerates slowly, and its decision time then
follows microvolts of input. The reference is therefore not converged on this figure in
such cycles, and the bound cannot be judged there. make study exits with a failure for
that reason, and the miss stands in the pending list. The runs kept from earlier
invocations carry no CPU figure, because ngspice's analysis time is wall time.

Four cheaper candidates then joined the study's candidate list, all with the
trapezoidal method at trtol 1. They ran on the netlist of commit 61cf949 against the
kept reference, at most eight ngspice processes on eight cores. The CPU figures are
from the runs' rusage.

===============================  ===============================  ===============================
Setting                          slow_cold                        fast_hot
===============================  ===============================  ===============================
reltol 5e-3, guard               -81.8 dBc, -91.0 dBFS, 517.3 ps  -98.4 dBc, -107.5 dBFS, 67.2 ps
                                 7.56 s a cycle                   7.65 s a cycle
reltol 1e-2, guard               -78.9 dBc, -88.3 dBFS, 316.1 ps  stopped at 1.988 us
                                 6.73 s a cycle
reltol 3e-3, no guard            stopped at 5.813 us              stopped at 5.150 us
reltol 1e-2, no guard            stopped at 2.039 us              stopped at 188 ns
===============================  ===============================  ===============================

Without the guard the trapezoidal method stops at both corners even at reltol 3e-3,
within 233 and 206 cycles, where the guarded sign-off setting has finished every run
so far; the guard is what keeps these runs going, not the method. reltol 1e-2 stops with
the guard too. reltol 5e-3 with the guard meets both in-band and 1.1 MHz bounds at both
corners, with about 11% fewer accepted points a cycle than the sign-off setting (about
230 against 260). Its 7.56 and 7.65 s a cycle are no lower than the 7.6 to 7.9 s of
the sign-off setting in the CI run (eleven processes on eight cores there), so no saving
was shown, and a looser reltol moved toward the stops of reltol 1e-2. The sign-off
setting therefore stays at reltol 3e-3, where the stop record of the CI and robustness
runs stands.

1.10 Latch to DAC path at slow_cold
-----------------------------------

At slow_cold x1 still moved 2.45 mV in the last ns of phase 2, because phi2v came at
latch + 4.77 ns. The DWA logic counted the ones of T and then shifted a window, 2.77 ns
at the slow Liberty. POS and NEG are now rotations of {0, T} and {0, ~T}, with the count
feeding only the pointer and DOUT, and T to POS/NEG is 0.92 ns (slow), 0.60 ns
(typical) and 0.41 ns (fast) in the bridge-delay STA. phi2v was then moved earlier by
shortening its delay resistor from 152 to 89 um, to latch + 3.03 ns at slow_cold,
2.37 ns at typical and 2.07 ns at fast_hot (clockgen bench), which gives phase 2 about
1.7 ns more settling at slow_cold. The modulator bench counts POS/NEG changes while phi2v
is high (late_unit_changes), which must be zero, and prints x1 and x2 movement over the
last ns of phase 2.

At 45% CLK duty, where phase 2 is shortest, make duty45 (the modulator bench at
slow_cold, commit 339db30) gave a residual of -63.18 dBc (segments -63.42 and -62.95),
no late decision or unit change, and x1 and x2 movement over the last ns of phase 2 of
0.42 and 1.45 mV, against -62.06 dBc and 0.68 and 2.27 mV at 50% duty in the CI run of
commit 652e1a5. The two records part at their first differing decision, so the movement
figures compare only roughly; neither run shows a settling penalty at 45% duty.

1.11 Residual without droop correction
--------------------------------------

With droop correction off, residual_dbc still divided the tone by the sinc3 response but
left the residual as decimated, so the two sides differed by 11 dB for a tone at
1.23 MHz. Each mode is now consistent (both corrected or neither), with a pytest case at
1.23 MHz.

1.12 Drawing the first integrator
---------------------------------

* The top-plate strap on TopMetal1 stood 0.07 um past the plate of the kit's cmim
  PCell (KLayout TM1.a). It now stays inside the plate.
* Magic's deck checks Via4 within 0.81 um of the MIM (MIM.i), so the bottom-plate Via4 now
  sits on a Metal5 tab 1.3 um out.
* Magic flags MIM.e on the kit's own cmim PCell, because it treats TopMetal1 outside the
  Vmim field as other metal. The TopMetal1 plate is cut back to the Vmim field plus
  0.34 um and the top plate leaves through TopVia2 and TopMetal2. KLayout is clean with
  this too.
* A landing pad was too close to the plate of the row below (TM1.b), so the capacitor
  row pitch is 13.2 um.
* After extraction the charge transfer ratio was 0.973 against 0.9997 in the schematic,
  because the output and summing-node tracks ran side by side across the array. Quiet
  tracks now run between them and the capacitor drops are 2.4 um apart, which gives
  0.9965.
* The first slot of each row is kept free for the body tap.
* LVS found the NMOS of the VDDD unit drivers with their bodies on VSSA while the
  schematic had VSSD. The lv NMOS all sit in the one p-substrate, tapped to VSSA, so the
  schematic now ties those bodies to VSSA.

1.13 Comparator at the corners
------------------------------

* The NMOS input switches (0.3/0.4 um) did not conduct at the 0.6 V summing node at
  slow_cold, and the summer lost half its value after the latch edge. The input and tap
  switches are now transmission gates, 80 kohm worst at slow_cold.
* The preamplifier gain was 4.2 at fast_hot, because rhigh loses 15% at bcs and
  2300 ppm/K. A first repair with PMOS current-source loads beside rhigh, auto-zeroed
  as a diode, still gave 9.5 there: each rhigh carried the difference of two mirrored
  currents, so its drop ran from 0.43 V to 0.15 V across the corners and the loads went
  near triode. The loads are now biased from the midpoint of the sense resistors with a
  small sink that sets the output level, and each stage is auto-zeroed on its own
  through a coupling capacitor, so each loop has one dominant pole. The gain is 29.0,
  38.0 and 17.2 (typical, slow_cold, fast_hot).
* The Miller capacitance of a high-gain first stage loaded the summer with about 25 fF
  per side at slow_cold. A 1 um input pair and a 16 fF Caz bring it to 11.1 to 11.7 fF.
* The threshold kept a memory of the previous cycle, 1.87 mV on t3 and 1.55 mV on t1
  at slow_cold. Caz charged through about 85 kohm (tap switch, auto-zero switch and the
  diode-connected stage) and a 0.23 V step left 1.3 to 1.8 mV at the end of auto-zero.
  After an overload of either sign the outer thresholds also moved the same way, by up
  to 2 mV, because the stage common mode recovered in about 28 ns and its current through
  Caz met two tap switches of unequal resistance. The old figure, the difference after
  +0.2 V and -0.2 V, cancelled this part. Caz is now 16 fF with 0.75 um tap switches, and
  10 fF across each sense resistor gives the common mode a fast path. The spread over
  three previous inputs is 0.11, 0.91 and 0.06 mV. At slow_cold it depends on the vbn
  line (0.61 mV with the line decoupled), which is not built.
* The first whole-quantizer bench read the taps 0.6 ns after phi2r rose, while seven Caz
  still charged them, which explains part of its 1.5 to 3.6 mV offsets. The comparator
  bench now drives three comparators (t1, t3, -t3) from ideal inputs on the real ladder
  in about 75 s of CPU, and the whole-quantizer deck with kickback is a make target.
* A comparator decides 2 to 3% above its tap, because the summing node sits at VCM for
  0.7 ns before phi1d rises and the preamplifier's response to that has not died at the
  latch edge. All comparators share it, so it acts as a quantizer gain. The ladder is
  sized for the measured summer gain of 0.207 with this included.
* ngspice B-source expressions mishandle ``>=`` and unparenthesised nested ``?:``, and
  ``vector(n)`` starts filled with 0 to n-1, both found in bench code.

1.14 Bootstrap junctions
------------------------

The bottom plate's only tie to vin was xmn_in, whose gate is the node being charged. At
the phi1d rise the plate floated while xmp_on drew the gate charge, and the boost
capacitor pulled it below ground (-0.33 V at typical). At turn-off the gate discharge
drained the top plate through xmp_on, and the floating plate followed until the top
plate was under VDDA before xmp_top conducted, which put xmp_top's source 0.32 to 0.40 V
above its well. A transmission gate on phi1d now ties the plate to vin, a 96 fF
capacitor slows it while it floats, and xmn_bot is 0.5/0.5 um. The worst forward bias is
52 to 72 mV. The link gate alone left 0.14 V at slow_cold, and a switched well for
xmp_top read worse (0.37 V), because in simulation the floating well has only junction
capacitance. The gate overdrive fell by about 25 mV at typical.

1.15 Switch and CMFB benches
----------------------------

* The top plates open on phi1, so the DAC sample freezes there, while the summer's node
  floats in phase 1 and its sample freezes on phi1d. The switch bench therefore reads the
  charge each side delivers in phase 2, not a bottom-plate voltage.
* With the charge meters in the deck the operating point failed at slow_cold. An .ic
  that starts the meters empty fixed it.
* The drawn array's gate wiring loads the bootstraps, so the switch THD at slow_cold is
  -86.7 dB with the drawn cells against -91.8 dB on the schematic.
* A first CMFB bench started from a forced state with the CMFB node and the OTA inputs
  at the modulator's start values. At fast_hot it read 164% overshoot, which came from
  those values being far from the settled point at that corner. The bench now settles
  for 16 cycles and then injects charge, once into both outputs and once into the CMFB
  sense node.

1.16 Whole-modulator cost after the repairs
-------------------------------------------

The repairs raised the analog top from 556 to 644 transistors, mostly in the comparators
(47 MOS each against 35). In the first sign-off run after them, with the drawn ota1 and
integrator1_array extracted into the models configuration, the six modulator segments
and five ripple runs had reached cycle 59 to 67 after 16 minutes, and that run was
stopped for a projection past the 110-minute bench limit. The projection was wrong:
30-cycle runs of the typical deck side by side showed that the first 20 to 30 cycles of
any deck cost close to twice the steady figure, and that the repaired netlist costs
about 1.05 times the first one. The extracted cells cost about 1.23 times the schematic
cells in the same kind of run. With the sign-off run at about an hour against the
40-minute aim, the models configuration simulates the schematics of the two drawn
cells, which are judged extracted in their own configurations.

Decks of 60 cycles run side by side, one to a core, then gave the cost past the first 20
cycles: 10.7 s of CPU per cycle for the repaired netlist, 9.4 s with the first comparator
and bootstrap (9.5 s with only the first comparator and ladder, 10.9 s with only the first
bootstrap), so the comparator accounts for about 15%. The first circuit's sign-off run
averaged 5.9 to 7.0 s over 550 cycles, so later cycles must cost less than these early
ones. A second sign-off run of the repaired netlist was stopped on the same early-cycle
projection. A third ran on past cycle 100 at about 3.4 cycles a minute for each
segment, with 11 to 13 ngspice processes on 8 cores, and did not speed up, which puts
the typical record past the 110-minute bench limit. The repaired netlist therefore costs
about twice the first circuit per cycle in the sign-off run, and the cause is not found.
One suspect, not tested, is the DWA bridge slew, which fell from 134 ps to 34 ps with
the rotation logic (the STA slew of the new output cells), so that every POS/NEG edge
now forces shorter steps.

The slew is not the cause. Typical decks of 160 cycles, run four at once beside other
work, took 1537 s of CPU with the 34 ps slew, 1527 s with 134 ps, 1604 s with 134 ps and
the 1.8 ns d_cosim delay of the earlier logic, and 1471 s with the netlist of commit
d9f281b, before the comparator, bootstrap and clock repairs. Every deck takes about 230
accepted points a cycle from cycle 5 to its end, with no fall later in the run: about
90 within 2.5 ns of the CLK rise, about 135 within 4 ns of the CLK fall and almost none
in between. The repairs therefore did not double the cost per cycle. These decks ran
with more ngspice processes than cores (up to 28 on 8), which also raises the CPU time
of each, so they compare with each other but not with the first circuit's 5.5 s in a
quiet run; a quiet comparison is not made.

Gear integration is the larger part of the cost. The same 100-cycle typical deck at
trtol 1 took 639 s of CPU with the trapezoidal method (160 accepted points a cycle)
against 1064 s with gear (232 points), and 750 s with the trapezoidal method and the
step guard (272 points) against 1193 s with gear and the guard. Neither trapezoidal
deck stopped in its 100 cycles. Gear replaced the trapezoidal method after stops during
the supply ramp and in long runs (1.5), so the trapezoidal method with the guard joins
the accuracy study as a third candidate, beside trtol 1 with gear (the sign-off decks)
and xtrtol 7 with gear and the guard. All these decks shared the machine with other
runs (the gear decks with test segments, the trapezoidal ones with a sign-off run), so
their figures compare with each other only roughly.

In the clean-clone CI run of commit 652e1a5, with the trapezoidal method and the guard,
every modulator and ripple run cost 7.6 to 7.9 s of CPU a cycle, with eleven ngspice
processes on eight cores. The modulator bench took 101 to 104 minutes against its
110-minute limit, and the whole run 115 minutes, of which the first 20 minutes shared
the machine with the study's runs. The sign-off command runs the modulator's two
segments as one job, so eleven processes run at once and the sixth ripple run starts only
when the first ones end. Nearly all of CI's 120 minutes is therefore taken, and the cost
per cycle must come down (2.5 s is the aim) before any more simulation joins it.

Where the CPU goes. A 40-cycle typical deck at the sign-off setting, run alone under
``perf record``, spent 59.7% of its samples in the kit's psp103.osdi (51.7% in its
eval function), 17.6% in libm (pow, log and exp, called from it), 19.3% in ngspice itself
(matrix load and KLU) and 0.9% in r3_cmc.osdi; the DWA co-simulation and the XSPICE
bridges took under 0.1%. A 16-cycle deck with ``.options acct`` took 4862 time points
(533 of them rejected) and 16651 Newton iterations, 3.4 a point, at 9.4 ms an iteration,
so each of the 644 transistors costs about 14.6 us an iteration. The comparators hold
329 of the 644 (47 each), the clock generator 78 and the two OTAs 61.

The 2.5 s aim therefore allows about 270 Newton iterations a cycle with this netlist.
The runs that finish take about 260 accepted points a cycle, of which the step guard
forces about 100, and without the guard the trapezoidal runs took about 150 points a
cycle and stopped (1.9). At the measured 3.4 iterations a point that is about 880
iterations a cycle, which gives the measured 7 to 8 s. The aim needs either about a
third of the iterations, which no setting tried so far reached without stops, or about
a third of the transistors. The attempts recorded so far: the print interval, KLU and
reltol 3e-3 (58 s to about 6 s, 1.4); xtrtol 7 (about 3 s, but stops and misses the
study's bounds, 1.7 and 1.9); the trapezoidal method against gear (about 35% less,
1.16 above); reltol 5e-3 and 1e-2 and the unguarded trapezoidal method (no saving shown,
or stops, 1.9). The cost row stays listed as unmet at 7.7 s. The largest lever left is
the comparator, at 47 transistors against the plan's 30 or so, which is half of every
Newton iteration.

A leaner comparator was tried on a side branch (on top of the phase fix of 1.18), keeping every figure of the comparator, comparator_loop and quantizer benches at
the three corners (signoff sim, one bench and corner at a time). An SR latch of two
cross-coupled inverters with weak PMOS, flipped by two NMOS pull-downs, replaces the NOR
pair and saves 2 transistors, with the decision 0.02 to 0.04 ns slower and the threshold
history no higher. The larger cuts failed: a NAND latch straight on the StrongARM outputs
(41 transistors) raised the history to 0.30 mV at typical and 0.37 mV at fast_hot,
because the load on san and sap then depends on the stored decision; resistors in place
of the output-level sinks (39 and 40) dropped the StrongARM input level to 0.65 V at
slow_cold and the decision to 0.93 ns, or the fast_hot stage gain from 7.4 to 5.8; and
removing the StrongARM's internal resets moved the t3 offset by 0.08 mV. With this
structure about 44 transistors is the floor (four transmission gates, two auto-zeroed
stages of eight, the StrongARM and the latch), so the comparator can take off about 2% of
the cost, not the two thirds the aim needs. The side branch was not merged, because it
needs the study and the robustness run with the phase fix, and it is not kept in the
repository. Only the SR latch change is worth rebuilding.

Two more levers were measured on 60-cycle typical decks of commit b95bd50, run two at a
time on a quiet machine, with ``.options acct``. The deck took 62763 Newton iterations
over 16276 accepted and 2135 rejected points, about 271 accepted points in every cycle
from the first one on, so the early cycles take no more points than the later ones. A
start from the state at the end of a settled 40-cycle run (every node voltage as .ic,
x1 and x2 as set) took 63022 iterations, so the start state does not move the cost.
With itl4 raised to 20 and to 40 the iteration and point counts were identical to the
last digit, so no point is rejected for a Newton failure and every rejection is one of
truncation error. The same deck took 360 s and 429 s of CPU in two runs of identical
work, so CPU times of single runs compare only to about a fifth, while iteration counts
are exact.

1.17 Crossed corners
--------------------

Each block's shortest bench ran once at five crossings of the specification's ranges
(make crossed, benches/crossed.toml), outside CI. The bridge delays there come from the
nearest stdcell Liberty: slow for the ss crossings, fast for ff at 1.32 V and -20 C, and
typical for the two ff crossings at 85 C, for which the kit has no fast Liberty. The
following table lists what missed; every other row of these benches was met.

===============================  ================================  =====================
Crossing                         Miss                              Status
===============================  ================================  =====================
ss, 1.08 V, 85 C                 OTA1 and OTA2 gain 44.66 and       listed, not mended
                                 44.76 dB against the 45 dB plan
ss, 1.08 V, -20 C, bcs passives  comparator decision 1.31 ns,       listed, not mended
                                 threshold history 1.37 mV
ff, 1.32 V, 85 C, wcs passives   preamplifier gain 14.6             listed, not mended
===============================  ================================  =====================

At ss, 1.08 V, 85 C the whole modulator (make tran CORNER=ss VDD=1.08 TEMP=85, worst-case
passives and the slow Liberty's bridge delays, commit 339db30) gave a residual of
-60.75 dBc (segments -65.56 and -58.52) against the -40 dBc that holds at every corner,
with x1 peaking at 0.238 V, under the 0.31 V where the OTA's gain halves there, and no
late decision or unit change. The 0.34 dB of OTA gain under the plan's 45 dB therefore
costs nothing that the residual shows, and the OTAs are left as they are.

The start-up bench settled in 0.106 to 0.107 us at all five. The clock generator, the
switch (THD -89.2 to -114.0 dB, bootstrap forward bias 38 to 73 mV) and the OTA UGF and
phase margin met their rows at all five.

1.18 Outer thresholds at the latch edge
---------------------------------------

The typical record of the CI run at 83aacc6 counted 47 decisions of 7588 that differ
from the summing node at the latch edge by more than a fifth of a step, 45 of them on
t6, t5 and t0. Read against the summing node over that record (both segments), each
comparator decides as if its threshold sat this far from its tap: t0 about -10 mV, t1
-6.5, t2 -0.3, t3 -1.5, t4 +2.8, t5 +5.3, t6 +11.3. The summing node is settled over the
last 2 ns before the latch edge, so the comparator sees a shifted threshold, not a moving
input.

A 40-cycle typical deck of the same netlist (commit be7a87a) with the comparator nodes
saved shows where the shift is made.
At the end of each auto-zero the preamplifier gate difference is within 0.4 mV of zero,
but at zero overdrive in the following decision it is -5.3 mV on the t6 comparator, -4.0
on t5, -0.5 on t3 and +1.7 on t0, in proportion to the tap. The tap switches put their
channel charge on the Caz bottom plate, and that charge depends on the tap voltage. It is
stored when the auto-zero switches are still closed as the tap switches open. In the
clock generator phi2rb is an inverter after phi2r, so the tap NMOS (on phi2r) opens
before the auto-zero PMOS (on phi2rb).

The comparator bench shows the same pattern with ideal, simultaneous phases: offset 0.96
mV on t1 and +2.8 and -2.8 mV on t3 and -t3 at typical, the same with the input common
mode at 0.72 V. With the input and tap switches on a copy of phi2r delayed by 100, 200
and 500 ps, the t3 offset fell to 1.63, 1.38 and 0.50 mV. The fix is a delayed phase for
the input and tap switches from the clock generator, so that the gate side opens first.

The fix is now in the main netlist. The clock generator makes phi2rd and phi2rdb, and
the comparator's input and tap switches move to them while its auto-zero switches stay
on phi2rb. phi2rd is the NAND of phi2rb and a copy of phi2rb whose rising edge is held
back by a 22 um rppd into a 15 fF cap_cmim and sharpened by an inverter, so only the
falling edge of phi2rd is delayed. This costs 10 transistors, a resistor and a capacitor.
The following table gives the clock generator bench for the new phase.

==============================  ==========  ==========  ==========
Figure                          typical     slow_cold   fast_hot
==============================  ==========  ==========  ==========
phi2rd fall after phi2r (ns)    0.49        0.77        0.35
phi2rd rise after phi2r (ns)    0.18        0.31        0.12
phi2rd fall after phi2rb (ns)   0.40        0.61        0.29
phi2rd, phi2rdb edges (ps)      98          142         79
==============================  ==========  ==========  ==========

The falling delay spreads further over the corners than the 0.41 to 0.64 ns first
planned, because the rppd is higher and the inverters are slower at slow_cold. Even
there phi2rd falls about 0.5 ns before phi1 rises (0.47 ns of phi2d lag and 0.78 ns of
non-overlap after phi2 falls, from the same bench). The comparator bench drives phi2rd from its own
pulse sources with the typical delays (0.50 ns on the falling edge, 0.18 ns on the
rising edge) at every corner, because the corners carry no parameter for them. The
following table gives the comparator bench before and after the change, from
``nice -n 19 signoff sim signoff/shevra.toml comparator --corner C``, before the change
at commit e35c378 and after it.

==================  ==================  ==================  ==================
Figure              typical             slow_cold           fast_hot
==================  ==================  ==================  ==================
offset_mv (t1)      0.96 to 0.19        1.05 to 0.13        0.71 to 0.11
offset_t3_mv        2.82 to 0.50        2.93 to 0.41        2.15 to 0.32
history_mv          0.11 to 0.18        0.91 to 0.69        0.06 to 0.12
decision_ns         0.35 to 0.35        0.63 to 0.62        0.25 to 0.25
preamp_gain         29.0 to 29.0        38.0 to 38.2        17.2 to 17.3
==================  ==================  ==================  ==================

The comparator_loop bench gave the same figures before and after at all three corners,
because it holds every switch static. The rise of the history at typical and fast_hot is
not explained. The CI run of commit 652e1a5 counted 42, 0 and 54 disagreeing decisions
at typical, slow_cold and fast_hot before the change.

The modulator bench then ran on this netlist at the three corners (signoff sim of the
modulator bench at commit f845a4c, six segments of 550 cycles at once at the sign-off
setting). All six finished. The following table compares them with the CI run of commit
652e1a5 on the netlist before the change.

============================  ========================  ========================  ========================
Figure                        typical                   slow_cold                 fast_hot
============================  ========================  ========================  ========================
residual_dbc                  -63.15 to -65.01          -62.06 to -64.42          -64.02 to -63.04
summer_disagreements          42 to 0                   0 to 18                   54 to 0
late decisions, unit changes  0 and 0                   0 and 0                   0 and 0
x1_peak_v                     0.239 to 0.289            0.242 to 0.260            0.250 to 0.253
vdda_mw                       0.938 to 0.943            0.748 to 0.752            1.146 to 1.153
cpu_s_per_cycle, after        7.49                      7.45                      7.40
============================  ========================  ========================  ========================

Every run of the CI run of 652e1a5 cost 7.6 to 7.9 s of CPU a cycle. The 18 disagreements at slow_cold are not explained. The accuracy study (1.9) and the
robustness run have not been rerun on this netlist, so the phase joins the main netlist
on the evidence of these six segments and of the block benches.

1.19 Pending row of the stretch SNDR
------------------------------------

The clean-clone CI run of commit 652e1a5 ended SIGNOFF FAIL for shevra although every
measured row was met or pending. The sign-off command reports a stretch row that has no
bench yet (peak SNDR at 62 dB, from the model) as a note, not a failure, and a pending
row under which nothing fails must be removed. In the run of commit 83aacc6 the same row
did not trip this check, while other runs of that configuration had stopped. The row
now stands in the pending list under the project's own key (sndr-peak-stretch), so it
stays listed until the model gives it a figure.

The model bench now gives the stretch row its figure (65.28 dB worst), so the
project's own key is gone from the pending list.

1.20 Threshold search of the model bench
----------------------------------------

The model bench finds each comparator's effective threshold by bisection in a transient
deck (benches/thresholds.sp), with counter nodes that index the comparator and the
step. Its first version tested those nodes for equality with whole numbers. Solver error
left a node a little off its count, so a bisection sometimes did not step, which gave
unbracketed thresholds at fast_hot and a stalled search at typical. The tests now allow
half a count, and every model figure in the README comes from the fixed deck. The older
quantizer deck of make sigma (benches/quantizer.sp) uses the same equality pattern; it
was not changed or rerun, so its threshold sigmas may carry the same error.

A model job costs 5.2 to 6.6 minutes of CPU, most of it in this deck. Run at niceness 19
beside six modulator segments, both mismatch samples at slow_cold and fast_hot passed the
bench's first 15-minute limit, so the bench now allows 30 minutes. At normal priority each
job took about 6.5 minutes of wall time.
