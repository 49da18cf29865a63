# Sizing of the cores

Written by `python3 -m hyatherm.sizing.cores` at commit 22d5973 on 2026-12-24. The reference's sizes are kept as they are. Every size was run at all five corners first. The equations were calibrated by one ngspice run of the starting choice at tt and 1.8 V, and the choices were checked with ngspice best first.

## Choice

| knob | value |
|---|---|
| alpha | 0.5 |
| beta | 0.125 |
| nb | 8 |
| nd | 2 |
| pb | 8 |
| pd | 8 |

The copies carry alpha = 0.720 and beta = 0.116 of the reference current at tt and 22.5 C, read from ngspice, because width-scaled copies do not follow their width ratio.

## Equations against ngspice at tt, 1.8 V

| temp (C) | V_N eq (mV) | V_P eq (mV) | rail eq (mV) | V_diff eq (mV) | V_diff ngspice (mV) |
|---|---|---|---|---|---|
| -40 | 716 | 178 | 1273 | -538 | -619 |
| -27.5 | 712 | 209 | 1281 | -503 | -583 |
| -15 | 707 | 241 | 1290 | -466 | -547 |
| -2.5 | 702 | 272 | 1298 | -429 | -511 |
| 10 | 697 | 304 | 1307 | -393 | -475 |
| 22.5 | 693 | 335 | 1316 | -358 | -439 |
| 35 | 690 | 367 | 1325 | -322 | -402 |
| 47.5 | 686 | 400 | 1335 | -286 | -367 |
| 60 | 683 | 432 | 1344 | -251 | -332 |
| 72.5 | 680 | 465 | 1354 | -215 | -297 |
| 85 | 678 | 497 | 1365 | -180 | -263 |

## ngspice checks over -40 to 85 C

| corner | supply (V) | V_diff -40 / 85 C (mV) | slope (mV/C) | lin_err (C) | least Vds (mV) | idd max (nA) |
|---|---|---|---|---|---|---|
| tt | 1.6 | -619 / -264 | 2.86 | 0.88 | 112 (Mpc) | 152 |
| tt | 1.8 | -619 / -263 | 2.86 | 0.85 | 112 (Mpc) | 152 |
| tt | 2 | -619 / -263 | 2.87 | 0.84 | 112 (Mpc) | 152 |
| ss | 1.6 | -653 / -303 | 2.81 | 1.07 | 113 (Mpc) | 137 |
| ss | 1.8 | -652 / -302 | 2.82 | 1.05 | 113 (Mpc) | 137 |
| ss | 2 | -652 / -301 | 2.82 | 1.04 | 113 (Mpc) | 137 |
| ff | 1.6 | -585 / -224 | 2.90 | 0.64 | 111 (Mpc) | 167 |
| ff | 1.8 | -585 / -223 | 2.91 | 0.59 | 111 (Mpc) | 168 |
| ff | 2 | -585 / -222 | 2.92 | 0.59 | 111 (Mpc) | 168 |
| sf | 1.6 | -551 / -197 | 2.85 | 0.57 | 117 (Mpc) | 153 |
| sf | 1.8 | -551 / -195 | 2.86 | 0.48 | 117 (Mpc) | 153 |
| sf | 2 | -551 / -194 | 2.86 | 0.47 | 117 (Mpc) | 153 |
| fs | 1.6 | -694 / -339 | 2.85 | 1.20 | 107 (Mn6) | 151 |
| fs | 1.8 | -694 / -338 | 2.86 | 1.18 | 107 (Mn6) | 151 |
| fs | 2 | -694 / -338 | 2.86 | 1.18 | 107 (Mn6) | 151 |

## Choices checked

| slack | choice | broken limits |
|---|---|---|
| -0.04 | alpha 0.5, beta 0.125, nb 8, nd 2, pb 4, pd 8 | Mpc Vds 100 mV at fs 1.6 V; Mpc Vds 100 mV at fs 1.8 V; Mpc Vds 100 mV at fs 2 V |
| -0.04 | alpha 0.25, beta 0.125, nb 8, nd 2, pb 4, pd 8 | Mpc Vds 100 mV at fs 1.6 V; Mpc Vds 100 mV at fs 1.8 V; Mpc Vds 100 mV at fs 2 V |
| -0.05 | alpha 0.5, beta 0.125, nb 8, nd 2, pb 4, pd 2 | Mpc Vds 100 mV at fs 1.6 V; Mpc Vds 100 mV at fs 1.8 V; Mpc Vds 100 mV at fs 2 V |
| -0.05 | alpha 0.25, beta 0.125, nb 8, nd 2, pb 4, pd 2 | Mpc Vds 100 mV at fs 1.6 V; Mpc Vds 100 mV at fs 1.8 V; Mpc Vds 100 mV at fs 2 V |
| -0.05 | alpha 0.5, beta 0.125, nb 8, nd 4, pb 4, pd 2 | Mpc Vds 100 mV at fs 1.6 V; Mpc Vds 100 mV at fs 1.8 V; Mpc Vds 100 mV at fs 2 V |
| -0.05 | alpha 0.5, beta 0.125, nb 4, nd 2, pb 4, pd 2 | Mpc Vds 100 mV at fs 1.6 V; Mpc Vds 100 mV at fs 1.8 V; Mpc Vds 100 mV at fs 2 V |
| -0.07 | alpha 0.25, beta 0.125, nb 8, nd 4, pb 4, pd 2 | Mpc Vds 100 mV at fs 1.6 V; Mpc Vds 100 mV at fs 1.8 V; Mpc Vds 100 mV at fs 2 V |
| -0.08 | alpha 0.5, beta 0.125, nb 8, nd 2, pb 8, pd 8 | none |
