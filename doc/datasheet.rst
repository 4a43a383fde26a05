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

======  ============================  ======================  ==========================
Phase   Rises                         Falls                   Drives
======  ============================  ======================  ==========================
phi1    0.4 ns after phi2d falls      half period             top plates to VCMI
phi1d   with phi1                     0.3 ns after phi1       bottom-plate input switches
latch   when phi1d falls              when phi1 rises         StrongARM latches
phi2    0.4 ns after phi1d falls      end of cycle            integration
phi2r   latch + 1.5 ns                with phi2               summer reset, auto-zero
phi2v   latch + 3.8 ns                with phi2               DAC reference drivers
phi2d   with phi2                     0.3 ns after phi2       DWA pointer and DOUT
======  ============================  ======================  ==========================

BLOCKS_SECTION
