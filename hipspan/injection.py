import os
import sys
from pathlib import Path

import numpy as np

from hipspan.measure import edge_times
from hipspan.wave import read_wrdata

PS_PER_S = 1e12
VECTORS = ["v(fb_p)", "v(fb_n)", "v(ref_p)", "v(ref_n)", "v(sel)", "v(mid)"]

# the line needs a few periods to settle after a window, so these edges are left out of the fit
SETTLE_EDGES = 3
LEAST_EDGES = 3
# reference crossings before this are the first pulse, which only times the reference path
FIRST_INJECTION = 5e-9


def pooled_period(groups):
    """One period for every group of equally spaced edges, each group with its own phase."""
    numerator = denominator = 0.0
    for edges in groups:
        index = np.arange(len(edges), dtype=float)
        numerator += np.sum((index - index.mean()) * (edges - edges.mean()))
        denominator += np.sum((index - index.mean()) ** 2)
    if denominator <= 0:
        raise ValueError("too few free-running edges for a period")
    return numerator / denominator


def free_edges(line, begin, end, skip):
    edges = line[(line > begin) & (line < end)][skip:]
    if len(edges) < LEAST_EDGES:
        raise ValueError(f"{len(edges)} free-running line edges between {begin * 1e9:.3f} and "
                         f"{end * 1e9:.3f} ns, at least {LEAST_EDGES} needed")
    return edges


def phase_at(edges, period, near):
    """The free-running edge train through these edges, extrapolated to its edge nearest to near."""
    index = np.arange(len(edges), dtype=float)
    phase = float(np.mean(edges - index * period))
    return phase + round((near - phase) / period) * period


def injections(line, reference, opens, closes, skip=SETTLE_EDGES):
    """Skew before and after each injection, in seconds, and the fit residual of the free-running edges.

    The skew is the ring's own edge at the multiplexer inputs less the reference edge there, so a late
    ring is positive. Before an injection the ring's own edge is the free-running train before the window
    extrapolated to the reference edge. After it, the train of the next free interval is extrapolated back
    to the same place, so an ideal injection leaves no skew.
    """
    line, reference = np.asarray(line, float), np.asarray(reference, float)
    opens, closes = np.asarray(opens, float), np.asarray(closes, float)
    reference = reference[reference > FIRST_INJECTION]
    if len(reference) < 2:
        raise ValueError(f"{len(reference)} injected reference edges, at least 2 needed")

    windows = []
    for edge in reference:
        before = opens[opens < edge]
        after = closes[closes > edge]
        if not len(before) or not len(after) or (len(windows) and before[-1] <= windows[-1][0]):
            raise ValueError(f"the reference edge at {edge * 1e9:.3f} ns is not inside its own select window")
        windows.append((before[-1], after[0]))

    # the first group starts with the ring's own start-up, which also needs a few periods, but a first
    # window soon after the start leaves fewer, so only as many are left out as the fit can spare
    groups = []
    previous_close = FIRST_INJECTION
    for number, (opened, closed) in enumerate(windows):
        count = int(np.count_nonzero((line > previous_close) & (line < opened)))
        groups.append(free_edges(line, previous_close, opened,
                                 min(skip, max(0, count - LEAST_EDGES)) if number == 0 else skip))
        previous_close = closed
    later = opens[opens > windows[-1][1]]
    groups.append(free_edges(line, windows[-1][1], later[0] if len(later) else np.inf, skip))

    period = pooled_period(groups)
    residual = max(float(np.max(np.abs(edges - phase_at(edges, period, edges[0])
                                       - np.arange(len(edges)) * period))) for edges in groups)
    before = np.array([phase_at(groups[k], period, edge) - edge for k, edge in enumerate(reference)])
    after = np.array([phase_at(groups[k + 1], period, edge) - edge for k, edge in enumerate(reference)])
    return before, after, period, residual


def share(before, after):
    """Slope and offset of the skew after an injection against the skew injected."""
    before, after = np.asarray(before, float), np.asarray(after, float)
    if len(before) != len(after) or len(before) < 3:
        raise ValueError("at least three injections are needed for a share")
    if not np.all(np.isfinite(before)) or not np.all(np.isfinite(after)):
        raise ValueError("a skew is not finite")
    if np.ptp(before) <= 0:
        raise ValueError("every injected skew is the same, so no share can be fitted")
    slope, offset = np.polyfit(before, after, 1)
    return float(slope), float(offset)


def measure_file(path):
    time, data = read_wrdata(path, VECTORS)
    half = data["v(mid)"]
    line = edge_times(time, data["v(fb_p)"] - data["v(fb_n)"], 0.0, rising=True)
    reference = edge_times(time, data["v(ref_p)"] - data["v(ref_n)"], 0.0, rising=True)
    opens = edge_times(time, data["v(sel)"] - half, 0.0, rising=True)
    closes = edge_times(time, data["v(sel)"] - half, 0.0, rising=False)
    before, after, period, residual = injections(line, reference, opens, closes)
    slope, offset = share(before, after)
    return {"before": before * PS_PER_S, "after": after * PS_PER_S, "share": slope,
            "offset": offset * PS_PER_S, "period": period * PS_PER_S, "residual": residual * PS_PER_S}


def main(arguments):
    if not arguments:
        raise SystemExit("usage: python3 -m hipspan.injection FILE:MHZ ... (files in $SIGNOFF_DIR)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for argument in arguments:
        path, _, frequency = argument.rpartition(":")
        if not path or not frequency.isdigit():
            raise SystemExit(f"injection: {argument!r} is not FILE:MHZ")
        try:
            result = measure_file(folder / path)
        except ValueError as error:
            raise SystemExit(f"injection: {path}: {error}")
        for before, after in zip(result["before"], result["after"]):
            print(f"injection at {frequency} MHz: skew {before:+.2f} ps, after {after:+.2f} ps")
        print(f"period_ps_{frequency} = {result['period']:.2f}")
        print(f"fit_residual_ps_{frequency} = {result['residual']:.2f}")
        print(f"offset_ps_{frequency} = {result['offset']:.2f}")
        print(f"share_{frequency} = {result['share']:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
