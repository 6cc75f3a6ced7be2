"""Readers for ngspice wrdata records and bench stimulus files."""

import math
import re

import numpy as np


class MeasurementError(Exception):
    """A record or stimulus that cannot be measured."""


class Record(dict):
    """Columns of one waveform record, keyed by name."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = str(path)


class Stimulus(dict):
    """Settings of one bench run, keyed by name."""

    def __init__(self, path, settings):
        super().__init__(settings)
        self.path = str(path)


VECTOR = re.compile(r"^v\((.+)\)$")


def _column_name(name):
    name = name.lower()
    match = VECTOR.match(name)
    return match.group(1) if match else name


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise MeasurementError(f"{path}: is a folder, not a file") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None


def read_record(path, columns, optional=()):
    """Read the named columns of a wrdata record, plus any optional ones it has."""
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty record")

    header = lines[0][1]
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: the first line holds numbers, not column names (the bench must set wr_vecnames)")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: empty record (a header line and no data)")

    # column lookup
    names = [_column_name(name) for name in header]
    wanted = list(columns) + [name for name in optional if name in names and name not in columns]
    positions = {}
    for name in wanted:
        count = names.count(name)
        if count == 0:
            raise MeasurementError(f"{path}: no column {name} (the header has {' '.join(header)})")
        if count > 1:
            # Without wr_singlescale ngspice writes a time column in front of every vector.
            raise MeasurementError(f"{path}: column {name} appears {count} times (the bench must set wr_singlescale)")
        positions[name] = names.index(name)

    # numbers
    width = len(header)
    for number, fields in rows:
        if len(fields) != width:
            raise MeasurementError(f"{path} line {number}: {len(fields)} values under a header of {width} names")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for name, text in zip(header, fields):
                if not _is_number(text):
                    raise MeasurementError(f"{path} line {number}: {name} value {text!r} is not a number") from None
        raise MeasurementError(f"{path}: values cannot be read as numbers") from None

    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasurementError(f"{path} line {rows[row][0]}: {header[column]} value is not finite")

    record = Record(path, {name: data[:, position] for name, position in positions.items()})
    if "time" in record:
        backwards = np.flatnonzero(np.diff(record["time"]) < 0)
        if len(backwards):
            raise MeasurementError(f"{path} line {rows[backwards[0] + 1][0]}: time goes backwards")
    return record


def read_stimulus(path):
    """Read the name = value settings of a bench run as floats."""
    settings = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue

        name, equals, text = (part.strip() for part in content.partition("="))
        if not equals or not name or not text:
            raise MeasurementError(f"{path} line {number}: expected name = value, found {content!r}")
        if name in settings:
            raise MeasurementError(f"{path} line {number}: {name} is set twice")

        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path} line {number}: {name} = {text} is not finite")
        settings[name] = value

    if not settings:
        raise MeasurementError(f"{path}: no settings")
    return Stimulus(path, settings)
