import math
import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# meas and print lines may carry a plot prefix (tran1.x) or a zero imaginary part
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=(?!=)\s*(.*)")
VALUE = re.compile(rf"({NUMBER})(?:,-?0\.0*e\+00)?((?:\s+\w+=\s*{NUMBER})*)\s*")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


def read_wrdata(path, names):
    """Time and the named vectors from a wrdata file. Names match without regard to case."""
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")

    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    header = [word.lower() for word in lines[0][1]]
    if header[0] != "time" or header.count("time") > 1:
        raise ValueError(f"{path}: header {' '.join(header[:4])!r} is not one time column and vectors "
                         "(set wr_singlescale and wr_vecnames before wrdata)")
    columns = {}
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"{path}: bad vector name {name!r}")
        found = [index for index, word in enumerate(header) if word == name.strip().lower()]
        if not found:
            raise ValueError(f"{path}: no vector {name!r} in header {' '.join(header)}")
        if len(found) > 1:
            raise ValueError(f"{path}: vector {name!r} appears {len(found)} times in the header")
        columns[name] = found[0]

    # rows
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no rows")
    values = []
    for number, fields in rows:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: {' '.join(fields)!r} is not all numbers") from None
    data = np.array(values)
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise ValueError(f"{path}:{rows[row][0]}: {header[column]} is {data[row, column]}")

    time = data[:, 0]
    step = np.flatnonzero(np.diff(time) <= 0)
    if len(step):
        raise ValueError(f"{path}:{rows[step[0] + 1][0]}: time {time[step[0] + 1]:.6e} does not follow "
                         f"{time[step[0]]:.6e}")
    return time, {name: data[:, column].copy() for name, column in columns.items()}


def read_figures(text):
    """{name in lower case: value} of the name = number lines. A repeated name keeps its last value,
    and a failed measure raises."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("no ngspice output to read figures from")

    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise ValueError(f"line {number}: measure {failed[1] or failed[2]} failed")
        match = FIGURE.fullmatch(line)
        if not match or match[2].strip().endswith("bytes."):
            continue
        value = VALUE.fullmatch(match[2])
        if not value or not math.isfinite(float(value[1])):
            raise ValueError(f"line {number}: figure {match[1]} has no number: {line.strip()!r}")
        figures[match[1].lower()] = float(value[1])

    if not figures:
        raise ValueError("no 'name = number' lines in the ngspice output")
    return figures
