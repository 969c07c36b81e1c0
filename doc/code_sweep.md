# Trim code sweep

conv and s11 at each trim code, from make code-sweep at ss_hot on commit d11d3d8. Gains and S11 in dB, power in mW.

| Code | Gain H | Gain L | Step | Power H | S11 H | S11 L |
|---|---|---|---|---|---|---|
| 0 | 31.27 | 18.78 | 12.49 | 14.66 | -10.43 | -14.30 |
| 1 | 31.38 | 18.89 | 12.50 | 14.66 | -10.42 | -14.30 |
| 2 | 31.49 | 19.04 | 12.45 | 14.66 | -10.42 | -14.29 |
| 3 | 31.61 | 19.18 | 12.44 | 14.66 | -10.41 | -14.29 |
| 4 | 31.74 | 19.31 | 12.44 | 14.66 | -10.41 | -14.29 |
| 5 | 31.85 | 19.44 | 12.41 | 14.66 | -10.40 | -14.29 |
| 6 | 31.98 | 19.60 | 12.38 | 14.66 | -10.39 | -14.29 |
| 7 | 32.10 | 19.75 | 12.35 | 14.66 | -10.39 | -14.29 |

| Row | Worst code | Margin (dB) |
|---|---|---|
| conversion_gain (gain_h_db) | 0 | 7.27 |
| gain_step (gain_step_db) | 7 | 1.35 |
| s11 (s11_h_db) | 6 | 0.39 |
| s11 (s11_l_db) | 2 | 4.29 |

conv: code 7, nearest a limit on gain_step (gain_step_db) by 1.35.
s11: code 6, nearest a limit on s11 (s11_h_db) by 0.39.

CPU time of the runs, one ngspice thread each:

- conv CPU 1670.45 s user 3.62 s sys, 838.51 s wall
- s11 CPU 5001.66 s user 10.88 s sys, 2508.18 s wall
