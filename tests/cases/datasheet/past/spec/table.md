| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current at 1.8 V, typical corner, 27 C | at most 200 | 200.01 | nA | tt | 200.01 | 200.01 | missed |
| Reference copy at the operating point: the reference is on | at least 1 | 11.3 | nA | ss | 11.3 | 13.7 | met |
| Temperature read through the published transfer function against the true one, -40 to 85 C | at most 1 | 0.5 | C | tt | 0.5 | 0.5 | met |
| Supply current at 1.8 V, largest over -40 to 85 C | at most 500 | 160 | nA | ss | 131 | 160 | met |
| Deviation of V_diff from its own best-fit line, -40 to 85 C | at most 1 | 0.3 | C | tt | 0.3 | 0.3 | met |
| Slope of V_diff, least-squares over -40 to 85 C | at least 1 | 3 | mV/C | tt | 3 | 3 | met |
| Share of mismatch samples within 1.5 C of their own best-fit line | at least 0.9 | 1 |  | tt, mean of 3 samples | 1 | 1 | met |
| Reference current off its final value at 2 ms after the start of a 100 us supply ramp, -40 C | at most 1 | 0.15 | % | ss temp=-40 | 0.1 | 0.15 | met |
| Reference copy at the end of the start-up run, -40 C: the reference is on | at least 1 | 10.1 | nA | ss temp=-40 | 10.1 | 12.5 | met |
| Least reference copy over -40 to 85 C: the reference is on | at least 1 | 10.1 | nA | ss | 10.1 | 12.5 | met |
| Block area (bounding box) | at most 30000 | 21285 | um2 | the bounding box of tsense | 21285 | 21285 | met |
| Supply sensitivity of the temperature reading, 1.6 to 2.0 V at 27 C | no limit | 0.6 | C/V | tt | 0.48 | 0.75 | measured (stretch) |
| Error of each mismatch sample against the typical transfer function | no limit | 0.43333 | C | tt sample 1 | 0.43333 | 0.9 | measured (stretch) |
| Temperature coefficient of the reference current, -40 to 85 C | no limit | 1582.3 | ppm/C | tt | 1445.1 | 1748.2 | measured (stretch) |
| Deviation of V_diff from its own best-fit line at every corner | no limit | 0.3 | C | tt | 0.3 | 0.6 | measured (stretch) |
| Share of mismatch samples within 1.5 C of their own best-fit line, at every corner | no limit | 1 |  | tt, mean of 3 samples | 1 | 1 | measured (stretch) |
| Reference current off its ON value from 2 ms on, 85 C | at most 1 | 0.06 | % | ss temp=85 | 0.04 | 0.06 | met |
| Reference copy at the end of the start-up run, 85 C | at least 1 | 12.9 | nA | ss temp=85 | 12.9 | 15.3 | met |
| Reference current off its ON value from 2 ms on, 1.6 V and 2.0 V | at most 1 | 0.15 | % | ss temp=-40 vdd=1.6 | 0.04 | 0.15 | met |
| Reference copy at the end of the start-up run, 1.6 V and 2.0 V | at least 1 | 10.1 | nA | ss temp=-40 vdd=1.6 | 10.1 | 15.3 | met |
| Reference current off its ON value from 2 ms on, every mismatch sample, -40 C, 1.6 V | at most 1 | 0.11 | % | tt temp=-40 vdd=1.6 sample 3 | 0.09 | 0.11 | met |
| V_diff off its ON value from 2 ms to 10 ms after start-up, in C through the published slope, -40 C | at most 0.1 | 0.024 | C | ss temp=-40 | 0.012 | 0.024 | met |
| Spread of the reference copy over mismatch, 27 C, 1.8 V | at most 0.05 | 0.024 |  | tt, sigma/mean of 3 samples | 0.024 | 0.024 | met |
| Change of the reference copy from 1.6 V to 2.0 V over its value at 1.8 V, per volt, 27 C | at most 5 | 1 | %/V | tt | 1 | 1 | met |
| The same line sensitivity at -40 C and 85 C | no limit | 1.8 | %/V | tt temp=-40 | 1 | 1.8 | measured (stretch) |
| The same spread over mismatch at -40 C and 85 C, at both ends of the supply | no limit | 0.027714 |  | tt temp=-40 vdd=1.6, sigma/mean of 3 samples | 0.021505 | 0.027714 | measured (stretch) |
| Least \|V_diff\| over -40 to 85 C, zero where V_diff changes sign, at 1.6 V, 1.8 V and 2.0 V | at least 50 | 110.45 | mV | ff vdd=2.0 | 110.45 | 227.3 | met |
| Least \|V_diff\| over -40 to 85 C on every mismatch sample of mc_yield, 1.8 V | at least 50 | 173.3 | mV | tt sample 3 | 173.3 | 174.7 | met |
| Supply sensitivity of the temperature reading, 1.6 to 2.0 V at 27 C, at most the datasheet's figure | at most 1.5 | 0.75 | C/V | ff | 0.48 | 0.75 | met |
| Error of each mismatch sample through the published slope after its own offset at 27 C is removed | no limit | 0.57493 | C | tt sample 1 | 0.57493 | 0.7392 | measured (stretch) |
| The same error after a one-point trim on 40 mismatch samples at every corner | no limit | 0.57493 | C | tt sample 1 | 0.57493 | 1.232 | measured (stretch) |
| Supply current at 1.8 V and 27 C on each mismatch sample | no limit | 130 | nA | tt sample 1 | 130 | 139 | measured (stretch) |
| Reference copy at the operating point on each mismatch sample | no limit | 12.4 | nA | tt sample 1 | 12.4 | 12.6 | measured (stretch) |
| Supply sensitivity of the temperature reading on each mismatch sample, 1.6 to 2.0 V at 27 C | no limit | 0.55 | C/V | tt sample 1 | 0.55 | 0.65 | measured (stretch) |
