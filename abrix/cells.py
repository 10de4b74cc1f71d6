# ---------------------------------------------------------------------------
# cells.py: pad cells, bias levels and drive modes
# ---------------------------------------------------------------------------

import dataclasses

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
    pullup: str
    pulldown: str
    model_type: str
    rising: bool
    falling: bool


# From the bufif1 strengths of the kit's Verilog model, DM[2:0]
DRIVE_MODES = {
    "000": DriveMode("000", "off", "off", "", False, False),
    "001": DriveMode("001", "off", "off", "Input", False, False),
    "010": DriveMode("010", "weak", "strong", "I/O", True, True),
    "011": DriveMode("011", "strong", "weak", "I/O", True, True),
    "100": DriveMode("100", "off", "strong", "I/O_open_drain", False, True),
    "101": DriveMode("101", "strong", "off", "I/O_open_source", True, False),
    "110": DriveMode("110", "strong", "strong", "I/O", True, True),
    "111": DriveMode("111", "weak", "weak", "I/O", True, True),
}


@dataclasses.dataclass(frozen=True)
class Configuration:
    cell: str
    dm: str
    slow: int

    @property
    def mode(self):
        return DRIVE_MODES[self.dm]

    @property
    def name(self):
        return f"{short_name(self.cell)}_dm{self.dm}_slow{self.slow}"

    @property
    def frequency(self):
        return 10e6 if self.slow else 50e6


CELLS = {"sky130_fd_io__top_gpiov2": (GPIOV2_BIAS, GPIOV2_NETS, GPIOV2_OPEN)}

# Built so far; the rest of the plan stands in signoff/pending
BUILT_CONFIGURATIONS = [Configuration("sky130_fd_io__top_gpiov2", "110", 0)]


class CellError(RuntimeError):
    pass


def short_name(cell):
    return cell.replace("sky130_fd_io__top_", "")


def check_cell(cell):
    if cell not in CELLS:
        raise CellError(f"unknown cell {cell!r}; characterised cells are {', '.join(CELLS)}")


def instance(cell, ports, dm):
    """The X line of the pad under test, every port placed on a fixture node."""
    check_cell(cell)
    bias, nets, open_pins = CELLS[cell]
    nodes = []
    for port in ports:
        name = port.upper()
        if name in nets:
            nodes.append(nets[name])
        elif name in bias:
            nodes.append(f"b_{name.lower()}")
        elif name.startswith("DM[") and name.endswith("]"):
            nodes.append(f"b_dm{name[3:-1]}")
        elif name in open_pins:
            nodes.append(f"open_{name.lower()}")
        else:
            raise CellError(f"{cell} port {port} has no place in the fixture")
    return "xdut " + " ".join(nodes) + f" {cell}"


def bias_lines(cell, dm, slow, corner):
    """Sources for the control pins, DM[2:0] and SLOW, at the corner's supplies."""
    check_cell(cell)
    supplies = {"0": 0.0, "vccd": corner.vccd, "vddio": corner.vddio}
    if dm not in DRIVE_MODES:
        raise CellError(f"drive mode {dm!r} is not a DM[2:0] value")
    bias = dict(CELLS[cell][0])
    lines = []
    for pin, level in bias.items():
        lines.append(f"vb_{pin.lower():<16} b_{pin.lower():<16} 0 {supplies[level]}")
    for bit in range(3):
        level = "vccd" if dm[2 - bit] == "1" else "0"
        lines.append(f"vb_dm{bit:<15} b_dm{bit:<15} 0 {supplies[level]}")
    lines.append(f"vb_slow            slow               0 {supplies['vccd' if slow else '0']}")
    lines += [f"ropen_{pin.lower():<14} open_{pin.lower():<14} 0 1e12" for pin in CELLS[cell][2]]
    return "\n".join(lines)

