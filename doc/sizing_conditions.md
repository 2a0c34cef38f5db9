# Sizing conditions from the readout paper

The channel's injection stage is sized against two conditions of Krymsky,
Fomin and Cherepov, "Design features and some implementations of silicon
multiplexers for IR photodiode arrays" (Avtometriya). Condition (1) of section
1.2 asks that the input conductance of the injection transistor dominate the
detector, g·R_d ≫ 1, with g = qI/kT in weak inversion. Section 1.3.2 gives its
strict form, R_d ≥ 10/g. The kTC criterion of section 1.3.1 asks that the reset
noise of the input node stay below the shot noise of the background,
2·H_n·k·T·C1 ≪ q·I_ph·θ, with H_n = 1/2 in weak and 2/3 in strong inversion.
In the buffered scheme (the paper's Fig. 1c) the OTA raises the input
conductance to (1 + A)·g.

You work both conditions out with

    python -m escra.figures.sizing paper [--limits signoff/escra.limits.toml]

The command reads every `[[corner]]` of the locked limits file, takes its
`temp` and the bench conditions `iph`, `rd`, `cd`, `vbias` and `theta`, and
prints one column for each set of corners that share a temperature and
conditions. It then prints the paper's own operating points, worked with the
same formulas, and a list of the differences from the paper's figures. It
exits with 0 when it has printed, because a condition that fails is a result.
Bad input stops it with one line naming the parameter and exit code 2, before
anything is printed. Bad input is a missing limits file, one that does not
parse, a corner without a name, `temp` or one of the five parameters, a value
that is not a finite positive number, a temperature at or below −273.15 °C,
and `vbias = 0` (only the size of `vbias` is used).

## How the figures are formed

At each corner the injection current is I = iph + |vbias|/rd, the dark current
is I_dark = |vbias|/rd, C1 is `cd` and θ is `theta`. The conductance is the
paper's weak-inversion limit g = qI/kT, that is a slope factor of 1. A real
slope factor n > 1 divides g by n, so the R_d that the strict form needs and
both OTA gains (1 + A) grow about n times.

Plain direct injection takes the share g·R_d/(1 + g·R_d) of the photocurrent.
The OTA gain A that the buffered scheme needs for the specification's
injection efficiency of 0.98 is printed in two forms:

| Form | Equation | Meaning |
|---|---|---|
| (a) small-signal | (1 + A)·g·R_d/(1 + (1 + A)·g·R_d) = 0.98 | the paper's input conductance at the current I |
| (b) lit minus dark | 1 + A = (kT/q)·ln(I_lit/I_dark)/((1 − 0.98)·iph·R_d) | what the `injection_efficiency` row measures |

Form (b) follows the row's own definition (injected charge lit minus dark,
over iph·θ). From dark to lit (I_lit = I_dark + iph) the gate-source voltage of
the injection transistor moves by (kT/q)·ln(I_lit/I_dark), and the OTA divides
the move of the input node by 1 + A. The photocurrent lost in R_d is that move
over R_d, and it must be (1 − 0.98)·iph. Form (b) asks for more gain than (a)
because the transistor's mean conductance between dark and lit,
iph/((kT/q)·ln(I_lit/I_dark)) = 4.05 uS at 27 °C, is only 0.64 of g at I. Use
form (b) when you size the OTA for the row.

The paper gives no number for the "≪" of its kTC criterion. The command takes
a ratio q·I_ph·θ/(2·H_n·k·T·C1) of 10 or more as met, the same factor as the
strict form of (1). Note that the strict form of (1) corresponds to an
efficiency of 10/11 = 0.909, so the specification's 0.98 is the tighter
requirement on the buffered scheme.

## Results at the specification's point

All figures below were printed by `python -m escra.figures.sizing paper` from
`signoff/escra.limits.toml` (iph = 100 nA, rd = 400 kOhm, vbias = −25 mV,
cd = 1 pF, theta = 10 us at every corner). The corners tt, sf and fs share the
27 °C column.

| Figure | 27 °C | 125 °C | −40 °C |
|---|---|---|---|
| I_dark = \|vbias\|/rd (nA) | 62.5 | 62.5 | 62.5 |
| I = iph + \|vbias\|/rd (nA) | 162.5 | 162.5 | 162.5 |
| kT/q (mV) | 25.86 | 34.31 | 20.09 |
| g = qI/kT (uS) | 6.283 | 4.736 | 8.088 |
| 10/g (MOhm) | 1.592 | 2.111 | 1.236 |
| g·R_d | 2.513 | 1.894 | 3.235 |
| condition (1) strict, plain direct injection | fails | fails | fails |
| plain direct-injection efficiency | 0.715 | 0.655 | 0.764 |
| OTA gain A for (1) strict | 2.98 | 4.28 | 2.09 |
| OTA gain A for efficiency 0.98, (a) small-signal | 18.50 | 24.86 | 14.15 |
| OTA gain A for efficiency 0.98, (b) lit minus dark | 29.89 | 39.98 | 23.00 |
| q·I_ph·θ (C²) | 1.602e-31 | 1.602e-31 | 1.602e-31 |
| 2·H_n·k·T·C1, H_n = 1/2 (C²) | 4.144e-33 | 5.497e-33 | 3.219e-33 |
| kTC ratio, H_n = 1/2 | 38.66 (meets) | 29.15 (meets) | 49.77 (meets) |
| 2·H_n·k·T·C1, H_n = 2/3 (C²) | 5.525e-33 | 7.329e-33 | 4.292e-33 |
| kTC ratio, H_n = 2/3 | 29.00 (meets) | 21.86 (meets) | 37.33 (meets) |

Plain direct injection fails condition (1) at every corner, so the channel
needs the buffered scheme. The hot corner sets the OTA gain, about 40 by form
(b) with a slope factor of 1. The kTC criterion is met with a ratio of 21.9 or
more at every corner.

## Comparison with the paper's own figures

The paper's figures are quoted from sections 1.2, 2.1 and 2.2 and its Table 1.
The figures in the third column were printed by the same command,
`python -m escra.figures.sizing paper`, in its second table and its list of
differences.

| Paper's figure | This command | Difference |
|---|---|---|
| Table 1 g_m^-1 at 1.0e-7 A, 300 K: 1.2 and 0.4 MOhm | weak-inversion limit kT/(q·I_ph) = 258.5 kOhm | none, both are larger as the paper states |
| Table 1 g_m^-1 at 1.0e-7 A, 77 K: 480 and 140 kOhm | weak-inversion limit 66.4 kOhm | none, both are larger as the paper states |
| KT-3 usable with a large margin at θ ~100 us, I_ph = 1e-7 A, R_d above 1 MOhm | strict form needs 2.585 MOhm at 300 K and 0.664 MOhm at 77 K | at 300 K the strict form needs 2.59 times the paper's 1 MOhm, at 77 K 1 MOhm meets it |
| the same point, with Table 1's g_m^-1 | strict form needs 4 to 12 MOhm at 300 K, 1.4 to 4.8 MOhm at 77 K | above the paper's 1 MOhm in every case |
| plain direct injection fails at backgrounds of 1e-9 A or less | strict form needs 258.5 MOhm (300 K) and 66.4 MOhm (77 K) at 1e-9 A | the paper gives no R_d for this limit |
| buffered scheme fails at about 1e-11 A | at A = 100, strict form needs 256.0 MOhm (300 K) and 65.7 MOhm (77 K) at 1e-11 A | none, the factor of 100 between the two limits matches the OTA gain of up to 100 in the paper's footnote to section 1.2 |
| CMOS multiplexer, g_m = 3e-4 S at 77 K, usable by condition (4) with detectors of about 10 kOhm | 1/g_m = 3.33 kOhm, condition (4) with the factor 10 needs 33.3 kOhm | the paper's 10 kOhm gives g_a·R_d = 3, below the factor 10 |
| CMOS multiplexer, minimum R_d of 200 kOhm at θ = 100 us | not evaluated | this minimum comes from 1/f noise, condition (6), which the command does not work out |
| Fig. 5 caption, "g_m = 1.2 MOhm" (and 480, 400, 140 kOhm) | read as g_m^-1 | the caption gives a conductance in ohms, Table 1 gives the same numbers as g_m^-1 |

The paper's 1 MOhm for KT-3 is a statement on noise (readout limited by the
background fluctuations), not the strict form of (1). At 1 MOhm plain direct
injection takes a share of 0.795 of the photocurrent at 300 K and 0.938 at
77 K by the weak-inversion limit.
