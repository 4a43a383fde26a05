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
points. The print interval is now free with a 5 ns ceiling, the solver is KLU, the
method is trapezoidal and reltol is 3e-3, which moved x1 by less than 0.03 mV against
reltol 1e-3 over six cycles, against a 167 mV quantizer step. The cost fell to about
5 to 6 s per cycle.
