# ---------------------------------------------------------------------------
# ngspice.py: libngspice through ctypes
# ---------------------------------------------------------------------------

import ctypes
import ctypes.util
import os
import re
import threading
import time

import numpy

# ngspice printing any of these voids the job
ERROR_LINE = re.compile(r"(?i)(^|\s)error\b|could not find|no such vector|simulation\(s\) aborted|"
                        r"timestep too small|singular matrix|unable to open|unknown (model|subckt|device)|"
                        r"there is no analysis|unrecognized")
FAILED_MEASURE = re.compile(r"(?i)^\s*(\S+)\s*=?\s*failed!?|meas\w*\s.*\bfailed\b|error: measure\s+(\S+)")
HARMLESS = re.compile(r"(?i)unrecognized parameter \(tref\)|^\s*\.model .*\.\.\.$")

COMMAND_LIMIT = 1024
SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set noaskquit")


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    given = os.environ.get("ABRIX_LIBNGSPICE")
    if given:
        return given
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    for folder in ("/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib"):
        if os.path.exists(os.path.join(folder, "libngspice.so")):
            return os.path.join(folder, "libngspice.so")
    raise SpiceError("libngspice is not installed (set ABRIX_LIBNGSPICE to its path)")


class NgSpice:
    """One libngspice instance; a process can hold only one, so a worker makes exactly one."""

    _instance = None

    def __init__(self):
        if NgSpice._instance is not None:
            raise SpiceError("libngspice is already loaded in this process")
        NgSpice._instance = self
        self.library = ctypes.CDLL(library_path())
        self.lines = []
        self.points = 0
        self.point_limit = None
        self.running = False
        self.exited = None
        self.owner = None
        self._lock = threading.Lock()
        self._callbacks = (_SEND_CHAR(self._send_char), _SEND_STAT(lambda *_: 0), _EXIT(self._exit),
                           _SEND_DATA(self._send_data), _INIT_DATA(lambda *_: 0), _BG_RUNNING(self._bg_running))
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_running.restype = ctypes.c_bool
        self.version = self._version()
        for setting in SETTINGS:
            self.command(setting)

    # callbacks
    def _send_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        with self._lock:
            self.lines.append(line)
        return 0

    def _exit(self, status, _immediate, _quit, _ident, _user):
        self.exited = status
        return 0

    def _send_data(self, _values, _count, _ident, _user):
        self.points += 1
        return 0

    def _bg_running(self, not_running, _ident, _user):
        self.running = not not_running
        return 0

    def _version(self):
        self.lines = []
        self.command("version -f")
        text = " ".join(self.lines)
        found = re.search(r"ngspice-\S+", text)
        return found[0] if found else text.strip()[:80]

    @staticmethod
    def _encoded(text):
        # libngspice copies a command into 1024 bytes with no terminator past that, so a longer
        # one is cut short and read on into whatever follows
        encoded = text.encode()
        if len(encoded) >= COMMAND_LIMIT:
            raise SpiceError(f"command of {len(encoded)} bytes is past ngspice's {COMMAND_LIMIT - 1}: {text[:60]}...")
        return encoded

    def command(self, text):
        encoded = self._encoded(text)
        start = len(self.lines)
        status = self.library.ngSpice_Command(encoded)
        if status != 0:
            raise SpiceError(f"ngspice refused the command {text!r}")
        return self.lines[start:]

    def load(self, lines):
        """Load a circuit given as lines (title first, .end last)."""
        start = len(self.lines)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        output = self.lines[start:]
        errors = problems(output)
        if status != 0 or errors or self.exited is not None:
            raise SpiceError("circuit did not load: " + "; ".join(errors or output[-3:]))
        return output

    def analysis(self, text, point_limit):
        """Run one analysis in ngspice's background thread, halting it past point_limit time points."""
        encoded = self._encoded(f"bg_{text}")
        self.points, self.running = 0, True
        start = len(self.lines)
        self.library.ngSpice_Command(encoded)
        time.sleep(0.02)
        while self.running or self.library.ngSpice_running():
            if self.points > point_limit:
                self.library.ngSpice_Command(b"bg_halt")
                while self.library.ngSpice_running():
                    time.sleep(0.01)
                raise SpiceError(f"{text.split()[0]} passed the bound of {point_limit} time points and was halted")
            time.sleep(0.01)
        # a short run can finish between two polls
        if self.points > point_limit:
            raise SpiceError(f"{text.split()[0]} took {self.points} time points, past the bound of {point_limit}")
        return self.lines[start:], self.points

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice has no vector {name}")
        info = info.contents
        if info.length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if info.real:
            return numpy.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        raw = numpy.ctypeslib.as_array(ctypes.cast(info.complex, ctypes.POINTER(ctypes.c_double)), shape=(2 * info.length,))
        return raw[0::2] + 1j * raw[1::2]

    def current_plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def vector_names(self):
        """Names of every vector of the current plot."""
        names = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found


def problems(lines):
    """Lines of ngspice output that make a job's results worthless."""
    found = []
    for line in lines:
        if HARMLESS.search(line):
            continue
        if ERROR_LINE.search(line) or FAILED_MEASURE.search(line):
            found.append(line.strip())
    return found
