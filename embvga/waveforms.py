# -----------------------------------------------------------------------------
# waveforms.py    readers for ngspice output files
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or not what was written."""


def read_wrdata(path, names):
    """Columns of a file written by ngspice's wrdata, one (time, value) pair a vector.

    Returns the time axis and a dict of the named vectors. Every row must hold
    2 * len(names) numbers and every pair must share one time axis.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if not rows:
        raise WaveformError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise WaveformError(f"{path}: the vectors do not share one time axis")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_ascii_raw(path):
    """All real vectors of an ASCII rawfile written by ngspice's write command."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no rawfile header") from None
    if "complex" in header.get("Flags", ""):
        raise WaveformError(f"{path}: complex data is not read here")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise WaveformError(f"{path}: garbled variable line '{line}'")
        names.append(words[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index] != "Values:":
        raise WaveformError(f"{path}: the variable list is cut short")
    numbers = []
    for line in lines[index + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise WaveformError(f"{path}: garbled value line '{line}'") from None
    if len(numbers) != count * points:
        raise WaveformError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def run_post(name, measure, errors):
    """Prints the figures that measure(folder) returns, or the error, for a bench post script.

    Returns the exit status: 0 with figures printed, 1 with none.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = measure(folder)
    except (WaveformError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0
