# Corner crossings

The sign-off corners of tunrosc are tt, ss_cold and ff_hot. The specification's ranges also allow four crossings of process, resistors, supply and temperature that no corner holds, so we run the shortest bench of each behaviour once at each of them, outside CI, and record every figure that the benches printed.

## Results

| Crossing | Bench | Figure | Value | Limit | Result | Run |
|---|---|---|---|---|---|---|
| ss_lowrc_cold | function | divide_ratio | 1.99988 | 1.98 to 2.02 | met | ss_lowrc_cold/function |
| ss_lowrc_cold | function | freq_mhz | 9.82319 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | function | error_pct | 1.7681 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | startup | first_edge_ns | 21.221 | at most 1000 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | startup | last_gap_ns | 4.369 | at most 400 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | duty | duty_pct | 52.622 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 51.266 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 50.203 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | trim | error_pct | 0.3212 | at most 1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | code | 13 | none here | recorded | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code0_mhz | 11.35247 | at least 10.1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code31_mhz | 8.81093 | at most 9.9 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | disable | shortest_pulse_ns | 52.0679 | at least 35 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | toggle_errors | 0 | at most 0 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | disable_cycles | 163 | none here | recorded | ss_lowrc_cold/disable |
| ss_lowrc_cold | codechange | shortest_pulse_ns | 40.9657 | at least 35 | met | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | toggle_errors | 0 | at most 0 | met | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | flips | 112 | none here | recorded | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | largest_phase_gap_ns | 2.174 | none here | recorded | ss_lowrc_cold/codechange |
| ss_lowrc_cold | model | error_pct | 1.8972 | at most 3 | met | ss_lowrc_cold/model |
| ss_lowrc_cold | model | check_error_pct | 1.8972 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | fit_error_pct | 0.8152 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | law_residual_pct | 0.8083 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_code | 4 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_vdd | 1.98 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_temp | 105 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | p0_ns | 79.59175 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | a | 0.0124419 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | b | -6.17909e-05 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | v1 | -0.325628 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | v2 | 0.702503 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | t1 | 0.000362152 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | t2 | 3.54206e-06 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | x | 0.00245207 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | cv | 0.00809891 | none here | recorded | ss_lowrc_cold/model |
| ff_highrc_hot | function | divide_ratio | 2.00001 | 1.98 to 2.02 | met | ff_highrc_hot/function |
| ff_highrc_hot | function | freq_mhz | 8.45314 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | function | error_pct | 15.4686 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | startup | first_edge_ns | 22.577 | at most 1000 | met | ff_highrc_hot/startup |
| ff_highrc_hot | startup | last_gap_ns | 4.697 | at most 400 | met | ff_highrc_hot/startup |
| ff_highrc_hot | duty | duty_pct | 51.250 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 50.176 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 49.265 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | trim | error_pct | 0.6461 | at most 1 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | code | 5 | none here | recorded | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code0_mhz | 10.86678 | at least 10.1 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code31_mhz | 7.05762 | at most 9.9 | met | ff_highrc_hot/trim |
| ff_highrc_hot | disable | shortest_pulse_ns | 59.2604 | at least 35 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | disable_cycles | 170 | none here | recorded | ff_highrc_hot/disable |
| ff_highrc_hot | codechange | shortest_pulse_ns | 43.9627 | at least 35 | met | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | flips | 135 | none here | recorded | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | largest_phase_gap_ns | 2.144 | none here | recorded | ff_highrc_hot/codechange |
| ff_highrc_hot | model | error_pct | 1.5147 | at most 3 | met | ff_highrc_hot/model |
| ff_highrc_hot | model | check_error_pct | 1.5147 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | fit_error_pct | 1.2797 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | law_residual_pct | 1.2965 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_code | 4 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_vdd | 1.62 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_temp | -40 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | p0_ns | 86.94286 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | a | 0.0182531 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | b | -9.43017e-06 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | v1 | -0.0359275 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | v2 | 0.465308 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | t1 | 0.000762365 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | t2 | 2.86341e-06 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | x | 0.00140583 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | cv | 0.00774503 | none here | recorded | ff_highrc_hot/model |
| sf_cold | function | divide_ratio | 2.00000 | 1.98 to 2.02 | met | sf_cold/function |
| sf_cold | function | freq_mhz | 8.76324 | none here | recorded | sf_cold/function |
| sf_cold | function | error_pct | 12.3676 | none here | recorded | sf_cold/function |
| sf_cold | startup | first_edge_ns | 24.902 | at most 1000 | met | sf_cold/startup |
| sf_cold | startup | last_gap_ns | 33.651 | at most 400 | met | sf_cold/startup |
| sf_cold | duty | duty_pct | 51.082 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 49.260 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 47.939 | 40 to 60 | met | sf_cold/duty |
| sf_cold | trim | error_pct | 0.6073 | at most 1 | met | sf_cold/trim |
| sf_cold | trim | code | 4 | none here | recorded | sf_cold/trim |
| sf_cold | trim | f_code0_mhz | 10.54150 | at least 10.1 | met | sf_cold/trim |
| sf_cold | trim | f_code31_mhz | 7.57557 | at most 9.9 | met | sf_cold/trim |
| sf_cold | disable | shortest_pulse_ns | 56.0828 | at least 35 | met | sf_cold/disable |
| sf_cold | disable | toggle_errors | 0 | at most 0 | met | sf_cold/disable |
| sf_cold | disable | disable_cycles | 168 | none here | recorded | sf_cold/disable |
| sf_cold | codechange | shortest_pulse_ns | 45.6034 | at least 35 | met | sf_cold/codechange |
| sf_cold | codechange | toggle_errors | 0 | at most 0 | met | sf_cold/codechange |
| sf_cold | codechange | flips | 128 | none here | recorded | sf_cold/codechange |
| sf_cold | codechange | largest_phase_gap_ns | 2.148 | none here | recorded | sf_cold/codechange |
| sf_cold | model | error_pct | 1.8870 | at most 3 | met | sf_cold/model |
| sf_cold | model | check_error_pct | 1.8870 | none here | recorded | sf_cold/model |
| sf_cold | model | fit_error_pct | 1.5734 | none here | recorded | sf_cold/model |
| sf_cold | model | law_residual_pct | 1.5983 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_code | 27 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_vdd | 1.62 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_temp | -40 | none here | recorded | sf_cold/model |
| sf_cold | model | p0_ns | 85.39098 | none here | recorded | sf_cold/model |
| sf_cold | model | a | 0.0156624 | none here | recorded | sf_cold/model |
| sf_cold | model | b | -3.07741e-05 | none here | recorded | sf_cold/model |
| sf_cold | model | v1 | -0.256743 | none here | recorded | sf_cold/model |
| sf_cold | model | v2 | 0.711838 | none here | recorded | sf_cold/model |
| sf_cold | model | t1 | 0.000307654 | none here | recorded | sf_cold/model |
| sf_cold | model | t2 | 4.33265e-06 | none here | recorded | sf_cold/model |
| sf_cold | model | x | 0.00271298 | none here | recorded | sf_cold/model |
| sf_cold | model | cv | 0.010357 | none here | recorded | sf_cold/model |
| fs_hot | function | divide_ratio | 1.99995 | 1.98 to 2.02 | met | fs_hot/function |
| fs_hot | function | freq_mhz | 8.94131 | none here | recorded | fs_hot/function |
| fs_hot | function | error_pct | 10.5869 | none here | recorded | fs_hot/function |
| fs_hot | startup | first_edge_ns | 19.952 | at most 1000 | met | fs_hot/startup |
| fs_hot | startup | last_gap_ns | 56.779 | at most 400 | met | fs_hot/startup |
| fs_hot | duty | duty_pct | 51.911 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 51.092 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 50.379 | 40 to 60 | met | fs_hot/duty |
| fs_hot | trim | error_pct | 0.4152 | at most 1 | met | fs_hot/trim |
| fs_hot | trim | code | 8 | none here | recorded | fs_hot/trim |
| fs_hot | trim | f_code0_mhz | 11.39712 | at least 10.1 | met | fs_hot/trim |
| fs_hot | trim | f_code31_mhz | 7.57203 | at most 9.9 | met | fs_hot/trim |
| fs_hot | disable | shortest_pulse_ns | 57.0755 | at least 35 | met | fs_hot/disable |
| fs_hot | disable | toggle_errors | 0 | at most 0 | met | fs_hot/disable |
| fs_hot | disable | disable_cycles | 167 | none here | recorded | fs_hot/disable |
| fs_hot | codechange | shortest_pulse_ns | 41.3973 | at least 35 | met | fs_hot/codechange |
| fs_hot | codechange | toggle_errors | 0 | at most 0 | met | fs_hot/codechange |
| fs_hot | codechange | flips | 126 | none here | recorded | fs_hot/codechange |
| fs_hot | codechange | largest_phase_gap_ns | 2.237 | none here | recorded | fs_hot/codechange |
| fs_hot | model | error_pct | 1.6056 | at most 3 | met | fs_hot/model |
| fs_hot | model | check_error_pct | 1.6056 | none here | recorded | fs_hot/model |
| fs_hot | model | fit_error_pct | 0.9705 | none here | recorded | fs_hot/model |
| fs_hot | model | law_residual_pct | 0.9799 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_code | 4 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_vdd | 1.98 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_temp | 105 | none here | recorded | fs_hot/model |
| fs_hot | model | p0_ns | 81.92556 | none here | recorded | fs_hot/model |
| fs_hot | model | a | 0.0152702 | none here | recorded | fs_hot/model |
| fs_hot | model | b | -4.69351e-05 | none here | recorded | fs_hot/model |
| fs_hot | model | v1 | -0.155626 | none here | recorded | fs_hot/model |
| fs_hot | model | v2 | 0.564634 | none here | recorded | fs_hot/model |
| fs_hot | model | t1 | 0.000754676 | none here | recorded | fs_hot/model |
| fs_hot | model | t2 | 2.87444e-06 | none here | recorded | fs_hot/model |
| fs_hot | model | x | 0.00158587 | none here | recorded | fs_hot/model |
| fs_hot | model | cv | 0.00743595 | none here | recorded | fs_hot/model |

A figure is judged against the specification's limit for its row, and the trim end codes against the range margins of the plan (code 0 at least 10.1 MHz, code 31 at most 9.9 MHz). Figures with no row at a crossing are recorded only. The duty bench prints codes 0, 16 and 31 in that order.

## Misses and failures

Every bench ran and every judged figure met its limit at every crossing.

## Crossings

Every bench runs at the crossing's own supply and temperature. That includes the trim bench, whose sign-off row sits at 1.8 V and 27 C, so its end codes here show the trim range at the crossing itself.

| Crossing | Process | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ss_lowrc_cold | ss | low | 1.62 | -40 |
| ff_highrc_hot | ff | high | 1.62 | 105 |
| sf_cold | sf | nominal | 1.62 | -40 |
| fs_hot | fs | nominal | 1.98 | 105 |

## Runs

`make crossings` runs `python3 benches/crossings.py`, which made the figures above between 2026-12-25 21:11 UTC and 2026-12-25 22:07 UTC with 54.5 min of CPU time. The script copies signoff/tunrosc.toml to build/crossings/crossings.toml with the crossings in place of the locked corners, then runs one `signoff sim` at a time, each in its own folder under build/crossings/runs/CROSSING/BENCH. The netlist simulated was the extracted layout wherever signoff/tunrosc.toml lists one. Once a layout is listed, `make crossings CROSSINGS_FLAGS=--schematic` forces the schematic.

| Run | Command | Started | CPU (s) | Netlist |
|---|---|---|---|---|
| ss_lowrc_cold/function | `signoff sim build/crossings/crossings.toml function --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/function` | 2026-12-25 21:11:52 UTC | 24 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/startup` | 2026-12-25 21:12:18 UTC | 34 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/duty` | 2026-12-25 21:12:56 UTC | 46 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/trim` | 2026-12-25 21:13:47 UTC | 89 | Configured netlists |
| ss_lowrc_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/disable` | 2026-12-25 21:15:29 UTC | 436 | Configured netlists |
| ss_lowrc_cold/codechange | `signoff sim build/crossings/crossings.toml codechange --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/codechange` | 2026-12-25 21:23:37 UTC | 70 | Configured netlists |
| ss_lowrc_cold/model | `signoff sim build/crossings/crossings.toml model --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/model` | 2026-12-25 21:24:56 UTC | 142 | Configured netlists |
| ff_highrc_hot/function | `signoff sim build/crossings/crossings.toml function --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/function` | 2026-12-25 21:27:22 UTC | 18 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/startup` | 2026-12-25 21:27:39 UTC | 30 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/duty` | 2026-12-25 21:28:09 UTC | 43 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/trim` | 2026-12-25 21:28:51 UTC | 54 | Configured netlists |
| ff_highrc_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/disable` | 2026-12-25 21:29:45 UTC | 411 | Configured netlists |
| ff_highrc_hot/codechange | `signoff sim build/crossings/crossings.toml codechange --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/codechange` | 2026-12-25 21:36:35 UTC | 85 | Configured netlists |
| ff_highrc_hot/model | `signoff sim build/crossings/crossings.toml model --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/model` | 2026-12-25 21:37:59 UTC | 141 | Configured netlists |
| sf_cold/function | `signoff sim build/crossings/crossings.toml function --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/function` | 2026-12-25 21:40:20 UTC | 19 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/startup` | 2026-12-25 21:40:38 UTC | 32 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/duty` | 2026-12-25 21:41:10 UTC | 46 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/trim` | 2026-12-25 21:41:55 UTC | 82 | Configured netlists |
| sf_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/disable` | 2026-12-25 21:43:16 UTC | 454 | Configured netlists |
| sf_cold/codechange | `signoff sim build/crossings/crossings.toml codechange --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/codechange` | 2026-12-25 21:50:49 UTC | 82 | Configured netlists |
| sf_cold/model | `signoff sim build/crossings/crossings.toml model --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/model` | 2026-12-25 21:52:10 UTC | 138 | Configured netlists |
| fs_hot/function | `signoff sim build/crossings/crossings.toml function --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/function` | 2026-12-25 21:54:27 UTC | 18 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/startup` | 2026-12-25 21:54:44 UTC | 28 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/duty` | 2026-12-25 21:55:11 UTC | 42 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/trim` | 2026-12-25 21:55:53 UTC | 77 | Configured netlists |
| fs_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/disable` | 2026-12-25 21:57:10 UTC | 415 | Configured netlists |
| fs_hot/codechange | `signoff sim build/crossings/crossings.toml codechange --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/codechange` | 2026-12-25 22:04:04 UTC | 77 | Configured netlists |
| fs_hot/model | `signoff sim build/crossings/crossings.toml model --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/model` | 2026-12-25 22:05:20 UTC | 136 | Configured netlists |

The disable runs above were made with fine phase steps over 2 ns either side of
each edge. The bench now steps 1 ns either side (benches/disable.py), which
leaves its coarse grid and the edges' own fine steps as they were; the crossings
were not run again after that change.
