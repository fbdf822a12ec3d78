"""Figures of the stdc bench from the codes and signs that its deck writes, one row a skew point."""
import sys

import numpy as np

from hipspan import measure

COLUMNS = ["skew_ps", "code_400", "code_800", "sign_400", "sign_800"]


def read_codes(path):
    with open(path) as handle:
        header = handle.readline().lstrip("#").split()
        if header != COLUMNS:
            raise ValueError(f"{path}: header {header} is not {COLUMNS}")
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{number}: {len(fields)} fields in {line.strip()!r}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} skew points")
    return {name: np.array(column) for name, column in zip(COLUMNS, np.array(rows).T)}


def figures(codes, frequency):
    """(name, function) pairs, so that one figure that can't be taken leaves the others."""
    skews = codes["skew_ps"]
    code = codes[f"code_{frequency}"]
    sign = codes[f"sign_{frequency}"]
    return [("gain_code_per_ps", lambda: measure.converter_gain(skews, code)[0]),
            ("reversals", lambda: measure.converter_gain(skews, code)[1]),
            ("sign_errors", lambda: measure.sign_errors(skews, sign)),
            ("sign_threshold_ps", lambda: measure.sign_threshold_ps(skews, sign)),
            ("offset_ps", lambda: measure.code_centre_ps(skews, code))]


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m hipspan.stdc CODES")
        return 2
    try:
        codes = read_codes(argv[0])
    except (OSError, ValueError) as error:
        print(f"stdc: {error}")
        return 1

    status = 0
    for frequency in (400, 800):
        print(f"line at {frequency} MHz")
        for name, figure in figures(codes, frequency):
            try:
                print(f"{name} = {figure():g}")
            except ValueError as error:
                print(f"stdc: {frequency} MHz: {name}: {error}")
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
