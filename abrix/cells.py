# ---------------------------------------------------------------------------
# cells.py: pad cells, bias levels and drive modes
# ---------------------------------------------------------------------------

import dataclasses
import functools
import re

from . import kit

# Control pins held at normal digital operation; levels name a supply
GPIOV2_BIAS = {
    "ENABLE_H":         "vddio",
    "ENABLE_INP_H":     "0",
    "ENABLE_VDDA_H":    "vddio",
    "ENABLE_VSWITCH_H": "vddio",
    "ENABLE_VDDIO":     "vccd",
    "HLD_H_N":          "vddio",
    "HLD_OVR":          "0",
    "INP_DIS":          "0",
    "IB_MODE_SEL":      "0",
    "VTRIP_SEL":        "0",
    "ANALOG_EN":        "0",
    "ANALOG_SEL":       "0",
    "ANALOG_POL":       "0",
}

# Pins wired to the fixture rather than biased
GPIOV2_NETS = {
    "OE_N": "oe_n", "OUT": "out", "PAD": "pad", "SLOW": "slow",
    "VCCD": "vccd", "VCCHIB": "vcchib", "VDDA": "vdda", "VDDIO": "vddio", "VDDIO_Q": "vddio_q",
    "VSSA": "vssa", "VSSD": "vssd", "VSSIO": "vssio", "VSSIO_Q": "vssio_q", "VSWITCH": "vswitch",
}

# Outputs and analog ports left open; each gets its own node
GPIOV2_OPEN = ("AMUXBUS_A", "AMUXBUS_B", "IN", "IN_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H",
               "PAD_A_NOESD_H", "TIE_HI_ESD", "TIE_LO_ESD")


@dataclasses.dataclass(frozen=True)
class DriveMode:
    dm: str
    pullup: str          # "strong", "weak" or "off"
    pulldown: str
    input: bool

    @property
    def model_type(self):
        """IBIS Model_type; the analog mode, with its input off, has none."""
        drivers = (self.pullup != "off", self.pulldown != "off")
        if drivers == (True, True):
            return "I/O"
        if drivers == (False, True):
            return "I/O_open_drain"
        if drivers == (True, False):
            return "I/O_open_source"
        return "Input" if self.input else ""

    @property
    def output(self):
        return self.pullup != "off" or self.pulldown != "off"


# Verilog drive strengths as the characteriser names them
STRENGTHS = {"strong": "strong", "pull": "weak", "highz": "off"}
_BUFIF1 = re.compile(r"^\s*bufif1\s*\(\s*(\w+?)1\s*,\s*(\w+?)0\s*\)[^;]*?dm_final\s*===\s*3'b([01]{3})", re.M)
_INPUT_OFF = re.compile(r"disable_inp_buff\s*=.*?dm_final\s*===\s*3'b([01]{3})")


def drive_modes(verilog_text, cell):
    """DM[2:0] values of a cell from the bufif1 strengths of its functional Verilog model.

    Modes with no bufif1 drive nothing; the one that disables the input buffer is the analog mode.
    """
    start = verilog_text.find(f"module {cell} ")
    if start < 0:
        raise CellError(f"the kit's Verilog has no module {cell}")
    body = verilog_text[start:verilog_text.index("endmodule", start)]
    found = {}
    for pullup, pulldown, dm in _BUFIF1.findall(body):
        if pullup not in STRENGTHS or pulldown not in STRENGTHS:
            raise CellError(f"{cell} DM = {dm}: drive strengths {pullup}1, {pulldown}0 are not known")
        if dm in found:
            raise CellError(f"{cell} DM = {dm} has more than one bufif1 driver")
        found[dm] = (STRENGTHS[pullup], STRENGTHS[pulldown])
    analog = set(_INPUT_OFF.findall(body))
    if len(found) < 2 or len(analog) != 1:
        raise CellError(f"the Verilog model of {cell} gives {len(found)} driving modes and "
                        f"{len(analog)} analog modes; its bufif1 drivers were not read")
    modes = {}
    for value in range(8):
        dm = f"{value:03b}"
        pullup, pulldown = found.get(dm, ("off", "off"))
        modes[dm] = DriveMode(dm, pullup, pulldown, dm not in analog)
    return modes


@functools.lru_cache(maxsize=None)
def kit_drive_modes(cell):
    check_cell(cell)
    return drive_modes(kit.verilog().read_text(), cell)


@dataclasses.dataclass(frozen=True)
class Configuration:
    cell: str
    dm: str
    slow: int
    vtrip: int = 0

    @property
    def mode(self):
        return kit_drive_modes(self.cell)[self.dm]

    @property
    def name(self):
        if self.mode.output:
            return f"{short_name(self.cell)}_dm{self.dm}_slow{self.slow}"
        return f"{short_name(self.cell)}_dm{self.dm}_vtrip{self.vtrip}"

    @property
    def frequency(self):
        return 10e6 if self.slow else 50e6


CELLS = {"sky130_fd_io__top_gpiov2": (GPIOV2_BIAS, GPIOV2_NETS, GPIOV2_OPEN)}
GPIOV2 = "sky130_fd_io__top_gpiov2"

# CI sample and release; the analog mode 000 has no IBIS model. The sample is the least that
# every check of CI needs, so that CI leaves room for the parts still to come.
SCOPES = {
    "sample": [Configuration(GPIOV2, "110", 0)],
    "full": [Configuration(GPIOV2, dm, slow) for dm in ("100", "101", "010", "011", "110", "111") for slow in (0, 1)]
    + [Configuration(GPIOV2, "001", 0, vtrip) for vtrip in (0, 1)],
}
VTRIP_SETTINGS = (0, 1)
FIRST = SCOPES["sample"][0]


class CellError(RuntimeError):
    pass


def short_name(cell):
    return cell.replace("sky130_fd_io__top_", "")


def check_cell(cell):
    if cell not in CELLS:
        raise CellError(f"unknown cell {cell!r}; characterised cells are {', '.join(CELLS)}")


def instance(cell, ports, dm, name="xdut", pad="pad", suffix=""):
    """The X line of the pad under test, every port placed on a fixture node.

    A second pad on the same fixture takes its own instance name, PAD node and suffix, which
    gives its open ports nodes of their own.
    """
    check_cell(cell)
    bias, nets, open_pins = CELLS[cell]
    nodes = []
    instance_name = name
    for port in ports:
        name = port.upper()
        if name == "PAD":
            nodes.append(pad)
        elif name in nets:
            nodes.append(nets[name])
        elif name in bias:
            nodes.append(f"b_{name.lower()}")
        elif name.startswith("DM[") and name.endswith("]"):
            nodes.append(f"b_dm{name[3:-1]}")
        elif name in open_pins:
            nodes.append(f"open_{name.lower()}{suffix}")
        else:
            raise CellError(f"{cell} port {port} has no place in the fixture")
    return f"{instance_name} " + " ".join(nodes) + f" {cell}"


def supply_lines(corner):
    """The pad's supplies at the corner, on the nodes that the fixtures name."""
    lines = [f"vvccd    vccd     0 {corner.vccd:g}", f"vvcchib  vcchib   0 {corner.vccd:g}"]
    lines += [f"v{name:<7} {name:<8} 0 {corner.vddio:g}" for name in ("vddio", "vddio_q", "vdda", "vswitch")]
    lines += [f"v{name:<7} {name:<8} 0 0" for name in ("vssio", "vssio_q", "vssd", "vssa")]
    return lines


def bias_lines(cell, dm, slow, corner, vtrip=0, suffixes=("",), mode_pins=True):
    """Sources for the control pins, DM[2:0] and SLOW, at the corner's supplies.

    Each suffix is that of one pad's open ports (see instance), which get a path to ground each.
    With mode_pins False, DM[2:0] and SLOW are left to the deck, which moves them.
    """
    check_cell(cell)
    supplies = {"0": 0.0, "vccd": corner.vccd, "vddio": corner.vddio}
    if not re.fullmatch(r"[01]{3}", str(dm)):
        raise CellError(f"drive mode {dm!r} is not a DM[2:0] value")
    if vtrip not in VTRIP_SETTINGS:
        raise CellError(f"VTRIP_SEL {vtrip!r} is not 0 or 1")
    bias = dict(CELLS[cell][0])
    bias["VTRIP_SEL"] = "vccd" if vtrip else "0"
    lines = []
    for pin, level in bias.items():
        lines.append(f"vb_{pin.lower():<16} b_{pin.lower():<16} 0 {supplies[level]}")
    if mode_pins:
        for bit in range(3):
            level = "vccd" if dm[2 - bit] == "1" else "0"
            lines.append(f"vb_dm{bit:<15} b_dm{bit:<15} 0 {supplies[level]}")
        lines.append(f"vb_slow            slow               0 {supplies['vccd' if slow else '0']}")
    lines += [f"ropen_{pin.lower() + suffix:<14} open_{pin.lower() + suffix:<14} 0 1e12"
              for suffix in suffixes for pin in CELLS[cell][2]]
    return "\n".join(lines)

