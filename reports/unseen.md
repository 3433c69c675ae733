Made by `python -m warmvt unseen` at commit 1e9c3a49690a.

# Unseen points

The libraries under build/lib/ci are read back. Each table is compared with direct ngspice at 8 fixed-seed points strictly inside its grid cells, the last interval of each axis included. The bound is 5 % or 2 ps, whichever is larger. The histograms are written under build/report and are not committed. A corner beyond the models' temperature range of -40 C to 100 C is marked as extrapolation.

The three-state arcs of ebufn_4 are run as the characteriser runs them, the enable arc from an output held at the other rail and the disable arc against the same pull. A disable arc's delay runs until the output has moved 10 % of vdd, and its transitions are the writer's scalar 0, which is no measurement and is not compared (8 tables).

| corner | median error (%) | worst error (%) | histogram |
|---|---|---|---|
| tt_025C_1v80 | 0.07 | 1.29 | build/report/unseen/tt_025C_1v80.png |
| nearvt | 0.01 | 2.05 | build/report/unseen/nearvt.png |
| subvt | 0.03 | 1.27 | build/report/unseen/subvt.png |
| coldstart | 0.03 | 4.01 | build/report/unseen/coldstart.png |
| hotidle (extrapolation) | 0.07 | 4.37 | build/report/unseen/hotidle.png |

| corner | cell | table | worst error (%) | table | ngspice | at slew, load | result |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 | cell_rise | 0.62 | 0.0528408 ns | 0.0531727 ns | 0.0791 ns, 12.98 fF | pass |
| tt_025C_1v80 | clkinv_8 | cell_fall | 0.74 | 0.046566 ns | 0.0469139 ns | 0.0791 ns, 12.98 fF | pass |
| tt_025C_1v80 | clkinv_8 | rise_transition | 1.08 | 0.0291446 ns | 0.0294623 ns | 0.0791 ns, 12.98 fF | pass |
| tt_025C_1v80 | clkinv_8 | fall_transition | 0.83 | 1.77244 ns | 1.75786 ns | 1.616 ns, 2046 fF | pass |
| tt_025C_1v80 | buf_1 | cell_rise | 0.34 | 0.311634 ns | 0.312713 ns | 0.6013 ns, 19.4 fF | pass |
| tt_025C_1v80 | buf_1 | cell_fall | 0.46 | 0.356866 ns | 0.358524 ns | 0.6013 ns, 19.4 fF | pass |
| tt_025C_1v80 | buf_1 | rise_transition | 0.52 | 0.173453 ns | 0.172554 ns | 2.78 ns, 10.74 fF | pass |
| tt_025C_1v80 | buf_1 | fall_transition | 0.28 | 0.122012 ns | 0.121673 ns | 0.6013 ns, 19.4 fF | pass |
| tt_025C_1v80 | nand3_2 | cell_rise | 0.63 | 0.133951 ns | 0.1348 ns | 0.2272 ns, 5.163 fF | pass |
| tt_025C_1v80 | nand3_2 | cell_fall | 1.03 | 0.049307 ns | 0.0498219 ns | 2.74 ns, 2.168 fF | pass |
| tt_025C_1v80 | nand3_2 | rise_transition | 0.93 | 0.0385889 ns | 0.0382318 ns | 0.07811 ns, 1.052 fF | pass |
| tt_025C_1v80 | nand3_2 | fall_transition | 0.63 | 0.0329659 ns | 0.0327595 ns | 0.07811 ns, 1.052 fF | pass |
| tt_025C_1v80 | ebufn_4 | cell_rise | 0.40 | 0.306029 ns | 0.30726 ns | 2.717 ns, 4.929 fF | pass |
| tt_025C_1v80 | ebufn_4 | cell_fall | 0.26 | 0.84814 ns | 0.850384 ns | 1.973 ns, 51.25 fF | pass |
| tt_025C_1v80 | ebufn_4 | rise_transition | 0.24 | 0.106163 ns | 0.10642 ns | 2.717 ns, 4.929 fF | pass |
| tt_025C_1v80 | ebufn_4 | fall_transition | 0.25 | 0.0986548 ns | 0.0988993 ns | 2.717 ns, 4.929 fF | pass |
| tt_025C_1v80 | ebufn_4 TE_B enable | cell_rise | 0.05 | 2.29423 ns | 2.29536 ns | 2.442 ns, 333.3 fF | pass |
| tt_025C_1v80 | ebufn_4 TE_B enable | cell_fall | 0.41 | 0.44366 ns | 0.445484 ns | 0.5348 ns, 99.63 fF | pass |
| tt_025C_1v80 | ebufn_4 TE_B enable | rise_transition | 0.47 | 0.721939 ns | 0.718561 ns | 0.7782 ns, 126.2 fF | pass |
| tt_025C_1v80 | ebufn_4 TE_B enable | fall_transition | 0.11 | 0.245723 ns | 0.245446 ns | 0.7782 ns, 126.2 fF | pass |
| tt_025C_1v80 | ebufn_4 TE_B disable | cell_rise | 0.36 | 0.193524 ns | 0.194214 ns | 0.6692 ns, 10.44 fF | pass |
| tt_025C_1v80 | ebufn_4 TE_B disable | cell_fall | 1.29 | 0.15676 ns | 0.154769 ns | 0.6692 ns, 10.44 fF | pass |
| nearvt | clkinv_8 | cell_rise | 1.04 | 13513.3 ns | 13655.1 ns | 2.766e+04 ns, 4.749 fF | pass |
| nearvt | clkinv_8 | cell_fall | 1.29 | 11043.6 ns | 11188.4 ns | 2.766e+04 ns, 4.749 fF | pass |
| nearvt | clkinv_8 | rise_transition | 1.02 | 13327.9 ns | 13193.2 ns | 2.973e+04 ns, 629.2 fF | pass |
| nearvt | clkinv_8 | fall_transition | 2.05 | 7056.65 ns | 6914.58 ns | 2.973e+04 ns, 629.2 fF | pass |
| nearvt | buf_1 | cell_rise | 0.46 | 16019.5 ns | 16093 ns | 3.455e+04 ns, 1.338 fF | pass |
| nearvt | buf_1 | cell_fall | 0.39 | 22649.6 ns | 22737.6 ns | 3.262e+04 ns, 65.51 fF | pass |
| nearvt | buf_1 | rise_transition | 0.37 | 1260.67 ns | 1255.97 ns | 3.455e+04 ns, 1.338 fF | pass |
| nearvt | buf_1 | fall_transition | 0.76 | 239.42 ns | 237.626 ns | 7632 ns, 0.3538 fF | pass |
| nearvt | nand3_2 | cell_rise | 0.26 | 23308.4 ns | 23369.7 ns | 3.598e+04 ns, 8.724 fF | pass |
| nearvt | nand3_2 | cell_fall | 0.49 | 7941.05 ns | 7979.96 ns | 1.23e+04 ns, 20.35 fF | pass |
| nearvt | nand3_2 | rise_transition | 1.10 | 3411.49 ns | 3374.39 ns | 1.23e+04 ns, 20.35 fF | pass |
| nearvt | nand3_2 | fall_transition | 0.59 | 6605.81 ns | 6567.07 ns | 1.969e+04 ns, 83.17 fF | pass |
| nearvt | ebufn_4 | cell_rise | 0.14 | 17934.9 ns | 17960.4 ns | 3.122e+04 ns, 6.14 fF | pass |
| nearvt | ebufn_4 | cell_fall | 0.12 | 24365 ns | 24394.3 ns | 3.122e+04 ns, 6.14 fF | pass |
| nearvt | ebufn_4 | rise_transition | 0.39 | 1796.82 ns | 1789.87 ns | 3.122e+04 ns, 6.14 fF | pass |
| nearvt | ebufn_4 | fall_transition | 0.12 | 1536.87 ns | 1535.08 ns | 1162 ns, 58.99 fF | pass |
| nearvt | ebufn_4 TE_B enable | cell_rise | 0.13 | 21906.1 ns | 21934 ns | 3.142e+04 ns, 11.14 fF | pass |
| nearvt | ebufn_4 TE_B enable | cell_fall | 0.12 | 23779.8 ns | 23807.2 ns | 3.142e+04 ns, 11.14 fF | pass |
| nearvt | ebufn_4 TE_B enable | rise_transition | 0.01 | 761.759 ns | 761.661 ns | 64.11 ns, 1.178 fF | pass |
| nearvt | ebufn_4 TE_B enable | fall_transition | 0.15 | 817.13 ns | 815.908 ns | 3.142e+04 ns, 11.14 fF | pass |
| nearvt | ebufn_4 TE_B disable | cell_rise | 0.18 | 11084.1 ns | 11104.3 ns | 3.545e+04 ns, 43.44 fF | pass |
| nearvt | ebufn_4 TE_B disable | cell_fall | 0.44 | 2799.38 ns | 2787.08 ns | 2951 ns, 8.193 fF | pass |
| subvt | clkinv_8 | cell_rise | 0.54 | 485143 ns | 487771 ns | 1.053e+06 ns, 14.57 fF | pass |
| subvt | clkinv_8 | cell_fall | 0.78 | 335887 ns | 338531 ns | 1.053e+06 ns, 14.57 fF | pass |
| subvt | clkinv_8 | rise_transition | 0.83 | 58032.2 ns | 57552 ns | 2.125e+05 ns, 41.48 fF | pass |
| subvt | clkinv_8 | fall_transition | 0.77 | 111112 ns | 110266 ns | 4.045e+05 ns, 137.5 fF | pass |
| subvt | buf_1 | cell_rise | 0.40 | 123834 ns | 124329 ns | 1.128e+05 ns, 5.864 fF | pass |
| subvt | buf_1 | cell_fall | 0.23 | 228362 ns | 228887 ns | 2.826e+05 ns, 2.702 fF | pass |
| subvt | buf_1 | rise_transition | 0.54 | 36269 ns | 36074.8 ns | 2.826e+05 ns, 2.702 fF | pass |
| subvt | buf_1 | fall_transition | 1.27 | 15895.2 ns | 15696 ns | 2.826e+05 ns, 2.702 fF | pass |
| subvt | nand3_2 | cell_rise | 0.21 | 1.09196e+06 ns | 1.09421e+06 ns | 1.44e+06 ns, 32.88 fF | pass |
| subvt | nand3_2 | cell_fall | 0.53 | 128459 ns | 129145 ns | 5.456e+05 ns, 1.464 fF | pass |
| subvt | nand3_2 | rise_transition | 0.57 | 362137 ns | 360073 ns | 1.44e+06 ns, 32.88 fF | pass |
| subvt | nand3_2 | fall_transition | 0.53 | 1.10799e+06 ns | 1.10213e+06 ns | 1.42e+06 ns, 429.9 fF | pass |
| subvt | ebufn_4 | cell_rise | 0.31 | 527376 ns | 529014 ns | 1.444e+06 ns, 2.46 fF | pass |
| subvt | ebufn_4 | cell_fall | 0.16 | 979161 ns | 980726 ns | 1.444e+06 ns, 2.46 fF | pass |
| subvt | ebufn_4 | rise_transition | 0.04 | 92649.7 ns | 92612.8 ns | 1.444e+06 ns, 2.46 fF | pass |
| subvt | ebufn_4 | fall_transition | 0.15 | 100103 ns | 99951 ns | 6.669e+05 ns, 106.3 fF | pass |
| subvt | ebufn_4 TE_B enable | cell_rise | 0.32 | 714558 ns | 716864 ns | 1.394e+06 ns, 3.54 fF | pass |
| subvt | ebufn_4 TE_B enable | cell_fall | 0.20 | 910090 ns | 911916 ns | 1.394e+06 ns, 3.54 fF | pass |
| subvt | ebufn_4 TE_B enable | rise_transition | 0.21 | 819588 ns | 817873 ns | 1.336e+06 ns, 137.9 fF | pass |
| subvt | ebufn_4 TE_B enable | fall_transition | 0.27 | 63766 ns | 63594 ns | 1.512e+06 ns, 0.5786 fF | pass |
| subvt | ebufn_4 TE_B disable | cell_rise | 0.43 | 202882 ns | 203750 ns | 1.474e+06 ns, 81.17 fF | pass |
| subvt | ebufn_4 TE_B disable | cell_fall | 0.78 | 204905 ns | 206511 ns | 2.462e+05 ns, 23.36 fF | pass |
| coldstart | clkinv_8 | cell_rise | 0.20 | 470447 ns | 471372 ns | 6.088e+05 ns, 77.09 fF | pass |
| coldstart | clkinv_8 | cell_fall | 0.89 | 9565.22 ns | 9650.71 ns | 1.58e+04 ns, 2.836 fF | pass |
| coldstart | clkinv_8 | rise_transition | 0.43 | 88467.6 ns | 88089 ns | 6.088e+05 ns, 77.09 fF | pass |
| coldstart | clkinv_8 | fall_transition | 1.28 | 40503.3 ns | 39991.1 ns | 2.58e+05 ns, 2016 fF | pass |
| coldstart | buf_1 | cell_rise | 0.24 | 295543 ns | 296244 ns | 5.783e+05 ns, 30.62 fF | pass |
| coldstart | buf_1 | cell_fall | 0.19 | 423900 ns | 424713 ns | 5.783e+05 ns, 30.62 fF | pass |
| coldstart | buf_1 | rise_transition | 0.26 | 10868.6 ns | 10839.9 ns | 2.278e+05 ns, 0.938 fF | pass |
| coldstart | buf_1 | fall_transition | 4.01 | 3240.36 ns | 3115.58 ns | 1.537e+05 ns, 0.4212 fF | pass |
| coldstart | nand3_2 | cell_rise | 0.24 | 485676 ns | 486858 ns | 6.137e+05 ns, 13.96 fF | pass |
| coldstart | nand3_2 | cell_fall | 0.67 | 256534 ns | 258253 ns | 5.23e+05 ns, 94.47 fF | pass |
| coldstart | nand3_2 | rise_transition | 1.25 | 54696.5 ns | 54023.6 ns | 3.991e+05 ns, 7.617 fF | pass |
| coldstart | nand3_2 | fall_transition | 1.35 | 21509.5 ns | 21221.9 ns | 8.124e+04 ns, 230.5 fF | pass |
| coldstart | ebufn_4 | cell_rise | 0.12 | 274609 ns | 274937 ns | 6.434e+05 ns, 2.909 fF | pass |
| coldstart | ebufn_4 | cell_fall | 0.21 | 79424.9 ns | 79589.1 ns | 4908 ns, 174.7 fF | pass |
| coldstart | ebufn_4 | rise_transition | 0.47 | 30337.2 ns | 30194.3 ns | 6.434e+05 ns, 2.909 fF | pass |
| coldstart | ebufn_4 | fall_transition | 1.54 | 17145 ns | 16885.5 ns | 6.434e+05 ns, 2.909 fF | pass |
| coldstart | ebufn_4 TE_B enable | cell_rise | 0.13 | 382602 ns | 383113 ns | 5.201e+05 ns, 0.5803 fF | pass |
| coldstart | ebufn_4 TE_B enable | cell_fall | 0.16 | 57409.9 ns | 57502.2 ns | 6741 ns, 41.91 fF | pass |
| coldstart | ebufn_4 TE_B enable | rise_transition | 0.34 | 26321.5 ns | 26232.9 ns | 1.677e+05 ns, 2.985 fF | pass |
| coldstart | ebufn_4 TE_B enable | fall_transition | 0.42 | 5968.72 ns | 5993.87 ns | 1.677e+05 ns, 2.985 fF | pass |
| coldstart | ebufn_4 TE_B disable | cell_rise | 0.60 | 107401 ns | 108048 ns | 6.088e+05 ns, 0.7626 fF | pass |
| coldstart | ebufn_4 TE_B disable | cell_fall | 0.82 | 41878.4 ns | 42222.7 ns | 1.069e+05 ns, 7.021 fF | pass |
| hotidle (extrapolation) | clkinv_8 | cell_rise | 4.37 | 156.122 ns | 163.251 ns | 2.175e+04 ns, 13.23 fF | pass |
| hotidle (extrapolation) | clkinv_8 | cell_fall | 0.24 | 6711.51 ns | 6727.38 ns | 9660 ns, 56.71 fF | pass |
| hotidle (extrapolation) | clkinv_8 | rise_transition | 0.61 | 9607.43 ns | 9548.91 ns | 2.476e+04 ns, 3028 fF | pass |
| hotidle (extrapolation) | clkinv_8 | fall_transition | 0.16 | 2747.37 ns | 2751.86 ns | 9660 ns, 56.71 fF | pass |
| hotidle (extrapolation) | buf_1 | cell_rise | 0.26 | 9881.28 ns | 9906.59 ns | 2.532e+04 ns, 8.339 fF | pass |
| hotidle (extrapolation) | buf_1 | cell_fall | 0.50 | 4253.89 ns | 4275.46 ns | 2.532e+04 ns, 8.339 fF | pass |
| hotidle (extrapolation) | buf_1 | rise_transition | 0.30 | 8487.26 ns | 8461.83 ns | 2.478e+04 ns, 270.9 fF | pass |
| hotidle (extrapolation) | buf_1 | fall_transition | 0.26 | 1553.81 ns | 1549.82 ns | 2.532e+04 ns, 8.339 fF | pass |
| hotidle (extrapolation) | nand3_2 | cell_rise | 0.76 | 4447.28 ns | 4481.45 ns | 1.946e+04 ns, 8.033 fF | pass |
| hotidle (extrapolation) | nand3_2 | cell_fall | 0.47 | 8820.02 ns | 8861.67 ns | 1.946e+04 ns, 8.033 fF | pass |
| hotidle (extrapolation) | nand3_2 | rise_transition | 1.28 | 5198.75 ns | 5133.3 ns | 1.128e+04 ns, 297 fF | pass |
| hotidle (extrapolation) | nand3_2 | fall_transition | 0.57 | 1074.2 ns | 1068.07 ns | 2513 ns, 3.035 fF | pass |

1120 comparisons, 0 misses.
