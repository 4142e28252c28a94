# Run latestart_tt

Written by benches/sim.py (--corner tt --name latestart_tt --clock-delay 1.05e-6 --start 1.6e-6 --stop 2.62e-6 --record doc/runs) on the circuit of commit b383025-dirty. Whole modulator on
transistors, the drawn cells from their extraction with joined fingers, at the corner's nominal devices.

| Figure | Value |
|---|---|
| gain_error_db | 0.5588 |
| tone_gain_db | -0.8633 |
| ideal_gain_db | -1.422 |
| paths_active | 4 |
| power_mw | 2.332 |
| decision_latest_ns | 0.8377 |
| sim_minutes | 47.9 |

![Output spectrum, run latestart_tt](latestart_tt.png)
