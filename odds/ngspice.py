"""Running ngspice on the kit's models, and reading what it measured."""

import contextlib
import os
import re
import subprocess
import threading
from dataclasses import dataclass

from . import kit

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

_MEASURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)")
_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!")


class SimulationError(Exception):
    pass


def kit_root(pdk_root=None):
    try:
        return kit.kit_root(pdk_root)
    except kit.KitError as error:
        raise SimulationError(str(error)) from error


def spiceinit(pdk_root=None):
    """The run folder's own .spiceinit: every model by absolute path, one thread."""
    osdi = os.path.join(kit_root(pdk_root), "libs.tech", "ngspice", "osdi")
    lines = ["* written by odds/ngspice.py for this run folder", "set ngbehavior=hsa", "set num_threads=1"]
    for name in OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise SimulationError(f"missing model {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def model_lines(process, pdk_root=None):
    models = os.path.join(kit_root(pdk_root), "libs.tech", "ngspice", "models")
    return [f".lib '{os.path.join(models, 'cornerMOSlv.lib')}' mos_{process}"]


def prepare(folder, pdk_root=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))


@dataclass(frozen=True)
class Usage:
    processes: int = 0
    cycles: int = 0
    seconds: float = 0.0


_usage = {}
_usage_lock = threading.Lock()
_thread = threading.local()


@contextlib.contextmanager
def account(key):
    """Charge every run of the calling thread inside the block to key."""
    previous = getattr(_thread, "key", None)
    _thread.key = key
    try:
        yield
    finally:
        _thread.key = previous


def usage():
    """{key: Usage} of every run so far; runs outside an account are under None."""
    with _usage_lock:
        return dict(_usage)


def reset_usage():
    with _usage_lock:
        _usage.clear()


def _charge(cycles, seconds):
    key = getattr(_thread, "key", None)
    with _usage_lock:
        old = _usage.get(key, Usage())
        _usage[key] = Usage(old.processes + 1, old.cycles + cycles, old.seconds + seconds)


def run(deck, folder, cycles=0):
    """Run one deck in batch mode inside its folder and return the log text.

    HOME points at the folder, so a .spiceinit in the caller's home is never read.
    cycles is the number of input or clock cycles that the deck simulates; the run,
    its cycles and its own CPU time go to the calling thread's account, failed or not.
    """
    env = {key: value for key, value in os.environ.items() if key not in ("PDK", "SPICE_LIB_DIR")}
    env.update(HOME=os.path.abspath(folder), OMP_NUM_THREADS="1")
    name = os.path.basename(deck)
    log = os.path.join(folder, os.path.splitext(name)[0] + ".log")
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=env,
                                       stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SimulationError(f"{deck}: ngspice did not start: {error}") from error
        # wait4 rather than wait, for this child's own rusage; RUSAGE_CHILDREN mixes every thread's runs
        try:
            _, status, rusage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    _charge(cycles, rusage.ru_utime + rusage.ru_stime)
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {process.returncode}, see {log}")
    return text


def check(text, source="log"):
    """Refuse a log with an error line or a failed measurement."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise SimulationError(f"{source}: {line.strip()}")
        failed = _FAILED.match(line)
        if failed:
            raise SimulationError(f"{source}: measurement {failed.group(1)} failed")


def measures(text, names, source="log"):
    """Every named measurement of a log, as floats.

    A measurement that ngspice reports failed, one that is missing, a value that is no
    number, and any error line are all refused.
    """
    check(text, source)
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{source}: {match.group(1)} reads {match.group(2)!r}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise SimulationError(f"{source}: {match.group(1)} is {value}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found


def waves(path, names=None):
    """Columns of a file that wrdata wrote with wr_singlescale and wr_vecnames, as lists of floats.

    names picks the columns; None takes the scale and every column whose name is given
    once. With `wrdata all` the scale comes again as a vector of its own, which is
    passed over. A row of the wrong length, a value that is no number and a missing
    column are refused.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from error
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data")
    header = [name.lower() for name in lines[0].split()]
    counts = {name: header.count(name) for name in header}
    counts[header[0]] = 1
    wanted = [name for name in header if counts[name] == 1] if names is None else [name.lower() for name in names]
    wanted = list(dict.fromkeys(wanted))
    for name in wanted:
        if counts.get(name) != 1:
            raise SimulationError(f"{path}: {'no' if name not in counts else 'more than one'} column {name}")
    columns = {name: [] for name in wanted}
    places = [(name, header.index(name)) for name in wanted]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path}: line {number} has {len(fields)} values for {len(header)} columns")
        for name, place in places:
            try:
                value = float(fields[place])
            except ValueError:
                raise SimulationError(f"{path}: line {number} reads {fields[place]!r} for {name}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise SimulationError(f"{path}: line {number} has {value} for {name}")
            columns[name].append(value)
    return columns


def subcircuits(netlist):
    """{name in lower case: [port, ...]} of every .subckt in a netlist file."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError(f"{netlist}: {error}") from error
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", text, re.MULTILINE | re.IGNORECASE):
        found[match.group(1).lower()] = match.group(2).split()
    if not found:
        raise SimulationError(f"{netlist}: no .subckt")
    return found
