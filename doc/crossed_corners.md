# Crossed corners

Written by benches/crossed.py (`make crossed`) on the circuit of commit 97e57ef, by hand and not
in CI. Each bench ran once with `signoff sim benches/crossed_corners.toml BENCH`; a row with samples shows
its worst sample, or the sigma where the row asks for one (then one run a corner).

| Bench | Row | Limit | ss_hot_low | ff_cold_high | ff_hot_low | sf_cold | sf_hot | fs_cold | fs_hot | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cmfb | cmfb_phase_margin (deg) | at least 55 | 87.62 | 63.35 | 83.31 | 79.86 | 81.42 | 80.14 | 81.34 | 74.42 | 89.2 |
| comparator | comparator_offset (mV) | at most 8 | 1.72 | 1.161 | 1.756 | 1.317 | 1.41 | 1.35 | 1.543 | 1.294 | 1.456 |
| clkgen | clkgen_nonoverlap_min (ps) | at least 40 | 86.48 | 47.13 | 59.45 | 73 | 54.41 | 74.11 | 57.45 | 80.51 | 52.49 |
| clkgen | clkgen_nonoverlap_max (ps) | at most 100 | 87.32 | 47.2 | 59.74 | 73.53 | 54.62 | 74.52 | 57.63 | 81.26 | 52.62 |
| clkgen | clkgen_edges (ps) | at most 80 | 77.48 | 38.98 | 59.4 | 55.95 | 49.98 | 61.88 | 58.36 | 65.87 | 49.72 |
| npf_input | dac_image (dBc) | at most -62 | -66.67 | -68.49 | -67.68 | -66.73 | -68.09 | -68.31 | -68.17 | -68.04 | -67.8 |
