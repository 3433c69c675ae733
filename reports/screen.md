Made by `python -m warmvt screen` at commit 243caba39d01.

# DC level screen

Each of the 6 cells was set in every input state at every corner of signoff/warmvt.limits.toml, and a DC operating point was solved on its Magic-extracted netlist. An output passes within 2 % of vdd from its rail. A disabled three-state output is not judged.

| corner       | vdd (V) | temp (C) | VPB (V) | VNB (V) | worst cell | worst state   | worst error (%) | result |
| -------------|---------|----------|---------|---------|------------|---------------|-----------------|------- |
| tt_025C_1v80 | 1.8     | 25       | 1.8     | 0       | nand3_2    | A&B&C         | 0.00            | pass   |
| ss_n40C_1v28 | 1.28    | -40      | 1.28    | 0       | a22oi_1    | !A1&A2&!B1&B2 | 0.00            | pass   |
| nearvt       | 0.5     | 25       | 0.5     | 0       | a22oi_1    | !A1&A2&!B1&B2 | 0.00            | pass   |
| subvt        | 0.35    | 25       | 0.35    | 0       | a22oi_1    | !A1&A2&!B1&B2 | 0.04            | pass   |
| coldstart    | 0.55    | -40      | 0.45    | 0.1     | a22oi_1    | A1&!A2&!B1&B2 | 0.00            | pass   |
| hotidle      | 0.4     | 125      | 0.7     | -0.3    | mux2i_1    | A0&A1&!S      | 0.15            | pass   |

The run judged 228 outputs of 240 states.
