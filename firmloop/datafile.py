import math
from pathlib import Path

import numpy as np

from firmloop.errors import MeasurementError


class DataFileError(MeasurementError):
    pass


def read_wrdata(path, names=None, scale=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name; a vector whose name
    fills two neighbouring columns is complex.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise DataFileError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise DataFileError(f"{path}: not a text file") from None
    except OSError as error:
        raise DataFileError(f"{path}: cannot read: {error.strerror}") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise DataFileError(f"{path}: empty file or blank header")
    header = lines[0].split()
    if _is_number(header[0]):
        raise DataFileError(f"{path}: first line holds numbers, not vector names")
    if scale is not None and header[0] != scale:
        raise DataFileError(f"{path}: scale is {header[0]!r}, expected {scale!r}")

    # Data rows
    rows = []
    blank_after = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            blank_after = blank_after or number
            continue
        if blank_after is not None:
            raise DataFileError(f"{path}:{blank_after}: blank line inside the data")
        if len(fields) != len(header):
            raise DataFileError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataFileError(f"{path}:{number}: unparsable number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataFileError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise DataFileError(f"{path}: no data rows")
    table = np.array(rows)

    # Columns to vectors
    # After an op analysis the scale takes the name of a node vector, so a
    # header may start with one name twice. Column 0 is always the scale and
    # never half of a complex pair.
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise DataFileError(f"{path}: vector {name!r} appears more than once")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    vectors.setdefault(header[0], table[:, 0])

    if names is None:
        return vectors
    missing = [name for name in names if name not in vectors]
    if missing:
        raise DataFileError(f"{path}: missing vector {', '.join(missing)}")
    return {name: vectors[name] for name in names}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
