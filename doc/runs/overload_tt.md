# Run overload_tt

Written by benches/sim.py (--corner tt --name overload_tt --burst-dbfs 3 --burst-start 0.6e-6 --burst-length 0.2e-6 --start 2.7e-6 --stop 3.72e-6 --record doc/runs) on the circuit of commit d4b4fec. Whole modulator on
transistors, the drawn cells from their extraction with joined fingers, at the corner's nominal devices.

| Figure | Value |
|---|---|
| gain_error_db | 0.6455 |
| tone_gain_db | -0.7766 |
| ideal_gain_db | -1.422 |
| paths_active | 4 |
| power_mw | 2.323 |
| decision_latest_ns | 0.9156 |
| sim_minutes | 87.13 |

![Output spectrum, run overload_tt](overload_tt.png)
