"""Reading of ngspice wrdata files."""

import math
import sys


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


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
