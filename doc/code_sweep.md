# Trim code sweep

conv and s11 at each trim code, from make code-sweep at ss_hot on commit bf5f3ad. Gains and S11 in dB, power in mW.

| Code | Gain H | Gain L | Step | Power H | S11 H | S11 L |
|---|---|---|---|---|---|---|
| 0 | 31.32 | 18.82 | 12.50 | 14.99 | -10.42 | -14.31 |
| 1 | 31.43 | 18.95 | 12.49 | 14.99 | -10.41 | -14.31 |
| 2 | 31.54 | 19.08 | 12.46 | 14.99 | -10.40 | -14.31 |
| 3 | 31.66 | 19.22 | 12.45 | 14.99 | -10.40 | -14.31 |
| 4 | 31.79 | 19.36 | 12.42 | 14.99 | -10.39 | -14.30 |
| 5 | 31.91 | 19.50 | 12.40 | 14.99 | -10.39 | -14.30 |
| 6 | 32.03 | 19.65 | 12.38 | 14.99 | -10.38 | -14.30 |
| 7 | 32.15 | 19.80 | 12.35 | 14.99 | -10.38 | -14.30 |

| Row | Worst code | Margin (dB) |
|---|---|---|
| conversion_gain (gain_h_db) | 0 | 7.32 |
| gain_step (gain_step_db) | 7 | 1.35 |
| s11 (s11_h_db) | 6 | 0.38 |
| s11 (s11_l_db) | 4 | 4.30 |

conv: code 7, nearest a limit on gain_step (gain_step_db) by 1.35.
s11: code 6, nearest a limit on s11 (s11_h_db) by 0.38.

CPU time of the runs, one ngspice thread each:

- conv CPU 2247.29 s user 5.11 s sys, 355.02 s wall
- s11 CPU 6175.63 s user 13.33 s sys, 787.87 s wall
