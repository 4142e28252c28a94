# Run overload_ss_cold

Written by benches/sim.py (--corner ss_cold --name overload_ss_cold --burst-dbfs 3 --burst-start 0.6e-6 --burst-length 0.2e-6 --start 2.7e-6 --stop 3.72e-6 --record doc/runs) on the circuit of commit 97e57ef. Whole modulator on
transistors, the drawn cells from their extraction with joined fingers, at the corner's nominal devices.

| Figure | Value |
|---|---|
| gain_error_db | 1.287 |
| tone_gain_db | -0.1349 |
| ideal_gain_db | -1.422 |
| paths_active | 4 |
| power_mw | 1.783 |
| decision_latest_ns | 2.238 |
| sim_minutes | 103.5 |

![Output spectrum, run overload_ss_cold](overload_ss_cold.png)
