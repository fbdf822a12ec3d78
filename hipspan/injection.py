import math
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

# band search of hs_band_search: line cycles counted over 32 reference cycles of 50 MHz, six bits
REFERENCE_MHZ = 50.0
COUNT_CYCLES = 32
COARSE_TOP = 63
FINE_TOP = 255
FINE_MIDDLE = 128
# the deck's first fine probe is this far from mid scale, toward the target
FINE_STRIDE = 48
PROBE_FILE = "probes.txt"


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


def line_count(mhz):
    """Line cycles in the band search's count window, taken at its floor."""
    return math.floor(COUNT_CYCLES * mhz / REFERENCE_MHZ)


def band_search(frequency_at, ratio):
    """Band that hs_band_search picks at fine code 128 and the bands it tries, in order.

    frequency_at(band) gives the line frequency in MHz at fine code 128. Each bit from the top is kept
    while the count is below N times the window, a tie reading as too fast, and of the last band kept and
    the one above it, the one whose count is nearer the target is chosen, an equal distance keeping the
    lower band.
    """
    target = COUNT_CYCLES * ratio
    trial, weight = 32, 32
    kept = rejected = None
    tried = []
    while weight >= 1:
        tried.append(trial)
        count = line_count(frequency_at(trial))
        if count < target:
            kept = count
        else:
            rejected = count
            trial -= weight
        weight //= 2
        if weight:
            trial += weight
    above = 0 < trial < COARSE_TOP and target - kept > rejected - target
    return (trial + 1 if above else trial), tried


def rounded_code(value):
    return int(min(FINE_TOP, max(0, math.floor(value + 0.5))))


def first_fine_code(mhz, target_mhz):
    return FINE_MIDDLE - FINE_STRIDE if mhz > target_mhz else FINE_MIDDLE + FINE_STRIDE


def secant_code(code_a, mhz_a, code_b, mhz_b, target_mhz):
    """Fine code at the target frequency on the line through two probes, which must rise with the code."""
    slope = (mhz_b - mhz_a) / (code_b - code_a)
    if not slope > 0:
        raise ValueError(f"the line frequency does not rise from fine code {code_a} to {code_b} "
                         f"({mhz_a:.3f} to {mhz_b:.3f} MHz)")
    return code_b + (target_mhz - mhz_b) / slope


def read_probes(path, frequency):
    """Probes (coarse, fine, MHz) and the held line (band, fine code, lock code) of one frequency."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    probes, held = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines()[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            kind, mhz_key = fields[0], int(fields[1])
            if kind == "probe" and len(fields) == 5:
                record = (int(fields[2]), int(fields[3]), float(fields[4]))
            elif kind == "held" and len(fields) == 5:
                record = (int(fields[2]), int(fields[3]), float(fields[4]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not a probe or held line") from None
        if not all(math.isfinite(value) for value in record):
            raise ValueError(f"{path}:{number}: a value is not finite")
        if mhz_key != frequency:
            continue
        if kind == "probe":
            if held is not None:
                raise ValueError(f"{path}:{number}: a probe after the held codes at {frequency} MHz")
            probes.append(record)
        elif held is None:
            held = record
        else:
            raise ValueError(f"{path}:{number}: held codes twice at {frequency} MHz")
    if held is None:
        raise ValueError(f"{path}: no held codes at {frequency} MHz")
    return probes, held


def lock_point(probes, frequency):
    """Band and held fine code that the deck's probes give, by the same rule as the deck.

    The band search replays over the probes at fine code 128 in the order the deck ran them, then the
    chosen band is probed at 128 if the search has not, then at 176 or 80 toward the target, then at the
    secant's code. The lock code is the secant through the last two probes.
    """
    ratio = frequency / REFERENCE_MHZ
    if ratio != int(ratio):
        raise ValueError(f"{frequency} MHz is not a multiple of the {REFERENCE_MHZ:g} MHz reference")
    queue = list(probes)
    measured = {}

    def take(coarse, fine):
        if not queue:
            raise ValueError(f"the probes end before band {coarse} at fine code {fine}")
        got = queue.pop(0)
        if got[:2] != (coarse, fine):
            raise ValueError(f"the deck probed band {got[0]} at fine code {got[1]} where the rule asks for "
                             f"band {coarse} at fine code {fine}")
        measured[(coarse, fine)] = got[2]
        return got[2]

    band, _ = band_search(lambda coarse: take(coarse, FINE_MIDDLE), int(ratio))
    middle = measured.get((band, FINE_MIDDLE))
    if middle is None:
        middle = take(band, FINE_MIDDLE)
    first = first_fine_code(middle, frequency)
    first_mhz = take(band, first)
    second = rounded_code(secant_code(FINE_MIDDLE, middle, first, first_mhz, frequency))
    second_mhz = take(band, second)
    if queue:
        raise ValueError(f"{len(queue)} probes left over at {frequency} MHz")
    if second == first:
        lock = secant_code(FINE_MIDDLE, middle, first, first_mhz, frequency)
    else:
        lock = secant_code(first, first_mhz, second, second_mhz, frequency)
    return band, rounded_code(lock), lock


def check_lock_point(path, frequency):
    probes, held = read_probes(path, frequency)
    band, code, lock = lock_point(probes, frequency)
    if (band, code) != held[:2] or abs(lock - held[2]) > 0.01:
        raise ValueError(f"the deck held band {held[0]} and fine code {held[1]} (lock code {held[2]:.3f}) at "
                         f"{frequency} MHz where its probes give band {band} and fine code {code} "
                         f"(lock code {lock:.3f})")
    return band, code, lock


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
    requests = []
    for argument in arguments:
        path, _, frequency = argument.rpartition(":")
        if not path or not frequency.isdigit():
            raise SystemExit(f"injection: {argument!r} is not FILE:MHZ")
        requests.append((path, int(frequency)))

    # every frequency is read and printed before a failure ends the run
    failures = []
    for path, frequency in requests:
        try:
            result = measure_file(folder / path)
        except ValueError as error:
            failures.append(f"{path}: {error}")
        else:
            for before, after in zip(result["before"], result["after"]):
                print(f"injection at {frequency} MHz: skew {before:+.2f} ps, after {after:+.2f} ps")
            print(f"period_ps_{frequency} = {result['period']:.2f}")
            print(f"fit_residual_ps_{frequency} = {result['residual']:.2f}")
            print(f"offset_ps_{frequency} = {result['offset']:.2f}")
            print(f"share_{frequency} = {result['share']:.3f}")
        try:
            band, code, lock = check_lock_point(folder / PROBE_FILE, frequency)
        except ValueError as error:
            failures.append(f"{PROBE_FILE} at {frequency} MHz: {error}")
        else:
            print(f"lock point at {frequency} MHz: band {band}, fine code {code} (lock code {lock:.2f})")
    if failures:
        raise SystemExit("injection: " + "; ".join(failures))


if __name__ == "__main__":
    main(sys.argv[1:])
