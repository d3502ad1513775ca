# Corner crossings

The sign-off corners of tunrosc are tt, ss_cold and ff_hot. The specification's ranges also allow four crossings of process, resistors, supply and temperature that no corner holds, so we run the shortest bench of each behaviour once at each of them, outside CI, and record every figure that the benches printed.

## Results

| Crossing | Bench | Figure | Value | Limit | Result | Run |
|---|---|---|---|---|---|---|
| ss_lowrc_cold | function | divide_ratio | 2.00005 | 1.98 to 2.02 | met | ss_lowrc_cold/function |
| ss_lowrc_cold | function | freq_mhz | 10.58516 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | function | error_pct | 5.8516 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | startup | first_edge_ns | 21.431 | at most 1000 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | startup | last_gap_ns | 5.902 | at most 400 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | duty | duty_pct | 48.233 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 47.650 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 47.108 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | trim | error_pct | 0.1712 | at most 1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | code | 22 | none here | recorded | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code0_mhz | 12.95136 | at least 10.1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code31_mhz | 9.21817 | at most 9.9 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | disable | shortest_pulse_ns | 44.8386 | at least 35 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | toggle_errors | 0 | at most 0 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | disable_cycles | 160 | none here | recorded | ss_lowrc_cold/disable |
| ff_highrc_hot | function | divide_ratio | 1.99997 | 1.98 to 2.02 | met | ff_highrc_hot/function |
| ff_highrc_hot | function | freq_mhz | 7.75984 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | function | error_pct | 22.4016 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | startup | first_edge_ns | 29.142 | at most 1000 | met | ff_highrc_hot/startup |
| ff_highrc_hot | startup | last_gap_ns | 35.564 | at most 400 | met | ff_highrc_hot/startup |
| ff_highrc_hot | duty | duty_pct | 47.574 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 47.279 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 46.963 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | trim | error_pct | 0.3110 | at most 1 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | code | 0 | none here | recorded | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code0_mhz | 10.03110 | at least 10.1 | missed | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code31_mhz | 6.45649 | at most 9.9 | met | ff_highrc_hot/trim |
| ff_highrc_hot | disable | shortest_pulse_ns | 60.8636 | at least 35 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | disable_cycles | 174 | none here | recorded | ff_highrc_hot/disable |
| sf_cold | function | divide_ratio | 1.99993 | 1.98 to 2.02 | met | sf_cold/function |
| sf_cold | function | freq_mhz | 8.76011 | none here | recorded | sf_cold/function |
| sf_cold | function | error_pct | 12.3989 | none here | recorded | sf_cold/function |
| sf_cold | startup | first_edge_ns | 28.482 | at most 1000 | met | sf_cold/startup |
| sf_cold | startup | last_gap_ns | 34.702 | at most 400 | met | sf_cold/startup |
| sf_cold | duty | duty_pct | 45.805 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 45.180 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 44.607 | 40 to 60 | met | sf_cold/duty |
| sf_cold | trim | error_pct | 0.2018 | at most 1 | met | sf_cold/trim |
| sf_cold | trim | code | 6 | none here | recorded | sf_cold/trim |
| sf_cold | trim | f_code0_mhz | 10.97449 | at least 10.1 | met | sf_cold/trim |
| sf_cold | trim | f_code31_mhz | 7.45920 | at most 9.9 | met | sf_cold/trim |
| sf_cold | disable | shortest_pulse_ns | 51.4151 | at least 35 | met | sf_cold/disable |
| sf_cold | disable | toggle_errors | 0 | at most 0 | met | sf_cold/disable |
| sf_cold | disable | disable_cycles | 168 | none here | recorded | sf_cold/disable |
| fs_hot | function | divide_ratio | 2.00008 | 1.98 to 2.02 | met | fs_hot/function |
| fs_hot | function | freq_mhz | 9.10371 | none here | recorded | fs_hot/function |
| fs_hot | function | error_pct | 8.9629 | none here | recorded | fs_hot/function |
| fs_hot | startup | first_edge_ns | 23.087 | at most 1000 | met | fs_hot/startup |
| fs_hot | startup | last_gap_ns | 15.171 | at most 400 | met | fs_hot/startup |
| fs_hot | duty | duty_pct | 48.909 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 48.662 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 48.392 | 40 to 60 | met | fs_hot/duty |
| fs_hot | trim | error_pct | 0.4331 | at most 1 | met | fs_hot/trim |
| fs_hot | trim | code | 9 | none here | recorded | fs_hot/trim |
| fs_hot | trim | f_code0_mhz | 11.65486 | at least 10.1 | met | fs_hot/trim |
| fs_hot | trim | f_code31_mhz | 7.64943 | at most 9.9 | met | fs_hot/trim |
| fs_hot | disable | shortest_pulse_ns | 53.4082 | at least 35 | met | fs_hot/disable |
| fs_hot | disable | toggle_errors | 0 | at most 0 | met | fs_hot/disable |
| fs_hot | disable | disable_cycles | 166 | none here | recorded | fs_hot/disable |

A figure is judged against the specification's limit for its row, and the trim end codes against the range margins of the plan (code 0 at least 10.1 MHz, code 31 at most 9.9 MHz). Figures with no row at a crossing are recorded only. The duty bench prints codes 0, 16 and 31 in that order.

## Misses and failures

- ff_highrc_hot/trim: f_code0_mhz = 10.03110 misses at least 10.1.

## Crossings

Every bench runs at the crossing's own supply and temperature. That includes the trim bench, whose sign-off row sits at 1.8 V and 27 C, so its end codes here show the trim range at the crossing itself.

| Crossing | Process | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ss_lowrc_cold | ss | low | 1.62 | -40 |
| ff_highrc_hot | ff | high | 1.62 | 105 |
| sf_cold | sf | nominal | 1.62 | -40 |
| fs_hot | fs | nominal | 1.98 | 105 |

## Runs

`make crossings` runs `python3 benches/crossings.py`, which made the figures above between 2026-12-25 14:37 UTC and 2026-12-25 15:21 UTC with 43.5 min of CPU time. The script copies signoff/tunrosc.toml to build/crossings/crossings.toml with the crossings in place of the locked corners, then runs one `signoff sim` at a time, each in its own folder under build/crossings/runs/CROSSING/BENCH. The netlist simulated was the schematic, because no cell of tunrosc has a layout key yet. Once a layout is listed, `make crossings CROSSINGS_FLAGS=--schematic` forces the schematic.

| Run | Command | Started | CPU (s) | Netlist |
|---|---|---|---|---|
| ss_lowrc_cold/function | `signoff sim build/crossings/crossings.toml function --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/function` | 2026-12-25 14:37:50 UTC | 19 | schematic |
| ss_lowrc_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/startup` | 2026-12-25 14:38:08 UTC | 30 | schematic |
| ss_lowrc_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/duty` | 2026-12-25 14:38:37 UTC | 44 | schematic |
| ss_lowrc_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/trim` | 2026-12-25 14:39:21 UTC | 139 | schematic |
| ss_lowrc_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/disable` | 2026-12-25 14:41:39 UTC | 378 | schematic |
| ff_highrc_hot/function | `signoff sim build/crossings/crossings.toml function --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/function` | 2026-12-25 14:47:56 UTC | 16 | schematic |
| ff_highrc_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/startup` | 2026-12-25 14:48:12 UTC | 24 | schematic |
| ff_highrc_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/duty` | 2026-12-25 14:48:35 UTC | 40 | schematic |
| ff_highrc_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/trim` | 2026-12-25 14:49:15 UTC | 98 | schematic |
| ff_highrc_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/disable` | 2026-12-25 14:50:52 UTC | 442 | schematic |
| sf_cold/function | `signoff sim build/crossings/crossings.toml function --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/function` | 2026-12-25 14:58:13 UTC | 20 | schematic |
| sf_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/startup` | 2026-12-25 14:58:33 UTC | 28 | schematic |
| sf_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/duty` | 2026-12-25 14:59:00 UTC | 43 | schematic |
| sf_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/trim` | 2026-12-25 14:59:42 UTC | 142 | schematic |
| sf_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/disable` | 2026-12-25 15:02:03 UTC | 485 | schematic |
| fs_hot/function | `signoff sim build/crossings/crossings.toml function --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/function` | 2026-12-25 15:10:07 UTC | 20 | schematic |
| fs_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/startup` | 2026-12-25 15:10:28 UTC | 26 | schematic |
| fs_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/duty` | 2026-12-25 15:10:54 UTC | 46 | schematic |
| fs_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/trim` | 2026-12-25 15:11:40 UTC | 140 | schematic |
| fs_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/disable` | 2026-12-25 15:13:59 UTC | 430 | schematic |
