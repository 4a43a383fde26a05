=================
Shevra datasheet
=================

1. Design
=========

Shevra is a second-order switched-capacitor delta-sigma modulator for IHP SG13G2 with
1.2 V core devices. It samples at 40 MS/s with an oversampling ratio of 16 (1.25 MHz
band) and a full scale of 1 Vpp differential. The loop is input feedforward: the input
reaches the quantizer directly through a passive summer, so both integrators carry only
shaped quantization error. Both integrators are delaying, and a resonator branch (Cg)
from x2 into the first integrator places the two NTF zeros near 0.72 MHz, which gives
NTF = 1 - 2z^-1 + (1 + g)z^-2 and STF = 1. A 7-comparator flash quantizer on an rppd
ladder gives 8 levels, and the 8 DAC units, which are also the first integrator's
sampling capacitors, are rotated by data-weighted averaging.

The design is brought from the wideband MASH 2-2-2 of High-Performance Delta-Sigma
Analog-to-Digital Converters (Chapters 5 and 7), with four changes:

- the supply is 1.2 V instead of 1.8 V, so every swing is smaller (VR = 0.667 V);
- one second-order stage runs at OSR 16 instead of a three-stage cascade at OSR 4;
- the quantizer has 8 levels (3 bits) instead of 33 levels (a 6-bit code);
- data-weighted averaging replaces correlation-based DAC error estimation.

The loop coefficients are capacitor ratios of one 96 fF cap_cmim unit (8 x 8 um), as
listed below.

============================  ==========  =======================================
Coefficient                   Value       Realised as (per side)
============================  ==========  =======================================
c1 = Cs1/Ci1                  1           8 DAC units, Ci1 of 8 units
c2 = Cs2/Ci2                  1           2 units, 2 units
g = Cg/Ci1                    0.0128      2.56 x 2.56 um cap_cmim, crossed sample
u : x1 : x2 at the summer     1 : 2 : 1   Cff0 1 unit, Cff1 2 units, Cff2 1 unit
DAC level                     (2k-7)VR/8  k units at VREFP, one zero unit, 7-k at VREFN
============================  ==========  =======================================

VCMI, the level of both integrators' top plates in phase 1 and so the OTA input common
mode, is VREFN (0.267 V) inside the analog top. No extra port or generator is needed,
and every bench feeds it through the 20 ohm and 50 pF of the VREFN pin.

2. Ports
========

The ports of the IP are listed below. Every bench drives them through the source
impedances given.

=============  =========  ============================================================
Port           Direction  Description
=============  =========  ============================================================
VINP, VINN     in         1 Vpp differential full scale, common mode 0.6 V, 100 ohm
VREFP, VREFN   in         0.933 V and 0.267 V, 20 ohm and 50 pF at the pins
VCM            in         0.6 V, 20 ohm and 50 pF at the pin
IBIAS          in         10 uA into the IP, 1 Mohm source resistance
CLK            in         40 MHz, 50 +/- 5% duty, 100 ps edges, VDDD levels
RST_N          in         active low, resets the DWA pointer and DOUT
DOUT[2:0]      out        code k (0 to 7), changes after phi2d falls, read on falling CLK
VDDA, VSSA     supply     1.2 V analog (1.08 to 1.32 V)
VDDD, VSSD     supply     1.2 V digital, DWA logic and the DAC unit inverters
=============  =========  ============================================================

3. Clocking
===========

One cycle is 25 ns. The clock generator makes the phases below from CLK, each with an
active-low complement except phi2d.

======  ============================  =======================  ==========================
Phase   Rises                         Falls                    Drives
======  ============================  =======================  ==========================
phi1    0.4 ns after phi2d falls      half period              top plates to VCMI
phi1d   with phi1                     0.3 ns after phi1        bottom-plate input switches
latch   when phi1d falls              when phi1 rises          StrongARM latches
phi2    0.4 ns after phi1d falls      end of cycle             integration
phi2r   latch + 1.6 to 2.4 ns         with phi2                summer reset, auto-zero
phi2rd  phi2r + 0.12 to 0.31 ns       phi2r + 0.35 to 0.77 ns  comparator input and taps
phi2v   latch + 2.1 to 3.0 ns         with phi2                DAC reference drivers
phi2d   with phi2                     0.3 ns after phi2        DWA pointer and DOUT
======  ============================  =======================  ==========================

4. Blocks
=========

Each block is one subcircuit under cells/. The parents integrator1, integrator2,
quantizer and shevra hold no devices of their own. The table gives each leaf cell's
devices and its VDDA current at the typical corner, from its own bench.

==================  ===================================================  ======  ========  ========
Cell                Function                                             MOS     Passive   VDDA uA
==================  ===================================================  ======  ========  ========
clockgen            CLK to eight phases and complements                  88      8         96
bootstrap           constant-Vgs gate for 9 input switches (x2)          12      2         5
integrator1_array   8 DAC units with drivers, Ci1, top plates, Cg        120     34        0
ota1                folded cascode, PMOS input, SC CMFB, IBIAS diode     31      4         427
integrator2_array   Cs2, Ci2 and switches                                12      8         0
ota2                as ota1, scaled                                      30      4         150
summer              Cff0, Cff1, Cff2 with switches, reset on phi2r       20      6         0
ladder              rppd string with 7 decoupled taps                    0       15        0
comparator          two auto-zeroed stages, StrongARM, SR latch (x7)     47      12        19
==================  ===================================================  ======  ========  ========

The analog top holds 654 transistors. The clock generator (88 against about 70), the
comparator (47 against about 30) and the ladder (15 against about 10) are over their
device budgets. The comparator's input and tap switches are transmission gates, and each
of its two preamplifier stages has PMOS current-source loads and its own auto-zero loop,
which is what its gain of at least 15 at fast_hot costs. The DAC reference drivers are tri-state inverters on VREFP and VREFN whose
clock devices (phi2v, phi2vb) sit next to the plate, and their data inputs come from one
VDDD inverter per POS and NEG line.

The OTA figures below are open loop with the CMFB at its settled point and an estimated
integrating-phase load (typed capacitors for the array and about 30 fF of wiring a node),
from the ota1 and ota2 benches on the schematics at -20, 27 and 85 C. The drawn array's
wiring, which that load leaves out, lowers OTA1's UGF and raises its phase margin.

==========  =========  ===========  ==========  ===========
OTA         Corner     UGF (MHz)    PM (deg)    Gain (dB)
==========  =========  ===========  ==========  ===========
ota1        typical    387 to 481   72.8        45.2 to 47.5
ota1        slow_cold  335 to 415   74.5        44.7 to 47.0
ota1        fast_hot   445 to 559   70.8        45.4 to 47.8
ota2        typical    340 to 424   73.9        45.3 to 47.6
ota2        slow_cold  295 to 365   75.4        44.8 to 47.1
ota2        fast_hot   391 to 492   72.0        45.5 to 47.9
==========  =========  ===========  ==========  ===========

The DC gain misses its 45 dB design target at ss and 85 C (44.7 dB at 1.08 V), a case
between the locked corners.

OTA1's open-loop response, extracted OTA1 with the bench's estimated array load, at
typical and 27 C is shown below (signoff run of signoff/ota1.toml at commit 4334f69,
replotted by doc/plot_ota1.py): UGF 409 MHz and phase margin 72.5 deg, as the bench
printed.

.. image:: ota1_open_loop.png

The comparator figures below come from the comparator bench (three comparators on the
real ladder) and the comparator loop bench, each run with signoff sim at each corner. The
threshold sigma comes from make sigma, 30 fixed-seed mismatch samples of the comparator
bench at each corner (signoff run of benches/quantizer.toml, SIGNOFF PASS). The sigma
rows and the typical and slow_cold currents come from the netlist before the input and
tap switches moved to phi2rd and have not been rerun since. The other rows, and the
fast_hot current (21.3 uA again), come from the netlist with phi2rd.

=========================================  =========  ==========  =========
Comparator figure                          typical    slow_cold   fast_hot
=========================================  =========  ==========  =========
Decision at 1 mV (ns)                      0.35       0.62        0.25
Preamplifier gain, summing node to latch   29.0       38.2        17.3
Threshold history (mV)                     0.18       0.69        0.12
Threshold sigma, t1 (mV)                   0.62       0.53        0.96
Threshold sigma, t3 (mV)                   0.66       0.47        1.05
Threshold sigma, -t3 (mV)                  0.84       0.64        1.30
Input settling at the latch edge (mV)      0.002      0.029       0.001
Load per side on the summer (fF)           11.7       11.4        11.1
Auto-zero loop phase margin (deg)          94.4       90.9        98.4
Current (uA)                               19.3       17.5        21.3
=========================================  =========  ==========  =========

The clock generator bench gives phi2r at latch + 1.84 ns and phi2v at latch + 2.37 ns at
the typical corner (3.03 ns at slow_cold), with at least 0.43 ns of non-overlap at
fast_hot. The DWA logic forms POS and NEG as rotations of T, 0.92 ns from T at the slow
Liberty. The modulator bench counts any change of POS or NEG while phi2v is high.

5. Switches
===========

Every switch kind with its on-resistance at slow_cold (ss, 1.08 V, -20 C) is listed below.
Mid-supply switches use a long NMOS beside a short PMOS, because a short NMOS at 0.6 V
reaches about 2 Mohm there.

.. include:: switch_table.rst

6. Layout
=========

The first integrator is drawn as two leaf cells side by side, ota1 and
integrator1_array, by one gdstk script that places the kit's PCells (made one at a time
by KLayout) and draws every wire by coordinate. In the array each of the 8 units owns two
columns, where its DAC and Ci1 capacitors of both sides sit crosswise in a 2 x 2 group
that turns by 180 degrees from one unit to the next. A ring of 36 dummies surrounds the
16 DAC and 16 Ci1 capacitors, and each unit's bottom-plate wiring adds up to the same
length on both sides. The cells measure
6,350 um2 (ota1) and 41,600 um2 (array, not yet compacted). Both pass the sign-off DRC
and Magic's DRC with no error and match their schematics in LVS. Each has a
configuration of its own in which its row is judged on the extracted netlist
(capacitance only). The whole-modulator benches still simulate the schematics, because
the extracted cells raise the cost of a cycle by about a quarter and the sign-off run
already takes about an hour.

.. image:: layout.png

The input pair of ota1 is two plain 8-finger devices side by side, not common-centroid.
There are no guard rings or density fill yet, and antenna rules are not run.

7. Results
==========

The residual, power and late-decision figures below come from schematic simulation of
the modulator bench at the three corners at commit f845a4c (signoff sim), with the
trapezoidal method and the step guard. The ripple and start-up figures come from the
clean-clone CI run at commit 860501b, which gave the same modulator figures. The block figures come from the block benches run with signoff sim at
each corner.

===========================================  ===============  ==========================
Figure                                       Limit            Result
===========================================  ===============  ==========================
Residual, -1 dBFS at 0.156 MHz, typical      <= -45 dBc       -65.01 dBc
Residual, slow_cold and fast_hot             <= -40 dBc       -64.42 and -63.04 dBc
Analog-supply power, typical                 <= 3 mW          0.943 mW
Late decisions, every corner                 0                0
OTA1 UGF, every corner and temperature       >= 200 MHz       316.9 to 523.0 MHz
                                                              (extracted OTA1, estimated
                                                              array load)
OTA1 phase margin                            >= 60 deg        70.5 deg worst
                                                              (extracted OTA1, estimated
                                                              array load)
OTA2 phase margin                            >= 60 deg        72.0 deg worst
Ripple spur, 10 mVpp at 1.1 MHz              <= -55 dBFS      -64.03 dBFS worst
                                                              (slow_cold sample 1),
                                                              all six runs
Start-up settling                            <= 2 us          0.107 us worst
Switch THD, 1 Vpp differential (stretch)     <= -80 dB        -93.3 dB worst (schematic),
                                                              -86.7 dB at slow_cold with
                                                              the drawn array
Bootstrap junction forward bias              <= 200 mV        71 mV worst
DWA bench, failed checks (all 128 words)     0                0 (RTL, Verilator)
DWA outputs unknown after reset              0                0 (RTL, Icarus)
DWA setup slack, slow and fast, 5% derate    >= 0 ns          0.215 ns (routed)
DWA hold slack, slow and fast, 5% derate     >= 0 ns          0.259 ns (routed)
DWA detailed-route violations                0                0
===========================================  ===============  ==========================

The DWA figures come from signoff sim of the dwa and flow benches at commit 934efbf.
The flow bench runs the kit's stock OpenROAD flow on sg13g2_stdcell with the slow and
fast Liberty, and its worst setup path is T to POS, 1.29 ns against the 1.5 ns bound.

Power per supply, reference currents and the untrimmed offset are given below for the
same modulator runs (-1 dBFS tone, mean over the converting part of both segments). A
negative current is sunk by the pin.

============================================  ===========  ===========  ===========
Figure                                        typical      slow_cold    fast_hot
============================================  ===========  ===========  ===========
VDDA power (mW)                               0.943        0.752        1.153
VDDD power (uW)                               2.2          1.7          2.7
VREFP current (uA)                            30.87        29.75        32.12
VREFN current (uA)                            -29.39       -28.33       -30.68
VCM current (uA)                              0.08         0.14         0.13
Untrimmed input offset, schematic array (mV)  0.011        0.016        0.029
============================================  ===========  ===========  ===========

The offset row is the schematic array's with nominal devices; the drawn array's unequal P
and N wiring adds a larger systematic offset that it does not include.

The operating range is the locked corners: 1.08 to 1.32 V on both supplies, -20 to
85 C, and the ss, tt and ff models with worst-case, typical and best-case passives.

The output spectrum of the typical modulator run at commit f845a4c (both segments) is shown below. The tone sits at -1 dBFS and
the quantization noise rises at 40 dB a decade above the band edge (dashed).

.. image:: output_spectrum.png

Thermal noise is silent in transient, so the residual above holds quantization noise,
settling and distortion only. The thermal-noise estimate from .noise belongs to the
real-number model, which the model bench runs at each corner and mismatch sample.

8. Open items
=============

With gear integration at trtol 1, whole-modulator runs stopped on an ngspice "timestep
too small" about once in 150 to 500 simulated cycles. A stop follows one Newton failure
at a fast edge of the cycle, which ngspice's OSDI load retries from the failed iterate
(design notes 1.7). The sign-off decks now carry breakpoint-only sources that keep the
step short at those edges (the step guard) and use the trapezoidal method, the only
setting that met the time step accuracy study's bounds on the integrator step (design
notes 1.9). Its bound on the comparator timing is missed by every setting. At this
setting the robustness run's 12 segments of 550 cycles and every other whole-modulator
run made so far finished; without the guard the same method stopped at both corners of
the study. A whole-modulator cycle costs about 7.7 s of CPU, against a 2.5 s aim, because
each of the 654 transistors costs about 15 us of PSP103 evaluation per Newton iteration
(design notes 1.16). With the input and tap switches on phi2rd, 18 of about 7600
decisions at slow_cold still disagree with the summing node by over a fifth of a step,
for a reason not found yet, and the accuracy study and the robustness run have not been
rerun on that netlist (design notes 1.18). The model's agreement with the transistors is
not built, and the whole-modulator runs still take their bridge delays from a quick
synthesis rather than from the routed netlist of the flow bench. Every open item stands
in the project's pending list with its reason.
