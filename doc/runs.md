# Run records

Every figure in the documents comes from one of the runs below. Sign-off runs were made from the project's root
with a clean build of the named commit.

| run | commit | date | command | what it gave |
|---|---|---|---|---|
| S1 | dd411bb | 2026-12-23 | `make netlist layout && signoff run signoff/tsense.toml -v` | SIGNOFF OPEN; tsense_ref passes drc, lvs and pex (35 devices, 2677 um2, 308 fF of wiring); every start-up row met; fault open_startup caught |
| C1 | dda794a | 2026-12-23 | `git clone` to a new folder, then `taskset -c 0,1 env -u HOME CI=true bash .ci/run` | exit 0 in 3 min 39 s; 43 tests passed; SIGNOFF OPEN |
| Z1 | a0825c2 | 2026-12-23 | `python3 -m hyatherm.sizing.reference --maxfev 6` | `blocks/tsense/sizing.json` and `sizing-report.md` (6 evaluations) |
| F1 | f5b218d, with the 1.6 V rows added in the working tree | 2026-12-23 | `make layout && signoff sim signoff/tsense.toml startup` | first start-up pull-down (Mnl gate on vss): startup at 1.6 V and -40 C missed, settle_err 77 % to 99 % at tt, ss, ff and sf; its tt deck run again with x probed gave x = 0.80 V in the zero-current state and a start at about 2.3 ms |
| F2 | ac188c7 | 2026-12-23 | `signoff run signoff/tsense.toml -v` | trapezoidal integration: startup 3.36 % at sf, -40 C, because iout of the ramp run alternated by 3.4 % from step to step with every node settled; the bench now uses Gear integration |
| S2 | 5fe448a | 2026-12-24 | `rm -rf build && make netlist layout && signoff run signoff/tsense.toml -v` | SIGNOFF OPEN; every start-up row met, worst startup 0.00022 % (ss, -40 C), startup_hot 0.00057 % (tt, 85 C), startup_supply 0.00083 % (ff, -40 C, 2.0 V); fault open_startup caught at 99.99 %. The 0.057 % and 0.086 % of S1 were the tolerance of the ON operating point, which the bench now solves at reltol 1e-5 |
| M1 | 5fe448a | 2026-12-24 | `signoff sim signoff/tsense.toml startup --samples 20 --seed 278061066 --corner tt --at temp=-40 --at vdd=1.6` | ON point and both start-ups on one instance: settle_err 2.4e-6 % to 0.0039 % over 20 samples, I_on 2.40 to 16.23 nA, every run within 1 % of I_on after 0.69 ms |
| M2 | be71e49 (the first signed-off sizing), with the iref bench of f37e44f in the working tree | 2026-12-24 | `signoff sim signoff/tsense.toml iref --samples 20 --corner tt` and `signoff sim signoff/tsense.toml iref` | before the change: iref_sigma 35.0 % (iout 5.01 to 17.82 nA), iref_line 29.88 to 31.53 %/V over the corners at 27 C, 42.67 %/V at tt and -40 C |
| T1 | e249848 | 2026-12-24 | `python3 blocks/tsense/study/topology.py` | line sensitivity of single devices, stacks of four and self-cascode units, in `doc/design_review.rst` |
| Z2 | 255e9f1 | 2026-12-24 | `python3 -m hyatherm.sizing.reference --maxfev 24` | `blocks/tsense/sizing.json` and `sizing-report.md` (24 evaluations, seed 1): 12.51 nA, Pelgrom estimate 3.99 %, 1.00 %/V, 0.883 ms to 1 % at ss, -40 C, 1.6 V on the schematic |
| S3 | 13b609b | 2026-12-24 | `make netlist layout && signoff run signoff/tsense.toml -v` | SIGNOFF OPEN; tsense_ref passes drc, lvs (48 devices) and pex (8491 um2, 958 fF of wiring); every start-up row, startup_mc, iref_sigma and iref_line met; fault open_startup caught at 99.99 % |
| M3 | 13b609b | 2026-12-24 | `signoff sim signoff/tsense.toml iref --samples 20 --corner tt`, and the review's `signoff sim signoff/tsense.toml startup --samples 20 --seed 278061066 --corner tt --at temp=-40 --at vdd=1.6` | after the change: iref_sigma 2.94 % (iout 11.80 to 12.93 nA), line 1.00 to 1.08 %/V over the samples; settle_err 0.00074 % to 0.0058 % over the review's 20 samples |
| C2 | 179b023 | 2026-12-24 | `git clone` to a new folder, then `taskset -c 0,1 env -u HOME CI=true bash .ci/run` | exit 0 in 4 min 29 s; 99 tests passed, 1 listed miss (equation 7); SIGNOFF OPEN |
| K1 | 22d5973 | 2026-12-24 | `python3 -m hyatherm.sizing.cores --workers 5` | `blocks/tsense/sizing.json` (cores part) and `cores-report.md`: 96 choices ranked, the 8th checked (alpha width 0.5, beta width 0.125, Mnb W 8, Mnd W 2, Mpb W 8, Mpd W 8) holds every limit at every corner and supply; the first 7 missed Mpc's 100 mV at fs. |
| A1 | 8ad77f4 | 2026-12-24 | `python3 blocks/tsense/study/readings.py` | Mna's drain on vdd or vn: V_N 751.3 mV, 8.98 nA in Mnb; in series with I1: 955.5 mV, 0.022 nA |
| R5 | 8ad77f4 | 2026-12-24 | `python3 blocks/tsense/study/rail.py` | supply sensitivity against 1 to 16 native segments at tt and sf, in `doc/topology.md` |
| E1 | 8ad77f4 | 2026-12-24 | `python3 -m pytest -s tests/test_equations.py -k "16 or 17 or 18 or rail or margin"` | equations 16, 17, 18, the rail and Mnc's drain against the block's operating point at tt, 27 C, in `doc/topology.md` |
| S4 | 9c37c66 | 2026-12-24 | `make netlist layout && signoff run signoff/tsense.toml -v` | SIGNOFF OPEN; tsense_ref as in S3; the block's rows met on the schematic (table below); goal vdiff_margin_mc met at 250 mV (least of 40 samples) |
| X1 | 9c37c66 | 2026-12-24 | `signoff sim signoff/tsense.toml op --corner ss --at temp=-40 --at vdd=1.6`, the same at 2.0 V, and `--corner ff --at temp=85` at 1.6 V and 2.0 V | crossings of the schematic: ss, -40 C, 1.6 V: idd 115.6 nA, iout 10.16 nA, V_P 119 mV, V_N 781 mV; ff, 85 C, 1.6 V: idd 167.2 nA, iout 15.38 nA, V_P 505 mV, V_N 730 mV; 2.0 V within 2 mV of 1.6 V. tempsweep at both corners and supplies is run by row vdiff_margin in S4 |
| C3 | f206431 | 2026-12-24 | `git clone` to a new folder in /work, then `taskset -c 0,1 env -u HOME CI=true bash .ci/run` | exit 0 in 9 min 29 s; 182 tests passed, 1 listed miss (equation 7); SIGNOFF OPEN with the lock check passing |
| C4 | a93fed4 | 2026-12-24 | the same as C3 | exit 0 in 14 min 15 s, of which pytest took 8 min 6 s; 184 tests passed, 1 listed miss (equation 7); SIGNOFF OPEN with the lock check passing |
| T2 | 87fa884 | 2026-12-24 | `python3 blocks/tsense/study/ratio_one.py` | K = 4 against K = 1 at tt, 1.8 V: V_diff at 27 C moves +149.8 mV (equation 18 +82.9 mV), slope +0.269 mV/C; tf_err through the K = 4 line 56.53 C, lin_err 0.845 to 1.149 C, slope and least \|V_diff\| inside their limits; in `doc/topology.md` |
| O1 | 9597b2b | 2026-12-24 | `python3 -m hyatherm.sizing.optimise` in a fresh worktree, after `make netlist` | `blocks/tsense/sizing.json` (cores part) and `sizing-report.md`: 164 evaluations (120 search, 4 rounded, 40 with N = 5 and K = 4 held), 17 refused because a model failed its parameter check at some corner; lin_err at tt 0.277 C, least \|V_diff\| 66.5 mV, Mpc Vds 100.3 mV at fs, 2.0 V; 31 min on 5 cores. The same search at 3f70426 gave the same costs in every evaluation but wrote N and K as 5.0 and 4.0, so its files were not kept |
| T3 | 72cffd2 | 2026-12-24 | `python3 blocks/tsense/study/ratio_one.py` | K = 4 against K = 1 on the optimised sizing at tt, 1.8 V: V_diff at 27 C moves +153.4 mV (equation 18 +84.0 mV), slope +0.301 mV/C; tf_err through the published function 0.28 to 53.47 C; lin_err 0.277 to 0.812 C; V_diff crosses zero at 85 C; in `doc/topology.md` |
| S5 | dcf0046 | 2026-12-24 | `make netlist layout && signoff run signoff/tsense.toml -v` | SIGNOFF OPEN; tsense_ref as in S3; the block's rows met on the schematic with the optimised cores (table below); faults open_startup (99.99 %), wide_triode (idd_typ 2312 nA) and ptat_ratio_one (tf_err 53.5 C) caught |
| C5 | 113cd12 | 2026-12-24 | the same as C3 | exit 0 in 13 min 3 s, of which pytest took 7 min 16 s; 242 tests passed, 1 listed miss (equation 7); SIGNOFF OPEN with the lock check passing and the faults open_startup, wide_triode and ptat_ratio_one caught |
| C6 | c5594d4 | 2026-12-24 | the same as C3 | exit 0 in 14 min 4 s, of which pytest took 7 min 58 s; 242 tests passed, 1 listed miss (equation 7); SIGNOFF OPEN with the lock check passing and the faults open_startup, wide_triode and ptat_ratio_one caught |
| P1 | 0b0231e | 2026-12-24 | `git clone` to a new folder in /work, then `make netlist layout && signoff run signoff/primitives.toml -v` | SIGNOFF PASS; the eight test instances pass drc, lvs and pex; mirror_ratio_err 5.3e-8 % (tt worst), dvbe_temp_err 0.39 C (ss worst); both ring faults caught; the stretch rows and areas in `doc/primitives.md` |
| X2 | 0b0231e | 2026-12-24 | in the clone of P1, `signoff sim signoff/primitives.toml BENCH --corner ss --at temp=-40` for every bench, and `--corner ff --at temp=85 --at vdd=1.6` (without `--at vdd` for pair, mim, xres and dvbe, which take no supply) | crossings of the primitives, in `doc/primitives.md`; every bench ran and mirror_ratio_err and dvbe_temp_err held. No bench of the primitives sets a passive beside a transistor, so the pairing of res and cap with the other device corner has no circuit to act on; the ss and ff corners set res and cap high and low with their own devices |
| I1 | 0b0231e | 2026-12-24 | in the clone of P1, `python3 -m hyatherm.benches.ideality` | n = 1.011826 from one pnp_05v5_W3p40L3p40 at tt, 27 C, 125 nA to 1 uA; wrote `blocks/primitives/dvbe_ideality.json` unchanged |
| Q1 | fc0edbc | 2026-12-24 | after `make netlist layout`, `signoff sim signoff/primitives.toml pair --samples 20 --corner tt --schematic`, `signoff sim signoff/primitives.toml mim --schematic`, and `python3 -m pytest -s tests/test_pair.py tests/test_mim.py tests/test_xres.py tests/test_dvbe.py tests/test_stack_bench.py` | schematic beside the extracted figures of P1: pair offset sigma 1.025 mV (the test's own 20 seeded draws 1.025 mV, Pelgrom 1.338 mV); MIM 824.18, 936.24 and 719.85 fF at tt, ss and ff against 824.00 fF by hand; resistor 126.17 kOhm against 128.56 kOhm by hand, 94.63 kOhm with three segments; seven outer units read 22.74 C off (23.00 C by hand); stack over one L 20 um device 0.905 and 0.956, a two-segment chain 1.742 and 1.941 |
| Z3 | 2ab82b9 | 2026-12-24 | `python3 -m hyatherm.sizing.reference --workers 3` | `blocks/tsense/sizing.json` (reference part) and `sizing-report.md` in the kit's compatibility mode: the devices of Z2 again (12.51 nA, Pelgrom estimate 3.99 %, 1.00 %/V, 0.883 ms), equation 7 17.04 nA in place of 16.49 nA, start-up times of some candidates moved by up to 0.24 ms; 9 min 30 s on 3 workers |
| M4 | 80eec0f | 2026-12-24 | `signoff sim signoff/tsense.toml iref --samples 20 --corner tt --at temp=-40,85 --at vdd=1.6,2.0` | stretch row iref_sigma_temp on the extracted tsense_ref: sigma/mean 4.00 % at -40 C and 1.6 V, 3.98 % at -40 C and 2.0 V, 2.38 % at 85 C at both supplies, against 2.94 % at 27 C and 1.8 V (run M3) |
| K2 | 2dc96c1 | 2026-12-24 | `make netlist && python3 -m hyatherm.sizing.cores --workers 3` | `blocks/tsense/sizing.json` (cores part) and `cores-report.md`: pfet_01v8 W 1 um, L 8 um refused (model fails at ss), so 96 of 288 choices refused; of the other 192, the first checked (alpha width 0.5, beta width 0.125, Mnb W 8, Mnd W 2, Mpb W 8, Mpd W 8, Mpc W 0.75) holds every limit at every corner and supply, lin_err 0.76 C at tt; 15 min 47 s on 3 workers, most of it technology parameters with an empty cache |
| O2 | aade4b9 | 2026-12-24 | `make netlist && python3 -m hyatherm.sizing.optimise --workers 3` | `blocks/tsense/sizing.json` (cores part) and `sizing-report.md`: the equations' sizing of K2 worked out again in the same run and taken as the start (lin_err 0.768 C); 164 evaluations (120 search, 4 rounded, 40 with N = 7 and K = 4 held), 1 refused because a model failed its parameter check at some corner; lin_err at tt 0.287 C, least \|V_diff\| 114.8 mV, Mpc Vds 100.2 mV at fs, 2.0 V, supply sensitivity 1.09 C/V at sf; 52 min 23 s on 3 workers |
| TF1 | 1f20d66 | 2026-12-24 | `make transfer` | `blocks/tsense/transfer.spice` fitted to the schematic of run O2 at tt, 1.8 V: tf_v0 -349.91 mV, tf_s 2.987 mV/C |
| T4 | f38a7c1 | 2026-12-24 | `python3 blocks/tsense/study/ratio_one.py` | K = 4 against K = 1 on the sizing of run O2 at tt, 1.8 V: V_diff at 27 C moves +155.0 mV (equation 18 +84.0 mV), slope +0.317 mV/C; tf_err through the published function 0.29 to 57.04 C; lin_err 0.287 to 0.907 C; least \|V_diff\| 6.3 mV at 85 C; in `doc/topology.md` |
| V1 | f38a7c1 | 2026-12-24 | `python3 -m pytest -s tests/test_shorts.py` | supply sensitivity as drawn 0.60 (tt), 0.49, 0.75, 1.08 (sf), 0.35 C/V; with Mprc shorted drain to source 1.45 (tt), 1.30, 1.61, 1.93 (sf), 1.19 C/V, past the 1.5 C/V of row supply_sens_max at ff and sf. Mn5c shorted drain to source moves V_diff at tt and 27 C by 1.43 mV at 1.8 V and 2.0 V, against a sigma of 5.18 mV over 40 mismatch samples (seeds 1 and 2, 20 copies each) |
| S6 | f38a7c1 | 2026-12-24 | `make netlist layout && signoff run signoff/tsense.toml -v`, on 3 cores | SIGNOFF OPEN in 3 min 50 s; tsense_ref as in S3; the block's rows met on the schematic with the cores of run O2 (table below); goals vdiff_margin_mc (165.1 mV) and supply_sens_max (1.08 C/V) met; faults open_startup (99.99 %), wide_triode (idd_typ 3089 nA) and ptat_ratio_one (tf_err 57.1 C) caught |
| C7 | 19ea2a6 | 2026-12-24 | the same as C3 | exit 0 in 18 min 45 s, of which pytest took 11 min 22 s; 370 passed, 1 listed miss (equation 7); SIGNOFF PASS for primitives, with both ring faults caught; SIGNOFF OPEN for tsense with the lock check passing and the faults open_startup, wide_triode and ptat_ratio_one caught |
| C8 | 899cdff | 2026-12-24 | the same as C3 | exit 0 in 20 min 36 s, of which pytest took 12 min 42 s; 367 passed, 1 listed miss (equation 7); SIGNOFF PASS for primitives, with both ring faults caught; SIGNOFF OPEN for tsense with the lock check passing and its three faults caught |
| SU1 | 7408471 | 2026-12-24 | `signoff sim signoff/tsense.toml startup --schematic --corner C --at temp=-40 --samples 0` for C in tt, ss, ff, sf and fs, the same with `--at vdd=1.6` at tt and ss, `signoff sim signoff/tsense.toml startup --schematic --corner tt --samples 20 --at temp=-40 --at vdd=1.6`, and `signoff run signoff/tsense.toml --only faults -v` | start-up of the whole block on the schematic at -40 C, from 1.6 V to 2.0 V: settle_err 0.046 % (ff) to 0.157 % (ss, 1.6 V), vdiff_settle 0.0058 C (ff) to 0.0205 C (ss, 1.6 V), iout_final at least 10.15 nA over the corners, every run within 1 % of I_on after 1.16 ms to 1.41 ms (ss, 1.6 V) against 0.883 ms for the cell alone (run Z3); over 20 samples settle_err 0.058 % to 0.140 %, vdiff_settle 0.0072 C to 0.0189 C and iout_final at least 10.05 nA; fault open_startup caught at 99.99 % at every corner |
| TF2 | 167417a | 2026-12-24 | `make transfer` | `blocks/tsense/transfer.spice` fitted to the extracted block at tt, 1.8 V: tf_v0 -348.95 mV, tf_s 2.978 mV/C (TF1 on the schematic: -349.91 mV, 2.987 mV/C) |
| B1 | 39de475 | 2026-12-24 | `make netlist layout && signoff run signoff/tsense.toml -v`, on 8 cores | SIGNOFF PASS in about 4 min; tsense passes drc, lvs (89 devices, 5 ports) and pex (21285 um2, 2019 fF of wiring); every block row met after extraction (table below); faults short_vn_vp (LVS: ports vp and vn shorted), wide_triode, ptat_ratio_one and open_startup caught |
| XB1 | 39de475 | 2026-12-24 | after `make netlist layout`, `signoff sim signoff/tsense.toml op startup --samples 0 -j 3` with `--corner ss --at temp=-40 --at vdd=1.6 --out build/signoff/cross_ss`, with `--corner ff --at temp=85 --at vdd=1.6 --out build/signoff/cross_ff` and with `--corner sf,fs --at temp=-40,85 --at vdd=1.6,2.0 --out build/signoff/cross_sf_fs`, then `signoff sim build/cross/tsense_cross.toml op startup --corner ff_chigh,ff,ss_clow,ss --at temp=-40 --at vdd=1.6 --samples 0 -j 3 --out build/signoff/cross_rescap`, and `python3 -c 'import sys; from hyatherm.benches.settle import settle_times; print(settle_times(sys.argv[1]))' FOLDER` on the folder of each start-up run | crossings of the extracted block (tables below): every case holds idd_max, op_on, startup, startup_on and startup_vdiff, with the largest settle_err 0.192 % and the slowest 1 % settling 1.457 ms at ss, -40 C, 1.6 V. ff devices with res and cap high, and ss devices with both low, give the figures of the locked ff and ss corners to the last digit, because the extracted block holds fixed wiring capacitors and no kit resistor or capacitor |
| SC1 | 39de475 | 2026-12-24 | after `make netlist layout`, `signoff sim signoff/tsense.toml op tempsweep supply startup --schematic -j 3 --out build/signoff/sc_all` | every row of the four benches on the schematic at its own corners, points and samples, in 5 min 8 s on 3 cores; every block row met (table below), tf_err 0.641 C through the transfer function fitted to the extracted block |
| C9 | a5e0269 | 2026-12-24 | the same as C3 | exit 0 in 28 min 54 s, of which pytest took 15 min 32 s; 408 passed, 1 listed miss (equation 7); SIGNOFF PASS for primitives and for tsense, with the lock check passing and the faults short_vn_vp, wide_triode, ptat_ratio_one and open_startup caught |
| C10 | ad16c62 | 2026-12-24 | the same as C3 | exit 0 in 24 min 8 s, of which pytest took 11 min 42 s; 408 passed, 1 listed miss (equation 7); SIGNOFF PASS for primitives and for tsense. C9 ran while helper simulations shared the machine, so C10 is the time to quote |
| SP1 | 00e2745 | 2026-12-24 | `make netlist && python3 blocks/tsense/study/split.py` | V_diff of the schematic with the matched pairs split into halves at the widths drawn, against whole devices, -40 C to 85 C at 1.8 V: the wider device halved (B D B) moves it 21.37 mV at tt and 20.07 mV to 22.59 mV over the corners, slope +0.38 % to +0.52 %; both devices halved (B D D B) moves it 1.53 mV at tt and 0.86 mV (fs) to 2.19 mV (ff, sf), slope -0.20 % to -0.43 % |
| C11 | 39ba9e3 | 2026-12-24 | the same as C3 | exit 0 in 25 min 1 s, of which pytest took 12 min 35 s; 408 passed, 1 listed miss (equation 7); SIGNOFF PASS for primitives and for tsense |
| C12 | fee8e67 | 2026-12-24 | the same as C3 | exit 0 in 25 min 6 s, of which pytest took 12 min 12 s; 537 passed, 1 listed miss (equation 7); SIGNOFF PASS for primitives and for tsense, lef and rebuilt included |
| C13 | 1324f3c | 2026-12-25 | `git clone` to a new folder in /tmp, then `taskset -c 0,1 env -u HOME bash .ci/run` (without CI=true, which nothing reads) | exit 0 in 22 min 55 s, of which pytest took 11 min 34 s; 537 passed, 1 listed miss (equation 7); SIGNOFF PASS for primitives and for tsense, lef and rebuilt included |
| VA1 | e1315f1 | 2026-12-24 | `make check-model`, and `python3 -m pytest tests/test_model.py -v` | the behavioural model `blocks/tsense/tsense.va`, fitted by `make model` at 18a881c, against the extracted block at tt: every figure within its limit (table below), V_diff at most 0.015 C off (85 C, 1.6 V), idd 0.062 % and iout 0.057 %; 56 tests passed in 18 s |
| VA2 | 0b82091 | 2026-12-24 | `make check-model`, on the model that `python3 -m hyatherm.model fit` wrote at 557f8ec | the model with Rp and Rn fitted at -40, 27 and 85 C: all 42 figures within their limits, V_diff at most 0.015 C off, currents 0.087 %, resistances 0.32 % (table below) |
| MC1 | 96f390b | 2026-12-24 | `make mc` (`signoff sim signoff/tsense.toml tempsweep --corner tt --samples 500 -j 8`, seeds 1 to 500, then `python3 -m hyatherm.benches.mc`) | 500 samples of the extracted block at tt in 153 s with 8 cores, which two helper runs shared; every sample within 1.5 C and within 1 C of its own line; one-point trim at most 0.637 C; untrimmed at most 4.69 C; `doc/mc/tt.csv` |
| MC2 | bb0cf62 | 2026-12-24 | `make mc-corners JOBS=4` (`signoff sim signoff/tsense.toml tempsweep --samples 500 -j 4`, seeds 1 to 500 at each corner) | 2500 samples in 1634 s with 4 cores while other runs shared the machine; every sample within 1 C of its own line; one-point trim at most 1.259 C (ff) and within 1 C for 65.8 % (ff) to 100 % (tt) of the samples; `doc/mc/corners.csv` |
| MC3 | ef615d4 | 2026-12-24 | `make mc-corners` (`signoff sim signoff/tsense.toml tempsweep --samples 500 -j 8`, seeds 1 to 500 at each corner) | MC2 again on an idle machine: 2500 samples in 701 s with 8 cores, every figure equal to MC2's; `doc/mc/corners.csv` |
| DS1 | e7ce28f | 2026-12-24 | `make datasheet DATASHEET_JOBS=8` | SIGNOFF PASS for tsense, lef and rebuilt included, in 4 min 22 s for the whole target; `doc/datasheet.md` and its four plots, with the Monte Carlo records of MC1 and MC3 |
| DS2 | 89e16d0 | 2026-12-24 | `taskset -c 2-7 make datasheet DATASHEET_JOBS=6` | DS1 again after the LEF abstract's new obstruction: SIGNOFF PASS for tsense, every figure of the datasheet as in DS1, in 5 min 42 s on 6 cores beside a CI run |

## S1: start-up rows after extraction

| row | limit | worst | where |
|---|---|---|---|
| startup | <= 1 % | 0.00023 % | ss, -40 C |
| startup_on | >= 1 nA | 8.25 nA | ss, -40 C |
| startup_hot | <= 1 % | 0.057 % | sf, 85 C |
| startup_on_hot | >= 1 nA | 10.19 nA | ss, 85 C |
| startup_supply | <= 1 % | 0.086 % | sf, 85 C, 1.6 V |
| startup_on_supply | >= 1 nA | 7.51 nA | ss, -40 C, 1.6 V |

With the fault open_startup planted, startup reads 99.99 % at every corner.

## S3: the self-cascode reference after extraction

| row | limit | worst | where |
|---|---|---|---|
| startup | <= 1 % | 0.0037 % | ss, -40 C |
| startup_on | >= 1 nA | 10.20 nA | ss, -40 C |
| startup_hot | <= 1 % | 0.0021 % | sf, 85 C |
| startup_on_hot | >= 1 nA | 12.82 nA | ss, 85 C |
| startup_supply | <= 1 % | 0.0042 % | ss, -40 C, 1.6 V |
| startup_on_supply | >= 1 nA | 10.16 nA | ss, -40 C, 1.6 V |
| startup_mc | <= 1 % | 0.0042 % | tt, -40 C, 1.6 V, 20 samples |
| iref_sigma | <= 5 % | 2.94 % | tt, 27 C, 20 samples |
| iref_line | <= 5 %/V | 1.07 %/V | ss, 27 C |
| iref_line_temp (stretch) | none | 1.82 %/V | sf, -40 C |

At 85 C the line sensitivity is 0.72 to 0.80 %/V over the corners.

## S4: the block's rows on the schematic

| row | limit | value on the schematic | where |
|---|---|---|---|
| idd_typ | <= 200 nA | 138.0 nA | tt, 27 C |
| op_on | >= 1 nA | 11.32 nA (least) | ss |
| idd_max | <= 500 nA | 167.4 nA (largest) | ff |
| lin_err | <= 1.0 C | 0.869 C | tt |
| slope_min | >= 1.0 mV/C | 2.837 mV/C (least) | ff |
| mc_yield | mean >= 0.9 | 1 (40 of 40) | tt |
| ref_on | >= 1 nA | 10.19 nA (least) | ss |
| vdiff_margin | >= 50 mV | 194.3 mV (least of 15) | sf, 2.0 V |
| vdiff_margin_mc (goal) | >= 50 mV | 250.1 mV (least of 40) | tt |
| supply_sens (stretch) | goal 2 C/V | 0.605 C/V at tt, 1.095 C/V at sf (worst) | 27 C |
| lin_err_corners (stretch) | | 0.49 to 1.21 C (ss worst) | |
| iref_tc (stretch) | | 1692 to 1767 ppm/C | |

tf_err is not measured yet, because the published transfer function comes with the optimiser.

## S5: the block's rows on the schematic after the optimiser

| row | limit | value on the schematic | where |
|---|---|---|---|
| idd_typ | <= 200 nA | 103.8 nA | tt, 27 C |
| op_on | >= 1 nA | 11.32 nA (least) | ss |
| tf_err | <= 1.0 C | 0.277 C | tt |
| idd_max | <= 500 nA | 127.0 nA (largest) | ff |
| lin_err | <= 1.0 C | 0.277 C | tt |
| slope_min | >= 1.0 mV/C | 3.120 mV/C (least) | ff |
| mc_yield | mean >= 0.9 | 1 (40 of 40) | tt |
| ref_on | >= 1 nA | 10.19 nA (least) | ss |
| vdiff_margin | >= 50 mV | 66.5 mV (least of 15) | sf, 2.0 V |
| vdiff_margin_mc (goal) | >= 50 mV | 115.7 mV (least of 40) | tt |
| supply_sens (stretch) | goal 2 C/V | 0.59 C/V at tt, 1.04 C/V at sf (worst) | 27 C |
| lin_err_corners (stretch) | | 0.28 to 0.57 C (fs worst) | |
| mc_abs_err (stretch) | | 0.34 to 4.46 C over 40 samples | tt |
| iref_tc (stretch) | | 1692 to 1767 ppm/C | |

tf_err equals lin_err at tt because the published transfer function was fitted to this schematic at tt. Under
mismatch, the temperature read through the same function is off by up to 4.46 C (mc_abs_err), so a part read
without trimming does not reach the paper's 0.6 C on this schematic.

## S6: the block's rows on the schematic after runs K2 and O2

| row | limit | value on the schematic | where |
|---|---|---|---|
| idd_typ | <= 200 nA | 131.6 nA | tt, 27 C |
| op_on | >= 1 nA | 11.32 nA (least) | ss |
| tf_err | <= 1.0 C | 0.287 C | tt |
| idd_max | <= 500 nA | 159.9 nA (largest) | ff |
| lin_err | <= 1.0 C | 0.287 C | tt |
| slope_min | >= 1.0 mV/C | 2.969 mV/C (least) | ff |
| mc_yield | mean >= 0.9 | 1 (40 of 40) | tt |
| ref_on | >= 1 nA | 10.19 nA (least) | ss |
| vdiff_margin | >= 50 mV | 114.8 mV (least of 15) | sf, 2.0 V |
| vdiff_margin_mc (goal) | >= 50 mV | 165.1 mV (least of 40) | tt |
| supply_sens_max (goal) | <= 1.5 C/V | 1.08 C/V (worst), 0.60 C/V at tt | sf, 27 C |
| lin_err_corners (stretch) | | 0.29 to 0.57 C (fs worst) | |
| mc_abs_err (stretch) | | 0.36 to 4.64 C over 40 samples | tt |
| iref_tc (stretch) | | 1690 to 1767 ppm/C | |
| iref_sigma_temp (stretch) | | 2.38 to 4.00 % (-40 C, 1.6 V worst) | tt, 20 samples |

The reference's rows read as in S3, since its sizing is unchanged (run Z3).

## B1: the block's rows after extraction

The schematic's figures are run SC1, each taken as sign-off takes the row (worst over its corners, points and
samples).

| row | limit | schematic | extracted | where (extracted) |
|---|---|---|---|---|
| idd_typ | <= 200 nA | 131.56 nA | 131.67 nA | tt, 27 C |
| op_on | >= 1 nA | 11.32 nA | 11.33 nA | ss |
| tf_err | <= 1 C | 0.641 C | 0.337 C | tt |
| idd_max | <= 500 nA | 159.89 nA | 160.02 nA | ff |
| lin_err | <= 1 C | 0.287 C | 0.337 C | tt |
| slope_min | >= 1 mV/C | 2.969 mV/C | 2.963 mV/C | ff |
| mc_yield | >= 0.9 | 1 (40 of 40) | 1 (40 of 40) | tt |
| ref_on | >= 1 nA | 10.19 nA | 10.20 nA | ss |
| area | <= 30000 um2 | none | 21285 um2 | bounding box |
| vdiff_margin | >= 50 mV | 114.79 mV | 113.78 mV | sf, 2.0 V |
| vdiff_margin_mc | >= 50 mV | 165.07 mV | 166.24 mV | tt, sample 5 |
| supply_sens_max | <= 1.5 C/V | 1.080 C/V | 1.074 C/V | sf |
| startup | <= 1 % | 0.153 % | 0.187 % | ss, -40 C |
| startup_on | >= 1 nA | 10.19 nA | 10.20 nA | ss, -40 C |
| startup_vdiff | <= 0.1 C | 0.0199 C | 0.0248 C | ss, -40 C |
| startup_mc | <= 1 % | 0.140 % | 0.158 % | tt, -40 C, 1.6 V, sample 5 |

The rows of the reference alone (iref_sigma 2.94 %, iref_line 1.07 %/V) are those of run S3. Stretch rows after
extraction: lin_err_corners 0.34 C (tt) to 0.64 C, mc_abs_err 0.37 C to 4.01 C over 40 samples at tt,
supply_sens 0.35 C/V to 1.07 C/V, iref_tc 1688 ppm/C to 1767 ppm/C. The schematic's tf_err is read through the
function fitted to the extracted block (run TF2), so it is not the schematic's own figure (0.29 C in run S6).

## XB1: crossings of the laid-out block

The crossings were run once on the extracted netlist of tsense, outside CI. The op bench holds iout at 0.9 V, and
its supply current is judged against the 500 nA of idd_max, since idd_typ binds tt at 27 C only.

| corner | temp | vdd | idd (nA) | iout (nA) | V_P (mV) | V_N (mV) | idd_max, at most 500 nA | op_on, at least 1 nA |
|---|---|---|---|---|---|---|---|---|
| ss | -40 C | 1.6 V | 109.90 | 10.161 | 116.7 | 705.0 | met | met |
| ff | 85 C | 1.6 V | 159.88 | 15.394 | 493.9 | 633.8 | met | met |
| sf | -40 C | 1.6 V | 123.71 | 11.276 | 174.2 | 658.5 | met | met |
| sf | -40 C | 2.0 V | 124.58 | 11.359 | 175.0 | 658.8 | met | met |
| sf | 85 C | 1.6 V | 146.48 | 14.175 | 499.6 | 616.1 | met | met |
| sf | 85 C | 2.0 V | 146.95 | 14.221 | 502.5 | 616.3 | met | met |
| fs | -40 C | 1.6 V | 122.03 | 11.219 | 105.1 | 722.8 | met | met |
| fs | -40 C | 2.0 V | 122.86 | 11.297 | 105.5 | 723.1 | met | met |
| fs | 85 C | 1.6 V | 143.83 | 13.983 | 432.4 | 680.0 | met | met |
| fs | 85 C | 2.0 V | 144.23 | 14.023 | 433.4 | 680.2 | met | met |

The 1 % settling time is the time after which iout stays within 1 % of its ON value, for the supply ramp and for
the reference released with the supply held.

| corner | temp | vdd | settle_err (%) | iout_final (nA) | vdiff_settle (C) | 1 % ramp (ms) | 1 % held (ms) | startup, at most 1 % | startup_on, at least 1 nA | startup_vdiff, at most 0.1 C |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 C | 1.6 V | 0.192 | 10.16 | 0.0255 | 1.457 | 1.431 | met | met | met |
| ff | 85 C | 1.6 V | 0.0246 | 15.39 | 0.0058 | 0.961 | 1.085 | met | met | met |
| sf | -40 C | 1.6 V | 0.112 | 11.28 | 0.0139 | 1.341 | 1.311 | met | met | met |
| sf | -40 C | 2.0 V | 0.102 | 11.36 | 0.0122 | 1.321 | 1.297 | met | met | met |
| sf | 85 C | 1.6 V | 0.0432 | 14.18 | 0.0101 | 1.045 | 1.165 | met | met | met |
| sf | 85 C | 2.0 V | 0.0418 | 14.22 | 0.0095 | 1.109 | 1.161 | met | met | met |
| fs | -40 C | 1.6 V | 0.109 | 11.22 | 0.0149 | 1.333 | 1.307 | met | met | met |
| fs | -40 C | 2.0 V | 0.103 | 11.30 | 0.0140 | 1.323 | 1.295 | met | met | met |
| fs | 85 C | 1.6 V | 0.0447 | 13.98 | 0.0087 | 1.123 | 1.169 | met | met | met |
| fs | 85 C | 2.0 V | 0.0441 | 14.02 | 0.0101 | 1.153 | 1.169 | met | met | met |

No case misses a row. The slowest case is ss at -40 C and 1.6 V, which is within 1 % after 1.457 ms, ahead of the
2 ms at which the settling window opens. From 1.6 V to 2.0 V, iout rises by 0.04 nA to 0.08 nA, V_P by at most
2.9 mV and V_N by at most 0.3 mV. Against the schematic at the same points (run SC1), the wiring raises settle_err at
ss, -40 C, 1.6 V from 0.157 % to 0.192 %, and delays the 1 % settling by 38 us to 46 us in the held runs and by
36 us to 196 us in the ramp runs (the most at ff, 85 C).

### Passives against devices

The locked corners pair ss devices with res and cap high, and ff devices with both low. For the other pairing, a
scratch copy of `signoff/tsense.toml` (`build/cross/tsense_cross.toml`, not committed) adds two corners, ff_chigh
(process ff, res high, cap high) and ss_clow (process ss, res low, cap low). signoff accepts the copy and runs both
corners, and their decks include the kit's parameter files for the named res and cap corner. All four runs below are
at -40 C and 1.6 V.

| corner | devices | res and cap | idd (nA) | iout (nA) | V_P (mV) | V_N (mV) | settle_err (%) | iout_final (nA) | vdiff_settle (C) | 1 % ramp (ms) | 1 % held (ms) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_chigh | ff | high | 135.99 | 12.362 | 168.5 | 676.1 | 0.0622 | 12.36 | 0.0076 | 1.231 | 1.205 |
| ff | ff | low | 135.99 | 12.362 | 168.5 | 676.1 | 0.0622 | 12.36 | 0.0076 | 1.231 | 1.205 |
| ss_clow | ss | low | 109.90 | 10.161 | 116.7 | 705.0 | 0.192 | 10.16 | 0.0255 | 1.457 | 1.431 |
| ss | ss | high | 109.90 | 10.161 | 116.7 | 705.0 | 0.192 | 10.16 | 0.0255 | 1.457 | 1.431 |

Every row is met, and the pairing changes nothing. The start-up waveforms of ff_chigh and ff are the same files byte
for byte, and so is the block's netlist in both decks. The extraction holds capacitance only, as 317 fixed
capacitors (2019 fF of wiring) and no resistor, and the block contains no kit resistor or capacitor, so the res and
cap parameters have nothing to act on. The DC benches would not move in any case, because capacitance does not enter
an operating point. signoff has no setting that scales the extracted capacitance with the cap corner, so the pairing
of passives against devices cannot be exercised on this block through signoff. As an estimate rather than a run, the
whole wiring delays the 1 % settling by at most 196 us, against 0.54 ms of margin to the window at ss, -40 C, 1.6 V.

## SC1: the block's rows on the schematic

Each row is run on the schematic at its own corners, `at` points and mismatch samples, and reported as sign-off
reports it. A min row gives its least value, a max row its greatest, and mc_yield the mean of its 40 samples. The
figures stand beside the extracted ones in the table of run B1.

tf_err reads 0.641 C, against 0.287 C in run S6, because `blocks/tsense/transfer.spice` is now fitted to the
extracted block (tf_v0 -348.95 mV, against -349.91 mV for the schematic in run TF1). The other rows read as in runs S6
and SU1. The same run also held the other rows of these benches on the schematic (startup_hot, startup_supply and
their _on rows), and measured the stretch rows, with every sample of mc_yield_corners within 1.5 C of its own line at
every corner.

## VA1: the behavioural model against the extracted block

The model was fitted by `make model` at commit 18a881c. Its largest misfit over the grid of the fit is 0.075 mV on
V_diff (0.025 C through tf_s), 0.13 % on idd and 0.15 % on iout with the pin at 0.3 V or more. Below 0.3 V the knee
of the iout copy is within 4.5 % of the flat current. The iout pin is held at 0.9 V except in the rows that name
another voltage. Rp and Rn are measured on both views in the same way, with 0.5 nA forced into and out of the pin,
so their rows check that the model carries the fitted resistors.

| point | figure | model | extracted | error | limit | result |
|---|---|---|---|---|---|---|
| -40 C, 1.6 V | V_diff | -547.9337 mV | -547.9250 mV | 0.003 C | 0.2 C | pass |
| -40 C, 1.6 V | idd | 122.7409 nA | 122.6889 nA | 0.042 % | 5 % | pass |
| -40 C, 1.6 V | iout at 0.9 V | 11.2589 nA | 11.2548 nA | 0.037 % | 5 % | pass |
| -40 C, 2.0 V | V_diff | -547.6719 mV | -547.6764 mV | 0.002 C | 0.2 C | pass |
| -40 C, 2.0 V | idd | 123.5793 nA | 123.5367 nA | 0.034 % | 5 % | pass |
| -40 C, 2.0 V | iout at 0.9 V | 11.3383 nA | 11.3351 nA | 0.028 % | 5 % | pass |
| 85 C, 1.6 V | V_diff | -178.2405 mV | -178.2865 mV | 0.015 C | 0.2 C | pass |
| 85 C, 1.6 V | idd | 144.9264 nA | 145.0160 nA | 0.062 % | 5 % | pass |
| 85 C, 1.6 V | iout at 0.9 V | 14.0765 nA | 14.0832 nA | 0.048 % | 5 % | pass |
| 85 C, 2.0 V | V_diff | -176.8398 mV | -176.8685 mV | 0.010 C | 0.2 C | pass |
| 85 C, 2.0 V | idd | 145.3609 nA | 145.4402 nA | 0.055 % | 5 % | pass |
| 85 C, 2.0 V | iout at 0.9 V | 14.1194 nA | 14.1250 nA | 0.040 % | 5 % | pass |
| 5 C, 1.7 V | V_diff | -415.1980 mV | -415.1615 mV | 0.012 C | 0.2 C | pass |
| 5 C, 1.7 V | idd | 128.0855 nA | 128.0084 nA | 0.060 % | 5 % | pass |
| 5 C, 1.7 V | iout at 0.9 V | 12.0533 nA | 12.0465 nA | 0.057 % | 5 % | pass |
| 27 C, 1.8 V | V_diff | -348.9271 mV | -348.9204 mV | 0.002 C | 0.2 C | pass |
| 27 C, 1.8 V | idd | 131.6683 nA | 131.6679 nA | 0.000 % | 5 % | pass |
| 27 C, 1.8 V | iout at 0.9 V | 12.5149 nA | 12.5149 nA | 0.000 % | 5 % | pass |
| 27 C, 1.8 V | iout at 0.4 V | 12.4792 nA | 12.4818 nA | 0.021 % | 5 % | pass |
| 27 C, 1.8 V | iout at 1.6 V | 12.5534 nA | 12.5514 nA | 0.015 % | 5 % | pass |
| 27 C, 1.8 V | Rp | 22.2395 MOhm | 22.2395 MOhm | 0.000 % | 20 % | pass |
| 27 C, 1.8 V | Rn | 1.2768 MOhm | 1.2768 MOhm | 0.000 % | 20 % | pass |

## MC1, MC2 and MC3: accuracy over 500 mismatch samples

Both runs sweep the extracted block from -40 C to 85 C at 1.8 V, with the seeds 1 to 500 at each corner, so sample n
of every corner draws the same mismatch. The summary reads every sample's sweep three ways: against the sample's own
best-fit line, through the published transfer function with no trim, and through the published slope after the
sample's own offset at 27 C is removed (trim_err). MC1 is the tt row, and MC3 (the same figures as MC2, on an
idle machine) gives the five corners.

| corner | samples | within 1.5 C of own line | within 1 C of own line | own line, worst (C) | untrimmed, mean and worst (C) | one-point trim, mean and worst (C) | trim within 1 C | slope (mV/C) |
|---|---|---|---|---|---|---|---|---|
| tt | 500 | 100 % | 100 % | 0.448 | 1.62 and 4.69 | 0.364 and 0.637 | 100 % | 2.967 to 2.989 |
| ss | 500 | 100 % | 100 % | 0.739 | 13.43 and 17.82 | 0.870 and 1.119 | 90.2 % | 2.993 to 3.018 |
| ff | 500 | 100 % | 100 % | 0.563 | 13.76 and 18.15 | 0.956 and 1.259 | 65.8 % | 2.952 to 2.974 |
| sf | 500 | 100 % | 100 % | 0.611 | 21.61 and 26.01 | 0.867 and 1.162 | 86.6 % | 2.959 to 2.981 |
| fs | 500 | 100 % | 100 % | 0.736 | 23.79 and 27.95 | 0.797 and 1.106 | 99.2 % | 2.968 to 2.993 |

The specification's 90 % within 1.5 C and the paper's 98 % within 1 C of the own line are met at every corner.
The block is a one-point-trim sensor: without a trim the corners read 14 C to 28 C off. After a trim at 27 C the
project's goal of 1 C holds at tt only. At the other corners the slope differs from the published 2.978 mV/C by up
to 1.35 %, which alone is 0.9 C at -40 C, and the curvature adds the rest.

## VA2: the model with its resistances against temperature

In run VA1 the model's Rp and Rn were constants, and the check compared them at 27 C only, where they were
measured. The extracted block's Rp is 16 % lower at -40 C than at 27 C, and Rn 13 % lower. The fit now measures both
at -40 C, 27 C and 85 C at 1.8 V and passes a parabola in temperature through them, and the check compares them at
every point within 5 %, so a model with constant resistances fails at -40 C. Every point now runs the pin sweep and
the resistance runs. The V_diff, idd and iout rows read as in run VA1.

| figure | worst error | at | limit |
|---|---|---|---|
| V_diff | 0.015 C | 85 C, 1.6 V | 0.2 C |
| idd | 0.062 % | 85 C, 1.6 V | 5 % |
| iout at 0.9 V | 0.057 % | 5 C, 1.7 V | 5 % |
| iout at 0.4 V | 0.085 % | -40 C, 1.6 V | 5 % |
| iout at 1.6 V | 0.087 % | 85 C, 1.6 V | 5 % |
| Rp | 0.31 % (18.59 MOhm against 18.64 MOhm) | -40 C, 1.6 V | 5 % |
| Rn | 0.32 % (1.110 MOhm against 1.113 MOhm) | -40 C, 1.6 V | 5 % |
