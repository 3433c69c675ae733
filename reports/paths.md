Made by `python -m warmvt paths` at commit 243caba39d01.

# Timed paths

The chain clkinv_8, buf_1, clkinv_8, buf_1 is timed by OpenSTA (tcl/path.tcl) from each corner's library and simulated by ngspice on the extracted netlists with the same input transition and output load. Each path and output edge must agree within 10 % of the ngspice delay.

| corner | transition (ns) | load (pF) | edge | STA (ns) | SPICE (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.003904 | 0.01452 | rise | 0.43131 | 0.41282 | 4.48 | pass |
| tt_025C_1v80 | 0.003904 | 0.01452 | fall | 0.47264 | 0.49006 | 3.55 | pass |
| nearvt | 41.72 | 0.01157 | rise | 4963.1 | 5280.2 | 6.01 | pass |
| nearvt | 41.72 | 0.01157 | fall | 7434.8 | 7757.4 | 4.16 | pass |
| subvt | 2187 | 0.01336 | rise | 2.1512e+05 | 2.269e+05 | 5.19 | pass |
| subvt | 2187 | 0.01336 | fall | 2.8991e+05 | 2.9344e+05 | 1.20 | pass |
| coldstart | 53.55 | 0.02838 | rise | 1.1433e+05 | 1.1573e+05 | 1.21 | pass |
| coldstart | 53.55 | 0.02838 | fall | 1.195e+05 | 1.2709e+05 | 5.98 | pass |
| hotidle | 12.35 | 0.02049 | rise | 3323.8 | 3323.8 | 0.00 | pass |
| hotidle | 12.35 | 0.02049 | fall | 3133.8 | 3242.3 | 3.35 | pass |

The worst error is 6.01 % (nearvt, output rise).
