# Crossings

The corners of the sign-off tie process to supply and temperature (tt at 1.8 V and 27 C, ss at 1.62 V and 0 C, ff at 1.98 V and 70 C). The crossings below pull them apart within the ranges of the MELVA specification, 1.62 to 1.98 V and 0 to 70 C, so that a block that only works at its own corner is found. Each block's shortest testbench runs once at each crossing, outside CI.

MELVA holds no kit resistor or capacitor inside the IP, so it has no crossing of passives against transistors. The sensor resistors, the template DAC and the line capacitors belong to the testbenches.

## Results

| Block | Testbench | Figure | ss, 1.62 V, 0 C | ff, 1.62 V, 70 C | ss, 1.98 V, 0 C | tt, 1.8 V, 0 C | tt, 1.8 V, 70 C |
|---|---|---|---|---|---|---|---|
| bias | `bias` | iref_v | 0.6119 | 0.7703 | 0.972 | 0.8032 | 0.9389 |
| bias | `bias` | exc_err_pct | 0.02893 | 0.0316 | 0.04713 | 0.0376 | 0.0394 |
| bias | `bias` | bias_ua | 0.6017 | 0.6014 | 0.6019 | 0.6017 | 0.6015 |
| buffer | `pm` | pm_deg | 81.91 | 82.53 | 81.86 | 81.93 | 82.46 |
| buffer | `pm` | ugf_khz | 162.5 | 138 | 164.7 | 164.6 | 138 |
| buffer | `pm` | gain_db | 38.34 | 36.1 | 38.34 | 38.34 | 36.09 |
| bump | `bump` | peak_na | 40.48 | 41.08 | 41.61 | 41.13 | 41.49 |
| bump | `bump` | mean_mv | 300 | 300.1 | 300 | 300 | 300.1 |
| bump | `bump` | width_mv | 49.49 | 55.64 | 49.41 | 49.34 | 55.72 |
| bump | `bump` | gain | 0.997 | 1.015 | 1.025 | 1.014 | 1.025 |
| bump | `bump` | floor_pct | 0.1155 | 0.3119 | 0.1187 | 0.1182 | 0.3125 |
| wta and outdrv | `wtastep` | overshoot_pct | 7.044 | 6.041 | 7.234 | 7.388 | 5.629 |
| wta and outdrv | `wtastep` | settle_us | 6.681 | 5.006 | 6.765 | 6.261 | 5.697 |
| wta and outdrv | `wtastep` | tie_settle_c_us | 7.238 | 5.984 | 7.289 | 6.969 | 6.688 |
| wta and outdrv | `wtastep` | two_high_us | 0 | 0 | 0 | 0 | 0 |
| wta and outdrv | `wtastep` | t2_vds_mv | 634.7 | 1056 | 994.6 | 916.3 | 1135 |
| wta and outdrv | `wtastep` | ic_v_min | 0.5702 | 0.7221 | 0.9302 | 0.7611 | 0.8909 |
| window | `window` | lo_trip_mv | 118.8 | 119.1 | 118.8 | 119 | 118.9 |
| window | `window` | lo_clear_mv | 125.2 | 126.9 | 125.3 | 126.1 | 126 |
| window | `window` | hi_trip_mv | 481.2 | 481 | 481.2 | 481.1 | 481.1 |
| window | `window` | hi_clear_mv | 474.6 | 473 | 474.5 | 473.7 | 473.9 |
| window | `window` | t_open_us | 1.772 | 1.772 | 1.772 | 1.738 | 1.796 |
| window | `window` | t_short_us | 1.491 | 1.482 | 1.475 | 1.423 | 1.543 |
| window | `window` | t_return_us | 3.194 | 1.28 | 0.935 | 1.055 | 1.044 |
| window | `window` | i_window_na | 40.89 | 40.77 | 41.09 | 40.96 | 40.87 |
| hold | `ready` | trip_rise_v | 1.511 | 1.395 | 1.516 | 1.539 | 1.368 |
| hold | `ready` | trip_fall_v | 1.353 | 1.16 | 1.346 | 1.312 | 1.194 |
| hold | `ready` | t_hold_us | 130.4 | 114.4 | 133.4 | 124.7 | 126.8 |
| hold | `ready` | t_rearm_us | 32.14 | 29.32 | 32.55 | 30.67 | 32.37 |
| hold | `ready` | i_quiet_na | 28.04 | 40.22 | 28.15 | 28.41 | 30.17 |
| hold | `ready` | fault_edge_ns | 8.785 | 6.73 | 3.65 | 4.915 | 4.712 |
| hold | `supply_dip` | clear_us | 0.303 | 0.569 | 0.598 | 0.323 | 0.513 |
| hold | `supply_dip` | early_lines | 0 | 0 | 0 | 0 | 0 |
| hold | `supply_dip` | return_us | 153.5 | 146.8 | 165.2 | 150.8 | 162.7 |
| hold | `supply_dip` | lines_high_max | 1 | 1 | 1 | 1 | 1 |
| hold | `supply_dip` | unheld_dips | 0 | 0 | 0 | 0 | 0 |
| buffer clamp and inhibit | `faults` | clamp_v | 0.6987 | 0.7953 | 0.8305 | 0.7904 | 0.8625 |
| buffer clamp and inhibit | `faults` | open_us | 2.111 | 2.073 | 2.087 | 2.061 | 2.117 |
| buffer clamp and inhibit | `faults` | short_us | 2.387 | 2.377 | 2.365 | 2.309 | 2.438 |
| buffer clamp and inhibit | `faults` | return_us | 38.83 | 35.62 | 39.96 | 37.64 | 39.27 |
| buffer clamp and inhibit | `faults` | stray_lines | 0 | 0 | 0 | 0 | 0 |
| buffer clamp and inhibit | `faults` | lines_high_max | 1 | 1 | 1 | 1 | 1 |
| whole circuit | `power` | power_uw | 4.145 | 4.257 | 5.091 | 4.617 | 4.676 |
| whole circuit | `classify` | winner | 0 | 0 | 0 | 0 | 0 |
| whole circuit | `classify` | settle_us | 14.73 | 12.88 | 17.95 | 13.11 | 13.5 |

`classify` steps the sensors to R1 = 600k and R2 = 400k, whose float class is 0.

## Misses

Every block worked and met every row of the configuration at every crossing.

## Runs

Every figure was made by `signoff sim`. The deck of each run carried the process, supply and temperature in its column's heading, which reports/crossings.py checks in the corner line, the .temp and .param vdd lines and the corner library of every deck. The netlists were these:

- `bias`: schematic of bias
- `pm`: extracted layout of bump_array; schematic of bias, buffer, outdrv, wta
- `bump`: schematic of bias, bump
- `wtastep`: schematic of bias, outdrv, wta
- `window`: schematic of bias, window
- `ready`: schematic of bias, ready
- `supply_dip`: extracted layout of bump_array; schematic of bias, buffer, outdrv, ready, window, wta
- `faults`: extracted layout of bump_array; schematic of bias, buffer, outdrv, ready, window, wta
- `power`: extracted layout of bump_array; schematic of bias, buffer, outdrv, ready, window, wta
- `classify`: extracted layout of bump_array; schematic of bias, buffer, outdrv, ready, window, wta

| Crossing | Command, with the testbench in place of BENCH |
|---|---|
| ss, 1.62 V, 0 C | `signoff sim signoff/melva.toml BENCH --corner ss_cold --samples 0 -j 1 --out build/crossings/BENCH_ss_1v62_0c` |
| ff, 1.62 V, 70 C | `signoff sim signoff/melva.toml BENCH --corner ff_hot --samples 0 -j 1 --out build/crossings/BENCH_ff_1v62_70c --at vdd=1.62` |
| ss, 1.98 V, 0 C | `signoff sim signoff/melva.toml BENCH --corner ss_cold --samples 0 -j 1 --out build/crossings/BENCH_ss_1v98_0c --at vdd=1.98` |
| tt, 1.8 V, 0 C | `signoff sim signoff/melva.toml BENCH --corner tt --samples 0 -j 1 --out build/crossings/BENCH_tt_1v8_0c --at temp=0` |
| tt, 1.8 V, 70 C | `signoff sim signoff/melva.toml BENCH --corner tt --samples 0 -j 1 --out build/crossings/BENCH_tt_1v8_70c --at temp=70` |

`classify` adds `--at r1=600000` `--at r2=400000` `--at r1start=715416` `--at r2start=758178`, and `supply_dip` adds `--at case=0`.

Generated by reports/crossings.py.
