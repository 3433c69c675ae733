Made by `python -m warmvt fit` at commit a77784797b7f.
# Alpha-power fits

The drain current of each device is fitted with the alpha-power law of equation (1) of "The Approximate Delay Equations of DTMOS Circuits, in the Case of Slow Input", Id = (beta/2)(Vgs - Vth)^alpha with Vth = Vth0 - gamma Vbs, and no current below Vth. beta is in A/V^alpha. The fits use lmfit on the relative error of the current, (model - table)/table, at one drain voltage each.

Most devices' constant-current thresholds (reports/devices.md) lie above the low supplies of the lock, so a single fit above threshold would never see where the cells operate. Each device and temperature is therefore fitted once per corner of the lock. The corner's supply is the drain voltage, and the gate runs from half the supply to the supply plus the device's forward body bias at that corner, if any. The classical region has a drain voltage of 1.8 V and a gate from 50 mV above the constant-current threshold at that drain voltage and vbs 0, up to 1.8 V. Every body plane of the tables is used. Each region is fitted with alpha free in [0.5, 4] and again with alpha = 1, and its parameters are effective values for that region alone.

Every third gate voltage (grid index k of the 25 mV axis with k mod 3 = 2), the whole vbs = -0.3 V plane and the whole 50 C table are left out of every fit. At 50 C the parameters are interpolated linearly in temperature between the 25 C and 85 C fits of the same device, region and alpha. The residuals below are taken at those left-out points of each fit's domain alone, and at 50 C at every point of the gate range that both neighbouring fits share. A fit needs 3 fit points per free parameter on two body planes at least. A point whose drain current is not positive carries no relative error and is left out of both the fit and the residuals.

| device | W (um) | L (um) |
|---|---:|---:|
| nfet_01v8 | 0.65 | 0.15 |
| nfet_01v8_lvt | 0.65 | 0.15 |
| pfet_01v8 | 1 | 0.15 |
| pfet_01v8_lvt | 1 | 0.35 |
| pfet_01v8_hvt | 1 | 0.15 |

## Residuals with alpha free

Median / worst absolute relative error (%) of the drain current at the left-out points.

### nfet_01v8

| region | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 1.7 / 11.9 | 1.7 / 10.8 | 1.6 / 10.0 | 1.5 / 9.1 | 1.5 / 14.3 | 1.3 / 7.4 | 1.3 / 7.0 | 1.2 / 6.5 |
| ss_n40C_1v28 | 13.5 / 100.0 | 11.0 / 99.7 | 9.7 / 97.7 | 7.9 / 92.4 | 7.5 / 86.0 | 5.9 / 74.9 | 5.5 / 70.6 | 5.1 / 63.8 |
| nearvt | 59.2 / 100.0 | 50.3 / 100.0 | 48.1 / 100.0 | 41.2 / 100.0 | 43.8 / 100.0 | 31.3 / 99.6 | 28.6 / 98.5 | 26.8 / 94.5 |
| subvt | 52.6 / 100.0 | 45.6 / 100.0 | 40.7 / 100.0 | 37.8 / 99.6 | 56.7 / 118.1 | 32.2 / 90.1 | 28.2 / 86.0 | 26.7 / 82.2 |
| coldstart | 77.5 / 100.0 | 71.8 / 100.0 | 64.9 / 100.0 | 59.5 / 100.0 | 45.5 / 100.0 | 42.8 / 100.0 | 41.1 / 100.0 | 32.5 / 100.0 |
| hotidle | 57.2 / 100.0 | 48.7 / 100.0 | 44.1 / 100.0 | 40.8 / 100.0 | 46.9 / 100.0 | 33.5 / 100.0 | 31.7 / 100.0 | 26.5 / 99.8 |
| classical | 9.3 / 100.0 | 9.5 / 100.0 | 10.2 / 80.5 | 10.9 / 100.0 | 11.4 / 99.7 | 12.8 / 48.1 | 12.3 / 37.9 | 11.6 / 100.0 |

### nfet_01v8_lvt

| region | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 0.8 / 4.8 | 0.8 / 4.4 | 0.8 / 4.1 | 0.8 / 3.6 | 0.9 / 4.9 | 0.7 / 2.8 | 0.8 / 2.8 | 0.7 / 2.7 |
| ss_n40C_1v28 | 6.7 / 100.0 | 5.5 / 99.3 | 4.8 / 92.7 | 3.9 / 81.0 | 3.6 / 69.3 | 2.7 / 55.0 | 2.5 / 49.9 | 2.3 / 42.5 |
| nearvt | 53.0 / 100.0 | 47.6 / 100.0 | 42.5 / 100.0 | 36.4 / 98.4 | 30.3 / 99.6 | 26.8 / 76.9 | 25.7 / 69.8 | 21.4 / 59.9 |
| subvt | 40.9 / 99.7 | 38.6 / 98.0 | 37.0 / 94.0 | 32.2 / 85.6 | 36.9 / 92.0 | 22.6 / 71.7 | 20.9 / 67.7 | 18.4 / 60.9 |
| coldstart | 70.2 / 100.0 | 61.8 / 100.0 | 56.3 / 100.0 | 49.2 / 100.0 | 37.1 / 100.0 | 35.5 / 100.0 | 33.4 / 99.9 | 28.5 / 98.4 |
| hotidle | 44.0 / 100.0 | 41.2 / 100.0 | 35.6 / 100.0 | 30.5 / 100.0 | 33.0 / 99.9 | 21.6 / 96.1 | 20.3 / 93.0 | 17.8 / 86.4 |
| classical | 7.8 / 100.0 | 11.4 / 62.7 | 10.1 / 40.5 | 9.8 / 100.0 | 10.9 / 73.5 | 12.7 / 41.5 | 11.8 / 38.9 | 11.3 / 100.0 |

### pfet_01v8

| region | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 1.9 / 11.6 | 1.7 / 9.6 | 1.5 / 8.1 | 1.3 / 6.6 | 1.2 / 7.6 | 1.0 / 4.2 | 0.9 / 3.8 | 0.8 / 3.2 |
| ss_n40C_1v28 | 12.6 / 99.4 | 8.5 / 94.0 | 6.6 / 81.1 | 4.1 / 57.8 | 3.2 / 37.0 | 2.1 / 18.2 | 1.9 / 15.5 | 1.7 / 12.9 |
| nearvt | 31.0 / 99.5 | 28.7 / 93.6 | 25.5 / 86.3 | 22.6 / 83.7 | 48.3 / 98.2 | 19.4 / 69.8 | 19.2 / 63.2 | 17.8 / 57.6 |
| subvt | 39.2 / 100.0 | 34.1 / 97.2 | 26.9 / 83.7 | 24.9 / 78.8 | 45.6 / 86.7 | 21.2 / 70.5 | 20.0 / 68.2 | 18.2 / 62.8 |
| coldstart | 39.8 / 100.0 | 36.8 / 100.0 | 34.0 / 100.0 | 30.7 / 99.9 | 44.6 / 107.3 | 23.6 / 97.6 | 20.6 / 95.1 | 15.8 / 85.9 |
| hotidle | 37.6 / 100.0 | 30.3 / 100.0 | 26.1 / 98.5 | 25.4 / 91.3 | 49.1 / 90.6 | 19.9 / 75.9 | 19.6 / 74.1 | 18.4 / 71.5 |
| classical | 4.4 / 26.8 | 4.5 / 28.7 | 4.0 / 81.8 | 4.6 / 86.1 | 4.2 / 24.2 | 4.8 / 82.3 | 5.3 / 39.6 | 5.5 / 45.3 |

### pfet_01v8_lvt

| region | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 1.0 / 3.8 | 0.9 / 3.5 | 0.8 / 3.3 | 0.7 / 3.1 | 0.6 / 3.8 | 0.5 / 2.7 | 0.5 / 2.6 | 0.4 / 2.5 |
| ss_n40C_1v28 | 1.5 / 10.4 | 1.4 / 9.0 | 1.2 / 7.8 | 1.0 / 6.7 | 1.2 / 5.1 | 0.7 / 4.6 | 0.7 / 4.3 | 0.6 / 3.7 |
| nearvt | 17.8 / 77.8 | 13.9 / 51.0 | 8.4 / 31.2 | 4.1 / 13.7 | 3.6 / 25.4 | 2.5 / 7.7 | 2.0 / 6.8 | 1.4 / 5.6 |
| subvt | 24.7 / 96.2 | 18.2 / 73.2 | 16.5 / 49.8 | 11.7 / 32.6 | 7.8 / 33.1 | 3.0 / 8.9 | 2.3 / 8.9 | 2.0 / 6.9 |
| coldstart | 11.8 / 97.4 | 7.2 / 73.8 | 5.9 / 44.4 | 4.1 / 38.2 | 3.3 / 35.7 | 2.2 / 19.9 | 2.0 / 16.3 | 1.6 / 11.6 |
| hotidle | 18.2 / 100.0 | 15.9 / 96.0 | 13.2 / 81.5 | 8.0 / 57.2 | 4.8 / 40.6 | 2.3 / 17.9 | 1.9 / 16.6 | 1.3 / 13.8 |
| classical | 4.3 / 82.5 | 5.1 / 26.2 | 5.0 / 24.5 | 4.5 / 73.2 | 4.0 / 22.6 | 4.5 / 23.4 | 3.9 / 63.8 | 4.1 / 22.6 |

### pfet_01v8_hvt

| region | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_025C_1v80 | 12.7 / 38.5 | 8.9 / 29.3 | 6.1 / 20.6 | 3.7 / 12.9 | 2.6 / 20.7 | 1.5 / 4.6 | 1.3 / 3.7 | 1.1 / 3.2 |
| ss_n40C_1v28 | 29.3 / 100.0 | 22.6 / 100.0 | 16.1 / 100.0 | 12.0 / 92.0 | 9.4 / 81.0 | 5.4 / 54.1 | 4.3 / 48.2 | 3.0 / 37.8 |
| nearvt | 56.4 / 99.9 | 54.6 / 100.0 | 46.4 / 100.0 | 38.8 / 100.0 | 78.1 / 188.6 | 25.3 / 99.0 | 22.4 / 94.3 | 18.8 / 77.4 |
| subvt | 13.6 / 98.8 | 33.4 / 99.9 | 44.2 / 99.9 | 40.0 / 100.0 | 199.6 / 460.8 | 29.1 / 94.9 | 26.8 / 89.2 | 22.9 / 74.9 |
| coldstart | 78.7 / 100.0 | 67.1 / 100.0 | 55.1 / 100.0 | 42.1 / 100.0 | 39.9 / 100.0 | 24.7 / 100.0 | 23.8 / 100.0 | 20.0 / 99.6 |
| hotidle | 21.5 / 98.2 | 51.8 / 100.0 | 48.8 / 100.0 | 39.8 / 100.0 | 125.7 / 303.5 | 27.9 / 100.0 | 25.6 / 100.0 | 17.8 / 98.5 |
| classical | 7.0 / 25.1 | 7.2 / 26.4 | 6.1 / 20.6 | 7.3 / 22.9 | 6.5 / 22.0 | 6.5 / 30.2 | 6.4 / 19.2 | 7.2 / 21.2 |

## Residuals over every region and temperature

Median and worst absolute relative error (%) at every left-out point of a device.

| device | median | worst | alpha free, median | alpha free, worst |
|---|---:|---:|---:|---:|
| nfet_01v8 | 20.4 | 364.9 | 9.9 | 118.1 |
| nfet_01v8_lvt | 14.0 | 215.8 | 7.6 | 100.0 |
| pfet_01v8 | 22.9 | 319.3 | 4.6 | 107.3 |
| pfet_01v8_lvt | 14.6 | 100.0 | 1.9 | 100.0 |
| pfet_01v8_hvt | 30.8 | 2236.8 | 8.2 | 460.8 |

## Parameters at 25 C

Alpha-free fits. vgs is the fitted gate range and points the number of fit points.

| device | region | vth0 (V) | gamma | beta (A/V^alpha) | alpha | vds (V) | vgs (V) | points |
|---|---|---:|---:|---:|---:|---:|---|---:|
| nfet_01v8 | tt_025C_1v80 | 0.730 | 0.147 | 5.634e-04 | 1.23 | 1.8 | 0.900 to 1.800 | 250 |
| nfet_01v8 | ss_n40C_1v28 | 0.541 | 0.152 | 6.359e-04 | 2.57 | 1.28 | 0.650 to 1.275 | 170 |
| nfet_01v8 | nearvt | 0.169 | 0.210 | 7.547e-07 | 4.00 | 0.5 | 0.250 to 0.500 | 70 |
| nfet_01v8 | subvt | 0.054 | 0.219 | 2.460e-08 | 4.00 | 0.35 | 0.175 to 0.350 | 50 |
| nfet_01v8 | coldstart | 0.260 | 0.208 | 1.010e-05 | 4.00 | 0.55 | 0.275 to 0.650 | 100 |
| nfet_01v8 | hotidle | 0.120 | 0.214 | 1.642e-07 | 4.00 | 0.4 | 0.200 to 0.400 | 60 |
| nfet_01v8 | classical | 0.594 | 0.139 | 4.992e-04 | 1.85 | 1.8 | 0.650 to 1.800 | 310 |
| nfet_01v8_lvt | tt_025C_1v80 | 0.671 | 0.107 | 6.165e-04 | 1.09 | 1.8 | 0.900 to 1.800 | 250 |
| nfet_01v8_lvt | ss_n40C_1v28 | 0.577 | 0.099 | 6.469e-04 | 1.64 | 1.28 | 0.650 to 1.275 | 170 |
| nfet_01v8_lvt | nearvt | 0.161 | 0.152 | 5.030e-06 | 4.00 | 0.5 | 0.250 to 0.500 | 70 |
| nfet_01v8_lvt | subvt | 0.054 | 0.163 | 2.615e-07 | 4.00 | 0.35 | 0.175 to 0.350 | 50 |
| nfet_01v8_lvt | coldstart | 0.238 | 0.146 | 3.792e-05 | 4.00 | 0.55 | 0.275 to 0.650 | 100 |
| nfet_01v8_lvt | hotidle | 0.112 | 0.155 | 1.213e-06 | 4.00 | 0.4 | 0.200 to 0.400 | 60 |
| nfet_01v8_lvt | classical | 0.539 | 0.085 | 5.519e-04 | 1.63 | 1.8 | 0.575 to 1.800 | 330 |
| pfet_01v8 | tt_025C_1v80 | 0.601 | 0.152 | 2.827e-04 | 1.58 | 1.8 | 0.900 to 1.800 | 250 |
| pfet_01v8 | ss_n40C_1v28 | 0.484 | 0.184 | 2.357e-04 | 2.33 | 1.28 | 0.650 to 1.275 | 170 |
| pfet_01v8 | nearvt | 0.022 | 0.265 | 1.196e-06 | 4.00 | 0.5 | 0.250 to 0.500 | 70 |
| pfet_01v8 | subvt | -0.045 | 0.264 | 2.850e-07 | 4.00 | 0.35 | 0.175 to 0.350 | 50 |
| pfet_01v8 | coldstart | 0.107 | 0.254 | 4.677e-06 | 4.00 | 0.55 | 0.275 to 0.650 | 100 |
| pfet_01v8 | hotidle | -0.014 | 0.266 | 5.505e-07 | 4.00 | 0.4 | 0.200 to 0.400 | 60 |
| pfet_01v8 | classical | 0.449 | 0.173 | 2.176e-04 | 2.08 | 1.8 | 0.575 to 1.800 | 330 |
| pfet_01v8_lvt | tt_025C_1v80 | 0.461 | 0.094 | 2.140e-04 | 1.47 | 1.8 | 0.900 to 1.800 | 250 |
| pfet_01v8_lvt | ss_n40C_1v28 | 0.285 | 0.114 | 1.485e-04 | 1.92 | 1.28 | 0.650 to 1.275 | 170 |
| pfet_01v8_lvt | nearvt | -0.002 | 0.195 | 1.019e-04 | 4.00 | 0.5 | 0.250 to 0.500 | 70 |
| pfet_01v8_lvt | subvt | -0.036 | 0.208 | 5.131e-05 | 4.00 | 0.35 | 0.175 to 0.350 | 50 |
| pfet_01v8_lvt | coldstart | 0.068 | 0.183 | 1.024e-04 | 3.27 | 0.55 | 0.275 to 0.650 | 100 |
| pfet_01v8_lvt | hotidle | -0.011 | 0.201 | 8.190e-05 | 4.00 | 0.4 | 0.200 to 0.400 | 60 |
| pfet_01v8_lvt | classical | 0.152 | 0.153 | 1.193e-04 | 2.20 | 1.8 | 0.275 to 1.800 | 410 |
| pfet_01v8_hvt | tt_025C_1v80 | 0.755 | 0.139 | 2.678e-04 | 1.84 | 1.8 | 0.900 to 1.800 | 250 |
| pfet_01v8_hvt | ss_n40C_1v28 | 0.499 | 0.162 | 2.207e-04 | 4.00 | 1.28 | 0.650 to 1.275 | 170 |
| pfet_01v8_hvt | nearvt | 0.187 | 0.212 | 1.417e-07 | 4.00 | 0.5 | 0.250 to 0.500 | 70 |
| pfet_01v8_hvt | subvt | 0.069 | 0.220 | 3.334e-09 | 4.00 | 0.35 | 0.175 to 0.350 | 50 |
| pfet_01v8_hvt | coldstart | 0.264 | 0.210 | 1.371e-06 | 4.00 | 0.55 | 0.275 to 0.650 | 100 |
| pfet_01v8_hvt | hotidle | 0.133 | 0.214 | 2.422e-08 | 4.00 | 0.4 | 0.200 to 0.400 | 60 |
| pfet_01v8_hvt | classical | 0.694 | 0.143 | 2.464e-04 | 2.16 | 1.8 | 0.825 to 1.800 | 270 |

The fits use the body planes -0.6, -0.5, -0.4, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4 V. You can load every fit from build/fit/fits.json with warmvt.device.fit.load, and the histograms of the left-out residuals are drawn under build/fit, one per device.

## Bounds and unusable points

Alpha ends at its upper bound of 4 in 130 of the 245 alpha-free fits (by region: nearvt 32, subvt 32, coldstart 30, hotidle 32, ss_n40C_1v28 4). Alpha ends at its lower bound of 0.5 in 1 of the 245 alpha-free fits (by region: subvt 1). Gamma is negative for pfet_01v8_hvt at -20 C in subvt (alpha free). Points without a positive current were left out of pfet_01v8_hvt at -40 C in subvt (alpha free, 4 points), pfet_01v8_hvt at -40 C in subvt (alpha = 1, 4 points).
