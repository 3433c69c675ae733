Made by `python -m warmvt gamma` at commit a77784797b7f.
# Body-effect hand check

Two constant-current threshold runs in ngspice give the body-effect slope of each device at 25 C. Each run sweeps the gate in 1 mV steps at vds 0.05 V and finds the gate voltage where the drain current reaches 100 nA times W/L, once at vbs 0 and once at vbs -0.4 V. The slope (Vth(-0.4 V) - Vth(0))/0.4 V is gamma of Vth = Vth0 - gamma Vbs. It must have the sign of the gamma fitted above threshold (region classical, alpha free, 25 C) and lie within 30 % of it.

| device | Vth at vbs 0 (mV) | Vth at vbs -0.4 V (mV) | slope | fitted gamma | ratio | result |
|---|---:|---:|---:|---:|---:|---|
| nfet_01v8 | 693.8 | 762.8 | 0.1725 | 0.1392 | 0.807 | pass |
| nfet_01v8_lvt | 613.2 | 660.1 | 0.1172 | 0.0852 | 0.727 | pass |
| pfet_01v8 | 766.3 | 849.2 | 0.2073 | 0.1733 | 0.836 | pass |
| pfet_01v8_lvt | 366.6 | 441.8 | 0.1880 | 0.1534 | 0.816 | pass |
| pfet_01v8_hvt | 897.0 | 965.7 | 0.1717 | 0.1428 | 0.831 | pass |
