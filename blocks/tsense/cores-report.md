# Sizing of the cores

Written by `python3 -m hyatherm.sizing.cores` at commit 2dc96c1 on 2026-12-24. The reference's sizes are kept as they are. Every size was run at all five corners first. The equations were calibrated by one ngspice run of the starting choice at tt and 1.8 V, and the choices were checked with ngspice best first.

## Choice

| knob | value |
|---|---|
| alpha | 0.5 |
| beta | 0.125 |
| nb | 8 |
| nd | 2 |
| pb | 8 |
| pd | 8 |
| pc | 0.75 |

The copies carry alpha = 0.720 and beta = 0.116 of the reference current at tt and 22.5 C, read from ngspice, because width-scaled copies do not follow their width ratio.

## Equations against ngspice at tt, 1.8 V

| temp (C) | V_N eq (mV) | V_P eq (mV) | rail eq (mV) | V_diff eq (mV) | V_diff ngspice (mV) |
|---|---|---|---|---|---|
| -40 | 715 | 185 | 1273 | -530 | -618 |
| -27.5 | 710 | 215 | 1281 | -494 | -583 |
| -15 | 704 | 246 | 1290 | -458 | -548 |
| -2.5 | 700 | 277 | 1298 | -422 | -513 |
| 10 | 695 | 308 | 1307 | -387 | -477 |
| 22.5 | 691 | 339 | 1316 | -352 | -442 |
| 35 | 687 | 371 | 1325 | -316 | -406 |
| 47.5 | 684 | 403 | 1335 | -282 | -371 |
| 60 | 681 | 434 | 1345 | -246 | -336 |
| 72.5 | 678 | 466 | 1355 | -212 | -302 |
| 85 | 676 | 499 | 1366 | -177 | -269 |

## ngspice checks over -40 to 85 C

| corner | supply (V) | V_diff -40 / 85 C (mV) | slope (mV/C) | lin_err (C) | least Vds (mV) | idd max (nA) |
|---|---|---|---|---|---|---|
| tt | 1.6 | -619 / -270 | 2.80 | 0.79 | 112 (Mpc) | 152 |
| tt | 1.8 | -618 / -269 | 2.81 | 0.76 | 112 (Mpc) | 152 |
| tt | 2 | -618 / -268 | 2.81 | 0.76 | 112 (Mpc) | 152 |
| ss | 1.6 | -662 / -310 | 2.83 | 1.11 | 112 (Mpc) | 137 |
| ss | 1.8 | -661 / -309 | 2.83 | 1.09 | 112 (Mpc) | 137 |
| ss | 2 | -661 / -309 | 2.84 | 1.08 | 112 (Mpc) | 137 |
| ff | 1.6 | -576 / -228 | 2.79 | 0.49 | 111 (Mpc) | 167 |
| ff | 1.8 | -576 / -227 | 2.80 | 0.44 | 111 (Mpc) | 167 |
| ff | 2 | -576 / -226 | 2.81 | 0.41 | 111 (Mpc) | 168 |
| sf | 1.6 | -553 / -206 | 2.79 | 0.49 | 118 (Mpc) | 153 |
| sf | 1.8 | -553 / -204 | 2.81 | 0.40 | 118 (Mpc) | 153 |
| sf | 2 | -553 / -203 | 2.81 | 0.39 | 118 (Mpc) | 153 |
| fs | 1.6 | -690 / -341 | 2.81 | 1.11 | 105 (Mpc) | 151 |
| fs | 1.8 | -690 / -341 | 2.81 | 1.10 | 105 (Mpc) | 151 |
| fs | 2 | -690 / -340 | 2.81 | 1.09 | 105 (Mpc) | 151 |

## Sizes refused

A choice that draws one of these sizes is not ranked, because the kit's model for it stops ngspice at the corners named.

- pfet_01v8 W 1 um, L 8 um: ss

## Choices checked

| slack | choice | broken limits |
|---|---|---|
| -0.05 | alpha 0.5, beta 0.125, nb 8, nd 2, pb 8, pd 8, pc 0.75 | none |
