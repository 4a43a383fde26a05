# Shevra

Shevra is a second-order, input-feedforward switched-capacitor delta-sigma modulator on
IHP SG13G2 at 1.2 V. It samples at 40 MS/s with an oversampling ratio of 16, so its band
is 1.25 MHz, and its full scale is 1 Vpp differential. The quantizer has 3 bits (7
comparators) and the 8-unit DAC is rotated by data-weighted averaging (DWA). It is the
receive converter of a wearable ultrasound chip.

```
          +---------------- Cff0 (direct input path) -----------------------+
          |                                                                 v
VIN --> bootstrap --> integrator1 --x1--> integrator2 --x2--> summer --> 7 comparators --T--> DWA --POS/NEG--+
                         ^  (8-unit DAC        |                  ^  (rppd ladder)             (VDDD)           |
                         |   = sampling caps)  +---- Cff1 --------+                                             |
                         +--------------------------------------------------------------------------------------+
CLK --> clock generator --> phi1 phi1d latch phi2 phi2r phi2v phi2d
```

## Results

The table gives the figures of the first whole circuit, all from schematic simulation
(transistors with estimated loads, no layout yet). Each names the run that made it.

RESULTS_TABLE

## Use

The main job runs the whole modulator in ngspice with the DWA logic co-simulated through
d_cosim and Verilator, then decimates, fits and prints the figures:

    make tran                                  # typical corner
    make tran CORNER=ss VDD=1.08 TEMP=-20

The test command, which CI runs:

    make test

It builds the logic, runs the measurement tests (pytest) and then `signoff run
signoff/shevra.toml`, whole. The project needs the sign-off command `signoff`, which is
installed on the chip machine image, and only its last line, SIGNOFF PASS, is signed
off. Items not met or not built yet stand in signoff/pending, which CI prints.

Tools used as installed on the machine: ngspice 45 with the kit's OSDI models, Verilator,
Yosys with read_slang, OpenSTA and the ihp-sg13g2 kit under PDK_ROOT. Python packages
are listed in requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaf cells and the parents integrator1, integrator2, quantizer and shevra |
| rtl/ | dwa.sv and its d_cosim wrapper |
| benches/ | ngspice decks and the scripts of the whole-modulator benches |
| shevra/ | measurement code: raw reader, capture, sinc3, sine fit, ripple fit |
| flow/ | logic delays for the bridges |
| signoff/ | shevra.toml, the locked limits, pending |
| tests/ | pytest, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | datasheet, design review, design notes |
