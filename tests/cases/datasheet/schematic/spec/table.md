| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current at 1.8 V, typical corner, 27 C | at most 200 | 131.54 | nA | tt | 131.54 | 131.54 | met on the schematic |
| Reference copy at the operating point: the reference is on | at least 1 | 12.488 | nA | tt | 12.488 | 12.488 | met on the schematic |
| Temperature read through the published transfer function against the true one, -40 to 85 C | at most 1 | 0.4995 | C | tt | 0.4995 | 0.4995 | met on the schematic |
| Supply current at 1.8 V, largest over -40 to 85 C | at most 500 | 144.85 | nA | tt | 144.85 | 144.85 | met on the schematic |
| Deviation of V_diff from its own best-fit line, -40 to 85 C | at most 1 | 0.2997 | C | tt | 0.2997 | 0.2997 | met on the schematic |
| Slope of V_diff, least-squares over -40 to 85 C | at least 1 | 2.997 | mV/C | tt | 2.997 | 2.997 | met on the schematic |
| Reference current off its final value at 2 ms after the start of a 100 us supply ramp, -40 C | at most 1 | 0.0999 | % | tt temp=-40 | 0.0999 | 0.0999 | met on the schematic |
| Reference copy at the end of the start-up run, -40 C: the reference is on | at least 1 | 11.289 | nA | tt temp=-40 | 11.289 | 11.289 | met on the schematic |
| Least reference copy over -40 to 85 C: the reference is on | at least 1 | 11.289 | nA | tt | 11.289 | 11.289 | met on the schematic |
| Supply sensitivity of the temperature reading, 1.6 to 2.0 V at 27 C | no limit | 0.5994 | C/V | tt | 0.5994 | 0.5994 | measured on the schematic (stretch) |
| Temperature coefficient of the reference current, -40 to 85 C | no limit | 1580.7 | ppm/C | tt | 1580.7 | 1580.7 | measured on the schematic (stretch) |
| Deviation of V_diff from its own best-fit line at every corner | no limit | 0.2997 | C | tt | 0.2997 | 0.2997 | measured on the schematic (stretch) |
| Reference current off its ON value from 2 ms on, 85 C | at most 1 | 0.03996 | % | tt temp=85 | 0.03996 | 0.03996 | met on the schematic |
| Reference copy at the end of the start-up run, 85 C | at least 1 | 14.086 | nA | tt temp=85 | 14.086 | 14.086 | met on the schematic |
| Reference current off its ON value from 2 ms on, 1.6 V and 2.0 V | at most 1 | 0.0999 | % | tt temp=-40 vdd=1.6 | 0.03996 | 0.0999 | met on the schematic |
| Reference copy at the end of the start-up run, 1.6 V and 2.0 V | at least 1 | 11.289 | nA | tt temp=-40 vdd=1.6 | 11.289 | 14.086 | met on the schematic |
| V_diff off its ON value from 2 ms to 10 ms after start-up, in C through the published slope, -40 C | at most 0.1 | 0.011988 | C | tt temp=-40 | 0.011988 | 0.011988 | met on the schematic |
| Change of the reference copy from 1.6 V to 2.0 V over its value at 1.8 V, per volt, 27 C | at most 5 | 0.999 | %/V | tt | 0.999 | 0.999 | met on the schematic |
| The same line sensitivity at -40 C and 85 C | no limit | 1.7982 | %/V | tt temp=-40 | 0.999 | 1.7982 | measured on the schematic (stretch) |
| Least \|V_diff\| over -40 to 85 C, zero where V_diff changes sign, at 1.6 V, 1.8 V and 2.0 V | at least 50 | 174.03 | mV | tt vdd=2.0 | 174.03 | 174.63 | met on the schematic |
| Supply sensitivity of the temperature reading, 1.6 to 2.0 V at 27 C, at most the datasheet's figure | at most 1.5 | 0.5994 | C/V | tt | 0.5994 | 0.5994 | met on the schematic |
