# ---------------------------------------------------------------------------
# session.py: one loaded circuit running many jobs
# ---------------------------------------------------------------------------

import dataclasses
import re
import resource
import time

import numpy

from .ngspice import SpiceError, problems

ANALYSIS = re.compile(r"(?i)^\s*(tran|ac|dc|op|noise)\b")
MEASURE = re.compile(r"(?i)^\s*meas\w*\s+\w+\s+(\w+)")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")

MEMORY_LIMIT_KB = 3 * 1024 * 1024


@dataclasses.dataclass
class Result:
    vectors: dict = dataclasses.field(default_factory=dict)
    measures: dict = dataclasses.field(default_factory=dict)
    log: str = ""
    points: int = 0
    error: str = ""
    peak_kb: int = 0
    core_seconds: float = 0.0

    @property
    def ok(self):
        return not self.error


class Session:
    """A circuit loaded once; each job alters its sources and runs its analyses."""

    def __init__(self, spice, circuit_lines):
        self.spice = spice
        self.load_log = spice.load(circuit_lines)
        spice.owner = self

    def run(self, control_lines, vectors, point_limit):
        log, result = [], Result()
        started = time.process_time()
        if self.spice.owner is not self:
            result.error = "another circuit was loaded since this session's, so its jobs would run on that one"
            return result
        try:
            for line in control_lines:
                if ANALYSIS.match(line):
                    output, result.points = self.spice.analysis(line, point_limit)
                else:
                    output = self.spice.command(line)
                    if MEASURE.match(line):
                        self._measure(line, output, result)
                log += [f"> {line}"] + output
                if bad := problems(output):
                    raise SpiceError(bad[0])
            for name in self._named(vectors):
                result.vectors[name] = numpy.array(self.spice.vector(name))
        except SpiceError as error:
            result.error = str(error)
        finally:
            # ngspice keeps every plot, about 30 kB a time point of the pad, until destroyed
            self.spice.command("destroy all")
        result.log = "\n".join(log)
        result.core_seconds = time.process_time() - started
        result.peak_kb = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
        if result.peak_kb > MEMORY_LIMIT_KB and not result.error:
            result.error = f"worker peak memory {result.peak_kb / 2**20:.2f} GB passed the {MEMORY_LIMIT_KB / 2**20:g} GB bound"
        return result

    def _named(self, vectors):
        """Vector names, where a name ending in * stands for every vector of the plot that starts so."""
        patterns = [name[:-1] for name in vectors if name.endswith("*")]
        if not patterns:
            return list(vectors)
        present = self.spice.vector_names()
        found = [name for name in vectors if not name.endswith("*")]
        for prefix in patterns:
            matched = [name for name in present if name.startswith(prefix)]
            if not matched:
                raise SpiceError(f"the plot has no vector that starts with {prefix}")
            found += matched
        return found

    @staticmethod
    def _measure(line, output, result):
        name = MEASURE.match(line)[1].lower()
        for text in output:
            found = VALUE.match(text)
            if found and found[1].lower() == name:
                result.measures[name] = float(found[2])
                return
        raise SpiceError(f"measure {name} printed no value")
