"""ngspice runs and their output"""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy


class SpiceError(RuntimeError):
    """A run or a measurement that cannot be trusted."""


# Lines of a log that void a run; a failed measure is caught where its value is read
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters",
                   re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(error: measure\s+\S+|\.?meas(ure)?\s.*failed!)", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice settings for the SKY130 models, used where signoff has left none
DEFAULT_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                "set ngbehavior=hsa"]


def write_init(folder, osdi=None):
    """Write the .spiceinit of a run folder: signoff's settings, then the compiled model."""
    source = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    lines = source.read_text().splitlines() if source.is_file() else list(DEFAULT_INIT)
    if osdi is not None:
        lines.append(f"osdi '{Path(osdi).resolve()}'")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_model(source, folder):
    """Compile the Verilog-A model into the run folder and return the .osdi path."""
    target = Path(folder) / (Path(source).stem + ".osdi")
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise SpiceError(f"openvaf failed on {source}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    return target


def run(deck, folder, timeout=900):
    """Run one deck in batch mode in its folder. Returns the log text and the CPU seconds used."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", str(Path(deck).name)], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck} ran past {timeout} s; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines()
             if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if done.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise SpiceError(f"{Path(deck).name} failed: {detail}; see {log}")
    return text, cpu


def values(text, names):
    """The numbers that a deck printed as 'name = value', each required exactly once."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise SpiceError(f"{match[1]} printed twice")
            try:
                number = float(match[2])
            except ValueError:
                raise SpiceError(f"{match[1]} is not a number: {match[2]!r}") from None
            if not numpy.isfinite(number):
                raise SpiceError(f"{match[1]} is not finite: {match[2]!r}")
            found[match[1]] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"not printed: {', '.join(missing)}")
    return found


def table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into arrays by column name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise SpiceError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SpiceError(f"{path} has rows that do not match its {len(header)} columns")
    result = {"time": data[:, 0]}
    for name in columns:
        if name not in header:
            raise SpiceError(f"{path} has no column {name}")
        result[name] = data[:, header.index(name)]
    if numpy.any(numpy.diff(result["time"]) < 0):
        raise SpiceError(f"{path}: time runs backwards")
    return result
