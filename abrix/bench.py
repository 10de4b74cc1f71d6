# ---------------------------------------------------------------------------
# bench.py: specification benches run by signoff
# ---------------------------------------------------------------------------

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from . import cells, flow, ibis, kit
from .jobs import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "tests" / "cases" / "gpiov2_pulldown_ref.csv"
SHARES = (1 / 3, 2 / 3, 1.0)
# clamp rows where the clamps conduct hard: PAD below VSSIO, or above VDDIO for [POWER Clamp]
CLAMP_VOLTAGES = numpy.array([-5.5, -2.0, -1.0])
PRINTED = re.compile(r"^\s*i\(vpad\)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


def bench_voltages(corner, voltages):
    """Three table rows for each table: the ones nearest a third, two thirds and all of VDDIO."""
    return numpy.array(sorted({float(voltages[numpy.argmin(abs(voltages - share * corner.vddio))]) for share in SHARES}))


def direct_deck(header, netlist_path, configuration, corner, points):
    """DC operating points of the pad, one `op` a point, in a deck that ngspice -b runs as it is."""
    ports = flow.netlist.ports(netlist_path, configuration.cell)
    lines = [f"* abrix iv bench: direct DC points of {configuration.name} at {corner.name}",
             header, f'.include "{netlist_path}"',
             f"vvccd vccd 0 {corner.vccd}", f"vvcchib vcchib 0 {corner.vccd}",
             *(f"v{name} {name} 0 {corner.vddio}" for name in ("vddio", "vddio_q", "vdda", "vswitch")),
             *(f"v{name} {name} 0 0" for name in ("vssio", "vssio_q", "vssd", "vssa")),
             cells.bias_lines(configuration.cell, configuration.dm, configuration.slow, corner),
             "voe_n oe_n 0 0", "vout out 0 0", "vpad pad 0 0",
             cells.instance(configuration.cell, ports, configuration.dm), ".control"]
    for oe_n, out, pad in points:
        lines += [f"alter voe_n dc={oe_n:g}", f"alter vout dc={out:g}", f"alter vpad dc={pad:.9g}", "op", "print i(vpad)"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_points(folder, header, netlist_path, configuration, corner, points):
    """Current into the pad at each (OE_N, OUT, PAD) point, from ngspice in batch mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"iv_bench_{corner.name}.sp"
    deck.write_text(direct_deck(header, netlist_path, configuration, corner, points))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|could not find|singular|too small|aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck}: {(errors or [log[-300:]])[0]}")
    found = [float(value) for value in PRINTED.findall(log)]
    if len(found) != len(points):
        raise BenchError(f"{deck}: {len(found)} currents printed for {len(points)} points")
    return -numpy.array(found)


def direct_tables(folder, header, netlist_path, configuration, corner, driver_at, clamp_at):
    """Each table's rows from direct DC points, formed as the sweep forms them."""
    below, clamp_below = corner.vddio - driver_at, corner.vddio - clamp_at
    groups = [(0.0, 0.0, driver_at), (corner.vccd, 0.0, driver_at), (0.0, corner.vccd, below), (corner.vccd, 0.0, below),
              (corner.vccd, 0.0, clamp_at), (corner.vccd, 0.0, clamp_below)]
    points = [(oe_n, out, volts) for oe_n, out, pads in groups for volts in pads]
    current = run_points(folder, header, netlist_path, configuration, corner, points)
    parts = numpy.split(current, numpy.cumsum([len(pads) for *_, pads in groups])[:-1])
    return {"pulldown": parts[0] - parts[1], "pullup": parts[2] - parts[3], "gnd_clamp": parts[4], "power_clamp": parts[5]}


def error_pct(table, direct):
    """Worst relative error of table values against direct ones, in percent."""
    table, direct = numpy.asarray(table, float), numpy.asarray(direct, float)
    if table.shape != direct.shape or not len(direct) or numpy.any(~numpy.isfinite(table)) or numpy.any(~numpy.isfinite(direct)):
        raise BenchError("table and direct values are missing, unequal in number or not finite")
    if numpy.any(direct == 0):
        raise BenchError("a direct value is exactly zero, so no relative error can be formed")
    return float(numpy.max(abs(table - direct) / abs(direct)) * 100)


def table_at(table, column, volts):
    voltage, current = table
    rows = [numpy.nonzero(numpy.isclose(voltage, value, atol=1e-6))[0] for value in volts]
    if any(len(row) != 1 for row in rows):
        raise BenchError(f"the written table has no row at each of {list(volts)} V")
    return numpy.array([current[column][row[0]] for row in rows])


def read_reference(path=REFERENCE):
    if not Path(path).exists():
        raise BenchError(f"recorded pulldown reference {path} is missing")
    found = {}
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if not rows or rows[0] != ["corner", "voltage", "pulldown"]:
        raise BenchError(f"{path} does not start with the header corner,voltage,pulldown")
    for row in rows[1:]:
        try:
            found.setdefault(row[0], []).append((float(row[1]), float(row[2])))
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unreadable row {row}") from None
    if not found:
        raise BenchError(f"{path} holds no recorded rows")
    return {corner: numpy.array(values) for corner, values in found.items()}


# ---------------------------------------------------------------------------
# commands
# ---------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: this bench is run by signoff")
    return value


def iv_bench(build="build"):
    corner = kit.corner(_environment("SIGNOFF_CORNER"), float(_environment("SIGNOFF_TEMP")))
    header = Path(_environment("SIGNOFF_HEADER")).read_text()
    cells_file = Path(_environment("SIGNOFF_NETLIST"))
    folder = Path(_environment("SIGNOFF_DIR"))
    if abs(float(_environment("SIGNOFF_VDD")) - corner.vccd) > 1e-6 or abs(float(_environment("SIGNOFF_VDDIO")) - corner.vddio) > 1e-6:
        raise BenchError(f"signoff's supplies for {corner.name} differ from the kit corner's")
    configuration = cells.BUILT_CONFIGURATIONS[0]
    model = ibis.read(flow.ibis_path(build, configuration.cell))[configuration.name]
    voltages = model["pulldown"][0]
    at = bench_voltages(corner, voltages)
    direct = direct_tables(folder, header, cells_file.resolve(), configuration, corner, at, CLAMP_VOLTAGES)
    reference = read_reference().get(corner.name)
    if reference is None:
        raise BenchError(f"the recorded reference has no rows for corner {corner.name}")
    for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        volts = CLAMP_VOLTAGES if "clamp" in name else at
        print(f"{name}_err_pct = {error_pct(table_at(model[name], corner.column, volts), direct[name]):.4f}")
    print(f"pulldown_ref_err_pct = {error_pct(table_at(model['pulldown'], corner.column, reference[:, 0]), reference[:, 1]):.4f}")


def record_reference(build="build", path=REFERENCE):
    """Record the pulldown of the cleanly prepared kit netlist at each corner's bench voltages."""
    from concurrent.futures import ThreadPoolExecutor

    configuration = cells.BUILT_CONFIGURATIONS[0]
    clean = Path(build) / "reference"
    netlist_path, _ = flow.netlist.write(configuration.cell, clean)
    from . import iv

    voltages = iv.table_voltages()

    def one(corner):
        header = f'.lib "{kit.models()}" {corner.process}\n.temp {corner.temp:g}'
        at = bench_voltages(corner, voltages)
        direct = direct_tables(clean / corner.name, header, netlist_path.resolve(), configuration, corner, at, at[:0])
        return corner, at, direct["pulldown"]

    with ThreadPoolExecutor(3) as pool:
        recorded = list(pool.map(one, kit.CORNERS.values()))
    lines = ["# Pulldown I-V of the cleanly prepared kit netlist, current into the pad less the disabled pad's (A).",
             f"# Generated by 'abrix bench record-ref' (abrix/bench.py) at commit {flow.source_commit()}: direct DC points in ngspice -b,",
             f"# DM = {configuration.dm}, SLOW = {configuration.slow}, netlist from abrix/netlist.py with its bin fixes only.",
             "corner,voltage,pulldown"]
    for corner, at, pulldown in recorded:
        lines += [f"{corner.name},{volts:.6g},{current:.9e}" for volts, current in zip(at, pulldown)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def main(args):
    try:
        if args.name == "iv":
            iv_bench(args.build)
        else:
            print(f"abrix: wrote {record_reference(args.build)}")
    except (BenchError, flow.FlowError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0
