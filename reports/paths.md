Made by `python -m warmvt paths` in run build/runs/paths.

# Timed paths

The chain buf_1, clkinv_8, buf_1, clkinv_8 is timed by OpenSTA (tcl/path.tcl) from each corner's library and simulated by ngspice on the extracted netlists with the same input transition and output load. Each path and output edge must agree within 10 % of the ngspice delay.

| corner | transition (ns) | load (pF) | edge | STA (ns) | SPICE (ns) | error (%) | result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.4757 | 0.07297 | rise | 0.66589 | 0.67801 | 1.79 | pass |
| tt_025C_1v80 | 0.4757 | 0.07297 | fall | 0.79779 | 0.79317 | 0.58 | pass |
| ss_n40C_1v28 | 3.6 | 0.2698 | rise | 5.507 | 5.5542 | 0.85 | pass |
| ss_n40C_1v28 | 3.6 | 0.2698 | fall | 6.1232 | 6.0479 | 1.24 | pass |
| subvt | 2.551e+05 | 0.1711 | rise | 5.5114e+05 | 5.5703e+05 | 1.06 | pass |
| subvt | 2.551e+05 | 0.1711 | fall | 5.3629e+05 | 5.502e+05 | 2.53 | pass |
| coldstart | 1.573e+05 | 0.1544 | rise | 2.3825e+05 | 2.4606e+05 | 3.17 | pass |
| coldstart | 1.573e+05 | 0.1544 | fall | 2.4491e+05 | 2.4706e+05 | 0.87 | pass |
| hotidle | 3092 | 0.1086 | rise | 5861.5 | 5890.7 | 0.50 | pass |
| hotidle | 3092 | 0.1086 | fall | 6133.7 | 6140.2 | 0.11 | pass |

The worst error is 3.17 % (coldstart, output rise).

## Failures

- nearvt: PathError: build/lib/ci/nearvt.lib: no cell sky130_fd_sc_hd__buf_1
