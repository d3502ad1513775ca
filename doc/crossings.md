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
| ss_lowrc_cold | disable | | | | failed: shortest_pulse_ns=52.064, toggle_errors=1, disable_cycles=163 | ss_lowrc_cold/disable |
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
| ff_highrc_hot | disable | shortest_pulse_ns | 59.2632 | at least 35 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | toggle_errors | 0 | at most 0 | met | ff_highrc_hot/disable |
| ff_highrc_hot | disable | disable_cycles | 170 | none here | recorded | ff_highrc_hot/disable |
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
| sf_cold | disable | shortest_pulse_ns | 56.0799 | at least 35 | met | sf_cold/disable |
| sf_cold | disable | toggle_errors | 0 | at most 0 | met | sf_cold/disable |
| sf_cold | disable | disable_cycles | 166 | none here | recorded | sf_cold/disable |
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
| fs_hot | disable | shortest_pulse_ns | 57.0756 | at least 35 | met | fs_hot/disable |
| fs_hot | disable | toggle_errors | 0 | at most 0 | met | fs_hot/disable |
| fs_hot | disable | disable_cycles | 167 | none here | recorded | fs_hot/disable |

A figure is judged against the specification's limit for its row, and the trim end codes against the range margins of the plan (code 0 at least 10.1 MHz, code 31 at most 9.9 MHz). Figures with no row at a crossing are recorded only. The duty bench prints codes 0, 16 and 31 in that order.

## Misses and failures

- ss_lowrc_cold/disable failed to run: shortest_pulse_ns=52.064, toggle_errors=1, disable_cycles=163

  The run completed, and signoff sim exited non-zero because toggle_errors missed
  its limit of 0. The one error was cycle 0, the first enable after the operating
  point: CLK made two full rises and the load flip-flop changed once. The
  operating point had left the flip-flop, which has no reset, at Q = 0.42 V, so
  its first clock edge made no clean toggle; no CLK pulse was short (52.06 ns at
  the least). The disable deck now starts the flip-flop from Q low with a
  `.nodeset`, and the same command run again with the output folder
  build/crossings/runs/ss_lowrc_cold/disable_again (2026-12-25 17:56 to 18:05 UTC,
  extracted layout) gave shortest_pulse_ns = 52.0679, toggle_errors = 0 and
  disable_cycles = 163. The other nineteen runs were not repeated after that
  change to the deck.

## Crossings

Every bench runs at the crossing's own supply and temperature. That includes the trim bench, whose sign-off row sits at 1.8 V and 27 C, so its end codes here show the trim range at the crossing itself.

| Crossing | Process | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| ss_lowrc_cold | ss | low | 1.62 | -40 |
| ff_highrc_hot | ff | high | 1.62 | 105 |
| sf_cold | sf | nominal | 1.62 | -40 |
| fs_hot | fs | nominal | 1.98 | 105 |

## Runs

`make crossings` runs `python3 benches/crossings.py`, which made the figures above between 2026-12-25 17:08 UTC and 2026-12-25 17:53 UTC with 41.6 min of CPU time. The script copies signoff/tunrosc.toml to build/crossings/crossings.toml with the crossings in place of the locked corners, then runs one `signoff sim` at a time, each in its own folder under build/crossings/runs/CROSSING/BENCH. The netlist simulated was the extracted layout wherever signoff/tunrosc.toml lists one. The Netlist column below was read from each run's cells.spice, whose tunrosc is the netlist that Magic extracted; the script's own reading of signoff's output line took such runs for the schematic, and was corrected after this run. Once a layout is listed, `make crossings CROSSINGS_FLAGS=--schematic` forces the schematic.

| Run | Command | Started | CPU (s) | Netlist |
|---|---|---|---|---|
| ss_lowrc_cold/function | `signoff sim build/crossings/crossings.toml function --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/function` | 2026-12-25 17:08:14 UTC | 24 | extracted layout |
| ss_lowrc_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/startup` | 2026-12-25 17:08:58 UTC | 33 | extracted layout |
| ss_lowrc_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/duty` | 2026-12-25 17:09:51 UTC | 50 | extracted layout |
| ss_lowrc_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/trim` | 2026-12-25 17:11:08 UTC | 86 | extracted layout |
| ss_lowrc_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner ss_lowrc_cold -j 1 --out build/crossings/runs/ss_lowrc_cold/disable` | 2026-12-25 17:13:22 UTC | 480 | extracted layout |
| ff_highrc_hot/function | `signoff sim build/crossings/crossings.toml function --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/function` | 2026-12-25 17:23:24 UTC | 19 | extracted layout |
| ff_highrc_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/startup` | 2026-12-25 17:23:42 UTC | 28 | extracted layout |
| ff_highrc_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/duty` | 2026-12-25 17:24:11 UTC | 43 | extracted layout |
| ff_highrc_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/trim` | 2026-12-25 17:24:54 UTC | 57 | extracted layout |
| ff_highrc_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner ff_highrc_hot -j 1 --out build/crossings/runs/ff_highrc_hot/disable` | 2026-12-25 17:25:51 UTC | 436 | extracted layout |
| sf_cold/function | `signoff sim build/crossings/crossings.toml function --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/function` | 2026-12-25 17:33:06 UTC | 18 | extracted layout |
| sf_cold/startup | `signoff sim build/crossings/crossings.toml startup --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/startup` | 2026-12-25 17:33:24 UTC | 28 | extracted layout |
| sf_cold/duty | `signoff sim build/crossings/crossings.toml duty --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/duty` | 2026-12-25 17:33:52 UTC | 45 | extracted layout |
| sf_cold/trim | `signoff sim build/crossings/crossings.toml trim --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/trim` | 2026-12-25 17:34:37 UTC | 84 | extracted layout |
| sf_cold/disable | `signoff sim build/crossings/crossings.toml disable --corner sf_cold -j 1 --out build/crossings/runs/sf_cold/disable` | 2026-12-25 17:36:00 UTC | 459 | extracted layout |
| fs_hot/function | `signoff sim build/crossings/crossings.toml function --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/function` | 2026-12-25 17:43:37 UTC | 19 | extracted layout |
| fs_hot/startup | `signoff sim build/crossings/crossings.toml startup --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/startup` | 2026-12-25 17:43:56 UTC | 30 | extracted layout |
| fs_hot/duty | `signoff sim build/crossings/crossings.toml duty --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/duty` | 2026-12-25 17:44:25 UTC | 50 | extracted layout |
| fs_hot/trim | `signoff sim build/crossings/crossings.toml trim --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/trim` | 2026-12-25 17:45:15 UTC | 81 | extracted layout |
| fs_hot/disable | `signoff sim build/crossings/crossings.toml disable --corner fs_hot -j 1 --out build/crossings/runs/fs_hot/disable` | 2026-12-25 17:46:35 UTC | 426 | extracted layout |
