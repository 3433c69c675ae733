Made by `python -m warmvt lvf` at commit e81c1a88acd8.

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

The point is nand3_2, the combinational arc from A, at slew 53.5513 ns and load 301.8048 fF (point 0-12 of the index). Its late over early delay sigma is 4.2784 on the fall edge, the largest of the corner. The record holds 50 samples, seeds 1 to 50.
The rerun's samples differ from the record's by at most 0 %.

| kind | edge | figure | library | rerun | error (%) | result |
|---|---|---|---|---|---|---|
| delay | rise | late sigma (ns) | 317390.5 | 317390.5 | -3.89e-06 | pass |
| delay | rise | early sigma (ns) | 125951.5 | 125951.5 | -2.45e-05 | pass |
| delay | rise | mean shift (ns) | 8858.616 | 8858.585 | 0.000351 | pass |
| delay | rise | std dev (ns) | 204650.1 | 204650.1 | -5.79e-07 | pass |
| delay | rise | skewness | 1.085755 | 1.085755 | 1.63e-05 | pass |
| delay | fall | late sigma (ns) | 21659.89 | 21659.89 | 2.2e-05 | pass |
| delay | fall | early sigma (ns) | 5062.579 | 5062.579 | 4.67e-06 | pass |
| delay | fall | mean shift (ns) | 3259.911 | 3259.91 | 2.15e-05 | pass |
| delay | fall | std dev (ns) | 11606.49 | 11606.49 | -2.09e-07 | pass |
| delay | fall | skewness | 1.579184 | 1.579184 | -9.99e-06 | pass |
| transition | rise | late sigma (ns) | 501335.2 | 501335.2 | 9.36e-06 | pass |
| transition | rise | early sigma (ns) | 197996.4 | 197996.4 | -1.41e-06 | pass |
| transition | rise | mean shift (ns) | 13850.02 | 13850 | 0.000125 | pass |
| transition | rise | std dev (ns) | 322540.4 | 322540.4 | -1.39e-05 | pass |
| transition | rise | skewness | 1.092872 | 1.092872 | 3.85e-05 | pass |
| transition | fall | late sigma (ns) | 27355.62 | 27355.62 | -9.9e-07 | pass |
| transition | fall | early sigma (ns) | 6411.012 | 6411.011 | 1.92e-05 | pass |
| transition | fall | mean shift (ns) | 4200.997 | 4201.002 | -0.000116 | pass |
| transition | fall | std dev (ns) | 14687.42 | 14687.42 | -1.12e-05 | pass |
| transition | fall | skewness | 1.567312 | 1.567312 | 1.22e-05 | pass |
