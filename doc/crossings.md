# Corner crossings

The sign-off corners of tunrosc are tt, ss_cold and ff_hot. The specification's ranges also allow four crossings of process, resistors, supply and temperature that no corner holds, so we run the shortest bench of each behaviour once at each of them, outside CI, and record every figure that the benches printed.

## Results

| Crossing | Bench | Figure | Value | Limit | Result | Run |
|---|---|---|---|---|---|---|
| ss_lowrc_cold | function | divide_ratio | 1.99996 | 1.98 to 2.02 | met | ss_lowrc_cold/function |
| ss_lowrc_cold | function | freq_mhz | 10.39965 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | function | error_pct | 3.9965 | none here | recorded | ss_lowrc_cold/function |
| ss_lowrc_cold | startup | first_edge_ns | 19.765 | at most 1000 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | startup | last_gap_ns | 32.755 | at most 400 | met | ss_lowrc_cold/startup |
| ss_lowrc_cold | duty | duty_pct | 50.851 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 49.977 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | duty | duty_pct | 49.224 | 40 to 60 | met | ss_lowrc_cold/duty |
| ss_lowrc_cold | trim | error_pct | 0.2904 | at most 1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | code | 20 | none here | recorded | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code0_mhz | 12.48446 | at least 10.1 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | trim | f_code31_mhz | 9.17764 | at most 9.9 | met | ss_lowrc_cold/trim |
| ss_lowrc_cold | disable | shortest_pulse_ns | 47.9306 | at least 35 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | toggle_errors | 0 | at most 0 | met | ss_lowrc_cold/disable |
| ss_lowrc_cold | disable | disable_cycles | 101 | none here | recorded | ss_lowrc_cold/disable |
| ss_lowrc_cold | codechange | shortest_pulse_ns | 38.9130 | at least 35 | met | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | toggle_errors | 0 | at most 0 | met | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | flips | 107 | none here | recorded | ss_lowrc_cold/codechange |
| ss_lowrc_cold | codechange | largest_phase_gap_ns | 2.077 | none here | recorded | ss_lowrc_cold/codechange |
| ss_lowrc_cold | model | error_pct | 1.6382 | at most 3 | met | ss_lowrc_cold/model |
| ss_lowrc_cold | model | check_error_pct | 1.6382 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | fit_error_pct | 1.0214 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | law_residual_pct | 1.0320 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_code | 4 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_vdd | 1.98 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | worst_temp | 105 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | p0_ns | 73.04435 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | a | 0.0146152 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | b | -6.22401e-05 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | v1 | -0.244739 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | v2 | 0.666121 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | t1 | 0.000306853 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | t2 | 3.69693e-06 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | x | 0.00243588 | none here | recorded | ss_lowrc_cold/model |
| ss_lowrc_cold | model | cv | 0.00516348 | none here | recorded | ss_lowrc_cold/model |
| ff_highrc_hot | function | divide_ratio | 1.99991 | 1.98 to 2.02 | met | ff_highrc_hot/function |
| ff_highrc_hot | function | freq_mhz | 8.06190 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | function | error_pct | 19.3810 | none here | recorded | ff_highrc_hot/function |
| ff_highrc_hot | startup | first_edge_ns | 23.401 | at most 1000 | met | ff_highrc_hot/startup |
| ff_highrc_hot | startup | last_gap_ns | 61.884 | at most 400 | met | ff_highrc_hot/startup |
| ff_highrc_hot | duty | duty_pct | 50.136 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 49.563 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | duty | duty_pct | 49.062 | 40 to 60 | met | ff_highrc_hot/duty |
| ff_highrc_hot | trim | error_pct | 0.0644 | at most 1 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | code | 2 | none here | recorded | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code0_mhz | 10.40171 | at least 10.1 | met | ff_highrc_hot/trim |
| ff_highrc_hot | trim | f_code31_mhz | 6.71754 | at most 9.9 | met | ff_highrc_hot/trim |
| ff_highrc_hot | disable | shortest_pulse_ns | 61.3907 | at least 35 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | disable_cycles | 112 | none here | recorded | ff_highrc_hot/disable |
| ff_highrc_hot | codechange | shortest_pulse_ns | 47.5587 | at least 35 | met | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | flips | 141 | none here | recorded | ff_highrc_hot/codechange |
| ff_highrc_hot | codechange | largest_phase_gap_ns | 2.184 | none here | recorded | ff_highrc_hot/codechange |
| ff_highrc_hot | model | error_pct | 1.1861 | at most 3 | met | ff_highrc_hot/model |
| ff_highrc_hot | model | check_error_pct | 1.1861 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | fit_error_pct | 1.1363 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | law_residual_pct | 1.1493 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_code | 4 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_vdd | 1.62 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | worst_temp | -40 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | p0_ns | 91.73822 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | a | 0.0182762 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | b | -1.1268e-05 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | v1 | -0.0203881 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | v2 | 0.409755 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | t1 | 0.000567456 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | t2 | 2.92586e-06 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | x | 0.001425 | none here | recorded | ff_highrc_hot/model |
| ff_highrc_hot | model | cv | 0.00361577 | none here | recorded | ff_highrc_hot/model |
| sf_cold | function | divide_ratio | 2.00006 | 1.98 to 2.02 | met | sf_cold/function |
| sf_cold | function | freq_mhz | 8.71241 | none here | recorded | sf_cold/function |
| sf_cold | function | error_pct | 12.8759 | none here | recorded | sf_cold/function |
| sf_cold | startup | first_edge_ns | 24.392 | at most 1000 | met | sf_cold/startup |
| sf_cold | startup | last_gap_ns | 13.290 | at most 400 | met | sf_cold/startup |
| sf_cold | duty | duty_pct | 49.314 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 48.323 | 40 to 60 | met | sf_cold/duty |
| sf_cold | duty | duty_pct | 47.511 | 40 to 60 | met | sf_cold/duty |
| sf_cold | trim | error_pct | 0.0967 | at most 1 | met | sf_cold/trim |
| sf_cold | trim | code | 5 | none here | recorded | sf_cold/trim |
| sf_cold | trim | f_code0_mhz | 10.78073 | at least 10.1 | met | sf_cold/trim |
| sf_cold | trim | f_code31_mhz | 7.48643 | at most 9.9 | met | sf_cold/trim |
| sf_cold | disable | shortest_pulse_ns | 55.3381 | at least 35 | met | sf_cold/disable |
| sf_cold | disable | toggle_errors | 0 | at most 0 | met | sf_cold/disable |
| sf_cold | disable | disable_cycles | 108 | none here | recorded | sf_cold/disable |
| sf_cold | codechange | shortest_pulse_ns | 45.1305 | at least 35 | met | sf_cold/codechange |
| sf_cold | codechange | toggle_errors | 0 | at most 0 | met | sf_cold/codechange |
| sf_cold | codechange | flips | 129 | none here | recorded | sf_cold/codechange |
| sf_cold | codechange | largest_phase_gap_ns | 2.150 | none here | recorded | sf_cold/codechange |
| sf_cold | model | error_pct | 1.4727 | at most 3 | met | sf_cold/model |
| sf_cold | model | check_error_pct | 1.1509 | none here | recorded | sf_cold/model |
| sf_cold | model | fit_error_pct | 1.4727 | none here | recorded | sf_cold/model |
| sf_cold | model | law_residual_pct | 1.4949 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_code | 16 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_vdd | 1.62 | none here | recorded | sf_cold/model |
| sf_cold | model | worst_temp | 27 | none here | recorded | sf_cold/model |
| sf_cold | model | p0_ns | 84.39162 | none here | recorded | sf_cold/model |
| sf_cold | model | a | 0.0166671 | none here | recorded | sf_cold/model |
| sf_cold | model | b | -3.5856e-05 | none here | recorded | sf_cold/model |
| sf_cold | model | v1 | -0.186751 | none here | recorded | sf_cold/model |
| sf_cold | model | v2 | 0.645735 | none here | recorded | sf_cold/model |
| sf_cold | model | t1 | 0.000224883 | none here | recorded | sf_cold/model |
| sf_cold | model | t2 | 4.35403e-06 | none here | recorded | sf_cold/model |
| sf_cold | model | x | 0.00262905 | none here | recorded | sf_cold/model |
| sf_cold | model | cv | 0.00534114 | none here | recorded | sf_cold/model |
| fs_hot | function | divide_ratio | 2.00008 | 1.98 to 2.02 | met | fs_hot/function |
| fs_hot | function | freq_mhz | 9.01345 | none here | recorded | fs_hot/function |
| fs_hot | function | error_pct | 9.8655 | none here | recorded | fs_hot/function |
| fs_hot | startup | first_edge_ns | 20.508 | at most 1000 | met | fs_hot/startup |
| fs_hot | startup | last_gap_ns | 34.003 | at most 400 | met | fs_hot/startup |
| fs_hot | duty | duty_pct | 50.137 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 49.682 | 40 to 60 | met | fs_hot/duty |
| fs_hot | duty | duty_pct | 49.287 | 40 to 60 | met | fs_hot/duty |
| fs_hot | trim | error_pct | 0.4336 | at most 1 | met | fs_hot/trim |
| fs_hot | trim | code | 9 | none here | recorded | fs_hot/trim |
| fs_hot | trim | f_code0_mhz | 11.52899 | at least 10.1 | met | fs_hot/trim |
| fs_hot | trim | f_code31_mhz | 7.58674 | at most 9.9 | met | fs_hot/trim |
| fs_hot | disable | shortest_pulse_ns | 55.0652 | at least 35 | met | fs_hot/disable |
| fs_hot | disable | toggle_errors | 0 | at most 0 | met | fs_hot/disable |
| fs_hot | disable | disable_cycles | 107 | none here | recorded | fs_hot/disable |
| fs_hot | codechange | shortest_pulse_ns | 42.9112 | at least 35 | met | fs_hot/codechange |
| fs_hot | codechange | toggle_errors | 0 | at most 0 | met | fs_hot/codechange |
| fs_hot | codechange | flips | 126 | none here | recorded | fs_hot/codechange |
| fs_hot | codechange | largest_phase_gap_ns | 2.169 | none here | recorded | fs_hot/codechange |
| fs_hot | model | error_pct | 1.0187 | at most 3 | met | fs_hot/model |
| fs_hot | model | check_error_pct | 0.8908 | none here | recorded | fs_hot/model |
| fs_hot | model | fit_error_pct | 1.0187 | none here | recorded | fs_hot/model |
| fs_hot | model | law_residual_pct | 1.0295 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_code | 16 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_vdd | 1.62 | none here | recorded | fs_hot/model |
| fs_hot | model | worst_temp | 27 | none here | recorded | fs_hot/model |
| fs_hot | model | p0_ns | 81.13062 | none here | recorded | fs_hot/model |
| fs_hot | model | a | 0.0164579 | none here | recorded | fs_hot/model |
| fs_hot | model | b | -3.70031e-05 | none here | recorded | fs_hot/model |
| fs_hot | model | v1 | -0.104068 | none here | recorded | fs_hot/model |
| fs_hot | model | v2 | 0.474015 | none here | recorded | fs_hot/model |
| fs_hot | model | t1 | 0.000596157 | none here | recorded | fs_hot/model |
| fs_hot | model | t2 | 2.77685e-06 | none here | recorded | fs_hot/model |
| fs_hot | model | x | 0.00145595 | none here | recorded | fs_hot/model |
| fs_hot | model | cv | 0.00447663 | none here | recorded | fs_hot/model |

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

`make crossings` runs `python3 benches/crossings.py`, which made the figures above between 2026-12-26 03:17 UTC and 2026-12-26 03:57 UTC with 40.9 min of CPU time. The script copies signoff/tunrosc.toml to build/crossings/crossings.toml with the crossings in place of the locked corners, then runs one `signoff sim` at a time, each in its own folder under build/crossings/runs/CROSSING/BENCH. The netlist simulated was the extracted layout wherever signoff/tunrosc.toml lists one. Once a layout is listed, `make crossings CROSSINGS_FLAGS=--schematic` forces the schematic.

| Run | Command | Started | CPU (s) | Netlist |
|---|---|---|---|---|
| ss_lowrc_cold/function | `signoff sim build/crossings/crossings.toml function --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/function` | 2026-12-26 03:17:24 UTC | 18 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/startup` | 2026-12-26 03:17:41 UTC | 27 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/duty` | 2026-12-26 03:18:08 UTC | 43 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ss_lowrc_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/trim` | 2026-12-26 03:18:50 UTC | 54 | Configured netlists |
| ss_lowrc_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/disable` | 2026-12-26 03:19:43 UTC | 234 | Configured netlists |
| ss_lowrc_cold/codechange | `signoff sim build/crossings/crossings.toml codechange --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/codechange` | 2026-12-26 03:23:36 UTC | 60 | Configured netlists |
| ss_lowrc_cold/model | `signoff sim build/crossings/crossings.toml model --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/model` | 2026-12-26 03:24:36 UTC | 145 | Configured netlists |
| ff_highrc_hot/function | `signoff sim build/crossings/crossings.toml function --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/function` | 2026-12-26 03:27:00 UTC | 21 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/startup` | 2026-12-26 03:27:20 UTC | 28 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/duty` | 2026-12-26 03:27:48 UTC | 46 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| ff_highrc_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/trim` | 2026-12-26 03:28:34 UTC | 59 | Configured netlists |
| ff_highrc_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/disable` | 2026-12-26 03:29:32 UTC | 245 | Configured netlists |
| ff_highrc_hot/codechange | `signoff sim build/crossings/crossings.toml codechange --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/codechange` | 2026-12-26 03:33:36 UTC | 83 | Configured netlists |
| ff_highrc_hot/model | `signoff sim build/crossings/crossings.toml model --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/model` | 2026-12-26 03:34:58 UTC | 132 | Configured netlists |
| sf_cold/function | `signoff sim build/crossings/crossings.toml function --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/function` | 2026-12-26 03:37:09 UTC | 17 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/startup` | 2026-12-26 03:37:25 UTC | 27 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/duty` | 2026-12-26 03:37:51 UTC | 48 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| sf_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/trim` | 2026-12-26 03:38:38 UTC | 76 | Configured netlists |
| sf_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/disable` | 2026-12-26 03:39:53 UTC | 269 | Configured netlists |
| sf_cold/codechange | `signoff sim build/crossings/crossings.toml codechange --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/codechange` | 2026-12-26 03:44:22 UTC | 76 | Configured netlists |
| sf_cold/model | `signoff sim build/crossings/crossings.toml model --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/model` | 2026-12-26 03:45:37 UTC | 126 | Configured netlists |
| fs_hot/function | `signoff sim build/crossings/crossings.toml function --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/function` | 2026-12-26 03:47:42 UTC | 16 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/startup` | 2026-12-26 03:47:58 UTC | 26 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/duty` | 2026-12-26 03:48:23 UTC | 40 | extracted layout (sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__dfxbp_1 from the kit's SPICE) |
| fs_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/trim` | 2026-12-26 03:49:03 UTC | 57 | Configured netlists |
| fs_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/disable` | 2026-12-26 03:49:59 UTC | 272 | Configured netlists |
| fs_hot/codechange | `signoff sim build/crossings/crossings.toml codechange --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/codechange` | 2026-12-26 03:54:30 UTC | 71 | Configured netlists |
| fs_hot/model | `signoff sim build/crossings/crossings.toml model --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/model` | 2026-12-26 03:55:41 UTC | 137 | Configured netlists |
