Made by `python -m warmvt handcheck` at commit 1e9c3a49690a.

# Monte Carlo with mismatch

Each sample is one load of the cell's extracted netlist with the kit's mismatch switched on, after `setseed` with the run's base seed plus the sample's number. On that load it runs every arc at each ocv point, the first, middle and last slew and load of the library's index, in the side state whose delay the NLDM table holds there. Slew, load, side state and the ramped pin move with `alter`, and the first point is run again at the end of each sample, where it must give the same delay to the last bit. A run stops once the output passes its last slew threshold.

Before any sample runs, each point's nominal run must give the table's delay and transition within 0.5 %. Each device's delvto is then moved by its own vth sigma, and by half of it. The root sum of squares of the changes in ln(delay + T/2), widened by how far the half moves stray from a straight line, is s. The same from the time to the output's last slew threshold sizes the windows: the last of three tries covers that nominal time times exp(5 s). Two more tries follow, each running twice as long past the ramp's end as the try before it. A point with a sample that fails its last try gets no statistic and stands in signoff/pending.

## Device sigmas

The vth sigma of each device size of the six cells, measured on 100 seeded instances in one load a size and process (`python -m warmvt sigmas`, vds 0.05 V, vbs 0):

| device | W (um) | L (um) | tt_025C_1v80 (mV) | ss_n40C_1v28 (mV) | nearvt (mV) | subvt (mV) | coldstart (mV) | hotidle (mV) | seed |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 56.92 | 56.92 | 56.92 | 56.92 | 56.92 | 56.92 | 1 |
| nfet_01v8 | 0.52 | 0.15 | 44.21 | 44.21 | 44.21 | 44.21 | 44.21 | 44.21 | 2 |
| nfet_01v8 | 0.65 | 0.15 | 30.65 | 30.65 | 30.65 | 30.65 | 30.65 | 30.65 | 3 |
| pfet_01v8_hvt | 0.79 | 0.15 | 14.61 | 14.61 | 14.61 | 14.61 | 14.61 | 14.61 | 4 |
| pfet_01v8_hvt | 0.94 | 0.15 | 14.94 | 14.94 | 14.94 | 14.94 | 14.94 | 14.94 | 5 |
| pfet_01v8_hvt | 1 | 0.15 | 13.82 | 13.82 | 13.82 | 13.82 | 13.82 | 13.82 | 6 |

## nand3_2 at coldstart

- samples: 50, seeds 1 to 50
- ocv points: 54, of which 0 failed
- log-sigma of delay + T/2: 0.0198 to 0.4620
- mean over nominal, farthest from 1: 1.1518
- sample runs that needed a try past the first 3: 1 of 2700
- points whose delays cross zero: 0 of 54 (0 %)

| pin | output | side | slew (ns) | load (fF) | nominal delay (ns) | s | s of the stop | Monte Carlo log-sigma | mean over nominal | most tries | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | fall | B&C | 53.551 | 0.3018 | 420.24 | 0.3315 | 0.3470 | 0.3841 | 1.1326 | 2 | ok |
| A | fall | B&C | 53.551 | 20.01 | 1733.2 | 0.3770 | 0.3780 | 0.4421 | 1.1474 | 2 | ok |
| A | fall | B&C | 53.551 | 301.8 | 20493 | 0.3918 | 0.3868 | 0.4619 | 1.1518 | 2 | ok |
| A | fall | B&C | 16471 | 0.3018 | 9053.6 | 0.0419 | 0.0402 | 0.0565 | 0.9742 | 1 | ok |
| A | fall | B&C | 16471 | 20.01 | 11934 | 0.0398 | 0.0414 | 0.0530 | 0.9905 | 2 | ok |
| A | fall | B&C | 16471 | 301.8 | 30771 | 0.1805 | 0.2284 | 0.2129 | 1.0922 | 2 | ok |
| A | fall | B&C | 6.7077e+05 | 0.3018 | 1.3399e+05 | 0.0556 | 0.0525 | 0.0760 | 0.9202 | 1 | ok |
| A | fall | B&C | 6.7077e+05 | 20.01 | 2.2954e+05 | 0.0487 | 0.0463 | 0.0662 | 0.9541 | 1 | ok |
| A | fall | B&C | 6.7077e+05 | 301.8 | 3.8979e+05 | 0.0408 | 0.0393 | 0.0548 | 0.9770 | 1 | ok |
| A | rise | B&C | 53.551 | 0.3018 | 10508 | 0.3335 | 0.3367 | 0.3350 | 1.0204 | 2 | ok |
| A | rise | B&C | 53.551 | 20.01 | 47796 | 0.3365 | 0.3385 | 0.3372 | 1.0212 | 2 | ok |
| A | rise | B&C | 53.551 | 301.8 | 5.7937e+05 | 0.3373 | 0.3389 | 0.3380 | 1.0211 | 2 | ok |
| A | rise | B&C | 16471 | 0.3018 | 22173 | 0.0839 | 0.1264 | 0.1066 | 1.0085 | 3 | ok |
| A | rise | B&C | 16471 | 20.01 | 59546 | 0.2048 | 0.2525 | 0.2274 | 1.0164 | 3 | ok |
| A | rise | B&C | 16471 | 301.8 | 5.9145e+05 | 0.3204 | 0.3298 | 0.3246 | 1.0206 | 2 | ok |
| A | rise | B&C | 6.7077e+05 | 0.3018 | 4.504e+05 | 0.0227 | 0.0218 | 0.0216 | 0.9921 | 1 | ok |
| A | rise | B&C | 6.7077e+05 | 20.01 | 5.4351e+05 | 0.0204 | 0.0242 | 0.0219 | 0.9957 | 4 | ok |
| A | rise | B&C | 6.7077e+05 | 301.8 | 1.0771e+06 | 0.1075 | 0.1596 | 0.1326 | 1.0106 | 3 | ok |
| B | fall | A&C | 53.551 | 0.3018 | 558.35 | 0.3499 | 0.3563 | 0.4032 | 1.1309 | 2 | ok |
| B | fall | A&C | 53.551 | 20.01 | 1870.4 | 0.3789 | 0.3786 | 0.4438 | 1.1458 | 2 | ok |
| B | fall | A&C | 53.551 | 301.8 | 20626 | 0.3919 | 0.3868 | 0.4620 | 1.1517 | 2 | ok |
| B | fall | A&C | 16471 | 0.3018 | 10656 | 0.0394 | 0.0386 | 0.0524 | 0.9825 | 1 | ok |
| B | fall | A&C | 16471 | 20.01 | 13135 | 0.0376 | 0.0456 | 0.0508 | 0.9955 | 3 | ok |
| B | fall | A&C | 16471 | 301.8 | 31961 | 0.1819 | 0.2278 | 0.2116 | 1.0911 | 2 | ok |
| B | fall | A&C | 6.7077e+05 | 0.3018 | 1.8306e+05 | 0.0522 | 0.0503 | 0.0716 | 0.9546 | 1 | ok |
| B | fall | A&C | 6.7077e+05 | 20.01 | 2.7004e+05 | 0.0464 | 0.0448 | 0.0632 | 0.9697 | 1 | ok |
| B | fall | A&C | 6.7077e+05 | 301.8 | 4.3325e+05 | 0.0391 | 0.0381 | 0.0519 | 0.9828 | 1 | ok |
| B | rise | A&C | 53.551 | 0.3018 | 13549 | 0.3424 | 0.3423 | 0.3168 | 1.0289 | 2 | ok |
| B | rise | A&C | 53.551 | 20.01 | 51258 | 0.3386 | 0.3398 | 0.3146 | 1.0250 | 2 | ok |
| B | rise | A&C | 53.551 | 301.8 | 5.8352e+05 | 0.3374 | 0.3391 | 0.3142 | 1.0237 | 2 | ok |
| B | rise | A&C | 16471 | 0.3018 | 25177 | 0.1036 | 0.1432 | 0.1120 | 1.0143 | 3 | ok |
| B | rise | A&C | 16471 | 20.01 | 62997 | 0.2117 | 0.2564 | 0.2102 | 1.0198 | 2 | ok |
| B | rise | A&C | 16471 | 301.8 | 5.9557e+05 | 0.3207 | 0.3300 | 0.3007 | 1.0232 | 2 | ok |
| B | rise | A&C | 6.7077e+05 | 0.3018 | 4.6797e+05 | 0.0222 | 0.0215 | 0.0199 | 0.9950 | 1 | ok |
| B | rise | A&C | 6.7077e+05 | 20.01 | 5.478e+05 | 0.0203 | 0.0252 | 0.0198 | 0.9972 | 3 | ok |
| B | rise | A&C | 6.7077e+05 | 301.8 | 1.0812e+06 | 0.1080 | 0.1601 | 0.1160 | 1.0121 | 3 | ok |
| C | fall | A&B | 53.551 | 0.3018 | 576.12 | 0.3507 | 0.3558 | 0.4043 | 1.1232 | 2 | ok |
| C | fall | A&B | 53.551 | 20.01 | 1886.9 | 0.3779 | 0.3778 | 0.4433 | 1.1435 | 2 | ok |
| C | fall | A&B | 53.551 | 301.8 | 20640 | 0.3918 | 0.3867 | 0.4618 | 1.1514 | 2 | ok |
| C | fall | A&B | 16471 | 0.3018 | 11132 | 0.0386 | 0.0380 | 0.0513 | 0.9712 | 2 | ok |
| C | fall | A&B | 16471 | 20.01 | 13320 | 0.0376 | 0.0472 | 0.0524 | 0.9892 | 3 | ok |
| C | fall | A&B | 16471 | 301.8 | 32120 | 0.1824 | 0.2280 | 0.2141 | 1.0883 | 2 | ok |
| C | fall | A&B | 6.7077e+05 | 0.3018 | 1.9932e+05 | 0.0510 | 0.0494 | 0.0695 | 0.9277 | 1 | ok |
| C | fall | A&B | 6.7077e+05 | 20.01 | 2.7826e+05 | 0.0460 | 0.0445 | 0.0622 | 0.9494 | 1 | ok |
| C | fall | A&B | 6.7077e+05 | 301.8 | 4.3709e+05 | 0.0389 | 0.0380 | 0.0518 | 0.9706 | 2 | ok |
| C | rise | A&B | 53.551 | 0.3018 | 15311 | 0.3481 | 0.3460 | 0.3640 | 1.0069 | 2 | ok |
| C | rise | A&B | 53.551 | 20.01 | 53370 | 0.3402 | 0.3408 | 0.3543 | 1.0024 | 2 | ok |
| C | rise | A&B | 53.551 | 301.8 | 5.8625e+05 | 0.3375 | 0.3391 | 0.3513 | 1.0009 | 2 | ok |
| C | rise | A&B | 16471 | 0.3018 | 27019 | 0.1147 | 0.1529 | 0.1256 | 1.0030 | 2 | ok |
| C | rise | A&B | 16471 | 20.01 | 65178 | 0.2161 | 0.2589 | 0.2274 | 1.0016 | 2 | ok |
| C | rise | A&B | 16471 | 301.8 | 5.983e+05 | 0.3209 | 0.3301 | 0.3336 | 1.0008 | 2 | ok |
| C | rise | A&B | 6.7077e+05 | 0.3018 | 4.7704e+05 | 0.0220 | 0.0213 | 0.0226 | 0.9914 | 1 | ok |
| C | rise | A&B | 6.7077e+05 | 20.01 | 5.5044e+05 | 0.0202 | 0.0259 | 0.0218 | 0.9937 | 2 | ok |
| C | rise | A&B | 6.7077e+05 | 301.8 | 1.0841e+06 | 0.1084 | 0.1604 | 0.1184 | 0.9998 | 2 | ok |

## Sigma hand check

At one point a corner, the rising A input of nand3_2 at the middle slew and load of the index, each device's delvto is moved by its own vth sigma and by half of it. The root sum of squares of the changes in ln(delay + T/2) is the estimate, and 50 samples of that point alone give the Monte Carlo sigma (`python -m warmvt handcheck`). The band is the 99 % spread of a sample sigma at that count, from the chi-square distribution, widened both ways by the linearisation error, how far the root sum of squares of the straight-line parts of the moves, 4 half - full each, lies from the estimate. A band that would hold a factor of 2 either way fails the check.

| corner | point | slew (ns) | load (fF) | samples | Monte Carlo sigma | estimate | linearisation error | band | ratio | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A rise, 9-9 | 0.44017 | 17.06 | 50 | 0.0171 | 0.0154 | 2.9 % | 0.724 to 1.301 | 1.110 | pass |
| nearvt | A rise, 10-8 | 4189 | 45.09 | 50 | 0.1094 | 0.0886 | 10.9 % | 0.672 to 1.401 | 1.235 | pass |
| subvt | A rise, 11-10 | 1.4946e+05 | 39.5 | 50 | 0.1207 | 0.0948 | 13.6 % | 0.656 to 1.435 | 1.274 | pass |
| coldstart | A rise, 11-6 | 16471 | 20.01 | 50 | 0.0530 | 0.0348 | 28.7 % | 0.579 to 1.626 | 1.524 | pass |
| hotidle | A rise, 11-7 | 1322.7 | 29.11 | 50 | 0.1844 | 0.1579 | 9.0 % | 0.684 to 1.377 | 1.168 | pass |

## Seed rerun

The Monte Carlo of each cell and corner runs again with its base seed plus 10^6 (`python -m warmvt seedrerun`). The statistic is the geometric mean over the ocv points of the rerun's sigma of ln(delay + T/2) over the first run's. Its two-sided 99 % interval comes from 2000 bootstrap resamples with seed 1, each drawing whole samples of both runs, since a sample carries all its points. The check passes when the interval holds 1. The ratios of single points are listed and not judged.

| corner | cell | seeds | rerun seeds | points | geometric mean of the sigma ratio | 99 % interval | result |
|---|---|---|---|---|---|---|---|
| coldstart | nand3_2 | 1 to 50 | 1000001 to 1000050 | 54 | 0.9526 | 0.7846 to 1.1385 | pass |

Sigma ratio of each point of nand3_2 at coldstart:

| pin | output | point | first run | rerun | ratio |
|---|---|---|---|---|---|
| A | fall | 0-0 | 0.3841 | 0.3828 | 0.9966 |
| A | fall | 0-6 | 0.4421 | 0.4528 | 1.0242 |
| A | fall | 0-12 | 0.4619 | 0.4784 | 1.0357 |
| A | fall | 11-0 | 0.0565 | 0.0558 | 0.9871 |
| A | fall | 11-6 | 0.0530 | 0.0517 | 0.9747 |
| A | fall | 11-12 | 0.2129 | 0.1993 | 0.9358 |
| A | fall | 22-0 | 0.0760 | 0.0756 | 0.9951 |
| A | fall | 22-6 | 0.0662 | 0.0656 | 0.9911 |
| A | fall | 22-12 | 0.0548 | 0.0540 | 0.9855 |
| A | rise | 0-0 | 0.3350 | 0.3122 | 0.9319 |
| A | rise | 0-6 | 0.3372 | 0.3142 | 0.9318 |
| A | rise | 0-12 | 0.3380 | 0.3153 | 0.9328 |
| A | rise | 11-0 | 0.1066 | 0.0857 | 0.8036 |
| A | rise | 11-6 | 0.2274 | 0.1984 | 0.8728 |
| A | rise | 11-12 | 0.3246 | 0.3004 | 0.9254 |
| A | rise | 22-0 | 0.0216 | 0.0206 | 0.9574 |
| A | rise | 22-6 | 0.0219 | 0.0190 | 0.8686 |
| A | rise | 22-12 | 0.1326 | 0.1085 | 0.8184 |
| B | fall | 0-0 | 0.4032 | 0.4089 | 1.0141 |
| B | fall | 0-6 | 0.4438 | 0.4568 | 1.0291 |
| B | fall | 0-12 | 0.4620 | 0.4786 | 1.0361 |
| B | fall | 11-0 | 0.0524 | 0.0550 | 1.0498 |
| B | fall | 11-6 | 0.0508 | 0.0532 | 1.0482 |
| B | fall | 11-12 | 0.2116 | 0.2035 | 0.9616 |
| B | fall | 22-0 | 0.0716 | 0.0741 | 1.0347 |
| B | fall | 22-6 | 0.0632 | 0.0653 | 1.0333 |
| B | fall | 22-12 | 0.0519 | 0.0544 | 1.0488 |
| B | rise | 0-0 | 0.3168 | 0.2822 | 0.8906 |
| B | rise | 0-6 | 0.3146 | 0.2830 | 0.8995 |
| B | rise | 0-12 | 0.3142 | 0.2836 | 0.9026 |
| B | rise | 11-0 | 0.1120 | 0.0902 | 0.8055 |
| B | rise | 11-6 | 0.2102 | 0.1807 | 0.8599 |
| B | rise | 11-12 | 0.3007 | 0.2699 | 0.8978 |
| B | rise | 22-0 | 0.0199 | 0.0180 | 0.9058 |
| B | rise | 22-6 | 0.0198 | 0.0170 | 0.8592 |
| B | rise | 22-12 | 0.1160 | 0.0953 | 0.8221 |
| C | fall | 0-0 | 0.4043 | 0.4041 | 0.9995 |
| C | fall | 0-6 | 0.4433 | 0.4542 | 1.0246 |
| C | fall | 0-12 | 0.4618 | 0.4783 | 1.0357 |
| C | fall | 11-0 | 0.0513 | 0.0519 | 1.0126 |
| C | fall | 11-6 | 0.0524 | 0.0513 | 0.9793 |
| C | fall | 11-12 | 0.2141 | 0.2019 | 0.9431 |
| C | fall | 22-0 | 0.0695 | 0.0703 | 1.0126 |
| C | fall | 22-6 | 0.0622 | 0.0626 | 1.0068 |
| C | fall | 22-12 | 0.0518 | 0.0522 | 1.0081 |
| C | rise | 0-0 | 0.3640 | 0.3301 | 0.9069 |
| C | rise | 0-6 | 0.3543 | 0.3244 | 0.9156 |
| C | rise | 0-12 | 0.3513 | 0.3228 | 0.9189 |
| C | rise | 11-0 | 0.1256 | 0.1273 | 1.0133 |
| C | rise | 11-6 | 0.2274 | 0.2212 | 0.9730 |
| C | rise | 11-12 | 0.3336 | 0.3093 | 0.9272 |
| C | rise | 22-0 | 0.0226 | 0.0200 | 0.8828 |
| C | rise | 22-6 | 0.0218 | 0.0203 | 0.9288 |
| C | rise | 22-12 | 0.1184 | 0.1204 | 1.0170 |
