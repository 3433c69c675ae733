Made by `python -m warmvt between` at commit 1e9c3a49690a.

# Reported points between grid values

Each point is one where a delay table was seen to miss between grid values. The table is read from the library of build/lib/ci at its corner and compared with direct ngspice, run as the unseen-point gate runs it. The bound is 5 % or 2 ps, whichever is larger. A miss that signoff/pending lists under own:between is shown as a listed miss.

| corner | cell | table | slew, load | table | ngspice | error (%) | bound (ns) | result |
|---|---|---|---|---|---|---|---|---|
| hotidle (extrapolation) | clkinv_8 A | cell_rise | 2.395e+04 ns, 14.07 fF | 3.297 ns | 4.30766 ns | 23.46 | 0.2154 | listed miss |
| hotidle (extrapolation) | clkinv_8 A | cell_rise | 1.819e+04 ns, 7.66 fF | -43.8654 ns | -43.1166 ns | 1.74 | 2.156 | pass |
| hotidle (extrapolation) | clkinv_8 A | cell_rise | 1.193e+04 ns, 1.47 fF | -7.7473 ns | -7.59259 ns | 2.04 | 0.3796 | pass |
