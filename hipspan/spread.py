import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ["tail_bottom_ua", "tail_top_ua", "fine_share_bottom", "fine_share_top", "bias_supply_top_ua",
           "coarse_ref_top_v", "fine_ref_top_v"]

LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(log, names=FIGURES):
    """The named figures that a run printed as 'name = number', each exactly once."""
    found = {}
    for text in Path(log).read_text().splitlines():
        match = LINE.match(text)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{log}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{log}: {name} is not a number: {value}") from None
        if not np.isfinite(found[name]):
            raise ValueError(f"{log}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return found


def sample_folders(folder):
    """Sample run folders under folder, in sample order."""
    folders = [path for path in Path(folder).iterdir() if re.search(r"_sample_\d+$", path.name)]
    return sorted(folders, key=lambda path: int(path.name.rsplit("_", 1)[1]))


def spread(folder, names=FIGURES):
    """Mean, sigma and relative sigma of each figure over every sample run under folder."""
    folders = sample_folders(folder)
    if len(folders) < 2:
        raise ValueError(f"{folder}: {len(folders)} sample runs, at least 2 are needed")
    values = {name: [] for name in names}
    for path in folders:
        figures = read_figures(path / "run.log", names)
        for name in names:
            values[name].append(figures[name])
    table = {}
    for name in names:
        data = np.array(values[name])
        mean = data.mean()
        sigma = data.std(ddof=1)
        table[name] = {"mean": mean, "sigma": sigma, "relative": sigma / abs(mean), "min": data.min(),
                       "max": data.max(), "samples": len(data)}
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m hipspan.spread FOLDER")
        return 2
    try:
        table = spread(argv[0])
    except (OSError, ValueError) as error:
        print(f"spread: {error}")
        return 1
    for name, row in table.items():
        print(f"{name} mean = {row['mean']:.5g}")
        print(f"{name} sigma_pct = {100 * row['relative']:.3g}")
        print(f"{name} range = {row['min']:.5g} to {row['max']:.5g} over {row['samples']} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
