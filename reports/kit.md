Made by `python -m warmvt kit` at commit 1e9c3a49690a.

# Errors against the kit's tables

signoff's reference check reads every delay and slew entry of a library whose index lies within the kit's table of the same arc. It writes the library's value (own_ps) and the kit's table read at the same slew and load (kit_ps) to models/reference.CORNER.csv under build/signoff. The error of an entry is (own - kit) / kit, in percent of the kit's value, which is the definition behind signoff's kit median of the delays and slews. The tables give, per cell and table, the median and the 90th percentile of the error's magnitude (by linear interpolation between ranks) and the worst error with its sign. One histogram a cell and corner, of its delay and slew errors, is written under build/report/kit and is not committed.

## tt_025C_1v80

The library is the CI sample's (`python -m warmvt build`), and the csv is written by `signoff run signoff/warmvt.toml`.

The entries are read from build/signoff/warmvt/models/reference.tt_025C_1v80.csv. Their median error is 5.738 % over 5112 entries, and signoff's report.json gives 5.738 %.

| cell | table | entries | median (%) | 90th percentile (%) | worst (%) |
|---|---|---|---|---|---|
| buf_1 | cell_fall | 110 | 10.10 | 16.24 | +18.42 |
| buf_1 | cell_rise | 110 | 12.59 | 16.51 | +17.63 |
| buf_1 | fall_transition | 110 | 1.16 | 5.87 | +9.28 |
| buf_1 | rise_transition | 110 | 15.86 | 17.07 | +19.01 |
| buf_1 | delays and slews | 440 | 10.30 | 16.54 | +19.01 |
| clkinv_8 | cell_fall | 294 | 5.22 | 12.98 | -13.63 |
| clkinv_8 | cell_rise | 294 | 6.03 | 15.33 | -16.58 |
| clkinv_8 | fall_transition | 294 | 10.07 | 17.21 | -18.98 |
| clkinv_8 | rise_transition | 294 | 12.42 | 18.23 | -20.02 |
| clkinv_8 | delays and slews | 1176 | 7.27 | 17.39 | -20.02 |
| ebufn_4 | cell_fall | 160 | 10.60 | 16.83 | +23.16 |
| ebufn_4 | cell_rise | 160 | 6.25 | 14.23 | -17.28 |
| ebufn_4 | fall_transition | 160 | 10.08 | 17.84 | +32.39 |
| ebufn_4 | rise_transition | 160 | 9.72 | 17.48 | +28.54 |
| ebufn_4 | delays and slews | 640 | 9.02 | 16.89 | +32.39 |
| nand3_2 | cell_fall | 714 | 2.89 | 5.10 | +8.27 |
| nand3_2 | cell_rise | 714 | 8.42 | 15.08 | +21.68 |
| nand3_2 | fall_transition | 714 | 4.54 | 7.09 | -9.13 |
| nand3_2 | rise_transition | 714 | 4.87 | 14.20 | +17.55 |
| nand3_2 | delays and slews | 2856 | 4.93 | 12.09 | +21.68 |

| cell | histogram |
|---|---|
| buf_1 | build/report/kit/tt_025C_1v80/buf_1.png |
| clkinv_8 | build/report/kit/tt_025C_1v80/clkinv_8.png |
| ebufn_4 | build/report/kit/tt_025C_1v80/ebufn_4.png |
| nand3_2 | build/report/kit/tt_025C_1v80/nand3_2.png |

## ss_n40C_1v28

signoff/pending leaves this corner out of the libraries of build/lib/ci and build/lib/cells, because its kit median misses the specification's 10 %. For this report alone, the four CI cells are characterised at the corner into build/lib/kit, which only signoff/kit.toml reads (`python -m warmvt characterise --corners ss_n40C_1v28 --out build/lib/kit`), and the csv is written by `signoff run signoff/kit.toml --only reference`. The kit median measured there is 14.85 %, against the specification's 10 %.

The entries are read from build/signoff/kit/models/reference.ss_n40C_1v28.csv. Their median error is 14.849 % over 3336 entries, and signoff's report.json gives 14.849 %.

| cell | table | entries | median (%) | 90th percentile (%) | worst (%) |
|---|---|---|---|---|---|
| buf_1 | cell_fall | 60 | 4.23 | 8.63 | -13.58 |
| buf_1 | cell_rise | 60 | 6.47 | 12.87 | -17.51 |
| buf_1 | fall_transition | 60 | 20.97 | 29.05 | -29.27 |
| buf_1 | rise_transition | 60 | 14.84 | 19.03 | +20.44 |
| buf_1 | delays and slews | 240 | 10.49 | 23.37 | -29.27 |
| clkinv_8 | cell_fall | 156 | 10.27 | 21.14 | -23.36 |
| clkinv_8 | cell_rise | 156 | 11.79 | 20.98 | -22.67 |
| clkinv_8 | fall_transition | 156 | 18.48 | 22.93 | -23.71 |
| clkinv_8 | rise_transition | 156 | 22.23 | 23.00 | -24.94 |
| clkinv_8 | delays and slews | 624 | 15.85 | 22.79 | -24.94 |
| ebufn_4 | cell_fall | 168 | 6.40 | 11.08 | +21.28 |
| ebufn_4 | cell_rise | 168 | 10.24 | 17.63 | -18.80 |
| ebufn_4 | fall_transition | 168 | 17.25 | 26.50 | -28.33 |
| ebufn_4 | rise_transition | 168 | 13.46 | 28.33 | +29.49 |
| ebufn_4 | delays and slews | 672 | 10.03 | 23.53 | +29.49 |
| nand3_2 | cell_fall | 450 | 22.19 | 33.16 | -35.67 |
| nand3_2 | cell_rise | 450 | 5.80 | 23.30 | +31.92 |
| nand3_2 | fall_transition | 450 | 31.92 | 35.21 | -35.47 |
| nand3_2 | rise_transition | 450 | 6.63 | 28.14 | +39.49 |
| nand3_2 | delays and slews | 1800 | 17.76 | 34.21 | +39.49 |

| cell | histogram |
|---|---|
| buf_1 | build/report/kit/ss_n40C_1v28/buf_1.png |
| clkinv_8 | build/report/kit/ss_n40C_1v28/clkinv_8.png |
| ebufn_4 | build/report/kit/ss_n40C_1v28/ebufn_4.png |
| nand3_2 | build/report/kit/ss_n40C_1v28/nand3_2.png |
