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
