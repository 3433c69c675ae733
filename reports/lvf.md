Made by `python -m warmvt lvf` at commit 4ef6041c814c.

# LVF read-back

Each corner whose records under build/char/ci hold a Monte Carlo record is checked at one ocv point, the one with the largest late over early delay sigma over every sampled cell, arc, output edge and point of that corner. Both output edges of that arc are read there from CORNER.lib (early and late ocv_sigma) and CORNER.moments.lib (ocv_mean_shift, ocv_std_dev and ocv_skewness), for delay and transition, 20 values in all. The record's own seeds are run again at that point, each in a fresh ngspice session, and a lognormal is fitted to ln(delay + T/2) and ln(transition) by code apart from the builder's. Sigma is measured from the library's NLDM value, the mean shift too. Every value must lie within 1 % of the rerun's.

## Monte Carlo in build/lib/ci

| corner | library | cells with Monte Carlo | cells without |
|---|---|---|---|
| tt_025C_1v80 | tt_025C_1v80.lib | - | clkinv_8, buf_1, nand3_2, ebufn_4 |
| ss_n40C_1v28 | no library | - | - |
| nearvt | nearvt.lib | - | clkinv_8, buf_1, nand3_2, ebufn_4 |
| subvt | subvt.lib | - | clkinv_8, buf_1, nand3_2, ebufn_4 |
| coldstart | coldstart.lib | nand3_2 | clkinv_8, buf_1, ebufn_4 |
| hotidle | hotidle.lib | - | clkinv_8, buf_1, nand3_2 |

Monte Carlo is in the records of coldstart, and not in those of tt_025C_1v80, ss_n40C_1v28, nearvt, subvt, hotidle.

## coldstart

The point is nand3_2, the combinational arc from B, at slew 53.5513 ns and load 301.8048 fF (point 0-12 of the index). Its late over early delay sigma is 4.2775 on the fall edge, the largest of the corner. The record holds 50 samples, seeds 1 to 50.
The combinational arc of nand3_2 from A is in neither library, since its Monte Carlo failed, so none of its points is chosen.
The rerun's samples differ from the record's by at most 8.58e-05 %.

| kind | edge | figure | library | rerun | error (%) | result |
|---|---|---|---|---|---|---|
| delay | rise | late sigma (ns) | 291688.9 | 291688.9 | -1.36e-05 | pass |
| delay | rise | early sigma (ns) | 120725.3 | 120725.3 | 8.63e-06 | pass |
| delay | rise | mean shift (ns) | 13457.54 | 13457.58 | -0.000318 | pass |
| delay | rise | std dev (ns) | 192325.1 | 192325.1 | 1.47e-05 | pass |
| delay | rise | skewness | 0.9998531 | 0.9998531 | -1.44e-06 | pass |
| delay | fall | late sigma (ns) | 21797.84 | 21797.84 | -3.86e-06 | pass |
| delay | fall | early sigma (ns) | 5095.926 | 5095.927 | -2.16e-05 | pass |
| delay | fall | mean shift (ns) | 3277.472 | 3277.468 | 0.00012 | pass |
| delay | fall | std dev (ns) | 11680.78 | 11680.78 | 6.14e-06 | pass |
| delay | fall | skewness | 1.579264 | 1.579264 | 2.29e-05 | pass |
| transition | rise | late sigma (ns) | 459193.2 | 459193.1 | 2.95e-05 | pass |
| transition | rise | early sigma (ns) | 189165 | 189165 | 7.84e-06 | pass |
| transition | rise | mean shift (ns) | 20987.81 | 20987.75 | 0.00029 | pass |
| transition | rise | std dev (ns) | 302111.6 | 302111.5 | 2.35e-05 | pass |
| transition | rise | skewness | 1.006728 | 1.006728 | 1.35e-05 | pass |
| transition | fall | late sigma (ns) | 27355.64 | 27355.64 | -1.35e-05 | pass |
| transition | fall | early sigma (ns) | 6411.009 | 6411.009 | 7.62e-06 | pass |
| transition | fall | mean shift (ns) | 4201.013 | 4201.016 | -6.17e-05 | pass |
| transition | fall | std dev (ns) | 14687.43 | 14687.43 | 3.29e-06 | pass |
| transition | fall | skewness | 1.567313 | 1.567313 | 2.87e-05 | pass |
