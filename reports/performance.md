# Abrix sessions against one ngspice process per point

Written by scripts/benchmark.py.

Run: scripts/benchmark.py at commit 9d8552e

## 1. Design

Abrix loads a pad circuit once in a libngspice session and runs each job on it by altering sources, with one session a worker process (abrix/jobs.py, abrix/session.py). The usual alternative starts one `ngspice -b` process for every operating point, which parses the pad netlist and the device models again each time. Both ways run the same table here, 16 V-t transients of gpiov2_dm110_slow0 at tt through decks/vt.sp. The four 50 ohm V-t fixtures are run at R_load = 25, 50, 100, 200 ohm, each to 20 ns with a maximum step of 20 ps.

Each way runs 2 simulations at a time, one ngspice thread each. The batch decks are the jobs' own decks with a `wrdata` of v(pad) added, and they run with the project's .spiceinit settings. The sessions run through `jobs.run` on an empty build folder, so nothing comes from the cache. Every deck prints ngspice's `rusage time` before and after its analysis, and the difference is the analysis time of that point. The figure adds up over every analysis of a loaded circuit, which is why the difference is taken. The overhead is the core time (wall time × 2) not spent in analysis, and the efficiency is the summed analysis time over the core time. The v(pad) waveforms of the two ways are compared on a grid of 1001 points from 0 to 20 ns and must agree within 1 mV.

## 2. Machine

The run had the machine below. Other simulations can share it, so the load average is given at the start and at the end.

| Item | Value |
|---|---|
| Cores used (N) | 2 |
| Cores present | 2 |
| CPU | Intel(R) Xeon(R) Processor @ 2.00GHz |
| Load average at start (1 / 5 / 15 min) | 5.59 / 8.28 / 8.71 |
| Load average at end (1 / 5 / 15 min) | 9.86 / 9.56 / 9.18 |
| ngspice | ngspice-45 (program and libngspice), SPARSE 1.3 |

Other work left fewer than N cores idle during the run, so both wall times are longer than on an idle machine and the ratio is less certain.

## 3. Results

The wall time is that of the whole table. Overhead and efficiency use the core time of the N cores used.

| Figure | One process per point | Abrix sessions |
|---|---|---|
| Wall time (s) | 400.5 | 213.3 |
| Summed analysis time (s) | 573.6 | 385.9 |
| Summed time points | 16258 | 16258 |
| Overhead over analysis time (%) | 39.6 | 10.6 |
| Overhead per job (s) | 14.21 | 2.55 |
| Efficiency on N cores (%) | 71.6 | 90.5 |

The ratio of the wall times (one process per point over sessions) is 1.88. The largest difference of v(pad) between the two ways is 7.33e-12 V.

The ngspice program spent 1.49 times as long in analysis as libngspice, with the same number of time points at every point. The ratio of the wall times therefore holds for these two builds of ngspice and does not come from the saved circuit loads alone. The overhead per job compares the loads, because it leaves the analysis out.

## 4. Operating points

The analysis time of each point and the largest v(pad) difference between the two ways are given below.

| Fixture | R_load (ohm) | Time points | Analysis, one process (s) | Analysis, session (s) | Largest Δv(pad) (V) |
|---|---|---|---|---|---|
| rise to VSSIO | 25 | 1016 | 34.10 | 27.75 | 3.56e-13 |
| rise to VSSIO | 50 | 1016 | 40.39 | 26.79 | 6.82e-13 |
| rise to VSSIO | 100 | 1016 | 36.29 | 22.29 | 1.28e-12 |
| rise to VSSIO | 200 | 1018 | 46.06 | 24.97 | 1.97e-12 |
| fall to VSSIO | 25 | 1016 | 35.81 | 23.31 | 1.59e-12 |
| fall to VSSIO | 50 | 1016 | 30.93 | 24.52 | 2.80e-12 |
| fall to VSSIO | 100 | 1016 | 39.30 | 19.37 | 3.75e-12 |
| fall to VSSIO | 200 | 1016 | 28.84 | 19.76 | 3.06e-12 |
| rise to VDDIO | 25 | 1016 | 27.16 | 24.95 | 3.18e-12 |
| rise to VDDIO | 50 | 1016 | 40.54 | 25.23 | 4.41e-12 |
| rise to VDDIO | 100 | 1016 | 27.94 | 26.25 | 6.77e-12 |
| rise to VDDIO | 200 | 1016 | 40.69 | 28.06 | 7.33e-12 |
| fall to VDDIO | 25 | 1016 | 38.79 | 23.78 | 6.07e-13 |
| fall to VDDIO | 50 | 1016 | 38.97 | 25.64 | 7.77e-13 |
| fall to VDDIO | 100 | 1016 | 31.17 | 22.81 | 9.61e-13 |
| fall to VDDIO | 200 | 1016 | 36.63 | 20.43 | 1.27e-12 |

The decks and logs are in build/benchmark/batch and build/benchmark/sessions, which are not committed.
