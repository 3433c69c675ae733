Made by `python -m warmvt unseen` at commit 243caba39d01.

# Unseen points

The libraries under build/lib/ci are read back. Each table is compared with direct ngspice at 8 fixed-seed points strictly inside its grid cells, the last interval of each axis included. The bound is 5 % or 2 ps, whichever is larger. The histograms are written under build/report and are not committed.

| corner | median error (%) | worst error (%) | histogram |
|---|---|---|---|
| tt_025C_1v80 | 0.09 | 1.08 | build/report/unseen/tt_025C_1v80.png |
| nearvt | 0.04 | 2.06 | build/report/unseen/nearvt.png |
| subvt | 0.09 | 1.27 | build/report/unseen/subvt.png |
| coldstart | 0.07 | 4.01 | build/report/unseen/coldstart.png |
| hotidle | 0.08 | 1.49 | build/report/unseen/hotidle.png |

| corner | cell | table | worst error (%) | table | ngspice | at slew, load | result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 | cell_rise | 0.62 | 0.0528408 ns | 0.0531727 ns | 0.0791 ns, 12.98 fF | pass |
| tt_025C_1v80 | clkinv_8 | cell_fall | 0.74 | 0.046566 ns | 0.0469139 ns | 0.0791 ns, 12.98 fF | pass |
| tt_025C_1v80 | clkinv_8 | rise_transition | 1.08 | 0.0291446 ns | 0.0294623 ns | 0.0791 ns, 12.98 fF | pass |
| tt_025C_1v80 | clkinv_8 | fall_transition | 0.83 | 1.77245 ns | 1.75786 ns | 1.616 ns, 2046 fF | pass |
| tt_025C_1v80 | buf_1 | cell_rise | 0.34 | 0.311636 ns | 0.312713 ns | 0.6013 ns, 19.4 fF | pass |
| tt_025C_1v80 | buf_1 | cell_fall | 0.46 | 0.356866 ns | 0.358524 ns | 0.6013 ns, 19.4 fF | pass |
| tt_025C_1v80 | buf_1 | rise_transition | 0.52 | 0.17345 ns | 0.172554 ns | 2.78 ns, 10.74 fF | pass |
| tt_025C_1v80 | buf_1 | fall_transition | 0.28 | 0.122013 ns | 0.121674 ns | 0.6013 ns, 19.4 fF | pass |
| nearvt | clkinv_8 | cell_rise | 1.04 | 13513.3 ns | 13655.1 ns | 2.766e+04 ns, 4.749 fF | pass |
| nearvt | clkinv_8 | cell_fall | 1.29 | 11043.6 ns | 11188.4 ns | 2.766e+04 ns, 4.749 fF | pass |
| nearvt | clkinv_8 | rise_transition | 1.01 | 13327.1 ns | 13193.4 ns | 2.973e+04 ns, 629.2 fF | pass |
| nearvt | clkinv_8 | fall_transition | 2.06 | 7056.66 ns | 6914.53 ns | 2.973e+04 ns, 629.2 fF | pass |
| nearvt | buf_1 | cell_rise | 0.46 | 16019.5 ns | 16093 ns | 3.455e+04 ns, 1.338 fF | pass |
| nearvt | buf_1 | cell_fall | 0.39 | 22649.6 ns | 22737.7 ns | 3.262e+04 ns, 65.51 fF | pass |
| nearvt | buf_1 | rise_transition | 0.37 | 1260.67 ns | 1255.97 ns | 3.455e+04 ns, 1.338 fF | pass |
| nearvt | buf_1 | fall_transition | 0.76 | 239.419 ns | 237.619 ns | 7632 ns, 0.3538 fF | pass |
| subvt | clkinv_8 | cell_rise | 0.54 | 485141 ns | 487771 ns | 1.053e+06 ns, 14.57 fF | pass |
| subvt | clkinv_8 | cell_fall | 0.78 | 335877 ns | 338531 ns | 1.053e+06 ns, 14.57 fF | pass |
| subvt | clkinv_8 | rise_transition | 0.83 | 58032.5 ns | 57552 ns | 2.125e+05 ns, 41.48 fF | pass |
| subvt | clkinv_8 | fall_transition | 0.77 | 111113 ns | 110266 ns | 4.045e+05 ns, 137.5 fF | pass |
| subvt | buf_1 | cell_rise | 0.40 | 123833 ns | 124329 ns | 1.128e+05 ns, 5.864 fF | pass |
| subvt | buf_1 | cell_fall | 0.23 | 228362 ns | 228887 ns | 2.826e+05 ns, 2.702 fF | pass |
| subvt | buf_1 | rise_transition | 0.54 | 36269 ns | 36074.8 ns | 2.826e+05 ns, 2.702 fF | pass |
| subvt | buf_1 | fall_transition | 1.27 | 15895.2 ns | 15696 ns | 2.826e+05 ns, 2.702 fF | pass |
| coldstart | clkinv_8 | cell_rise | 0.20 | 470442 ns | 471373 ns | 6.088e+05 ns, 77.09 fF | pass |
| coldstart | clkinv_8 | cell_fall | 0.89 | 9564.84 ns | 9650.87 ns | 1.58e+04 ns, 2.836 fF | pass |
| coldstart | clkinv_8 | rise_transition | 0.44 | 88473.3 ns | 88089 ns | 6.088e+05 ns, 77.09 fF | pass |
| coldstart | clkinv_8 | fall_transition | 1.29 | 40505.6 ns | 39991.1 ns | 2.58e+05 ns, 2016 fF | pass |
| coldstart | buf_1 | cell_rise | 0.23 | 79126.1 ns | 79308.9 ns | 1.537e+05 ns, 0.4212 fF | pass |
| coldstart | buf_1 | cell_fall | 0.19 | 423901 ns | 424713 ns | 5.783e+05 ns, 30.62 fF | pass |
| coldstart | buf_1 | rise_transition | 0.27 | 10868.6 ns | 10839.6 ns | 2.278e+05 ns, 0.938 fF | pass |
| coldstart | buf_1 | fall_transition | 4.01 | 3240.48 ns | 3115.58 ns | 1.537e+05 ns, 0.4212 fF | pass |
| hotidle | clkinv_8 | cell_rise | 1.49 | 1480.96 ns | 1503.42 ns | 1.745e+04 ns, 24.3 fF | pass |
| hotidle | clkinv_8 | cell_fall | 0.26 | 8593.38 ns | 8615.9 ns | 1.745e+04 ns, 24.3 fF | pass |
| hotidle | clkinv_8 | rise_transition | 0.89 | 9256.62 ns | 9174.86 ns | 2.261e+04 ns, 3028 fF | pass |
| hotidle | clkinv_8 | fall_transition | 0.33 | 4187.71 ns | 4201.49 ns | 1.745e+04 ns, 24.3 fF | pass |
| hotidle | buf_1 | cell_rise | 0.26 | 9881.14 ns | 9906.59 ns | 2.532e+04 ns, 8.339 fF | pass |
| hotidle | buf_1 | cell_fall | 0.51 | 4253.8 ns | 4275.46 ns | 2.532e+04 ns, 8.339 fF | pass |
| hotidle | buf_1 | rise_transition | 0.30 | 8486.83 ns | 8461.83 ns | 2.478e+04 ns, 270.9 fF | pass |
| hotidle | buf_1 | fall_transition | 0.27 | 1553.96 ns | 1549.82 ns | 2.532e+04 ns, 8.339 fF | pass |

320 comparisons, 0 misses.
