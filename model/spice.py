"""ngspice runs and their output"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import waveform  # noqa: E402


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
    try:
        data = waveform.read_table(str(path))
        return {"time": data["time"], **{name: waveform.column(data, name) for name in columns}}
    except waveform.MeasureError as error:
        raise SpiceError(str(error)) from None
