# Run latestart_ss_cold

Written by benches/sim.py (--corner ss_cold --name latestart_ss_cold --clock-delay 1.05e-6 --start 1.6e-6 --stop 2.62e-6 --record doc/runs) on the circuit of commit 97e57ef. Whole modulator on
transistors, the drawn cells from their extraction with joined fingers, at the corner's nominal devices.

| Figure | Value |
|---|---|
| gain_error_db | 1.257 |
| tone_gain_db | -0.1654 |
| ideal_gain_db | -1.422 |
| paths_active | 4 |
| power_mw | 1.787 |
| decision_latest_ns | 2.188 |
| sim_minutes | 65.6 |

![Output spectrum, run latestart_ss_cold](latestart_ss_cold.png)
