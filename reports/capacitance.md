Made by `python -m warmvt capacitance` at commit 1e9c3a49690a.

# Input pin capacitance

Each input pin's rise_capacitance and fall_capacitance in the libraries under build/lib/ci is compared at one grid point with a second simulation in a deck of its own (warmvt/spice/decks/capacitance.sp), one deck load for each cell and corner. Each input of that deck has its own source. The pin under test is driven alone with a straight ramp, and its side inputs are held at each state of the arcs that the characteriser runs. The ramp and the output load are those of the cell's middle grid point, where the characteriser takes its pin charges. The rising and the falling edge run apart, each from the operating point of the state before it.

The capacitance of an edge is the charge into the pin over its run, less the static current of the state before the edge up to the ramp's midpoint and of the state after from there on, divided by vdd and averaged over side states as the characteriser does. The charge of some edges creeps on long after the output has settled, because a floating stack node charges through a device in subthreshold, so each run ends where the characteriser's does: six transitions at the row's least load, and at least two of the point's own, past the output's 98 % point. An enabled three-state output is held at the other rail until the input ramp starts. A disabled one is pulled towards the other rail with a tenth of the driver's on-current, and its run ends six times its 10 to 20 % move, timed at the least load, past its 30 % move.

A row passes when the library's value lies within 0.6 % of the second simulation. The swap column is how far the pin's other edge lies from the second simulation, over the bound, so a value above 1 means that swapped rise and fall capacitances would fail. Below 1, rise and fall differ by less than the bound, and a swap moves the library by less than the check can resolve.

| corner | worst error (%) | at |
|---|---|---|
| tt_025C_1v80 | 0.043 | ebufn_4 TE_B rise |
| nearvt | 0.033 | nand3_2 C fall |
| subvt | 0.157 | nand3_2 C fall |
| coldstart | 0.135 | nand3_2 C fall |
| hotidle | 0.036 | nand3_2 A rise |

| corner | cell | pin | edge | slew (ns) | load (fF) | library (fF) | second simulation (fF) | error (%) | swap over bound | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 | A | rise | 0.4402 | 90.78 | 22.15 | 22.15 | -0.004 | 0.00252 | pass |
| tt_025C_1v80 | clkinv_8 | A | fall | 0.4402 | 90.78 | 22.15 | 22.15 | +0.004 | 0.00366 | pass |
| tt_025C_1v80 | buf_1 | A | rise | 0.4402 | 14.52 | 2.235 | 2.235 | -0.002 | 0.00203 | pass |
| tt_025C_1v80 | buf_1 | A | fall | 0.4402 | 14.52 | 2.235 | 2.235 | +0.002 | 0.00191 | pass |
| tt_025C_1v80 | nand3_2 | A | rise | 0.4402 | 17.06 | 4.727 | 4.728 | -0.002 | 0.000442 | pass |
| tt_025C_1v80 | nand3_2 | A | fall | 0.4402 | 17.06 | 4.728 | 4.727 | +0.001 | 0.000667 | pass |
| tt_025C_1v80 | nand3_2 | B | rise | 0.4402 | 17.06 | 4.851 | 4.851 | -0.003 | 2.61 | pass |
| tt_025C_1v80 | nand3_2 | B | fall | 0.4402 | 17.06 | 4.775 | 4.774 | +0.017 | 2.67 | pass |
| tt_025C_1v80 | nand3_2 | C | rise | 0.4402 | 17.06 | 4.763 | 4.763 | -0.004 | 3.13 | pass |
| tt_025C_1v80 | nand3_2 | C | fall | 0.4402 | 17.06 | 4.674 | 4.673 | +0.020 | 3.22 | pass |
| tt_025C_1v80 | ebufn_4 | A | rise | 0.4402 | 38.95 | 2.646 | 2.646 | -0.003 | 0.0203 | pass |
| tt_025C_1v80 | ebufn_4 | A | fall | 0.4402 | 38.95 | 2.646 | 2.646 | +0.001 | 0.0165 | pass |
| tt_025C_1v80 | ebufn_4 | TE_B | rise | 0.4402 | 38.95 | 7.101 | 7.104 | -0.043 | 2.15 | pass |
| tt_025C_1v80 | ebufn_4 | TE_B | fall | 0.4402 | 38.95 | 7.196 | 7.194 | +0.016 | 2.17 | pass |
| nearvt | clkinv_8 | A | rise | 3287 | 273 | 15.99 | 15.99 | +0.002 | 0.00802 | pass |
| nearvt | clkinv_8 | A | fall | 3287 | 273 | 15.99 | 15.99 | -0.016 | 0.0153 | pass |
| nearvt | buf_1 | A | rise | 5339 | 11.57 | 1.711 | 1.711 | +0.024 | 0.00752 | pass |
| nearvt | buf_1 | A | fall | 5339 | 11.57 | 1.711 | 1.711 | +0.003 | 0.0537 | pass |
| nearvt | nand3_2 | A | rise | 4189 | 45.09 | 3.424 | 3.423 | +0.016 | 0.0125 | pass |
| nearvt | nand3_2 | A | fall | 4189 | 45.09 | 3.423 | 3.424 | -0.003 | 0.00808 | pass |
| nearvt | nand3_2 | B | rise | 4189 | 45.09 | 3.52 | 3.52 | +0.014 | 3.86 | pass |
| nearvt | nand3_2 | B | fall | 4189 | 45.09 | 3.438 | 3.438 | +0.010 | 3.99 | pass |
| nearvt | nand3_2 | C | rise | 4189 | 45.09 | 3.42 | 3.419 | +0.025 | 4.75 | pass |
| nearvt | nand3_2 | C | fall | 4189 | 45.09 | 3.322 | 3.321 | +0.033 | 4.98 | pass |
| nearvt | ebufn_4 | A | rise | 5339 | 30.58 | 1.994 | 1.994 | +0.014 | 0.00857 | pass |
| nearvt | ebufn_4 | A | fall | 5339 | 30.58 | 1.994 | 1.994 | -0.001 | 0.0299 | pass |
| nearvt | ebufn_4 | TE_B | rise | 5339 | 30.58 | 4.912 | 4.911 | +0.005 | 2.76 | pass |
| nearvt | ebufn_4 | TE_B | fall | 5339 | 30.58 | 4.993 | 4.991 | +0.030 | 2.65 | pass |
| subvt | clkinv_8 | A | rise | 1.182e+05 | 127.2 | 15.9 | 15.9 | -0.001 | 0.0218 | pass |
| subvt | clkinv_8 | A | fall | 1.182e+05 | 127.2 | 15.9 | 15.9 | +0.001 | 0.0226 | pass |
| subvt | buf_1 | A | rise | 2.39e+05 | 13.36 | 1.698 | 1.698 | +0.010 | 0.00766 | pass |
| subvt | buf_1 | A | fall | 2.39e+05 | 13.36 | 1.697 | 1.698 | -0.010 | 0.00651 | pass |
| subvt | nand3_2 | A | rise | 1.495e+05 | 39.5 | 3.394 | 3.394 | -0.011 | 0.0845 | pass |
| subvt | nand3_2 | A | fall | 1.495e+05 | 39.5 | 3.396 | 3.395 | +0.040 | 0.0357 | pass |
| subvt | nand3_2 | B | rise | 1.495e+05 | 39.5 | 3.485 | 3.485 | -0.006 | 1.15 | pass |
| subvt | nand3_2 | B | fall | 1.495e+05 | 39.5 | 3.461 | 3.456 | +0.128 | 1.36 | pass |
| subvt | nand3_2 | C | rise | 1.495e+05 | 39.5 | 3.379 | 3.379 | -0.006 | 1.68 | pass |
| subvt | nand3_2 | C | fall | 1.495e+05 | 39.5 | 3.345 | 3.34 | +0.157 | 1.95 | pass |
| subvt | ebufn_4 | A | rise | 2.39e+05 | 19.63 | 1.98 | 1.979 | +0.010 | 0.023 | pass |
| subvt | ebufn_4 | A | fall | 2.39e+05 | 19.63 | 1.98 | 1.98 | +0.001 | 0.00413 | pass |
| subvt | ebufn_4 | TE_B | rise | 2.39e+05 | 19.63 | 4.886 | 4.886 | -0.015 | 2.33 | pass |
| subvt | ebufn_4 | TE_B | fall | 2.39e+05 | 19.63 | 4.955 | 4.954 | +0.017 | 2.3 | pass |
| coldstart | clkinv_8 | A | rise | 2.307e+04 | 125.8 | 16.27 | 16.27 | +0.001 | 0.135 | pass |
| coldstart | clkinv_8 | A | fall | 2.307e+04 | 125.8 | 16.29 | 16.28 | +0.030 | 0.0851 | pass |
| coldstart | buf_1 | A | rise | 4.527e+04 | 28.38 | 1.728 | 1.727 | +0.025 | 0.0347 | pass |
| coldstart | buf_1 | A | fall | 4.527e+04 | 28.38 | 1.728 | 1.728 | +0.003 | 0.0121 | pass |
| coldstart | nand3_2 | A | rise | 1.647e+04 | 20.01 | 3.474 | 3.475 | -0.004 | 0.0847 | pass |
| coldstart | nand3_2 | A | fall | 1.647e+04 | 20.01 | 3.476 | 3.476 | +0.002 | 0.0875 | pass |
| coldstart | nand3_2 | B | rise | 1.647e+04 | 20.01 | 3.547 | 3.547 | -0.009 | 3.17 | pass |
| coldstart | nand3_2 | B | fall | 1.647e+04 | 20.01 | 3.48 | 3.479 | +0.018 | 3.24 | pass |
| coldstart | nand3_2 | C | rise | 1.647e+04 | 20.01 | 3.443 | 3.443 | -0.010 | 3.94 | pass |
| coldstart | nand3_2 | C | fall | 1.647e+04 | 20.01 | 3.362 | 3.366 | -0.135 | 3.79 | pass |
| coldstart | ebufn_4 | A | rise | 6.34e+04 | 25.39 | 2.02 | 2.019 | +0.023 | 0.0638 | pass |
| coldstart | ebufn_4 | A | fall | 6.34e+04 | 25.39 | 2.02 | 2.02 | +0.013 | 0.0045 | pass |
| coldstart | ebufn_4 | TE_B | rise | 6.34e+04 | 25.39 | 4.984 | 4.984 | -0.000 | 3.45 | pass |
| coldstart | ebufn_4 | TE_B | fall | 6.34e+04 | 25.39 | 5.087 | 5.085 | +0.041 | 3.31 | pass |
| hotidle | clkinv_8 | A | rise | 3018 | 47.49 | 15.8 | 15.8 | +0.022 | 0.0311 | pass |
| hotidle | clkinv_8 | A | fall | 3018 | 47.49 | 15.8 | 15.8 | -0.001 | 0.0651 | pass |
| hotidle | buf_1 | A | rise | 3018 | 20.49 | 1.694 | 1.694 | -0.004 | 0.0182 | pass |
| hotidle | buf_1 | A | fall | 3018 | 20.49 | 1.694 | 1.694 | +0.004 | 0.018 | pass |
| hotidle | nand3_2 | A | rise | 1323 | 29.11 | 3.371 | 3.372 | -0.036 | 0.0903 | pass |
| hotidle | nand3_2 | A | fall | 1323 | 29.11 | 3.37 | 3.37 | +0.009 | 0.0454 | pass |
| hotidle | nand3_2 | B | rise | 1323 | 29.11 | 3.399 | 3.399 | -0.010 | 0.973 | pass |
| hotidle | nand3_2 | B | fall | 1323 | 29.11 | 3.379 | 3.379 | +0.011 | 0.98 | pass |
| hotidle | nand3_2 | C | rise | 1323 | 29.11 | 3.281 | 3.281 | +0.011 | 1.52 | pass |
| hotidle | nand3_2 | C | fall | 1323 | 29.11 | 3.251 | 3.25 | +0.008 | 1.57 | pass |
