Made by `python -m warmvt paper` at commit dec836f3ba84.

# Delay equations of DTMOS circuits

warmvt computes the fall delay of a DTMOS inverter with the equations of "The Approximate Delay Equations of DTMOS Circuits, in the Case of Slow Input" (Tamaru and Ikeda). An NMOS discharges CL from VDD while its gate follows a ramp of 0 to 100 % time T, and its drain current is the alpha-power law at alpha 1, Id = (beta/2)(Vgs - Vth), with Vth = Vth0 - gamma Vbs (equations 1 and 3). Equation 10 (section 3) is the plain device with its body at the source, equation 15 (section 4) the body-driven device, and equation 22 (section 5) the level-shifted device, whose body follows the input once it passes Vib. You call them as `warmvt.delay.closed_form.tphl(form, vdd, T, vth0, beta, cl, gamma, vib)`. warmvt.delay.ramp_ode integrates the same drain model for any alpha, with a triode branch below Vdsat = Vgs - Vth, and keeps the input at VDD once the ramp ends.

A point carries flags, and its number is a valid estimate only when it has none.

| flag | condition | forms | number |
|---|---|---|---|
| limit 24 | Vib > VDD sqrt(2 CL/(beta T)) + Vth0, so the output reaches VDD/2 before Vin reaches Vib | 22 | none |
| limit 25 | the delay is negative | all | kept |
| limit 26 | Vth0 < VDD (1/2 - sqrt(2 CL/(beta T))), derived again below | 22 | kept |
| not slow | the output reaches VDD/2 after the ramp ends, t0 + tn > T | all | none |
| not saturated | VDD/2 < Vin(t0 + tn) - Vth(t0 + tn), with the form's own Vth | all | none |

Limits 24 and 26 are stated for equation 22 in section 5, so they are tested on that form only. Form 22 rejects Vib below Vth0, because its derivation has the device on before the body moves.

## The paper's set

The set of section 6 is T 0.5 ns, Vth0 0.2 V, beta 1 mA/V, CL 50 fF, Vib 0.2 V and gamma 0.3. With Id = (beta/2)(Vgs - Vth) at alpha 1, beta must be in A/V, so that 2 CL/(beta T) is a pure number (0.2 for this set). The parameter table of the paper prints beta in mA/V^2, which is the unit of the square law and is taken here as 1 mA/V.

Each column holds the equation's own number in ns, and the flags beside it.

| VDD (V) | (10) | flags | (15) | flags | (22) | flags |
|---|---|---|---|---|---|---|
| 0.30 | 0.3069 | not slow | 0.2025 | not saturated | 0.2794 | not saturated, not slow |
| 0.35 | 0.2593 | not slow | 0.1659 | not saturated | 0.2318 | not saturated |
| 0.40 | 0.2236 | none | 0.1384 | not saturated | 0.1961 | not saturated |
| 0.45 | 0.1958 | none | 0.1171 | not saturated | 0.1683 | not saturated |
| 0.50 | 0.1736 | none | 0.09996 | not saturated | 0.1461 | not saturated |
| 0.55 | 0.1554 | none | 0.08598 | not saturated | 0.1279 | not saturated |
| 0.60 | 0.1403 | none | 0.07432 | not saturated | 0.1128 | not saturated |
| 0.65 | 0.1275 | none | 0.06446 | not saturated | 0.09996 | not saturated |
| 0.70 | 0.1165 | none | 0.05601 | not saturated | 0.08897 | not saturated |

The ramp integration at alpha 1 gives these delays in ns. Triode means that the device left saturation before the output reached VDD/2, and after ramp that the input had already stopped at VDD.

| VDD (V) | plain | body-driven | level-shifted |
|---|---|---|---|
| 0.30 | 0.3167 (after ramp) | 0.2025 (triode) | 0.2821 (after ramp) |
| 0.35 | 0.2595 (after ramp) | 0.1659 (triode) | 0.2318 (triode) |
| 0.40 | 0.2236 | 0.1384 (triode) | 0.1961 (triode) |
| 0.45 | 0.1958 | 0.1171 (triode) | 0.1683 (triode) |
| 0.50 | 0.1736 | 0.09996 (triode) | 0.1461 (triode) |
| 0.55 | 0.1554 | 0.08598 (triode) | 0.1279 (triode) |
| 0.60 | 0.1403 | 0.07432 (triode) | 0.1128 (triode) |
| 0.65 | 0.1275 | 0.06446 (triode) | 0.09996 (triode) |
| 0.70 | 0.1165 | 0.05601 (triode) | 0.08897 (triode) |

Where a closed-form point is valid, it differs from the integration by less than 1e-9 of its value.

## Saturation at the set

At the 50 % point the overdrive Vin - Vth of equation 10 is VDD sqrt(2 CL/(beta T)), 0.2236 V at 0.5 V, which is below VDD/2, so the plain device is saturated at every supply of the set. For equation 15 it is VDD sqrt((1 + gamma) 2 CL/(beta T)), 0.255 V at 0.5 V, and equation 22 with Vib = Vth0 gives 0.255 V. Both exceed VDD/2 at every supply, so every body-driven and level-shifted point of the paper's own set is flagged not saturated. The integration follows the device into triode, and at 0.5 V its body-driven delay differs from equation 15 by 1.6e-06 of its value. With CL 70 fF at 0.5 V the plain overdrive is 0.2646 V, so that point is not saturated either.

## Misprints in Table 1

The printed rows of Table 1 differ from the equations of the text. The values are at VDD 0.5 V, in ns, with the CMOS row's bare root added as if it were in ns. Vib = Vth0 in the set, so the LSDTMOS row with Vth read as Vth0 gives the same value there. The condition of the last row also writes Vth for Vib.

| where | printed | text | printed value | text value |
|---|---|---|---|---|
| CMOS row | no factor T before the root | equation 10 | 0.3972 | 0.1736 |
| LSDTMOS row | Vth where Vib belongs | equation 22 | 0.1461 | 0.1461 |
| last row | 2(Vth0 - VDD) for (2 Vth0 - VDD) | equation 23 | -0.1039 | 0.1461 |
| section 5(2) | t_a for t_n | interval tn < t < tb | no value | no value |

## Derivation notes

Equation 25 squares both sides of tphl >= 0 and so holds only where the first term of equation 22 is negative. Where that term is positive the delay is positive whatever the inequality says. warmvt therefore sets limit 25 when the delay itself is negative, and keeps the number.

Equation 20 integrates equation 19 from tb but drops the overdrive Vib - Vth0 that the device already has at tb, so the output does not start from Vb. Kept, it adds (Vib - Vth0)^2 inside the root of equation 21, which then reads (1 + gamma)(2 CL VDD^2/(beta T) - (Vib - Vth0)^2) + (Vib - Vth0)^2. Both agree where Vib = Vth0, as in the paper's set. warmvt evaluates equation 22 as derived again, and limit 24 then states exactly that the output is still above VDD/2 when Vin reaches Vib. These delays are at VDD 0.5 V and CL 40 fF in ns.

| Vib (V) | equation 22 as printed | derived again | flags | integration |
|---|---|---|---|---|
| 0.25 | 0.1314 | 0.1357 | none | 0.1357 |
| 0.30 | 0.125 | 0.1434 | none | 0.1434 |

Equation 26 follows from the printed equation 22 with Vib at the bound of limit 24, where the root is zero. Derived again, the 50 % point then falls exactly at tb, so the delay is positive where Vib >= VDD/2, which gives Vth0 >= VDD (1/2 - sqrt(2 CL/(beta T))) in place of the printed VDD (1/2 - gamma/(1 + gamma) sqrt(2 CL/(beta T))). At the set and 0.5 V the two bounds are 0.02639 V and 0.1984 V.

## Differences between the forms

Section 6 states that the DTMOS delay is about 0.14 to 0.17 ns below the CMOS delay, more at lower VDD, and that LSDTMOS is about 0.04 ns below CMOS. The equations at the set give smaller differences, in ns.

| VDD (V) | (10) - (15) | (10) - (22) |
|---|---|---|
| 0.30 | 0.1044 | 0.02749 |
| 0.35 | 0.09342 | 0.02749 |
| 0.40 | 0.08518 | 0.02749 |
| 0.45 | 0.07877 | 0.02749 |
| 0.50 | 0.07364 | 0.02749 |
| 0.55 | 0.06945 | 0.02749 |
| 0.60 | 0.06595 | 0.02749 |
| 0.65 | 0.06299 | 0.02749 |
| 0.70 | 0.06046 | 0.02749 |

The body-driven difference falls with VDD as stated, but is about half the stated figure. With Vib = Vth0 the level-shifted difference is T sqrt(2 CL/(beta T)) (1 - 1/sqrt(1 + gamma)) at every VDD. The next table gives the differences at two other values of gamma with the rest of the set unchanged. Neither gives both stated figures.

| gamma | (10) - (15) (ns) | (10) - (22) (ns) |
|---|---|---|
| 0.3 | 0.06046 to 0.1044 | 0.02749 |
| 0.5 | 0.08865 to 0.1521 | 0.04103 |
| 1.0 | 0.1369 to 0.2322 | 0.06549 |

## The paper's SPICE comparison

The paper simulated the CMOS and DTMOS circuits with BSIM3v3 (level 8) at VDD 0.5 V and the set above (section 6). It reads DTMOS as about 0.15 ns faster than CMOS from the waveforms. Its equations differ from its simulation by 0.05 ns at 0.7 V and 0.028 ns at 0.5 V, and by more again below 0.4 V. These are the paper's own figures and warmvt has not rerun that simulation.
