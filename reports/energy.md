Made by `python -m warmvt energy` at commit 243caba39d01.

# Internal energy

Each rise_power and fall_power table of the libraries under build/lib/ci is compared at one grid point with a second simulation. That run drives the same edge into the same load to full settling, in a session of its own, and takes leakage from quiet runs of the same length with the input held still. The quiet run in the state before the edge covers the time up to the output's 50 % point, and the one in the state after covers the rest. The internal energy is the energy of the four supplies less that leakage and, on a rising output, less vdd times the charge that the load gained.

The bound is 4.5 % of the sum of the library's rise and fall energy magnitudes at the point. The margins are how far a factor of 2, one C vdd^2 and swapped edges would move the library's value, over the bound. The grid point whose smallest margin is greatest is taken, and that margin must exceed 1. A row passes when its error is inside the bound and each of those faults would land outside it.

| corner | cell | edge | slew (ns) | load (fF) | library (fJ) | second simulation (fJ) | error (fJ) | bound (fJ) | factor 2 | C vdd^2 | swap | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | clkinv_8 A | rise | 2.914 | 121.1 | 83.91 | 83.91 | -7.6e-05 | 3.789 | 22.1 | 104 | 22.2 | pass |
| tt_025C_1v80 | clkinv_8 A | fall | 0.1711 | 9.049 | -22.17 | -22.16 | -0.001029 | 3.671 | 6.04 | 7.99 | 22.2 | pass |
| tt_025C_1v80 | buf_1 A | rise | 1.817 | 104.5 | 7.106 | 7.107 | -0.0006776 | 0.9602 | 7.4 | 353 | 7.42 | pass |
| tt_025C_1v80 | buf_1 A | fall | 0.2744 | 3.305 | 11.85 | 11.85 | 0.0001028 | 0.744 | 15.9 | 14.4 | 9.64 | pass |
| nearvt | clkinv_8 A | rise | 41.72 | 1806 | 3.748 | 3.766 | -0.01884 | 0.1844 | 20.3 | 2.45e+03 | 22.2 | pass |
| nearvt | clkinv_8 A | fall | 3.718e+04 | 8.555 | -0.6447 | -0.6449 | 0.0002589 | 0.1842 | 3.5 | 11.6 | 22.2 | pass |
| nearvt | buf_1 A | rise | 110.1 | 83.25 | 0.4113 | 0.411 | 0.0003416 | 0.05553 | 7.41 | 375 | 7.41 | pass |
| nearvt | buf_1 A | fall | 3.718e+04 | 4.312 | 0.7692 | 0.7692 | 2.156e-05 | 0.0506 | 15.2 | 21.3 | 8.18 | pass |
| subvt | clkinv_8 A | rise | 1.563e+06 | 17.45 | 1.881 | 1.882 | -8.571e-05 | 0.0881 | 21.4 | 24.3 | 22.2 | pass |
| subvt | clkinv_8 A | fall | 1.89e+05 | 2.393 | -0.2845 | -0.2848 | 0.0003254 | 0.08903 | 3.2 | 3.29 | 22.2 | pass |
| subvt | buf_1 A | rise | 5591 | 4.978 | 0.2 | 0.1998 | 0.0002059 | 0.02701 | 7.41 | 22.6 | 7.41 | pass |
| subvt | buf_1 A | fall | 2.39e+05 | 1.856 | 0.3796 | 0.3795 | 3.896e-05 | 0.02513 | 15.1 | 9.05 | 7.99 | pass |
| coldstart | clkinv_8 A | rise | 793.6 | 1275 | 4.55 | 4.567 | -0.01711 | 0.2268 | 20.1 | 1.7e+03 | 22.2 | pass |
| coldstart | clkinv_8 A | fall | 6.708e+05 | 6.952 | -0.7333 | -0.7334 | 8.814e-05 | 0.219 | 3.35 | 9.61 | 22.2 | pass |
| coldstart | buf_1 A | rise | 206.1 | 204.2 | 0.4993 | 0.4874 | 0.01183 | 0.06743 | 7.4 | 916 | 7.41 | pass |
| coldstart | buf_1 A | fall | 6.708e+05 | 3.943 | 0.9355 | 0.9355 | -2.313e-06 | 0.06136 | 15.2 | 19.4 | 8.27 | pass |
| hotidle | clkinv_8 A | rise | 1.193e+04 | 47.49 | 2.529 | 2.529 | 0.00035 | 0.1139 | 22.2 | 66.7 | 22.2 | pass |
| hotidle | clkinv_8 A | fall | 2.722e+04 | 10.38 | 1.317 | 1.317 | -0.0004193 | 0.2311 | 5.7 | 7.19 | 10.8 | pass |
| hotidle | buf_1 A | rise | 3973 | 90.05 | 0.2524 | 0.2524 | 4.412e-05 | 0.03408 | 7.41 | 423 | 7.41 | pass |
| hotidle | buf_1 A | fall | 1005 | 90.05 | 0.5007 | 0.5006 | 0.0001622 | 0.03329 | 15 | 433 | 7.86 | pass |
