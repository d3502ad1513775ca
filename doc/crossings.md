# Corner crossings

The sign-off corners of tunrosc are tt, ss_cold and ff_hot. The specification's ranges also allow four crossings of process, resistors, supply and temperature that no corner holds, so we run the shortest bench of each behaviour once at each of them, outside CI, and record every figure that the benches printed.

## Results

| Crossing | Bench | Figure | Value | Limit | Result | Run |
|---|---|---|---|---|---|---|
| ss_lowrc_cold | function | divide_ratio | 2.00007 | 1.98 to 2.02 | met | ss_lowrc_cold/function |
| ss_lowrc_cold | function | freq_mhz | 10.26491 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | function | error_pct | 2.6491 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | startup | first_edge_ns | 19.993 | at most 1000 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | startup | last_gap_ns | 31.822 | at most 400 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | duty | duty_pct | 50.680 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 49.928 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 49.244 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | trim | error_pct | 0.1026 | at most 1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | code | 28 | none here | recorded | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code0_mhz | 13.20791 | at least 10.1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code31_mhz | 9.78109 | at most 9.9 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | carry_step_pct | 1.9231 | none here | recorded | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | carry_step_at | 15 | none here | recorded | ss_lowrc_cold/trim |
| ss_lowrc_cold | disable | shortest_pulse_ns | 48.5102 | at least 35 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | toggle_errors | 0 | at most 0 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | disable_cycles | 101 | none here | recorded | ss_lowrc_cold/disable |
| ss_lowrc_cold | codechange | shortest_pulse_ns | 40.6167 | at least 35 | met | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | toggle_errors | 0 | at most 0 | met | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | flips | 119 | none here | recorded | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | largest_phase_gap_ns | 1.950 | none here | recorded | ss_lowrc_cold/codechange |
| ss_lowrc_cold | model | error_pct | 1.5218 | at most 3 | met | ss_lowrc_cold/model |
| ss_lowrc_cold | model | check_error_pct | 1.5218 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | fit_error_pct | 1.0195 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | law_residual_pct | 1.0302 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_code | 4 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_vdd | 1.98 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_temp | 105 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | p0_ns | 76.08274 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | a | 0.012437 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | b | -4.96336e-05 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | v1 | -0.225326 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | v2 | 0.660734 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | t1 | 0.000314887 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | t2 | 3.73426e-06 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | x | 0.00244722 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | cv | 0.00445959 | none here | recorded | ss_lowrc_cold/model |
| ff_highrc_hot | function | divide_ratio | 2.00000 | 1.98 to 2.02 | met | ff_highrc_hot/function |
| ff_highrc_hot | function | freq_mhz | 7.91349 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | function | error_pct | 20.8651 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | startup | first_edge_ns | 23.859 | at most 1000 | met | ff_highrc_hot/startup |
| ff_highrc_hot | startup | last_gap_ns | 50.591 | at most 400 | met | ff_highrc_hot/startup |
| ff_highrc_hot | duty | duty_pct | 50.019 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 49.535 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 49.079 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | trim | error_pct | 0.2562 | at most 1 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | code | 2 | none here | recorded | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code0_mhz | 10.39925 | at least 10.1 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code31_mhz | 6.96026 | at most 9.9 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | carry_step_pct | 1.9253 | none here | recorded | ff_highrc_hot/trim |
| ff_highrc_hot | trim | carry_step_at | 0 | none here | recorded | ff_highrc_hot/trim |
| ff_highrc_hot | disable | shortest_pulse_ns | 62.5121 | at least 35 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | disable_cycles | 113 | none here | recorded | ff_highrc_hot/disable |
| ff_highrc_hot | codechange | shortest_pulse_ns | 50.0085 | at least 35 | met | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | flips | 158 | none here | recorded | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | largest_phase_gap_ns | 1.959 | none here | recorded | ff_highrc_hot/codechange |
| ff_highrc_hot | model | error_pct | 1.1585 | at most 3 | met | ff_highrc_hot/model |
| ff_highrc_hot | model | check_error_pct | 1.1585 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | fit_error_pct | 1.1201 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | law_residual_pct | 1.1326 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_code | 4 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_vdd | 1.62 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_temp | -40 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | p0_ns | 96.70976 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | a | 0.0154262 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | b | -9.28314e-07 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | v1 | -0.00443367 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | v2 | 0.405503 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | t1 | 0.000578746 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | t2 | 2.92018e-06 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | x | 0.00142423 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | cv | 0.00303059 | none here | recorded | ff_highrc_hot/model |
| sf_cold | function | divide_ratio | 2.00010 | 1.98 to 2.02 | met | sf_cold/function |
| sf_cold | function | freq_mhz | 8.58002 | none here | recorded | sf_cold/function |
| sf_cold | function | error_pct | 14.1998 | none here | recorded | sf_cold/function |
| sf_cold | startup | first_edge_ns | 24.866 | at most 1000 | met | sf_cold/startup |
| sf_cold | startup | last_gap_ns | 7.474 | at most 400 | met | sf_cold/startup |
| sf_cold | duty | duty_pct | 49.108 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 48.269 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 47.534 | 40 to 60 | met | sf_cold/duty |
| sf_cold | trim | error_pct | 0.4655 | at most 1 | met | sf_cold/trim |
| sf_cold | trim | code | 9 | none here | recorded | sf_cold/trim |
| sf_cold | trim | f_code0_mhz | 11.37832 | at least 10.1 | met | sf_cold/trim |
| sf_cold | trim | f_code31_mhz | 7.93543 | at most 9.9 | met | sf_cold/trim |
| sf_cold | trim | carry_step_pct | 1.5429 | none here | recorded | sf_cold/trim |
| sf_cold | trim | carry_step_at | 0 | none here | recorded | sf_cold/trim |
| sf_cold | disable | shortest_pulse_ns | 56.1271 | at least 35 | met | sf_cold/disable |
| sf_cold | disable | toggle_errors | 0 | at most 0 | met | sf_cold/disable |
| sf_cold | disable | disable_cycles | 109 | none here | recorded | sf_cold/disable |
| sf_cold | codechange | shortest_pulse_ns | 47.0123 | at least 35 | met | sf_cold/codechange |
| sf_cold | codechange | toggle_errors | 0 | at most 0 | met | sf_cold/codechange |
| sf_cold | codechange | flips | 144 | none here | recorded | sf_cold/codechange |
| sf_cold | codechange | largest_phase_gap_ns | 1.901 | none here | recorded | sf_cold/codechange |
| sf_cold | model | error_pct | 1.4599 | at most 3 | met | sf_cold/model |
| sf_cold | model | check_error_pct | 1.1252 | none here | recorded | sf_cold/model |
| sf_cold | model | fit_error_pct | 1.4599 | none here | recorded | sf_cold/model |
| sf_cold | model | law_residual_pct | 1.4813 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_code | 16 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_vdd | 1.62 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_temp | 27 | none here | recorded | sf_cold/model |
| sf_cold | model | p0_ns | 88.53401 | none here | recorded | sf_cold/model |
| sf_cold | model | a | 0.0140739 | none here | recorded | sf_cold/model |
| sf_cold | model | b | -2.32937e-05 | none here | recorded | sf_cold/model |
| sf_cold | model | v1 | -0.164951 | none here | recorded | sf_cold/model |
| sf_cold | model | v2 | 0.640868 | none here | recorded | sf_cold/model |
| sf_cold | model | t1 | 0.000236862 | none here | recorded | sf_cold/model |
| sf_cold | model | t2 | 4.3791e-06 | none here | recorded | sf_cold/model |
| sf_cold | model | x | 0.00263107 | none here | recorded | sf_cold/model |
| sf_cold | model | cv | 0.00448544 | none here | recorded | sf_cold/model |
| fs_hot | function | divide_ratio | 1.99993 | 1.98 to 2.02 | met | fs_hot/function |
| fs_hot | function | freq_mhz | 8.84926 | none here | recorded | fs_hot/function |
| fs_hot | function | error_pct | 11.5074 | none here | recorded | fs_hot/function |
| fs_hot | startup | first_edge_ns | 20.904 | at most 1000 | met | fs_hot/startup |
| fs_hot | startup | last_gap_ns | 16.723 | at most 400 | met | fs_hot/startup |
| fs_hot | duty | duty_pct | 50.043 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 49.657 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 49.297 | 40 to 60 | met | fs_hot/duty |
| fs_hot | trim | error_pct | 0.1614 | at most 1 | met | fs_hot/trim |
| fs_hot | trim | code | 13 | none here | recorded | fs_hot/trim |
| fs_hot | trim | f_code0_mhz | 11.82027 | at least 10.1 | met | fs_hot/trim |
| fs_hot | trim | f_code31_mhz | 8.31263 | at most 9.9 | met | fs_hot/trim |
| fs_hot | trim | carry_step_pct | 1.4838 | none here | recorded | fs_hot/trim |
| fs_hot | trim | carry_step_at | 0 | none here | recorded | fs_hot/trim |
| fs_hot | disable | shortest_pulse_ns | 56.0633 | at least 35 | met | fs_hot/disable |
| fs_hot | disable | toggle_errors | 0 | at most 0 | met | fs_hot/disable |
| fs_hot | disable | disable_cycles | 108 | none here | recorded | fs_hot/disable |
| fs_hot | codechange | shortest_pulse_ns | 45.1696 | at least 35 | met | fs_hot/codechange |
| fs_hot | codechange | toggle_errors | 0 | at most 0 | met | fs_hot/codechange |
| fs_hot | codechange | flips | 141 | none here | recorded | fs_hot/codechange |
| fs_hot | codechange | largest_phase_gap_ns | 1.955 | none here | recorded | fs_hot/codechange |
| fs_hot | model | error_pct | 1.0115 | at most 3 | met | fs_hot/model |
| fs_hot | model | check_error_pct | 0.8466 | none here | recorded | fs_hot/model |
| fs_hot | model | fit_error_pct | 1.0115 | none here | recorded | fs_hot/model |
| fs_hot | model | law_residual_pct | 1.0215 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_code | 16 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_vdd | 1.62 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_temp | 27 | none here | recorded | fs_hot/model |
| fs_hot | model | p0_ns | 85.02048 | none here | recorded | fs_hot/model |
| fs_hot | model | a | 0.0139549 | none here | recorded | fs_hot/model |
| fs_hot | model | b | -2.55438e-05 | none here | recorded | fs_hot/model |
| fs_hot | model | v1 | -0.0861628 | none here | recorded | fs_hot/model |
| fs_hot | model | v2 | 0.470294 | none here | recorded | fs_hot/model |
| fs_hot | model | t1 | 0.000605071 | none here | recorded | fs_hot/model |
| fs_hot | model | t2 | 2.79774e-06 | none here | recorded | fs_hot/model |
| fs_hot | model | x | 0.00146303 | none here | recorded | fs_hot/model |
| fs_hot | model | cv | 0.003822 | none here | recorded | fs_hot/model |

A figure is judged against the specification's limit for its row, and the trim end codes against the range margins of the plan (code 0 at least 10.1 MHz, code 31 at most 9.9 MHz). Figures with no row at a crossing are recorded only. The duty bench prints codes 0, 16 and 31 in that order.

## Misses and failures

Every bench ran and every judged figure met its limit at every crossing.

## Crossings

Every bench runs at the crossing's own supply and temperature, except the trim bench. That one runs at 1.8 V and 27 C, where its sign-off row and a production trim sit, with the crossing's transistors, resistors and capacitors, so its end codes show whether a die of that process can be trimmed. No bench runs mismatch samples here.

| Crossing | Process | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ss_lowrc_cold | ss | low | 1.62 | -40 |
| ff_highrc_hot | ff | high | 1.62 | 105 |
| sf_cold | sf | nominal | 1.62 | -40 |
| fs_hot | fs | nominal | 1.98 | 105 |

## Runs

`make crossings` runs `python3 benches/crossings.py -j 3`, which made the figures above between 2026-12-26 09:36 UTC and 2026-12-26 09:51 UTC with 43.9 min of CPU time. The script copies signoff/tunrosc.toml to build/crossings/crossings.toml with the crossings in place of the locked corners, then runs each `signoff sim` on one core, each in its own folder under build/crossings/runs/CROSSING/BENCH. The netlist simulated was the extracted layout wherever signoff/tunrosc.toml lists one. Once a layout is listed, `make crossings CROSSINGS_FLAGS=--schematic` forces the schematic.

| Run | Command | Started | CPU (s) | Netlist |
|---|---|---|---|---|
| ss_lowrc_cold/function | `signoff sim build/crossings/crossings.toml function --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/function` | 2026-12-26 09:36:33 UTC | 18 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/startup` | 2026-12-26 09:36:33 UTC | 27 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/duty` | 2026-12-26 09:36:33 UTC | 44 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/trim` | 2026-12-26 09:36:51 UTC | 150 | Configured netlists |
| ss_lowrc_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/disable` | 2026-12-26 09:37:00 UTC | 242 | Configured netlists |
| ss_lowrc_cold/codechange | `signoff sim build/crossings/crossings.toml codechange --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/codechange` | 2026-12-26 09:37:17 UTC | 69 | Configured netlists |
| ss_lowrc_cold/model | `signoff sim build/crossings/crossings.toml model --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/model` | 2026-12-26 09:38:25 UTC | 131 | Configured netlists |
| ff_highrc_hot/function | `signoff sim build/crossings/crossings.toml function --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/function` | 2026-12-26 09:39:20 UTC | 17 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/startup` | 2026-12-26 09:39:36 UTC | 25 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/duty` | 2026-12-26 09:40:01 UTC | 40 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/trim` | 2026-12-26 09:40:35 UTC | 77 | Configured netlists |
| ff_highrc_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/disable` | 2026-12-26 09:40:41 UTC | 242 | Configured netlists |
| ff_highrc_hot/codechange | `signoff sim build/crossings/crossings.toml codechange --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/codechange` | 2026-12-26 09:41:01 UTC | 89 | Configured netlists |
| ff_highrc_hot/model | `signoff sim build/crossings/crossings.toml model --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/model` | 2026-12-26 09:41:52 UTC | 126 | Configured netlists |
| sf_cold/function | `signoff sim build/crossings/crossings.toml function --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/function` | 2026-12-26 09:42:30 UTC | 17 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/startup` | 2026-12-26 09:42:47 UTC | 26 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/duty` | 2026-12-26 09:43:12 UTC | 38 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/trim` | 2026-12-26 09:43:50 UTC | 107 | Configured netlists |
| sf_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/disable` | 2026-12-26 09:43:58 UTC | 270 | Configured netlists |
| sf_cold/codechange | `signoff sim build/crossings/crossings.toml codechange --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/codechange` | 2026-12-26 09:44:42 UTC | 99 | Configured netlists |
| sf_cold/model | `signoff sim build/crossings/crossings.toml model --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/model` | 2026-12-26 09:45:36 UTC | 131 | Configured netlists |
| fs_hot/function | `signoff sim build/crossings/crossings.toml function --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/function` | 2026-12-26 09:46:20 UTC | 16 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/startup` | 2026-12-26 09:46:36 UTC | 25 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/duty` | 2026-12-26 09:47:01 UTC | 40 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/trim` | 2026-12-26 09:47:41 UTC | 101 | Configured netlists |
| fs_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/disable` | 2026-12-26 09:47:47 UTC | 249 | Configured netlists |
| fs_hot/codechange | `signoff sim build/crossings/crossings.toml codechange --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/codechange` | 2026-12-26 09:48:28 UTC | 81 | Configured netlists |
| fs_hot/model | `signoff sim build/crossings/crossings.toml model --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/model` | 2026-12-26 09:49:22 UTC | 136 | Configured netlists |
