Made by `python -m warmvt bodyhand` at commit 32abbc89ef0d.
# Body-current hand check

The body currents of clkinv_8 at coldstart (tt, vdd 0.55 V, -40 C, VPB 0.45 V, VNB 0.1 V) with A low are compared with a hand sum of the junction currents of the drain and source diodes of the extracted netlist's 20 transistors. The areas and perimeters are the netlist's, scaled by the kit's `.option scale=1e-06`, and the diode parameters are those of the kit's model cards at the bins that may hold each device.

Each junction is BSIM4's diode with diomod 1. Its saturation current comes from the area, the perimeter less the gate edge (permod 1) and the gate edge, scaled from tnom by the band gap and xtis, and it follows an exponential in njs up to the forward limit ijthsfwd. Beside it lies gmin (1e-15 S, the decks' option). The supply and body nets are at the corner's voltages, and the other nets at those of the op point (Y at 0.5499997 V).

The deck is the one that leakage runs, with node 0 moved to the pin whose current is taken, which leaves every voltage difference as it was. With node 0 at VGND, as leakage runs it, the few fA of a body pin flow through the devices' body resistors and are read with a roundoff of the order of the pin's voltage times the double precision epsilon times their conductance. That figure is shown and not judged. The simulated current must lie within 0.01 % of the hand sum.

| pin | simulated (A) | hand sum (A) | diode part (A) | gmin part (A) | ratio | as leakage records it (A) | result |
|---|---:|---:|---:|---:|---:|---:|---|
| VPB | 2.404747549e-15 | 2.404747549e-15 | 4.7510e-18 | 2.399997e-15 | 1.0000000000 | 2.413000e-15 | pass |
| VNB | 2.797110524e-15 | 2.797110524e-15 | -2.8872e-18 | 2.799998e-15 | 1.0000000000 | 2.787701e-15 | pass |

The diode part is 0.198 % of the sum at VPB and 0.103 % at VNB, so the body current at this point is almost all gmin. That share is more than the tolerance, so a diode part doubled or left out fails the check. A factor of 2 on either pin fails it, and so does a swap of VPB and VNB, whose hand sums lie 14.0 % apart.

| model | bins | jss (A/m2) | jsws (A/m) | jswgs (A/m) | njs | xtis | ijthsfwd (A) | tnom (C) | saturation factor at -40 C |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| nfet_01v8 | nshort_model.48 | 0.00275 | 6e-10 | 0 | 1.2928 | 2 | 0.1 | 30 | 1.7089e-05 |
| pfet_01v8_hvt | phighvt_model.32, phighvt_model.40 | 2.17e-05 | 8.2e-10 | 0 | 1.2556 | 2 | 0.1 | 30 | 1.2344e-05 |
