Made by `python -m warmvt bodycurrent` at commit 1e9c3a49690a.

# Body current

Currents of VPB and VNB of every cell of the CI libraries, from the records that `characterise` wrote. The static figures are op points in every input state. The switching figures are the peaks of one transient per arc and input edge, at the grid point nearest the middle of the index, run to the energy tail. A corner with bias is run again at the same supply and temperature with VPB at vdd and VNB at 0 V. Currents keep ngspice's sign, positive into the bias source. A static current of a few fA carries the simulator's roundoff, 0.3 % for VPB of clkinv_8 with A low at coldstart against the exact figure of the body-current hand check (reports/body_hand_check.md). Each row gives the cell with the largest magnitude at its corner and, beside it, that cell's largest figure at zero bias, which the gate compares it with.

At forward bias a cell is refused when a pin's static current reaches 10 times its value at zero bias, when a switching peak reaches 10 times the same arc's peak at zero bias, or when the static current reaches 1 % of an arc's average supply current while switching. The switching peaks are displacement current through the gate and junction capacitances and are as large at zero bias, so they are held to their zero-bias value only. Reverse bias is reported and never refused.

| corner | pin | static (A) | at zero bias (A) | cell, state | switching peak (A) | at zero bias (A) | cell, arc |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | VPB | -1.8e-11 | no bias | clkinv_8, A | 6.7e-05 | no bias | clkinv_8, A fall |
| tt_025C_1v80 | VNB | 1.85e-14 | no bias | nand3_2, A&B&!C | -6.81e-05 | no bias | ebufn_4, TE_B fall three_state_enable (!A) |
| nearvt | VPB | -1.01e-14 | no bias | ebufn_4, A&TE_B | 1.34e-09 | no bias | ebufn_4, TE_B fall three_state_enable (A) |
| nearvt | VNB | 6.94e-15 | no bias | nand3_2, A&B&!C | -1.4e-09 | no bias | ebufn_4, TE_B fall three_state_enable (!A) |
| subvt | VPB | -8.25e-15 | no bias | ebufn_4, A&TE_B | -2.35e-11 | no bias | clkinv_8, A rise |
| subvt | VNB | 5.69e-15 | no bias | nand3_2, A&B&!C | -1.89e-11 | no bias | ebufn_4, TE_B fall three_state_enable (!A) |
| coldstart | VPB | -4.18e-15 | -6.97e-15 | clkinv_8, A | -4.18e-10 | -4.62e-10 | clkinv_8, A rise |
| coldstart | VNB | 2.79e-15 | 4.4e-15 | clkinv_8, !A | -3.17e-10 | -2.95e-10 | nand3_2, C rise (A&B) |
| hotidle | VPB | -7.32e-11 | -2.65e-11 | clkinv_8, A | 1.76e-09 | 2.13e-09 | clkinv_8, A fall |
| hotidle | VNB | 6.07e-11 | 4.18e-11 | nand3_2, A&B&!C | 6.48e-10 | 7.42e-10 | nand3_2, C fall (A&B) |

The largest switching peak over its own arc's average supply current (disable arcs, whose output the pull moves, left out), and the least factor by which a forward-biased corner stays under a limit of the gate:

| corner | bias | peak over supply | at zero bias | least margin to a limit | verdict |
|---|---|---|---|---|---|
| tt_025C_1v80 | none | 69 % | no bias |  | reported, no bias |
| nearvt | none | 136 % | no bias |  | reported, no bias |
| subvt | none | 106 % | no bias |  | reported, no bias |
| coldstart | forward, fbbp 0.1 V, fbbn 0.1 V | 243 % | 446 % | 4.34 (nand3_2 VNB peak of A rise (B&C) against zero bias) | pass |
| hotidle | reverse, fbbp -0.3 V, fbbn -0.3 V | 41 % | 38 % |  | reported, reverse bias |
