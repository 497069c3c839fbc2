import re
from pathlib import Path

import numpy as np

from measure import MeasurementError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")


def _is_number(token):
    return NUMBER.match(token) is not None


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file ({error})") from None

    header = None
    rows = []
    block_rows = 0
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if header is None:
            if any(_is_number(token) for token in tokens):
                raise MeasurementError(f"{path}:{number}: first line is not a header of vector names")
            header = tokens
            continue
        if tokens == header:
            if block_rows == 0:
                raise MeasurementError(f"{path}:{number}: block without data rows")
            block_rows = 0
            continue
        if not any(_is_number(token) for token in tokens):
            raise MeasurementError(f"{path}:{number}: header differs from the first header")
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}:{number}: row has {len(tokens)} values, header has {len(header)} columns")
        for token in tokens:
            if not _is_number(token):
                raise MeasurementError(f"{path}:{number}: non-numeric token '{token}'")
        rows.append([float(token) for token in tokens])
        block_rows += 1

    if header is None:
        raise MeasurementError(f"{path}: empty file")
    if block_rows == 0:
        raise MeasurementError(f"{path}: block without data rows at the end of the file")

    data = np.array(rows, dtype=float)
    names = [token.lower() for token in header]
    table = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in table:
            raise MeasurementError(f"{path}: column '{name}' appears more than once")
        if index + 1 < len(names) and names[index + 1] == name:
            if index + 2 < len(names) and names[index + 2] == name:
                raise MeasurementError(f"{path}: column '{name}' appears three times in a row")
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name):
    if name not in table:
        available = ", ".join(sorted(table)) or "none"
        raise MeasurementError(f"missing column '{name}' (columns: {available})")
    return table[name]


def real_column(table, name):
    values = column(table, name)
    if np.iscomplexobj(values):
        scale = max(1.0, float(np.max(np.abs(values.real))))
        if np.max(np.abs(values.imag)) > 1e-12 * scale:
            raise MeasurementError(f"column '{name}' is complex, a real vector is expected")
        values = values.real
    return np.asarray(values, dtype=float)


def complex_column(table, name):
    values = column(table, name)
    if not np.iscomplexobj(values):
        raise MeasurementError(f"column '{name}' is real, a complex AC vector is expected")
    return values


def netlist_lines(path):
    # continuation lines joined, comments and blank lines left out
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines
