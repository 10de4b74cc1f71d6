# Abrix

Abrix characterises the sky130_fd_io pad cells at transistor level and writes the models that signal-integrity and timing tools read. Every number in a written model comes from an ngspice run of the kit's own pad netlist with the kit's own device models. The first cell is sky130_fd_io__top_gpiov2. Its IBIS file of the full scope holds one [Model] for each drive mode at SLOW = 0 and 1 and an Input model for each VTRIP_SEL setting, under a [Model Selector], with the corners tt, ss and ff as the typ, min and max columns. A second file, gpiov2_pair.ibs, holds two such pads in hi-Z across a 100 ohm termination, joined by [Series Pin Mapping] through a Model_type Series model fitted by the true-differential method, and every C_comp is that of the pair's common-mode impedance, the mean of the receiver's IN-low and IN-high states at mid-rail, each set on purpose and confirmed (doc/ibis_method.rst, section 7). One Liberty library per corner holds the OE_N to PAD three-state arcs, enable and disable, with the kit's header read by code, the PAD capacitance of both receiver states, the capacitance of every input by charge over swing and the load index as the total PAD-net capacitance (doc/liberty_method.rst). The writer compares every enable entry with the kit's own table of the same arc and leaves the cell out of a corner whose median error passes the bound of the netlist, 25 % on the kit's schematic netlist (doc/liberty_method.rst, section 8); on the CI sample that leaves out ss. What is not built yet is listed in signoff/pending.

## 1. Commands

Two commands are needed on a fresh machine.

| Command | What it does |
|---|---|
| `make run` | Installs what is missing into .venv and characterises gpiov2 at the three corners (the main job). `SCOPE=full` characterises every configuration, and the default `SCOPE=sample` the CI sample (DM = 110 at SLOW = 0). |
| `make test` | Installs what is missing into .venv and runs the tests, less tests/test_sta.py::test_build_libraries_read, which reads the libraries of a build and is run by .ci/run after it. |

`make run` leaves the netlist, cached runs, tables, the IBIS files and the Liberty under build/, and writes the short reports under reports/. The stages can also be run one at a time with `.venv/bin/python -m abrix netlist|sweep|ibis|liberty|compare|report`, and `abrix run` runs all of them. `abrix sweep --stages iv,vin,vt,ac,arcs,pincap` sweeps some of the measurements again (the arcs stage reads the PAD capacitance of the ac stage, and the pincap stage, which measures the inputs, reads none), and `--configurations NAME,...` runs some configurations of the scope. Every table names the netlist it came from, and `abrix ibis` refuses tables of two netlists. A model that misses the step check of its V-t runs is left out of the IBIS file and named in its [Notes] (doc/ibis_method.rst, sections 1 and 3). `--jobs N` sets the number of worker processes (default: one a core), and `--temp CORNER=DEGREES` runs a corner at another temperature. A temperature outside -40 C to 125 C is run and marked as extrapolated in the IBIS file and the report. `scripts/benchmark.py` times one fixed table run as one ngspice process per operating point and through Abrix's sessions, and writes reports/performance.md. `--scheduler ADDRESS` sends the jobs to a running dask.distributed scheduler instead of the local pool, and each of its workers must be started with one thread (`dask worker ADDRESS --nthreads 1`) because libngspice holds one circuit a process.

## 2. Tools the project needs

The following tools must be on the machine. The Python packages (numpy, scipy, pandas, matplotlib, tqdm, dask, distributed, liberty-parser, pytest and eda-ibis-parser) are installed by the Makefile from PyPI.

| Tool | Use |
|---|---|
| ngspice 45 with libngspice | every simulation (libngspice through ctypes, ngspice -b for the benches) |
| sky130A under $PDK_ROOT | the pad netlist, device models and the kit's Liberty |
| python3 with venv | the package and its tests |
| signoff | the project's sign-off |
| OpenSTA (sta) and Yosys | the tests that read every written Liberty and map a design with a bidirectional port, the paths bench and its SDF (sta/) |

The project's sign-off is the machine's `signoff` command, configured in signoff/gpiov2.toml. Its benches are the project's commands `abrix bench iv`, `between`, `pair`, `enable`, `disable`, `float` and `ramp`, which simulate signoff's netlist again at every corner (`ramp` runs each 50 ohm edge of the written IBIS again and compares its [Ramp] dt and the 20, 50 and 80 % times of its waveform tables, doc/ibis_method.rst, section 5), `zfit`, which simulates the synthetic networks once, and `ivref`, which compares the pulldown table of the I-V stage, from which the [Pulldown] rows are copied, with the recorded one, and `kitref`, which reads every written library and the kit's again, prints the worst kit median of the corners that hold the cell and writes the histogram into reports/gpiov2_arcs.md; each prints the figures of its specification rows. The benches that stand in for signoff's items of the cell (`enable`, `disable`, `float`, `paths`) run at the corners whose library holds it. `abrix bench paths` times a flip-flop to PAD path (sta/pad_path.v) in OpenSTA and in ngspice with the standard cells that `abrix netlist` extracts with Magic from the kit's layout, and prints `path_worst_err_pct` (doc/liberty_method.rst, section 6). It is run as `signoff run signoff/gpiov2.toml` from the repository root after `make run`. Each planted fault builds only the stages that its check reads: the IBIS writer's faults write the IBIS file again from the copied tables, the Liberty writer's fault writes the libraries again from the copied arc tables and input capacitances, and the netlist fault prepares the netlist and sweeps the I-V stage of the first configuration, whose tables the `ivref` bench reads. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## 3. Continuous integration

.ci/run installs what is missing, runs `make test`, builds the CI sample afresh with `make run`, reads every library it wrote with OpenSTA and Yosys, runs `signoff run signoff/gpiov2.toml` whole and prints signoff/pending. CI is timed on a clean clone with nothing else running, and prints its phases. The logic check's PAD item stands in signoff/pending with a 'tool:' reason, and the `float` bench, which judges every input vector, z and driven, stands in for it (doc/liberty_method.rst, section 5). It fails when signoff fails, and when the pending check (abrix/pending.py) finds a row that may not stand: a row of a project bench, whatever its reason, an accuracy row without a reason that starts with 'tool:', a 'tool:' row outside signoff's arcs, logic and reference checks, 'tool:' rows or stand-in rows whose corners differ from those at which the written libraries hold the cell, or a corner left out with no `present` row.
