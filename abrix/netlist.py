# ---------------------------------------------------------------------------
# netlist.py: simulatable pad netlist from the kit SPICE
# ---------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

from . import kit


class NetlistError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class BinFix:
    device: str
    width: float
    length: float
    replacement: str
    reason: str


# Devices the combined models cannot bin
BIN_FIXES = [
    BinFix("sky130_fd_pr__esd_nfet_g5v0d10v5", 5.4, 0.6, "sky130_fd_pr__nfet_g5v0d10v5",
           "the esd_nfet_g5v0d10v5 bins start at W = 17.5 um, so W = 5.4 um fails to bin; "
           "the plain 5 V nfet of the same geometry is the nearest modelled device"),
]


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def parse(text, path="kit SPICE"):
    """Subcircuits of a SPICE file, by lower-case name, with continuation lines joined."""
    joined = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append((number, line.rstrip()))
    found, current = {}, None
    for number, line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt {words[1:2]} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            current = Subcircuit(words[1], words[2:], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside any .subckt")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return found


def _instance_of(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if words[0][0] in "xX" else None


def hierarchy(subcircuits, top):
    """The top cell and every subcircuit below it, leaves first."""
    if top.lower() not in subcircuits:
        raise NetlistError(f"cell {top} is not in the kit's SPICE")
    order, seen = [], set()

    def visit(name):
        seen.add(name)
        for line in subcircuits[name].lines:
            child = _instance_of(line)
            if child in subcircuits and child not in seen:
                visit(child)
        order.append(name)

    visit(top.lower())
    return [subcircuits[name] for name in order]


def _parameter(line, key):
    match = re.search(rf"(?i)\b{key}\s*=\s*([0-9.eE+-]+)", line)
    return float(match[1]) if match else None


def apply_bin_fixes(line, fixes=BIN_FIXES):
    """The line with an unbinnable device replaced, and the fix applied (or None)."""
    model = _instance_of(line)
    for fix in fixes:
        if model == fix.device.lower():
            width, length = _parameter(line, "w"), _parameter(line, "l")
            if width is not None and length is not None and abs(width - fix.width) < 1e-6 and abs(length - fix.length) < 1e-6:
                return re.sub(rf"(?i)\b{re.escape(fix.device)}\b", fix.replacement, line), fix
    return line, None


def prepare(cell, kit_name="sky130", source=None):
    """Text of the simulatable netlist of one pad cell, and the bin fixes applied."""
    source = Path(source) if source else kit.io_spice(kit_name)
    text = source.read_text(errors="replace")
    subcircuits = parse(text, source)
    if not subcircuits:
        raise NetlistError(f"{source} holds no .subckt, so it is not the kit's pad SPICE")
    applied = []
    out = [f"* {cell}: prepared by abrix.netlist (abrix netlist) from {source}",
           "* Generated file; bin fixes are listed below and in abrix/netlist.py"]
    body = []
    for part in hierarchy(subcircuits, cell):
        body.append(f".subckt {part.name} {' '.join(part.ports)}")
        for line in part.lines:
            fixed, fix = apply_bin_fixes(line)
            if fix:
                applied.append((part.name, line.split()[0], fix))
            body.append(fixed)
        body.append(f".ends {part.name}")
        body.append("")
    for subcircuit, instance, fix in applied:
        out.append(f"* bin fix: {subcircuit}/{instance} {fix.device} W={fix.width} L={fix.length} -> {fix.replacement}")
    return "\n".join(out + [""] + body), applied


def write(cell, out_folder, kit_name="sky130", source=None):
    text, applied = prepare(cell, kit_name, source)
    path = Path(out_folder) / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, applied


def ports(path, cell, seen=()):
    """Ports of a subcircuit in a file or in the files it includes."""
    path = Path(path)
    text = path.read_text()
    found = parse(text, path).get(cell.lower())
    if found:
        return found.ports
    for name in re.findall(r"""(?im)^\.include\s+['"]?([^'"\s]+)""", text):
        child = (path.parent / name).resolve()
        if child not in seen and child.exists():
            try:
                return ports(child, cell, (*seen, path.resolve()))
            except NetlistError:
                continue
    raise NetlistError(f"{path} has no .subckt {cell}")


# ---------------------------------------------------------------------------
# standard cells of the timed paths
# ---------------------------------------------------------------------------

# The kit's standard cell SPICE has no diffusion areas and no wiring capacitance, while its Liberty
# was characterised with both: at ss the flip-flop's clock to Q was 310 to 325 ps in that SPICE
# against 625 ps in the Liberty. The path cells are therefore extracted from the kit's layout.
PATH_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__buf_2")
PATH_CELLS_FILE = "sky130_fd_sc_hd_path_cells.spice"
MAGIC_SCRIPT = """foreach cell {{{cells}}} {{
  load $cell
  select top cell
  extract do local
  extract all
  ext2spice cthresh 0
  ext2spice subcircuit top on
  ext2spice scale off
  ext2spice format ngspice
  ext2spice $cell
}}
quit -noprompt
"""


def extract_cells(out_folder, kit_name="sky130", cells=PATH_CELLS, library="sky130_fd_sc_hd"):
    """SPICE of standard cells extracted by Magic from the kit's layout, with diffusion areas and
    parasitic capacitance, in one file whose ports follow the kit's SPICE."""
    import shutil
    import subprocess
    import tempfile

    magic = shutil.which("magic")
    if not magic:
        raise NetlistError("Magic is not on PATH; the path cells are extracted with it")
    rcfile = kit.root(kit_name) / "libs.tech" / "magic" / f"{kit.root(kit_name).name}.magicrc"
    layouts = kit.root(kit_name) / "libs.ref" / library / "mag"
    reference = parse(kit.cell_spice(kit_name, library).read_text(errors="replace"), library)
    if not rcfile.exists():
        raise NetlistError(f"the kit has no Magic start-up file {rcfile}")
    parts = []
    with tempfile.TemporaryDirectory(prefix="abrix_magic_") as folder:
        folder = Path(folder)
        for cell in cells:
            layout = layouts / f"{cell}.mag"
            if not layout.exists():
                raise NetlistError(f"the kit has no layout {layout}")
            shutil.copy(layout, folder)
        (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(cells=" ".join(cells)))
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
        for cell in cells:
            path = folder / f"{cell}.spice"
            if done.returncode != 0 or not path.exists():
                raise NetlistError(f"Magic did not extract {cell} (exit {done.returncode}): "
                                   f"{(done.stdout + done.stderr).strip()[-300:]}")
            text = path.read_text()
            found = parse(text, path).get(cell.lower())
            kit_cell = reference.get(cell.lower())
            if found is None or kit_cell is None:
                raise NetlistError(f"{cell} is missing from Magic's netlist or from the kit's SPICE")
            if [port.lower() for port in found.ports] != [port.lower() for port in kit_cell.ports]:
                raise NetlistError(f"{cell}: Magic's ports {found.ports} differ from the kit's {kit_cell.ports}")
            if not re.search(r"(?im)^x\S+.*\bad=", text) or not re.search(r"(?im)^c\S+\s", text):
                raise NetlistError(f"{cell}: Magic's netlist has no diffusion areas or no capacitance")
            parts.append(text.strip())
    header = [f"* {', '.join(cells)}: extracted by abrix.netlist (abrix netlist) with Magic from {layouts}",
              "* Generated file: diffusion areas and parasitic capacitance of the layout, ports as the kit's SPICE"]
    path = Path(out_folder) / PATH_CELLS_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(header + [""] + parts) + "\n")
    return path
