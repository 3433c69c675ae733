Made by `python -m warmvt inverter` at commit a77784797b7f.

# Test inverter against the closed forms

The test inverter is an nfet and a pfet of the kit's tt models driven straight from a ramp source, 0 V at t = 0 rising linearly to VDD at t = T, with no coupling capacitor. The output is loaded by CL 50 fF and starts at VDD from the DC operating point. tphl is the time at which the output falls through VDD/2 less T/2, the time at which the input crosses VDD/2. The devices 01v8 are nfet_01v8 (W 0.65 um, L 0.15 um) with pfet_01v8 (W 1 um, L 0.15 um), and 01v8_lvt are nfet_01v8_lvt (W 0.65 um, L 0.15 um) with pfet_01v8_lvt (W 1 um, L 0.35 um). With bodies to the rails the nfet body is at 0 and the pfet body at VDD. With bodies to the gate both bodies are tied to the input, which is run at 0.5 V and below only, because a higher supply would forward-bias the junctions too far.

Each point is compared with equation 10 (bodies to the rails) or 15 (bodies to the gate) of "The Approximate Delay Equations of DTMOS Circuits, in the Case of Slow Input", sections 3 and 4, evaluated with the nfet's alpha = 1 fit from build/fit/fits.json of the supply's region at the point's temperature. The points at 1.8 V are compared with the classical fit as well, and those at 1.2 V (supply 1v20), where no region has its supply, with the classical fit only. The error is the closed form's delay over the ngspice delay, less 1, and the error without the pfet is taken the same way against the inverter without its pfet (see below). The flags are those of the closed forms, and a flagged point gives no value or keeps one outside its regime, so the median and worst errors are taken over unflagged points only. The errors gate nothing.

The ramp times are 2, 8, 32 times tau = CL VDD / Id(VDD), with Id from the same alpha = 1 fit (at Vbs = VDD for bodies to the gate), so that each supply holds points on both sides of the closed forms' regime. The transient's tmax is 1/50 of the smaller of T and the expected delay, which is the time that the nfet's alpha-free fit of the region takes from turn-on to the output's 50 % point in the ramp integration without the pfet. The first window ends 4 expected delays after the later of the ramp's end and that 50 % point. A point whose output has not crossed VDD/2 is run again with a window 4 times longer, 4 tries at most, and a point that never crosses is failed and has no value. Every point uses the tt models, which are those of the device sweeps behind the fits, so the ss_n40C_1v28 supply runs at its own supply and temperature with tt devices. The bodies never take a corner's bias.

## Points

| supply | devices | bodies | VDD (V) | temp (C) | T | ngspice | no pfet | fit region | closed form | error | error, no pfet | flags |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 01v8 | rails | 1.8 | 25 | 635 ps | 312.7 ps | 309.6 ps | tt_025C_1v80 | no value | no value | no value | not saturated |
| tt_025C_1v80 | 01v8 | rails | 1.8 | 25 | 635 ps | 312.7 ps | 309.6 ps | classical | no value | no value | no value | not saturated |
| tt_025C_1v80 | 01v8 | rails | 1.8 | 25 | 2.54 ns | 573.6 ps | 562.6 ps | tt_025C_1v80 | 518.7 ps | -9.57 % | -7.8 % | none |
| tt_025C_1v80 | 01v8 | rails | 1.8 | 25 | 2.54 ns | 573.6 ps | 562.6 ps | classical | 503.6 ps | -12.2 % | -10.5 % | none |
| tt_025C_1v80 | 01v8 | rails | 1.8 | 25 | 10.2 ns | 918.5 ps | 784.9 ps | tt_025C_1v80 | 730.8 ps | -20.4 % | -6.89 % | none |
| tt_025C_1v80 | 01v8 | rails | 1.8 | 25 | 10.2 ns | 918.5 ps | 784.9 ps | classical | 482.8 ps | -47.4 % | -38.5 % | none |
| tt_025C_1v80 | 01v8_lvt | rails | 1.8 | 25 | 521 ps | 248.4 ps | 241.3 ps | tt_025C_1v80 | no value | no value | no value | not saturated |
| tt_025C_1v80 | 01v8_lvt | rails | 1.8 | 25 | 521 ps | 248.4 ps | 241.3 ps | classical | no value | no value | no value | not saturated |
| tt_025C_1v80 | 01v8_lvt | rails | 1.8 | 25 | 2.08 ns | 411.3 ps | 371.4 ps | tt_025C_1v80 | 351.5 ps | -14.5 % | -5.35 % | none |
| tt_025C_1v80 | 01v8_lvt | rails | 1.8 | 25 | 2.08 ns | 411.3 ps | 371.4 ps | classical | 336.5 ps | -18.2 % | -9.41 % | none |
| tt_025C_1v80 | 01v8_lvt | rails | 1.8 | 25 | 8.34 ns | 540.3 ps | 238.9 ps | tt_025C_1v80 | 258.4 ps | -52.2 % | +8.14 % | none |
| tt_025C_1v80 | 01v8_lvt | rails | 1.8 | 25 | 8.34 ns | 540.3 ps | 238.9 ps | classical | 24.8 ps | -95.4 % | -89.6 % | none |
| ss_n40C_1v28 | 01v8 | rails | 1.28 | -40 | 1.61 ns | 803.1 ps | 799.4 ps | ss_n40C_1v28 | no value | no value | no value | not slow |
| ss_n40C_1v28 | 01v8 | rails | 1.28 | -40 | 6.43 ns | 2.075 ns | 2.069 ns | ss_n40C_1v28 | 1.945 ns | -6.3 % | -6 % | none |
| ss_n40C_1v28 | 01v8 | rails | 1.28 | -40 | 25.7 ns | 5.594 ns | 5.582 ns | ss_n40C_1v28 | 4.798 ns | -14.2 % | -14.1 % | none |
| nearvt | 01v8 | rails | 0.5 | 25 | 276 us | 80.44 us | 74.95 us | nearvt | no value | no value | no value | not saturated |
| nearvt | 01v8 | rails | 0.5 | 25 | 1.1 ms | 253.4 us | 185 us | nearvt | 205.2 us | -19 % | +10.9 % | none |
| nearvt | 01v8 | rails | 0.5 | 25 | 4.41 ms | 874 us | 285.3 us | nearvt | 225.7 us | -74.2 % | -20.9 % | none |
| nearvt | 01v8 | gate | 0.5 | 25 | 211 us | 36.33 us | 26.86 us | nearvt | no value | no value | no value | not saturated |
| nearvt | 01v8 | gate | 0.5 | 25 | 844 us | 121.4 us | 38.75 us | nearvt | 115.8 us | -4.56 % | +199 % | none |
| nearvt | 01v8 | gate | 0.5 | 25 | 3.38 ms | 446 us | -117.4 us | nearvt | -17.07 us | -104 % | -85.5 % | limit 25 |
| nearvt | 01v8_lvt | rails | 0.5 | 25 | 15.5 us | 5.929 us | 5.193 us | nearvt | no value | no value | no value | not saturated |
| nearvt | 01v8_lvt | rails | 0.5 | 25 | 62 us | 21.08 us | 13.82 us | nearvt | 13.68 us | -35.1 % | -0.975 % | none |
| nearvt | 01v8_lvt | rails | 0.5 | 25 | 248 us | 79.91 us | 27.72 us | nearvt | 22.56 us | -71.8 % | -18.6 % | none |
| subvt | 01v8 | rails | 0.35 | 25 | 4.61 ms | 1.587 ms | 1.15 ms | subvt | no value | no value | no value | not saturated |
| subvt | 01v8 | rails | 0.35 | 25 | 18.4 ms | 5.555 ms | 1.882 ms | subvt | 2.483 ms | -55.3 % | +32 % | none |
| subvt | 01v8 | rails | 0.35 | 25 | 73.7 ms | 21.03 ms | -3.396 ms | subvt | -577.3 us | -103 % | -83 % | limit 25 |
| subvt | 01v8 | gate | 0.35 | 25 | 3.66 ms | 870.1 us | 427.2 us | subvt | no value | no value | no value | not saturated |
| subvt | 01v8 | gate | 0.35 | 25 | 14.6 ms | 3.186 ms | 43.33 us | subvt | 1.393 ms | -56.3 % | +3.11e+03 % | none |
| subvt | 01v8 | gate | 0.35 | 25 | 58.5 ms | 12.39 ms | -6.501 ms | subvt | -3.095 ms | -125 % | -52.4 % | limit 25 |
| subvt | 01v8_lvt | rails | 0.35 | 25 | 145 us | 72.52 us | 54.1 us | subvt | no value | no value | no value | not saturated |
| subvt | 01v8_lvt | rails | 0.35 | 25 | 581 us | 270.7 us | 124.9 us | subvt | 114.9 us | -57.6 % | -8.01 % | none |
| subvt | 01v8_lvt | rails | 0.35 | 25 | 2.32 ms | 1.053 ms | 135.1 us | subvt | 149.9 us | -85.8 % | +11 % | none |
| coldstart | 01v8 | rails | 0.55 | -40 | 9.02 ms | 1.973 ms | 1.938 ms | coldstart | no value | no value | no value | not saturated |
| coldstart | 01v8 | rails | 0.55 | -40 | 36.1 ms | 5.738 ms | 5.084 ms | coldstart | 7.566 ms | +31.8 % | +48.8 % | none |
| coldstart | 01v8 | rails | 0.55 | -40 | 144 ms | 17.34 ms | 9.462 ms | coldstart | 11.28 ms | -34.9 % | +19.2 % | none |
| hotidle | 01v8 | rails | 0.4 | 125 | 19 us | 8.667 us | 6.461 us | hotidle | no value | no value | no value | not saturated |
| hotidle | 01v8 | rails | 0.4 | 125 | 75.9 us | 30.71 us | 12.66 us | hotidle | 10.12 us | -67 % | -20.1 % | none |
| hotidle | 01v8 | rails | 0.4 | 125 | 304 us | 116.3 us | -1.304 us | hotidle | -2.879 us | -102 % | +121 % | limit 25 |
| hotidle | 01v8 | gate | 0.4 | 125 | 14.4 us | 4.695 us | 2.952 us | hotidle | no value | no value | no value | not saturated |
| hotidle | 01v8 | gate | 0.4 | 125 | 57.7 us | 16.91 us | 3.917 us | hotidle | 5.002 us | -70.4 % | +27.7 % | none |
| hotidle | 01v8 | gate | 0.4 | 125 | 231 us | 64.63 us | -15.35 us | hotidle | -14.43 us | -122 % | -6.03 % | limit 25 |
| 1v20 | 01v8 | rails | 1.2 | 25 | 1.14 ns | 722.3 ps | 717 ps | classical | no value | no value | no value | not slow |
| 1v20 | 01v8 | rails | 1.2 | 25 | 4.56 ns | 1.767 ns | 1.761 ns | classical | 1.461 ns | -17.3 % | -17 % | none |
| 1v20 | 01v8 | rails | 1.2 | 25 | 18.2 ns | 4.647 ns | 4.634 ns | classical | 3.786 ns | -18.5 % | -18.3 % | none |

## Error per supply

A point compared with two fits counts twice. The median is of the magnitude of the error, and the worst error keeps its sign.

| supply | VDD (V) | temp (C) | points | flagged | failed | median error | worst error |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 25 | 12 | 4 | 0 | 19.3 % | -95.4 % |
| ss_n40C_1v28 | 1.28 | -40 | 3 | 1 | 0 | 10.3 % | -14.2 % |
| nearvt | 0.5 | 25 | 9 | 4 | 0 | 35.1 % | -74.2 % |
| subvt | 0.35 | 25 | 9 | 5 | 0 | 56.9 % | -85.8 % |
| coldstart | 0.55 | -40 | 3 | 1 | 0 | 33.4 % | -34.9 % |
| hotidle | 0.4 | 125 | 6 | 4 | 0 | 68.7 % | -70.4 % |
| 1v20 | 1.2 | 25 | 3 | 1 | 0 | 17.9 % | -18.5 % |

## PMOS current

Near and below threshold the PMOS still conducts while the NMOS discharges the output ("Characteristics of Depletion-Type CMOS Gates", Asano, Nose and Sakurai, section 3), so the discharge current is the difference of the two. The closed forms leave the PMOS current out. The no pfet column is the same point with the pfet removed and the output set to VDD by an initial condition. The change is the difference of the two delays over the magnitude of the ngspice delay, and the current ratio is that of the pfet's channel current to the nfet's at the output's 50 % point.

The pfet changes the delay by more than 10 % at these points.

| supply | devices | bodies | T | ngspice | no pfet | change | pfet/nfet current |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 01v8 | rails | 10.2 ns | 918.5 ps | 784.9 ps | +14.6 % | 0.0509 |
| tt_025C_1v80 | 01v8_lvt | rails | 8.34 ns | 540.3 ps | 238.9 ps | +55.8 % | 0.222 |
| nearvt | 01v8 | rails | 1.1 ms | 253.4 us | 185 us | +27 % | 0.319 |
| nearvt | 01v8 | rails | 4.41 ms | 874 us | 285.3 us | +67.4 % | 0.685 |
| nearvt | 01v8 | gate | 211 us | 36.33 us | 26.86 us | +26.1 % | 0.278 |
| nearvt | 01v8 | gate | 844 us | 121.4 us | 38.75 us | +68.1 % | 0.63 |
| nearvt | 01v8 | gate | 3.38 ms | 446 us | -117.4 us | +126 % | 0.882 |
| nearvt | 01v8_lvt | rails | 15.5 us | 5.929 us | 5.193 us | +12.4 % | 0.2 |
| nearvt | 01v8_lvt | rails | 62 us | 21.08 us | 13.82 us | +34.4 % | 0.549 |
| nearvt | 01v8_lvt | rails | 248 us | 79.91 us | 27.72 us | +65.3 % | 0.835 |
| subvt | 01v8 | rails | 4.61 ms | 1.587 ms | 1.15 ms | +27.5 % | 0.312 |
| subvt | 01v8 | rails | 18.4 ms | 5.555 ms | 1.882 ms | +66.1 % | 0.668 |
| subvt | 01v8 | rails | 73.7 ms | 21.03 ms | -3.396 ms | +116 % | 0.897 |
| subvt | 01v8 | gate | 3.66 ms | 870.1 us | 427.2 us | +50.9 % | 0.532 |
| subvt | 01v8 | gate | 14.6 ms | 3.186 ms | 43.33 us | +98.6 % | 0.824 |
| subvt | 01v8 | gate | 58.5 ms | 12.39 ms | -6.501 ms | +152 % | 0.952 |
| subvt | 01v8_lvt | rails | 145 us | 72.52 us | 54.1 us | +25.4 % | 0.408 |
| subvt | 01v8_lvt | rails | 581 us | 270.7 us | 124.9 us | +53.9 % | 0.741 |
| subvt | 01v8_lvt | rails | 2.32 ms | 1.053 ms | 135.1 us | +87.2 % | 0.919 |
| coldstart | 01v8 | rails | 36.1 ms | 5.738 ms | 5.084 ms | +11.4 % | 0.113 |
| coldstart | 01v8 | rails | 144 ms | 17.34 ms | 9.462 ms | +45.4 % | 0.441 |
| hotidle | 01v8 | rails | 19 us | 8.667 us | 6.461 us | +25.5 % | 0.325 |
| hotidle | 01v8 | rails | 75.9 us | 30.71 us | 12.66 us | +58.8 % | 0.655 |
| hotidle | 01v8 | rails | 304 us | 116.3 us | -1.304 us | +101 % | 0.883 |
| hotidle | 01v8 | gate | 14.4 us | 4.695 us | 2.952 us | +37.1 % | 0.426 |
| hotidle | 01v8 | gate | 57.7 us | 16.91 us | 3.917 us | +76.8 % | 0.736 |
| hotidle | 01v8 | gate | 231 us | 64.63 us | -15.35 us | +124 % | 0.917 |
