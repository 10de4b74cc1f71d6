# ---------------------------------------------------------------------------
# review.py: short runs behind the design review cases
# ---------------------------------------------------------------------------

import dataclasses
import re
import sys
from pathlib import Path

import numpy

from . import cells, flow, iv, jobs, kit, vt, zfit

CELL = "sky130_fd_io__top_gpiov2"


def open_drain_release(build):
    """DM = 100 into 50 ohm to VDDIO: OUT rises, the pulldown lets go and the load pulls PAD up."""
    configuration = cells.Configuration(CELL, "100", 0)
    corner = kit.corner("tt")
    job = vt.job(configuration, corner, flow.netlist_path(build, CELL), vt.Fixture("vddio", "rise"),
                 vt.PILOT_STOP, vt.PILOT_STEP, "_review")
    result = jobs.run([job], build)[0]
    if not result.ok:
        raise RuntimeError(f"open-drain release run failed: {result.error}")
    time, pad = result.vectors["time"], result.vectors["v(pad)"]
    start = float(numpy.interp(vt.EDGE_AT, time, pad))
    edge = vt.measure(time, pad, "rise", start, corner.vddio)
    return [("DM = 100, tt, 50 ohm to VDDIO, OUT rising: PAD before the edge (V)", f"{start:.4f}"),
            ("the same: PAD at the end of the run (V)", f"{pad[-1]:.4f}"),
            ("the same: 20 % to 80 % time of the release edge (ps)", f"{edge.dt * 1e12:.1f}")]


def input_thresholds(build):
    """PAD ramped up and down with the driver off at ff; where IN switches."""
    configuration = cells.Configuration(CELL, "110", 0)
    corner = kit.corner("ff")
    segment = 10e-6
    pwl = f"0 0 {segment:g} 0 {2 * segment:g} {corner.vddio:g} {3 * segment:g} 0"
    values = {"oe_n": corner.vccd, "out": 0.0, "pwl": pwl, "step": segment / 1000, "stop": 3 * segment,
              "max_step": segment / 1000}
    job = jobs.Job("vin", corner, configuration, flow.netlist_path(build, CELL), values, ("time", "v(pad)", "v(open_in)"),
                   "review_input_thresholds_ff")
    result = jobs.run([job], build)[0]
    if not result.ok:
        raise RuntimeError(f"input threshold run failed: {result.error}")
    time, pad, out = (result.vectors[name] for name in ("time", "v(pad)", "v(open_in)"))
    middle = corner.vccd / 2
    rising = vt.crossing(time, out, middle, True, segment)
    falling = vt.crossing(time, out, middle, False, 2 * segment)
    return [("ff, VDDIO 5.5 V: PAD where IN rises through VCCHIB / 2 (V)", f"{numpy.interp(rising, time, pad):.3f}"),
            ("ff, VDDIO 5.5 V: PAD where IN falls through VCCHIB / 2 (V)", f"{numpy.interp(falling, time, pad):.3f}")]


def step_study(build):
    """The rising [Ramp] edge at tt with the maximum step at several shares of the transition."""
    configuration = cells.FIRST
    corner = kit.corner("tt")
    fixture = vt.Fixture("vssio", "rise")
    stem = flow.tables_folder(build, corner.name, CELL) / configuration.name
    edge = flow.read_edges(stem.with_suffix(".vt.csv"))[fixture]
    fractions = (1 / 500, 1 / 200, 1 / 100, 1 / 50)
    batch = [_stepped(vt.final_job(configuration, corner, flow.netlist_path(build, CELL), fixture, edge),
                      fraction * edge.dt / 0.6, f"_fraction{1 / fraction:.0f}") for fraction in fractions]
    results = jobs.run(batch, build)
    rows, finest = [], None
    for fraction, result in zip(fractions, results):
        if not result.ok:
            raise RuntimeError(f"step study run at 1/{1 / fraction:.0f} failed: {result.error}")
        found = vt.measure(result.vectors["time"], result.vectors["v(pad)"], "rise", edge.start, edge.end)
        finest = finest or found
        rows.append((f"max step 1/{1 / fraction:.0f} of the transition: time points, t50 (ps), dt (ps), dt change (%)",
                     f"{result.points}, {found.t50 * 1e12:.2f}, {found.dt * 1e12:.2f}, {(found.dt / finest.dt - 1) * 100:+.3f}"))
    return rows


def _stepped(job, step, tail, stop=None):
    """A V-t job at another maximum step, and stop time where given."""
    values = dict(job.values, step=step, max_step=step, stop=stop or job.values["stop"])
    return dataclasses.replace(job, values=values, label=job.label + tail)


LADDER = (200e-12, 100e-12, 50e-12, 25e-12, 12.5e-12, 6.25e-12)


def step_ladder(build):
    """Every edge of the first configuration at every corner at fixed maximum steps, each against
    the finest: dt, and the largest move of dt or the 20, 50 and 80 % times over max(5 %, 2 ps)."""
    configuration = cells.FIRST
    plan, places = [], []
    for corner in kit.CORNERS.values():
        edges = flow.read_edges((flow.tables_folder(build, corner.name, CELL) / configuration.name).with_suffix(".vt.csv"))
        for fixture in vt.fixtures(configuration.mode):
            base = vt.final_job(configuration, corner, flow.netlist_path(build, CELL), fixture, edges[fixture])
            stop = max(base.values["stop"], 1.6 * edges[fixture].t80)
            plan += [_stepped(base, step, f"_ladder{step * 1e12:g}", stop) for step in LADDER]
            places.append((corner, fixture, edges[fixture]))
    results = iter(jobs.run(plan, build))
    rows = []
    for corner, fixture, edge in places:
        found = []
        for step in LADDER:
            result = next(results)
            if not result.ok:
                raise RuntimeError(f"step study run {corner.name} {fixture.name} at {step * 1e12:g} ps failed: {result.error}")
            found.append(vt.measure(result.vectors["time"], result.vectors["v(pad)"], fixture.edge, edge.start, edge.end))
        moved = [vt.step_moved({fixture: run}, {fixture: found[-1]}) for run in found[:-1]]
        rows.append((f"{corner.name}, {fixture.name}: dt (ps) at maximum steps of "
                     f"{', '.join(f'{step * 1e12:g}' for step in LADDER)} ps; then the largest move of dt or the 20, 50 "
                     f"and 80 % times from the {LADDER[-1] * 1e12:g} ps run over max(5 %, 2 ps), at each coarser step",
                     f"{', '.join(f'{run.dt * 1e12:.1f}' for run in found)}; "
                     f"{', '.join(f'{ratio:.3f} ({where.split()[-1]})' for ratio, where in moved)}"))
    return rows


@dataclasses.dataclass
class _Edited(jobs.Job):
    """A job whose deck is changed by one substitution, which must apply exactly once."""
    pattern: str = ""
    replacement: str = ""

    def filled(self):
        deck, circuit, control = super().filled()
        found = re.compile(self.pattern, re.M)
        if len(found.findall(deck)) != 1:
            raise RuntimeError(f"{self.label}: the deck has no single line matching {self.pattern!r}")
        return found.sub(self.replacement, deck), [found.sub(self.replacement, line) for line in circuit], control


def _edited(job, tail, pattern, replacement, **changes):
    fields = {field.name: getattr(job, field.name) for field in dataclasses.fields(jobs.Job)}
    fields.update(changes, label=job.label + tail)
    return _Edited(**fields, pattern=pattern, replacement=replacement)


def _rebiased(job, level):
    """The job with ENABLE_VSWITCH_H held at another level than cells.py gives it."""
    return _edited(job, f"_vswitch{level:g}", r"^(vb_enable_vswitch_h\s+b_enable_vswitch_h\s+0\s+)\S+", rf"\g<1>{level:g}")


def enable_vswitch(build):
    """I-V sweeps, 50 ohm edges and C_comp with ENABLE_VSWITCH_H at 0 V and at VDDIO, at every corner."""
    configuration = cells.FIRST
    path = flow.netlist_path(build, CELL)
    rows = []
    for corner in kit.CORNERS.values():
        # the I-V stage's own samples, whose ramp has few PWL corners; an even 0.25 V grid crosses
        # its VDDIO-referenced twin at every sample and its ramp overruns ngspice's command length
        voltages = iv.table_voltages(corner)
        plan = [*iv.jobs(configuration, corner, path, voltages), *vt.pilot_jobs(configuration, corner, path),
                zfit.c_comp_job(configuration, corner, path)]
        runs = {level: jobs.run([_rebiased(job, level) for job in plan], build) for level in (0.0, corner.vddio)}
        for level, results in runs.items():
            failed = [job.label for job, result in zip(plan, results) if not result.ok]
            if failed:
                raise RuntimeError(f"ENABLE_VSWITCH_H at {level:g} V: {', '.join(failed)} failed")
        low, high = runs[0.0], runs[corner.vddio]
        sweeps = [iv.measured(corner, voltages, results[:3]) for results in (low, high)]
        current = max(float(numpy.max(abs(sweeps[1][name][1] - sweeps[0][name][1]) /
                                      numpy.maximum(abs(sweeps[0][name][1]), iv.FLOOR))) for name in sweeps[0])
        pad = 0.0
        for before, after in zip(low[3:7], high[3:7]):
            time = before.vectors["time"]
            pad = max(pad, float(numpy.max(abs(numpy.interp(time, after.vectors["time"], after.vectors["v(pad)"]) -
                                               before.vectors["v(pad)"]))))
        c_comp = [zfit.c_comp(results[-1])[0] for results in (low, high)]
        rows.append((f"{corner.name}: ENABLE_VSWITCH_H at VDDIO against 0 V: I-V current at the I-V stage's samples, largest change "
                     f"over max(I, 1 mA) (%); PAD of the four 50 ohm edges, largest change (mV); C_comp change (%)",
                     f"{current * 100:.2e}, {pad * 1e3:.3f}, {(c_comp[1] / c_comp[0] - 1) * 100:+.2e}"))
    return rows


# predriver nets of the strong output stage, found by ranking every node of a saved run
SETTLING = (("ff", vt.Fixture("vssio", "rise"), "pu_h_n<3>"),
            ("ff", vt.Fixture("vddio", "fall"), "pd_h<3>"),
            ("ss", vt.Fixture("vddio", "fall"), "pd_h<3>"))
SETTLING_TIMES = (5e-9, 10e-9, 48e-9, 98e-9)


def slow_settling(build):
    """PAD and the strong driver's gate net over 100 ns after an OUT edge into 50 ohm."""
    configuration = cells.FIRST
    path = flow.netlist_path(build, CELL)
    plan = []
    for name, fixture, net in SETTLING:
        job = vt.job(configuration, kit.corner(name), path, fixture, 100e-9, 0.1e-9)
        probe = f"v(xdut.xopath_q0.{net})"
        plan.append(_edited(job, "_settling", r"^\.save v\(pad\) v\(out\)$", rf"\g<0> {probe}",
                            vectors=(*job.vectors, probe)))
    rows = []
    for (name, fixture, net), job, result in zip(SETTLING, plan, jobs.run(plan, build)):
        if not result.ok:
            raise RuntimeError(f"settling run {job.label} failed: {result.error}")
        time = result.vectors["time"]
        pad = numpy.interp(SETTLING_TIMES, time, result.vectors["v(pad)"])
        gate = numpy.interp(SETTLING_TIMES, time, result.vectors[job.vectors[-1]])
        rows.append((f"{name}, 50 ohm to {fixture.terminal.upper()}, OUT {fixture.edge} at 1 ns: PAD, then "
                     f"{net.upper()} (xdut.xopath_q0), at {', '.join(f'{t * 1e9:g}' for t in SETTLING_TIMES)} ns (V)",
                     f"{' '.join(f'{v:.3f}' for v in pad)}; {' '.join(f'{v:.3f}' for v in gate)}"))
    return rows


SHAPE_PADS = (-0.90, -0.80, -0.70, -0.66, -0.60)
SHAPE_UNIT = "m.xdut.xopath_q0.xodrvr_q0.xodrvr_q0.xpddrvr_strong_q0.xn21<0>_q0.xndrv_q0.msky130_fd_pr__nfet_g5v0d10v5"


def pulldown_shape(build):
    """[Pulldown] below VSSIO at tt from DC operating points, against the sweep's own samples."""
    from . import bench

    configuration = cells.FIRST
    corner = kit.corner("tt")
    header = f'.lib "{kit.models()}" {corner.process}\n.temp {corner.temp:g}'
    lines = bench.fixture(header, flow.netlist_path(build, CELL), configuration, corner, "[Pulldown] shape") + [".control"]
    for oe_n in (0.0, corner.vccd):
        for volts in SHAPE_PADS:
            lines += [f"alter voe_n dc={oe_n:g}", f"alter vpad dc={volts:g}", "op", "print i(vpad)",
                      f'print "@{SHAPE_UNIT}[id]" "@{SHAPE_UNIT}[ibd]"']
    log = bench.run_deck(Path(build) / "review" / "pulldown_shape", "pulldown_shape", "\n".join(lines + [".endc", ".end", ""]))
    pad = [-float(value) for value in bench.PRINTED.findall(log)]
    channel = [float(value) for value in re.findall(r"(?m)^\"?@m\S*\[id\]\"?\s*=\s*(\S+)", log)]
    junction = [float(value) for value in re.findall(r"(?m)^\"?@m\S*\[ibd\]\"?\s*=\s*(\S+)", log)]
    count = 2 * len(SHAPE_PADS)
    if not len(pad) == len(channel) == len(junction) == count:
        raise RuntimeError(f"pulldown_shape printed {len(pad)}, {len(channel)} and {len(junction)} values for {count} points")
    low, off = numpy.array(pad[:len(SHAPE_PADS)]), numpy.array(pad[len(SHAPE_PADS):])
    voltages, tables = flow.read_iv(flow.tables_folder(build, corner.name, CELL) / f"{configuration.name}.iv.csv")
    swept = [tables["pulldown"][numpy.argmin(abs(voltages - volts))] for volts in SHAPE_PADS]
    listed = ", ".join(f"{volts:g}" for volts in SHAPE_PADS)
    return [(f"tt, [Pulldown] = I_low - I_off from DC operating points at PAD = {listed} V (mA)",
             " ".join(f"{value * 1e3:.3f}" for value in low - off)),
            ("the same from the sweep's 10 mV samples (mA)", " ".join(f"{value * 1e3:.3f}" for value in swept)),
            ("the same points: one strong pull-down unit (xpddrvr_strong_q0.xn21<0>), channel current, driver "
             "enabled then disabled (mA)", " ".join(f"{value * 1e3:.3f}" for value in channel[:len(SHAPE_PADS)]) + "; " +
             " ".join(f"{value * 1e3:.3f}" for value in channel[len(SHAPE_PADS):])),
            ("the same unit: drain-body junction current, driver enabled then disabled (mA)",
             " ".join(f"{value * 1e3:.3f}" for value in junction[:len(SHAPE_PADS)]) + "; " +
             " ".join(f"{value * 1e3:.3f}" for value in junction[len(SHAPE_PADS):]))]


def main(argv=None):
    build = Path((argv or sys.argv[1:] or ["build"])[0])
    lines = ["# Design review runs", "",
             f"Generated by 'python -m abrix.review' (abrix/review.py) at commit {flow.source_commit()} on the prepared gpiov2 netlist. "
             "Each row is one short ngspice run behind a case of the design review or a finding on the I-V and V-t tables.", "",
             "| Run | Result |", "|---|---|"]
    for study in (open_drain_release, input_thresholds, step_study, step_ladder, enable_vswitch, slow_settling, pulldown_shape):
        lines += [f"| {name} | {value} |" for name, value in study(build)]
    path = Path("reports") / "review_runs.md"
    path.write_text("\n".join(lines) + "\n")
    print(path.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
