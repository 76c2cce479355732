"""Tables written by ngspice's wrdata with vector names."""

import os

import numpy as np


def read_table(path, names, min_points, error):
    """The named columns of one wrdata file as arrays; faults raise error, an exception class."""
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise error(f"{path}: empty")

    # Locate the columns by name
    header = [name.lower() for name in lines[0]]
    for name in names:
        if name not in header:
            raise error(f"{path}: header lacks {name}")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number") from None
    if len(rows) < min_points:
        raise error(f"{path}: {len(rows)} points, expected at least {min_points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite value")
    return {name: data[:, header.index(name)] for name in names}


def supply_from_environment(error):
    """SIGNOFF_VDD as a number, or None when it is not set."""
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise error(f"SIGNOFF_VDD is not a number: {text!r}") from None
