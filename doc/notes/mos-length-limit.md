# Longest MOSFET the models accept

## Cause

The shaper's NMOS bias mirror was first grown from 8/16 to 16/32 um, four times the gate area at the same W/L. ngspice stopped at the netlist with "could not find a valid modelname" for `xmb0`. The continuous models of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` bin L only up to 20 um (their longest bin is 8 to 20.2 um), so no single device can be longer.

## Fix

A device longer than 20 um is drawn as two in series with a common gate and body, which acts as one device of their summed length. `xmb0` and `xmb1` are each two 20/20 um devices (one 20/40), and the reference diode is `xmbda` and `xmbdb`, two 17.5/20 um devices (one 17.5/40, the W/L of the former 7/16 um `xmbd`). The node between the two is internal to the shaper (`stack0`, `stack1`, `bstack`).
