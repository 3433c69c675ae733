Made by `python -m warmvt playback` at commit a77784797b7f.

# Playback of the fits and the look-up table

The test inverter of reports/inverter.md is run in ngspice with its nfet replaced by a model of the nfet, and its delay is compared with that of the transistor inverter at the same point. The pfet pfet_01v8 (W 1 um, L 0.15 um) stays a transistor, both bodies are at the rails, the load is 50 fF and T is 4 times tau = CL VDD / Id(VDD) of the alpha-free fit. The error is the model's delay over the transistor's, less 1. The errors gate nothing.

The fits are played back as a B source between drain and source with current (beta/2)(Vgs - Vth)^alpha above Vth = Vth0 - gamma Vbs in saturation, times (2 - Vds/Vdsat)(Vds/Vdsat) below Vdsat = Vgs - Vth, and none below threshold. The body term is in the source but stays at zero here, because the bodies are at the rails. The fits are those of the supply's region at its temperature for nfet_01v8 in build/fit/fits.json.

| region | temp (C) | alpha mode | Vth0 (V) | gamma | beta (A/V^alpha) | alpha | vgs (V) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25 | free | 0.7299 | 0.1471 | 0.0005634 | 1.23 | 0.9 to 1.8 |
| tt_025C_1v80 | 25 | 1 | 0.7913 | 0.1247 | 0.0005624 | 1 | 0.9 to 1.8 |
| nearvt | 25 | free | 0.1688 | 0.2098 | 7.547e-07 | 4 | 0.25 to 0.5 |
| nearvt | 25 | 1 | 0.208 | 0.1792 | 1.242e-09 | 1 | 0.25 to 0.5 |
| subvt | 25 | free | 0.05442 | 0.2188 | 2.46e-08 | 4 | 0.175 to 0.35 |
| subvt | 25 | 1 | 0.1223 | 0.1689 | 6.672e-11 | 1 | 0.175 to 0.35 |

The look-up table is played back with the XSPICE table2D code model (bilinear in the value) on the drain current of nfet_01v8 over vgs and vds at vbs 0 from build/lut, at the point's temperature. A row of zero current at vds 0 is added, because the table starts at vds 0.05 V and the device carries no current without a drain voltage. The code model leaves its output unset outside its grid, so its inputs are clamped to the grid by B sources. ngspice sets trtol to 1 for every deck with an XSPICE device.

Neither model has any capacitance, so the transistor's gate-drain and drain junction charge is missing from every playback.

## Delays

| supply | VDD (V) | temp (C) | T | transistor | fit, alpha free | error | fit, alpha 1 | error | table | error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 25 | 1.18 ns | 414.4 ps | 392 ps | -5.41 % | 391.5 ps | -5.53 % | 411.8 ps | -0.627 % |
| nearvt | 0.5 | 25 | 22 us | 10.21 us | 10.91 us | +6.87 % | 75.46 us | +639 % | 10.13 us | -0.795 % |
| subvt | 0.35 | 25 | 746 us | 344.9 us | 367.3 us | +6.5 % | 1.829 ms | +430 % | 341.3 us | -1.04 % |
