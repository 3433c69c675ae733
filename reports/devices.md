Made by `python -m warmvt devices` at commit dec836f3ba84.
# Device sweeps

Each device was swept in ngspice at process tt with the kit's models loaded once per device. Every temperature and drain voltage of a device is one dc sweep of the gate and body voltages in that session. The look-up tables under build/lut hold the drain current, gm and gds at every point. A pfet is given with its voltages referenced to the source and their signs turned, so forward body bias is a positive vbs for both types. The current is the drain terminal's, so at vgs 0 it includes the drain junction, to which the sweep gives no area (ad = as = 0).

| device | W (um) | L (um) |
|---|---:|---:|
| nfet_01v8 | 0.65 | 0.15 |
| nfet_01v8_lvt | 0.65 | 0.15 |
| pfet_01v8 | 1 | 0.15 |
| pfet_01v8_lvt | 1 | 0.35 |
| pfet_01v8_hvt | 1 | 0.15 |

The kit has no nfet_01v8_hvt model, so no such device is swept. pfet_01v8_lvt is binned from L 0.35 um, so it is swept at that length.

| axis | points |
|---|---|
| vgs | 0 to 1.8 V, 73 points |
| vds | 0.05, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.9, 1.2, 1.28, 1.8 V |
| vbs | -0.6 to 0.4 V, 11 points |
| temperature | -40, -20, 0, 25, 50, 85, 100, 125 C |

## Constant-current threshold

The gate voltage (mV) at which the drain current reaches 100 nA times W/L, at vds 0.05 V and vbs 0, interpolated on a log scale between grid points.

| device | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| nfet_01v8 | 747 | 729 | 713 | 694 | 676 | 652 | 642 | 626 |
| nfet_01v8_lvt | 661 | 646 | 631 | 613 | 596 | 572 | 563 | 547 |
| pfet_01v8 | 919 | 872 | 825 | 767 | 709 | 629 | 595 | 539 |
| pfet_01v8_lvt | 487 | 449 | 412 | 367 | 322 | 262 | 236 | 194 |
| pfet_01v8_hvt | 1031 | 990 | 948 | 897 | 847 | 777 | 748 | 699 |

## On and off current

Drain current (uA) at vgs = vds = 1.8 V and vbs 0.

| device | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| nfet_01v8 | 326.9 | 316.9 | 307.3 | 296.2 | 285.7 | 272.3 | 266.9 | 258.5 |
| nfet_01v8_lvt | 378.6 | 368.7 | 358.9 | 346.9 | 335.2 | 319.4 | 312.9 | 302.3 |
| pfet_01v8 | 170.8 | 174.6 | 178.3 | 183.0 | 187.5 | 193.7 | 196.2 | 200.4 |
| pfet_01v8_lvt | 167.3 | 165.3 | 163.6 | 161.9 | 160.5 | 159.1 | 158.6 | 158.1 |
| pfet_01v8_hvt | 121.7 | 125.5 | 129.3 | 133.7 | 138.0 | 143.5 | 145.7 | 149.2 |

Drain current (pA) at vgs 0, vds 1.8 V and vbs 0.

| device | -40 C | -20 C | 0 C | 25 C | 50 C | 85 C | 100 C | 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| nfet_01v8 | 0.0121 | 0.0143 | 0.0277 | 0.125 | 0.608 | 4.14 | 8.47 | 24.8 |
| nfet_01v8_lvt | 0.02 | 0.0679 | 0.3 | 1.65 | 7.08 | 38.7 | 72.6 | 186 |
| pfet_01v8 | 2.33 | 9.49 | 48.1 | 280 | 1.2e+03 | 6.28e+03 | 1.15e+04 | 2.87e+04 |
| pfet_01v8_lvt | 13.8 | 100 | 531 | 3.01e+03 | 1.23e+04 | 5.78e+04 | 9.89e+04 | 2.11e+05 |
| pfet_01v8_hvt | 1.51 | 1.51 | 1.51 | 1.52 | 1.58 | 3.25 | 7.17 | 34.6 |

lut_sample.csv is a sample of the nfet_01v8 table at 25 C, every fourth gate voltage at three drain and three body voltages, in the tables' own format.
