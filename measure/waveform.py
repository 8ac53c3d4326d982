# ============================================================================
# waveform.py      Reader for ngspice wrdata text files
# ============================================================================

from pathlib import Path

import numpy as np


def _numbers(tokens, path, line_number):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        text = " ".join(tokens)
        raise ValueError(f"{path}:{line_number}: non-numeric field in {text!r}") from None
    if not all(np.isfinite(values)):
        raise ValueError(f"{path}:{line_number}: non-finite value in {' '.join(tokens)!r}")
    return values


def _is_header(tokens):
    for token in tokens:
        try:
            float(token)
        except ValueError:
            continue
        return False
    return True


def _layout(column_count, vector_count, path):
    """Return True for one scale column per vector, False for a single scale."""
    if column_count == 2 * vector_count:
        return True
    if column_count == 1 + vector_count:
        return False
    raise ValueError(
        f"{path}: {column_count} columns do not fit {vector_count} vectors "
        f"(expected {2 * vector_count}, or {1 + vector_count} with wr_singlescale)"
    )


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into a dict of named arrays.

    Both layouts are accepted: a scale column before every vector (the
    default) and one scale column for all (set wr_singlescale). Names come
    from the header line that set wr_vecnames writes, or from names, which
    takes precedence. The scale is returned under its header name, or as
    "time" without a header, and must increase strictly.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file not found: {path}")

    # Split into fields
    rows = []
    header = None
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if not rows and header is None and _is_header(tokens):
            header = (line_number, tokens)
            continue
        rows.append((line_number, tokens))

    if not rows:
        raise ValueError(f"{path}: no data rows")
    column_count = len(rows[0][1])
    if header is not None and len(header[1]) != column_count:
        raise ValueError(
            f"{path}:{header[0]}: header has {len(header[1])} names for {column_count} columns"
        )

    # Vector names and layout
    if names is not None:
        names = list(names)
        if not names or len(set(names)) != len(names):
            raise ValueError(f"{path}: names must be distinct and not empty, got {names}")
        paired = _layout(column_count, len(names), path)
        scale = "time"
    elif header is not None:
        tokens = header[1]
        scale = tokens[0]
        paired = len(tokens) % 2 == 0 and all(token == scale for token in tokens[::2])
        names = tokens[1::2] if paired else tokens[1:]
        if not names or len(set(names + [scale])) != len(names) + 1:
            raise ValueError(
                f"{path}:{header[0]}: cannot read vector names from {' '.join(tokens)!r}"
            )
    else:
        raise ValueError(f"{path}: no header line (set wr_vecnames) and no names given")

    if scale in names:
        raise ValueError(f"{path}: vector name {scale!r} clashes with the scale")

    # Numbers, one row per line
    table = []
    for line_number, tokens in rows:
        if len(tokens) != column_count:
            raise ValueError(f"{path}:{line_number}: {len(tokens)} fields, expected {column_count}")
        table.append(_numbers(tokens, path, line_number))
    table = np.array(table)

    if table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[0]} data row, needs at least 2")

    # Scale columns
    if paired:
        scale_columns = table[:, 0::2]
        value_columns = table[:, 1::2]
        mismatch = np.flatnonzero(np.any(scale_columns != scale_columns[:, :1], axis=1))
        if mismatch.size:
            line_number = rows[mismatch[0]][0]
            raise ValueError(f"{path}:{line_number}: scale columns differ between vectors")
    else:
        value_columns = table[:, 1:]
    time = table[:, 0]

    step_back = np.flatnonzero(np.diff(time) <= 0)
    if step_back.size:
        k = step_back[0]
        raise ValueError(
            f"{path}:{rows[k + 1][0]}: {scale} does not increase ({time[k]!r} then {time[k + 1]!r})"
        )

    waveforms = {scale: time}
    for index, name in enumerate(names):
        waveforms[name] = value_columns[:, index].copy()
    return waveforms
