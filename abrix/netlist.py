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
