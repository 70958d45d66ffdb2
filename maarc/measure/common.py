"""Running ngspice decks and reading their files."""

import math
import pathlib
import re
import shutil
import subprocess
import sys
import time


# What an ngspice log of a long transient or DC run shows when the run went wrong
TRANSIENT_ERRORS = (r"^\s*error", r"timestep too small", r"simulation\(s\) aborted", r"no convergence")


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def tool(name):
    """Path of a program on PATH."""
    path = shutil.which(name)
    if not path:
        raise MeasureError(f"{name} is not on PATH")
    return path


def log_value(log, name):
    """Last 'name = number' line of an ngspice log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise MeasureError(f"the log has no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} reads {found[-1]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def read_columns(path, count=None):
    """Rows of floats from a wrdata file; every row must parse."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if count is not None and len(row) != count:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, {count} expected")
        if any(math.isnan(value) for value in row):
            raise MeasureError(f"{path}:{number}: nan")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def run(main):
    """Run a measurement's main and turn a MeasureError into exit status 1."""
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def run_deck(name, text, errors=(r"^\s*error",)):
    """Run NAME.sp in the present folder with ngspice, keep NAME.log, and fail on any of the error patterns."""
    pathlib.Path(f"{name}.sp").write_text(text)
    print(f"# running ngspice on {name}.sp", flush=True)
    begin = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    pathlib.Path(f"{name}.log").write_text(log)
    print(f"# ngspice took {time.monotonic() - begin:.1f} s", flush=True)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {name}.log")
    for pattern in errors:
        if re.search(pattern, log, re.I | re.M):
            raise MeasureError(f"ngspice reported '{pattern}', see {name}.log")
    return log

