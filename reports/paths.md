Made by `python -m warmvt paths` at commit 1e9c3a49690a.

# Timed paths

The chain clkinv_8, buf_1, nand3_2, ebufn_4, clkinv_8 is timed by OpenSTA (tcl/path.tcl) from each corner's library and simulated by ngspice on the extracted netlists with the same input transition and output load. Each path and output edge must agree within 10 % of the ngspice delay.

Each cell is entered at its first data pin. Its other inputs are held at their first sensitising levels, tied to 1'b0 or 1'b1 in the OpenSTA netlist and to the VGND or VPWR rail in the ngspice deck, and path.tcl confirms that OpenSTA sees each of them as a constant. The first stage is driven at the first slew of its table and every stage drives the next cell's input pin, so the check fails when any stage's input slew or load lies outside its tables. Where a library gives a three-state output a capacitance, OpenSTA adds it to the load that output drives, and the table look-ups here do the same. These libraries give ebufn_4's Z none, because its tables hold that charge already. A corner beyond the models' temperature range of -40 C to 100 C is marked as extrapolation.

| corner | transition (ns) | load (pF) | edge | STA (ns) | SPICE (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.003904 | 0.09078 | rise | 0.45309 | 0.4537 | 0.14 | pass |
| tt_025C_1v80 | 0.003904 | 0.09078 | fall | 0.47354 | 0.48035 | 1.42 | pass |
| nearvt | 41.72 | 0.273 | rise | 10534 | 10652 | 1.11 | pass |
| nearvt | 41.72 | 0.273 | fall | 9004.2 | 9329.7 | 3.49 | pass |
| subvt | 2187 | 0.1272 | rise | 3.5154e+05 | 3.5417e+05 | 0.74 | pass |
| subvt | 2187 | 0.1272 | fall | 3.4971e+05 | 3.5934e+05 | 2.68 | pass |
| coldstart | 53.55 | 0.1258 | rise | 1.5464e+05 | 1.5676e+05 | 1.35 | pass |
| coldstart | 53.55 | 0.1258 | fall | 1.5607e+05 | 1.5345e+05 | 1.70 | pass |

The worst error is 3.49 % (nearvt, output fall).

The chain is not timed at hotidle (extrapolation), because ebufn_4 is left out of that library and listed in signoff/pending as warmvt:liberty:sky130_fd_sc_hd__ebufn_4/hotidle/present.
