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
CLK --> clock generator --> phi1 phi1d latch phi2 phi2r phi2rd phi2v phi2d
```

## Results

The first integrator is drawn, and the repairs of the review of the first circuit are in
(comparator, bootstrap, DWA path, phi2v, switch and CMFB benches). The table below gives
the figures this state has been run for, each with the run that made it and whether it
comes from the schematic or the extracted layout. "CI run" is the clean-clone run of
.ci/run at commit 652e1a5 (empty HOME, 115 minutes). It passed ota1 and
integrator1_array and ended SIGNOFF FAIL for shevra only because the pending list still
held the unmeasured peak SNDR stretch row, which the next commit moved under the
project's own key. "Earlier CI run" is the clean-clone run at commit 83aacc6. A later
clean-clone run at commit ddbf8ab passed pytest, ota1 and integrator1_array and was
stopped 66 minutes into shevra, because the machine ran a fifth slower then and the
modulator records could not end inside their limit (design notes 1.8); its ripple runs
gave the same spurs as the CI run. The clean-clone run of .ci/run at commit 860501b (empty HOME, "final CI run") passed in
93 minutes (5588 s; shevra's spec check 5502 s), ending SIGNOFF OPEN for shevra with only
the pending model agreement open; its modulator figures equal the phi2rd runs to the
hundredth. "phi2rd runs" are signoff sim runs of the modulator
bench at the three corners at commit f845a4c, after the comparators' input and tap
switches moved to the delayed phase phi2rd; the ripple and start-up figures come from the
final CI run.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Sine-fit residual, -1 dBFS, 0.156 MHz, typical | at most -45 dBc | -65.01 dBc (segments -66.37 and -63.97) | phi2rd runs, schematic |
| Sine-fit residual, slow_cold and fast_hot | at most -40 dBc | -64.42 dBc (segments -65.08 and -63.85) and -63.04 dBc (segments -62.62 and -63.50) | phi2rd runs, schematic |
| Analog-supply power | at most 3 mW at typical | 0.943 mW (0.752 and 1.153 mW at slow_cold and fast_hot) | phi2rd runs, schematic |
| Digital-supply power (DAC unit inverters) | | 2.2, 1.7, 2.7 uW | phi2rd runs, schematic |
| Mean current delivered by VREFP, VREFN and VCM | | 30.87, -29.39, 0.08 uA (typical); 29.75, -28.33, 0.14 uA (slow_cold); 32.12, -30.68, 0.13 uA (fast_hot) | phi2rd runs, schematic |
| Untrimmed input offset, from the sine fit, schematic array | | 0.011, 0.016, 0.029 mV | phi2rd runs, schematic, nominal devices |
| Late decisions and late DAC unit changes | none | 0 and 0 at all three corners | phi2rd runs, schematic |
| x1 and x2 peak | | 0.289 and 0.127 V (typical), 0.260 and 0.118 V (slow_cold), 0.253 and 0.142 V (fast_hot) | phi2rd runs, schematic |
| x1 and x2 movement over the last ns of phase 2 | | 0.09 and 0.01 mV (typical), 0.77 and 2.24 mV (slow_cold), 0.54 and 0.01 mV (fast_hot) | phi2rd runs, schematic |
| Comparator decisions that disagree with the summing node by over a fifth of a step | | 0, 18 and 0 of about 7600 (typical, slow_cold, fast_hot); 42, 0 and 54 before phi2rd | phi2rd runs; CI run before phi2rd; schematic |
| Ripple spur, 10 mVpp at 1.1 MHz on VDDA | at most -55 dBFS | -75.36 and -73.20 (typical), -64.03 and -71.71 (slow_cold), -83.80 and -81.36 (fast_hot) | final CI run, with phi2rd, schematic with mismatch |
| Whole-modulator runs at 45% CLK duty, slow_cold | at most -40 dBc | -63.18 dBc, no late decision or unit change, x1 and x2 movement 0.42 and 1.45 mV | make duty45 at commit 339db30, schematic |
| Whole modulator at ss, 1.08 V, 85 C (crossed corner) | at most -40 dBc | -60.75 dBc, x1 peak 0.238 V | make tran CORNER=ss VDD=1.08 TEMP=85 at commit 339db30, schematic |
| Robustness run, 12 segments of 550 cycles at the sign-off setting | every run finishes | 0 stops; residual -66.77 to -60.65 dBc | make robust (slow_cold and fast_hot at commit 652e1a5, typical 2 and 3 at 88ff882), typical 0 and 1 as the CI run's record |
| Start-up settling after 90% supply | at most 2 us | 0.106, 0.107, 0.106 us (typical, slow_cold, fast_hot) | final CI run, with phi2rd, schematic |
| OTA1 UGF, 3 corners x 3 temperatures | at least 200 MHz | 316.9 to 523.0 MHz | earlier CI run of signoff/ota1.toml, extracted OTA1, estimated array load |
| OTA1 phase margin | at least 60 deg | 70.5 deg worst | signoff sim of the ota1 bench, extracted OTA1, estimated array load |
| Comparator decision at 1 mV | at most 1 ns | 0.35, 0.62, 0.25 ns (typical, slow_cold, fast_hot) | signoff sim comparator, schematic, with phi2rd; 0.631 ns worst in the CI run before phi2rd |
| Comparator preamplifier gain | at least 15 | 29.0, 38.2, 17.3 | signoff sim comparator, schematic, with phi2rd |
| Comparator threshold sigma, t1, t3 and -t3, 30 samples | at most 1.7 mV | 0.47 to 1.30 mV, worst -t3 at fast_hot | make sigma (signoff run of benches/quantizer.toml), schematic, before phi2rd, not rerun |
| Comparator load on the summer | at most 15 fF a side | 11.7, 11.4, 11.1 fF | signoff sim comparator_loop, schematic |
| Auto-zero loop phase margin | at least 45 deg | 94.4, 90.9, 98.4 deg | signoff sim comparator_loop, schematic |
| Bootstrap junction forward bias | at most 200 mV | 52, 72, 65 mV | switch bench, schematic |
| Bootstrapped switch THD, 1 Vpp differential (stretch) | at most -80 dB | -106.7, -91.8, -116.9 dB, and -86.7 dB at slow_cold with the drawn array | switch bench from the held charge, schematic and extracted |
| CMFB step settling, both integrators | | 6 to 8 cycles to 1%, under 1% overshoot | cmfb1 and cmfb2 benches, schematic |
| DRC and LVS of ota1 and integrator1_array | 0 errors, match | 0, match (sign-off and Magic DRC) | signoff run of both drawn configurations, clean clone |
| DWA bench, failed checks over 30455 cycles (all 128 words at all 8 pointers) | 0 | 0 | signoff sim signoff/shevra.toml dwa --corner typical, Verilator, RTL |
| DWA outputs unknown after reset from unknown inputs and registers | 0 | 0 | signoff sim signoff/shevra.toml dwa --corner typical, Icarus, RTL |
| DWA logic setup slack, routed, slow and fast Liberty, 5% derate | at least 0 ns | 0.215 ns (T to POS at slow, against the 1.5 ns bound) | signoff sim signoff/shevra.toml flow --corner typical (stock OpenROAD flow) |
| DWA logic hold slack, same run | at least 0 ns | 0.259 ns (pointer register at fast) | signoff sim signoff/shevra.toml flow --corner typical (stock OpenROAD flow) |
| DWA logic detailed-route violations, same run | 0 | 0 | signoff sim signoff/shevra.toml flow --corner typical (stock OpenROAD flow) |
| Peak SNDR at -1 dBFS in 1.25 MHz, thermal noise from .noise (estimate), 2 mismatch samples | at least 60 dB (62 dB stretch) | 65.64 and 65.67 dB (typical), 66.06 and 66.41 dB (slow_cold), 65.28 and 65.41 dB (fast_hot) | signoff sim signoff/shevra.toml model --corner CORNER with phi2rd (typical at commit c180f1f, slow_cold and fast_hot at 11e67ce, the same netlist), model from schematic blocks; 65.11 to 66.09 dB before phi2rd |
| Peak SNDR, nominal typical parameters | | 65.88 dB with thermal noise, 66.80 dB without | make model (model/typical.args), model |
| Ideal loop, 8 levels, all parameters ideal | about 67 dB (63.5 dB with both zeros at DC) | 67.36 dB (63.96 dB with Cg = 0) | model run with ideal parameters, model |
| CPU of one model bench job | about 2 to 3 minutes aimed | 385 to 391 s (typical), 394 to 398 s (slow_cold), 343 to 352 s (fast_hot) | signoff sim, cpu_s of the model bench |
| Model agreement | within 3 dB | not measured: the modulator bench does not yet run the noise-free model | |

The OTA1 rows load the extracted OTA1 with an estimated array load (typed capacitors and
about 30 fF of wiring a node, benches/ota1.sp); the drawn array's wiring, which that load
leaves out, lowers the UGF and raises the phase margin. The untrimmed offset is the
schematic array's with nominal devices; the drawn array's unequal P and N wiring adds a
larger systematic offset that this figure does not include.

The analog netlist holds 654 transistors (644 before phi2rd). A typical-corner cycle costs 7.7 s of CPU in
the CI run (7.6 to 7.9 s in every modulator and ripple run there), against the 2.5 s aim.
The earlier gear setting cost 9.1 s in the earlier CI run. The main record is two 512-cycle segments
(550 cycles each with 8 settling cycles and 30 cycles that fill the sinc3 window) and
each ripple run is 256 cycles (294 in all). With gear at trtol 1, whole-modulator runs
stopped on "timestep too small" about once in 150 to 500 cycles. The sign-off decks now
run the trapezoidal method at trtol 1 with a step guard of breakpoint-only sources,
the only setting of the accuracy study that met its in-band and 1.1 MHz bounds at
slow_cold and fast_hot; the study's 50 ps bound on the T timing is missed by every
setting (design notes 1.7, 1.9 and 1.16). All twelve whole-modulator runs of the
CI run and the twelve segments of the robustness run finished at that setting; without
the guard the same method stopped at both corners of the study. The PSP103 evaluation
takes 77% of the CPU, about 15 us per transistor per Newton iteration, so the 2.5 s aim
needs about a third of the iterations or of the transistors (design notes 1.16). The
whole CI needs about 90 to 110 minutes of all eight cores, depending on the machine's
speed at the time, against its 120-minute limit and the 40-minute aim. The CI runs of
commits 61cf949 and b95bd50 failed, most likely on the modulator bench's time limit. The
benches now run at the priorities that a fluid model of the sign-off run's eight slots
(benches/schedule.py) gives the shortest end for: 89.5 minutes for the modulator bench
at 7.7 s of CPU a cycle, against 95.9 minutes with the earlier priorities, a prediction
and not a measurement (design notes 1.8).
The datasheet is doc/datasheet.rst.

## Use

The main job runs the whole modulator in ngspice with the DWA logic co-simulated through
d_cosim and Verilator, then decimates, fits and prints the figures:

    make tran                                  # typical corner
    make tran CORNER=ss VDD=1.08 TEMP=-20

The test command, which CI runs:

    make test

It builds the logic and the drawn first integrator (`make core`, which also runs Magic's
DRC), runs the measurement tests (pytest) and then `signoff run` whole on each
configuration in signoff/: ota1.toml and integrator1_array.toml for the drawn cells,
then shevra.toml. The project needs the sign-off command `signoff`, which is installed on
the chip machine image, and only its last line, SIGNOFF PASS, is signed off. Items not
met or not built yet stand in signoff/pending, which CI prints.

The real-number model (model/, SystemVerilog in Verilator, with rtl/dwa.sv unchanged)
runs 2^16 cycles at -1 dBFS from a parameter file and prints the in-band SNDR, once with
thermal noise and once without:

    make model                                 # model/typical.args
    make model MODEL_PARAMETERS=FILE

model/typical.args is generated by `python3 benches/model.py --corner typical --write
model/typical.args` (nominal devices, schematic). In sign-off the model bench
characterises the blocks at each corner and mismatch sample and runs the model on those
parameters.

Longer runs are make targets whose results are recorded in the design notes:

    make study       # time step accuracy with replayed decisions, slow_cold and fast_hot
    make robust      # twelve 550-cycle segments across the corners, stops counted
    make duty45      # the modulator at 45% CLK duty, slow_cold
    make crossed     # block benches at the crossed corners
    make dwa         # the DWA bench, the reset test and the stock flow
    make flow        # the DWA logic through the stock OpenROAD flow, about 2.5 minutes

Tools used as installed on the machine: ngspice 45 with the kit's OSDI models, Verilator,
Icarus Verilog 13, Yosys with read_slang, OpenSTA, OpenROAD with the stock
OpenROAD-flow-scripts under FLOW_HOME, Magic, netgen, KLayout and the ihp-sg13g2 kit
under PDK_ROOT. Python packages are listed in requirements.txt.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: leaf cells and the parents integrator1, integrator2, quantizer and shevra |
| rtl/ | dwa.sv and its d_cosim wrapper |
| model/ | real-number model of the modulator and its typical parameters |
| benches/ | ngspice decks and the scripts of the whole-modulator benches |
| shevra/ | measurement code: raw reader, capture, sinc3, sine fit, ripple fit |
| flow/ | logic delays for the bridges, and the stock OpenROAD flow of the DWA logic (dwa_flow.sh with its design configuration in dwa/) |
| signoff/ | shevra.toml, the locked limits, pending |
| tests/ | pytest, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | datasheet, design review, design notes |
