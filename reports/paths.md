Made by `python -m warmvt paths` in run build/runs/paths.

# Timed paths

The chain buf_1, clkinv_8, buf_1, clkinv_8 is timed by OpenSTA (tcl/path.tcl) from each corner's library and simulated by ngspice on the extracted netlists with the same input transition and output load. Each path and output edge must agree within 10 % of the ngspice delay.

| corner | transition (ns) | load (pF) | edge | STA (ns) | SPICE (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.4756 | 0.07297 | rise | 0.66564 | 0.678 | 1.82 | pass |
| tt_025C_1v80 | 0.4756 | 0.07297 | fall | 0.79745 | 0.79315 | 0.54 | pass |
| nearvt | 6069 | 0.2462 | rise | 15186 | 15571 | 2.47 | pass |
| nearvt | 6069 | 0.2462 | fall | 13683 | 14191 | 3.58 | pass |
| subvt | 2.128e+05 | 0.1711 | rise | 5.3368e+05 | 5.3968e+05 | 1.11 | pass |
| subvt | 2.128e+05 | 0.1711 | fall | 5.0873e+05 | 5.228e+05 | 2.69 | pass |
| coldstart | 1.313e+05 | 0.1544 | rise | 2.2777e+05 | 2.3572e+05 | 3.37 | pass |
| coldstart | 1.313e+05 | 0.1544 | fall | 2.2525e+05 | 2.2777e+05 | 1.11 | pass |
| hotidle | 3092 | 0.1086 | rise | 5866.3 | 5890.7 | 0.41 | pass |
| hotidle | 3092 | 0.1086 | fall | 6138.7 | 6140.1 | 0.02 | pass |

The worst error is 3.58 % (nearvt, output fall).
