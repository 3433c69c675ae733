Made by `python -m warmvt energy` at commit 53b289847d39.

# Internal energy

Each rise_power and fall_power table of a combinational arc in the libraries under build/lib/ci is compared at one grid point with a second simulation. That run drives the same edge into the same load to full settling, in a session of its own, and takes leakage from quiet runs of the same length with the input held still. The quiet run in the state before the edge covers the time up to the output's 50 % point, and the one in the state after covers the rest. The internal energy is the energy of the four supplies less that leakage and, on a rising output, less vdd times the charge that the load gained.

The bound is 4.5 % of the sum of the library's rise and fall energy magnitudes at the point. The margins are how far a factor of 2, one C vdd^2 and swapped edges would move the library's value, over the bound. The grid point whose smallest margin is greatest is taken, and that margin must exceed 1. A row passes when its error is inside the bound and each of those faults would land outside it.

The energies of an enable pin (TE_B of ebufn_4) come from its three_state_enable arc, whose run starts from a disabled output, and the second simulation drives combinational arcs only. Those tables are not compared. Each is a row marked not covered, which fails the check, or listed where signoff/pending holds its key (own:energy:CELL/PIN/three_state_enable).

| corner | cell | edge | slew (ns) | load (fF) | library (fJ) | second simulation (fJ) | error (fJ) | bound (fJ) | factor 2 | C vdd^2 | swap | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 A | rise | 2.914 | 121.1 | 83.92 | 83.91 | 0.003253 | 3.789 | 22.1 | 104 | 22.2 | pass |
| tt_025C_1v80 | clkinv_8 A | fall | 0.1711 | 9.049 | -22.17 | -22.16 | -0.001029 | 3.671 | 6.04 | 7.99 | 22.2 | pass |
| tt_025C_1v80 | buf_1 A | rise | 1.817 | 104.5 | 7.106 | 7.107 | -0.0006841 | 0.9602 | 7.4 | 353 | 7.42 | pass |
| tt_025C_1v80 | buf_1 A | fall | 0.2744 | 3.305 | 11.85 | 11.85 | -0.0003776 | 0.7439 | 15.9 | 14.4 | 9.64 | pass |
| tt_025C_1v80 | nand3_2 A | rise | 0.2744 | 3.884 | 13.22 | 13.22 | -5.972e-05 | 0.6653 | 19.9 | 18.9 | 17.5 | pass |
| tt_025C_1v80 | nand3_2 A | fall | 2.914 | 3.884 | 9.379 | 9.379 | -3.497e-05 | 1.397 | 6.71 | 9.01 | 8.79 | pass |
| tt_025C_1v80 | nand3_2 B | rise | 0.5575 | 6.361 | 20.37 | 20.48 | -0.109 | 0.9902 | 20.6 | 20.8 | 18.9 | pass |
| tt_025C_1v80 | nand3_2 B | fall | 2.914 | 2.371 | 6.709 | 6.708 | 0.0009731 | 1.571 | 4.27 | 4.89 | 13.7 | pass |
| tt_025C_1v80 | nand3_2 C | rise | 0.706 | 8.141 | 26.35 | 26.52 | -0.1695 | 1.256 | 21 | 21 | 19.7 | pass |
| tt_025C_1v80 | nand3_2 C | fall | 2.914 | 2.371 | 5.505 | 5.503 | 0.001658 | 1.768 | 3.11 | 4.35 | 16 | pass |
| tt_025C_1v80 | ebufn_4 A | rise | 0.706 | 23.78 | 24.14 | 24.14 | -0.004597 | 2.614 | 9.23 | 29.5 | 3.76 | pass |
| tt_025C_1v80 | ebufn_4 A | fall | 0.706 | 23.78 | 33.96 | 33.96 | -0.002161 | 2.614 | 13 | 29.5 | 3.76 | pass |
| tt_025C_1v80 | ebufn_4 TE_B | rise | - | - | - | - | - | - | - | - | - | listed |
| tt_025C_1v80 | ebufn_4 TE_B | fall | - | - | - | - | - | - | - | - | - | listed |
| nearvt | clkinv_8 A | rise | 110.1 | 2474 | 3.748 | 3.756 | -0.007516 | 0.1844 | 20.3 | 3.35e+03 | 22.2 | pass |
| nearvt | clkinv_8 A | fall | 3.718e+04 | 8.555 | -0.6447 | -0.6449 | 0.0002589 | 0.1842 | 3.5 | 11.6 | 22.2 | pass |
| nearvt | buf_1 A | rise | 41.72 | 31.03 | 0.4132 | 0.413 | 0.0001952 | 0.05579 | 7.41 | 139 | 7.41 | pass |
| nearvt | buf_1 A | fall | 3.718e+04 | 4.312 | 0.7692 | 0.7692 | 2.156e-05 | 0.0506 | 15.2 | 21.3 | 8.18 | pass |
| nearvt | nand3_2 A | rise | 2.289e+04 | 3.825 | 0.8108 | 0.8109 | -5.184e-05 | 0.05206 | 15.6 | 18.4 | 8.93 | pass |
| nearvt | nand3_2 A | fall | 977.2 | 6.265 | 0.3781 | 0.3777 | 0.0003401 | 0.05535 | 6.83 | 28.3 | 8.56 | pass |
| nearvt | nand3_2 B | rise | 290.5 | 531.5 | 1.278 | 1.308 | -0.02974 | 0.07522 | 17 | 1.77e+03 | 11.8 | pass |
| nearvt | nand3_2 B | fall | 1245 | 3.825 | 0.3859 | 0.3856 | 0.0003209 | 0.0683 | 5.65 | 14 | 10.9 | pass |
| nearvt | nand3_2 C | rise | 41.72 | 531.5 | 1.549 | 1.613 | -0.06462 | 0.08694 | 17.8 | 1.53e+03 | 13.4 | pass |
| nearvt | nand3_2 C | fall | 766.7 | 3.825 | 0.3788 | 0.3787 | 0.0001269 | 0.07656 | 4.95 | 12.5 | 12.3 | pass |
| nearvt | ebufn_4 A | rise | 3.718e+04 | 2.594 | 1.503 | 1.502 | 0.0004009 | 0.1611 | 9.33 | 4.03 | 3.56 | pass |
| nearvt | ebufn_4 A | fall | 3.718e+04 | 2.594 | 2.077 | 2.076 | 0.0002274 | 0.1611 | 12.9 | 4.03 | 3.56 | pass |
| nearvt | ebufn_4 TE_B | rise | - | - | - | - | - | - | - | - | - | listed |
| nearvt | ebufn_4 TE_B | fall | - | - | - | - | - | - | - | - | - | listed |
| subvt | clkinv_8 A | rise | 1.563e+06 | 17.45 | 1.881 | 1.882 | -7.121e-05 | 0.08807 | 21.4 | 24.3 | 22.2 | pass |
| subvt | clkinv_8 A | fall | 1.89e+05 | 2.393 | -0.2845 | -0.2848 | 0.0003255 | 0.08903 | 3.2 | 3.29 | 22.2 | pass |
| subvt | buf_1 A | rise | 5591 | 4.978 | 0.2 | 0.1998 | 0.0002061 | 0.02701 | 7.41 | 22.6 | 7.41 | pass |
| subvt | buf_1 A | fall | 2.39e+05 | 1.856 | 0.3796 | 0.3795 | 3.896e-05 | 0.02513 | 15.1 | 9.05 | 7.99 | pass |
| subvt | nand3_2 A | rise | 1.563e+06 | 595.9 | 0.4172 | 0.4188 | -0.001614 | 0.02598 | 16.1 | 2.81e+03 | 9.89 | pass |
| subvt | nand3_2 A | fall | 1.236e+06 | 14.72 | 0.2174 | 0.2173 | 0.0001293 | 0.02943 | 7.39 | 61.3 | 7.45 | pass |
| subvt | nand3_2 B | rise | 1.563e+06 | 595.9 | 0.6367 | 0.6383 | -0.001575 | 0.036 | 17.7 | 2.03e+03 | 13.2 | pass |
| subvt | nand3_2 B | fall | 3.655e+04 | 1.599 | 0.1937 | 0.1934 | 0.0003371 | 0.03486 | 5.56 | 5.62 | 11.1 | pass |
| subvt | nand3_2 C | rise | 1.563e+06 | 595.9 | 0.7949 | 0.7975 | -0.002575 | 0.04285 | 18.6 | 1.7e+03 | 14.9 | pass |
| subvt | nand3_2 C | fall | 1.43e+04 | 1.599 | 0.1915 | 0.1911 | 0.0004134 | 0.04004 | 4.78 | 4.89 | 12.7 | pass |
| subvt | ebufn_4 A | rise | 9.772e+05 | 2.728 | 0.7541 | 0.754 | 5.696e-05 | 0.0814 | 9.26 | 4.1 | 3.7 | pass |
| subvt | ebufn_4 A | fall | 9.772e+05 | 2.728 | 1.055 | 1.055 | 0.0001972 | 0.0814 | 13 | 4.1 | 3.7 | pass |
| subvt | ebufn_4 TE_B | rise | - | - | - | - | - | - | - | - | - | listed |
| subvt | ebufn_4 TE_B | fall | - | - | - | - | - | - | - | - | - | listed |
| coldstart | clkinv_8 A | rise | 206.1 | 299.8 | 4.551 | 4.567 | -0.01548 | 0.2269 | 20.1 | 400 | 22.2 | pass |
| coldstart | clkinv_8 A | fall | 6.708e+05 | 6.952 | -0.7316 | -0.7333 | 0.001647 | 0.2189 | 3.34 | 9.61 | 22.2 | pass |
| coldstart | buf_1 A | rise | 5993 | 124.7 | 0.4891 | 0.4892 | -0.0001334 | 0.06608 | 7.4 | 571 | 7.42 | pass |
| coldstart | buf_1 A | fall | 6.708e+05 | 3.943 | 0.9357 | 0.9355 | 0.000124 | 0.06137 | 15.2 | 19.4 | 8.27 | pass |
| coldstart | nand3_2 A | rise | 1112 | 301.8 | 1.144 | 1.147 | -0.003333 | 0.06888 | 16.6 | 1.33e+03 | 11 | pass |
| coldstart | nand3_2 A | fall | 1.176e+04 | 2.172 | 0.3827 | 0.3821 | 0.0005775 | 0.06598 | 5.8 | 9.96 | 10.6 | pass |
| coldstart | nand3_2 B | rise | 53.55 | 301.8 | 1.532 | 1.57 | -0.03788 | 0.0892 | 17.2 | 1.02e+03 | 12.1 | pass |
| coldstart | nand3_2 B | fall | 2.307e+04 | 2.172 | 0.4456 | 0.4451 | 0.0005159 | 0.08277 | 5.38 | 7.94 | 11.5 | pass |
| coldstart | nand3_2 C | rise | 53.55 | 301.8 | 1.81 | 1.865 | -0.05536 | 0.1028 | 17.6 | 888 | 13 | pass |
| coldstart | nand3_2 C | fall | 2.307e+04 | 2.172 | 0.4702 | 0.4697 | 0.0004407 | 0.09402 | 5 | 6.99 | 12.2 | pass |
| coldstart | ebufn_4 A | rise | 6.708e+05 | 4.516 | 1.826 | 1.826 | 0.0003445 | 0.1981 | 9.22 | 6.9 | 3.79 | pass |
| coldstart | ebufn_4 A | fall | 6.708e+05 | 4.516 | 2.576 | 2.576 | 0.0003479 | 0.1981 | 13 | 6.9 | 3.79 | pass |
| coldstart | ebufn_4 TE_B | rise | - | - | - | - | - | - | - | - | - | listed |
| coldstart | ebufn_4 TE_B | fall | - | - | - | - | - | - | - | - | - | listed |
| hotidle | clkinv_8 A | rise | 1.193e+04 | 47.49 | 2.529 | 2.529 | 0.0004317 | 0.1139 | 22.2 | 66.7 | 22.2 | pass |
| hotidle | clkinv_8 A | fall | 2.722e+04 | 10.38 | 1.318 | 1.317 | 0.0009529 | 0.2312 | 5.7 | 7.18 | 10.8 | pass |
| hotidle | buf_1 A | rise | 3973 | 20.49 | 0.2503 | 0.2501 | 0.0001714 | 0.03379 | 7.41 | 97 | 7.41 | pass |
| hotidle | buf_1 A | fall | 1005 | 90.05 | 0.5008 | 0.5006 | 0.0002819 | 0.0333 | 15 | 433 | 7.86 | pass |
| hotidle | nand3_2 A | rise | 2.722e+04 | 209.5 | 0.3093 | 0.3091 | 0.0002214 | 0.04197 | 7.37 | 799 | 7.48 | pass |
| hotidle | nand3_2 A | fall | 2.722e+04 | 343.2 | 0.6275 | 0.6273 | 0.000204 | 0.0396 | 15.8 | 1.39e+03 | 9.47 | pass |
| hotidle | nand3_2 B | rise | 2.068e+04 | 343.2 | 0.805 | 0.8045 | 0.0005093 | 0.03627 | 22.2 | 1.51e+03 | 22.2 | pass |
| hotidle | nand3_2 B | fall | 2.722e+04 | 6.626 | 0.5701 | 0.5697 | 0.0004271 | 0.07687 | 7.42 | 13.8 | 7.39 | pass |
| hotidle | nand3_2 C | rise | 3018 | 209.5 | 0.9159 | 0.9218 | -0.005925 | 0.04126 | 22.2 | 812 | 22.2 | pass |
| hotidle | nand3_2 C | fall | 2.722e+04 | 4.045 | 0.4611 | 0.4605 | 0.0005703 | 0.08216 | 5.61 | 7.88 | 11 | pass |
