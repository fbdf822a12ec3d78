import numpy as np

PS_PER_S = 1e12
MW_PER_W = 1e3
MV_PER_V = 1e3

UNDECIDED_LOW = 0.3
UNDECIDED_HIGH = 0.7
LOCK_MEAN_ERROR = 0.5
LOCK_INTEG_MOVE = 64
GAIN_SKEW_PS = 20.0


def _array(name, values, minimum=1, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != ndim:
        raise ValueError(f"{name} must be {ndim}-D, got shape {array.shape}")
    if array.shape[-1] < minimum:
        raise ValueError(f"{name} has {array.shape[-1]} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def _waveform(t, v, minimum=2):
    t = _array("t", t, minimum)
    v = _array("v", v, minimum)
    if len(t) != len(v):
        raise ValueError(f"t has {len(t)} points and v has {len(v)}")
    _increasing("t", t)
    return t, v


def edge_times(t, v, level, rising=True):
    t, v = _waveform(t, v)
    level = _scalar("level", level)

    # a sample exactly at the level counts as high, so rising and falling edges alternate
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if not len(index):
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    edges = _array("edges", edges, 2)
    _increasing("edges", edges)
    return np.diff(edges)


def skew_ps(ref_edges, line_edges, window):
    """Line edge minus reference edge in ps, positive when the line is late.

    A reference edge with no line edge within +-window gets NaN, and the
    number of those is returned beside the array. Raises if none match.
    """
    ref_edges = _array("ref_edges", ref_edges)
    line_edges = _array("line_edges", line_edges)
    _increasing("ref_edges", ref_edges)
    _increasing("line_edges", line_edges)
    window = _scalar("window", window)
    if window <= 0:
        raise ValueError(f"window must be positive, got {window}")

    after = np.searchsorted(line_edges, ref_edges)
    before = np.clip(after - 1, 0, len(line_edges) - 1)
    after = np.clip(after, 0, len(line_edges) - 1)
    early = line_edges[before] - ref_edges
    late = line_edges[after] - ref_edges
    skew = np.where(np.abs(early) <= np.abs(late), early, late)

    missed = np.abs(skew) > window
    if np.all(missed):
        raise ValueError(f"no line edge within {window * PS_PER_S:g} ps of any reference edge")
    skew = np.where(missed, np.nan, skew * PS_PER_S)
    return skew, int(np.count_nonzero(missed))


def bus_value(samples, vdd):
    samples = _array("samples", samples, ndim=2)
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    bits = samples.shape[0]
    if not 1 <= bits <= 62:
        raise ValueError(f"samples has {bits} bits, expected 1 to 62")

    undecided = (samples > UNDECIDED_LOW * vdd) & (samples < UNDECIDED_HIGH * vdd)
    if np.any(undecided):
        bit, column = np.argwhere(undecided)[0]
        raise ValueError(f"bit {bit} at sample {column} is undecided ({samples[bit, column]:.3f} V)")

    weights = np.left_shift(np.int64(1), np.arange(bits, dtype=np.int64))
    return (samples > vdd / 2).astype(np.int64).T @ weights


def sample_at(t, v, times):
    t, v = _waveform(t, v)
    times = _array("times", np.atleast_1d(times))
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise ValueError(f"time {times[outside][0]:.6e} is outside {t[0]:.6e} to {t[-1]:.6e}")
    return np.interp(times, t, v)


def lock_judgement(errors, codes, integ, preset_integ, window=32):
    errors = _array("errors", errors)
    codes = _array("codes", codes)
    integ = _array("integ", integ)
    preset_integ = _scalar("preset_integ", preset_integ)
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window <= 0:
        raise ValueError(f"window must be a positive integer, got {window!r}")
    if not len(errors) == len(codes) == len(integ):
        raise ValueError(f"errors, codes and integ differ in length ({len(errors)}, {len(codes)}, {len(integ)})")
    if len(errors) < window:
        raise ValueError(f"{len(errors)} cycles, the judgement needs at least {window}")
    if np.any(codes != np.round(codes)):
        raise ValueError("codes are not integers")

    mean_error = float(np.mean(errors[-window:]))
    code_values = sorted(int(code) for code in np.unique(codes[-window:]))
    excursion = float(np.max(np.abs(integ - preset_integ)))
    integ_moved = excursion >= LOCK_INTEG_MOVE

    # a frozen filter can hold the code still, so the integrator must also have left its preset
    steady_code = len(code_values) == 1 or (len(code_values) == 2 and code_values[1] - code_values[0] == 1)
    locked = abs(mean_error) <= LOCK_MEAN_ERROR and steady_code and integ_moved
    details = {"mean_error": mean_error, "code_values": code_values, "integ_moved": integ_moved,
               "integ_excursion": excursion}
    return bool(locked), details


def dj_ps(edges, window_start):
    edges = _array("edges", edges, 2)
    _increasing("edges", edges)
    window_start = _scalar("window_start", window_start)

    kept = edges[edges >= window_start]
    if len(kept) < 3:
        raise ValueError(f"{len(kept)} edges after {window_start:.6e} s, at least 3 are needed")
    period = np.diff(kept)
    return float((period.max() - period.min()) * PS_PER_S)


def power_mw(t, v_supply, i_supply, t_start, t_end):
    """Mean power delivered by a supply source, in mW.

    i_supply is the ngspice branch current of the source, which is negative
    while the source delivers power, so a positive result is power drawn by
    the circuit. v_supply may be a single number for a constant supply.
    """
    t = _array("t", t, 2)
    _increasing("t", t)
    if np.ndim(v_supply) == 0:
        v_supply = np.full(len(t), _scalar("v_supply", v_supply))
    else:
        v_supply = _array("v_supply", v_supply, 2)
    i_supply = _array("i_supply", i_supply, 2)
    if not len(t) == len(v_supply) == len(i_supply):
        raise ValueError(f"t, v_supply and i_supply differ in length ({len(t)}, {len(v_supply)}, {len(i_supply)})")
    t_start = _scalar("t_start", t_start)
    t_end = _scalar("t_end", t_end)
    if not t[0] <= t_start < t_end <= t[-1]:
        raise ValueError(f"interval {t_start:.6e} to {t_end:.6e} is empty or outside {t[0]:.6e} to {t[-1]:.6e}")

    # integrate the product sample by sample, then cut the ends by interpolation
    power = v_supply * -i_supply
    inside = (t > t_start) & (t < t_end)
    grid = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.interp(grid, t, power)
    energy = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(energy / (t_end - t_start) * MW_PER_W)


def converter_gain(skews_ps, codes):
    """Code per ps from -20 to +20 ps of skew, and the count of steps where the code falls."""
    skews_ps = _array("skews_ps", skews_ps, 2)
    codes = _array("codes", codes, 2)
    if len(skews_ps) != len(codes):
        raise ValueError(f"skews_ps has {len(skews_ps)} points and codes has {len(codes)}")
    order = np.argsort(skews_ps, kind="stable")
    skews_ps = skews_ps[order]
    codes = codes[order]
    if np.any(np.diff(skews_ps) == 0):
        raise ValueError("skews_ps repeats a value")
    if skews_ps[0] > -GAIN_SKEW_PS or skews_ps[-1] < GAIN_SKEW_PS:
        raise ValueError(f"skews_ps spans {skews_ps[0]:g} to {skews_ps[-1]:g} ps, not -20 to +20")

    low, high = np.interp([-GAIN_SKEW_PS, GAIN_SKEW_PS], skews_ps, codes)
    gain = float((high - low) / (2 * GAIN_SKEW_PS))
    reversals = int(np.count_nonzero(np.diff(codes) < 0))
    return gain, reversals


def _sweep(skews_ps, values, name):
    skews_ps = _array("skews_ps", skews_ps, 2)
    values = _array(name, values, 2)
    if len(skews_ps) != len(values):
        raise ValueError(f"skews_ps has {len(skews_ps)} points and {name} has {len(values)}")
    order = np.argsort(skews_ps, kind="stable")
    skews_ps = skews_ps[order]
    if np.any(np.diff(skews_ps) == 0):
        raise ValueError("skews_ps repeats a value")
    return skews_ps, values[order]


def code_centre_ps(skews_ps, codes, level=15.5):
    """Skew in ps where the code crosses level, interpolated between sweep points.

    A sweep with reversals can cross more than once, and the mean of its crossings is returned.
    """
    skews_ps, codes = _sweep(skews_ps, codes, "codes")
    level = _scalar("level", level)
    below = codes < level
    crossings = []
    for index in np.flatnonzero(below[:-1] != below[1:]):
        low, high = codes[index], codes[index + 1]
        share = (level - low) / (high - low)
        crossings.append(skews_ps[index] + share * (skews_ps[index + 1] - skews_ps[index]))
    if not crossings:
        side = "below" if below[0] else "above"
        raise ValueError(f"the code stays {side} {level:g} from {skews_ps[0]:g} to {skews_ps[-1]:g} ps")
    return float(np.mean(crossings))


def settled_skews_ps(runs, skip=1, most_share=0.95, least_spread_ps=1.0):
    """One share s and the settled skew of each held run, fitted together by least squares.

    Each run holds one code, and its skew follows x[k+1] = s x[k] + b with its own b, so it settles at
    b / (1 - s). Every pair of successive skews after the first skip of each run is a regressor. The share
    is the injection's, common to every run at one band. Skews that move less than least_spread_ps about
    their run's mean show no share, which is then taken as 0. Returns (share, settled, rms residual in ps).
    """
    x, y, columns = [], [], []
    for index, run in enumerate(runs):
        skews = _array("skews_ps", run, skip + 3)
        before, after = skews[skip:-1], skews[skip + 1:]
        x.append(before)
        y.append(after)
        columns.append(np.full(len(before), index))
    if len(x) < 1:
        raise ValueError("no held run")
    x, y, columns = np.concatenate(x), np.concatenate(y), np.concatenate(columns)
    design = np.column_stack([x] + [(columns == index).astype(float) for index in range(len(runs))])
    centred = x - np.array([np.mean(x[columns == index]) for index in range(len(runs))])[columns]
    if np.sqrt(np.sum(centred ** 2)) < least_spread_ps:
        # every run already settled: no share is visible, and each settles where it sits
        share = 0.0
        offsets = np.array([np.mean(y[columns == index]) for index in range(len(runs))])
    else:
        solution = np.linalg.lstsq(design, y, rcond=None)[0]
        share, offsets = float(solution[0]), solution[1:]
    if not abs(share) < most_share:
        raise ValueError(f"the held runs fit a share of {share:.2f} a cycle, so their skew does not settle")
    residual = y - share * x - offsets[columns]
    rms = float(np.sqrt(np.sum(residual ** 2) / max(len(y) - design.shape[1], 1)))
    return share, [float(offset / (1 - share)) for offset in offsets], rms


def _signs(skews_ps, signs):
    skews_ps, signs = _sweep(skews_ps, signs, "signs")
    if np.any((signs != 0) & (signs != 1)):
        raise ValueError("signs must be 0 or 1")
    return skews_ps, signs


def sign_errors(skews_ps, signs, least_skew_ps=10.0):
    """Sweep points at least least_skew_ps from zero where the sign (1 for a late line) is wrong."""
    skews_ps, signs = _signs(skews_ps, signs)
    judged = np.abs(skews_ps) >= least_skew_ps
    return int(np.count_nonzero(judged & (signs != (skews_ps > 0))))


def sign_threshold_ps(skews_ps, signs):
    """Skew in ps midway across the last step where the sign turns from 0 to 1.

    A sweep that starts at 1 puts it half a step below the sweep, one that ends at 0 half a step above.
    """
    skews_ps, signs = _signs(skews_ps, signs)
    if signs[0] == 1:
        return float(skews_ps[0] - (skews_ps[1] - skews_ps[0]) / 2)
    if signs[-1] == 0:
        return float(skews_ps[-1] + (skews_ps[-1] - skews_ps[-2]) / 2)
    rising = np.flatnonzero((signs[:-1] == 0) & (signs[1:] == 1))
    index = rising[-1]
    return float((skews_ps[index] + skews_ps[index + 1]) / 2)


def period_table(output_edges, line_edges, injected, rising_ref, falling_ref, window_start):
    """Every output period from window_start on, with its place against both reference edges.

    The injected edge reaches the line taps half a period after it passes the multiplexer, so the replaced
    cycle is the output period that ends on the first line rising edge more than half a period after each
    injected edge.
    """
    output_edges = _array("output_edges", output_edges, 3)
    line_edges = _array("line_edges", line_edges, 3)
    injected = _array("injected", injected)
    rising_ref = _array("rising_ref", rising_ref)
    falling_ref = _array("falling_ref", falling_ref)
    for name, edges in (("output_edges", output_edges), ("line_edges", line_edges), ("injected", injected),
                        ("rising_ref", rising_ref), ("falling_ref", falling_ref)):
        _increasing(name, edges)
    window_start = _scalar("window_start", window_start)

    kept = output_edges[output_edges >= window_start]
    if len(kept) < 3:
        raise ValueError(f"{len(kept)} output edges after {window_start:.6e} s, at least 3 are needed")
    line_period = float(np.median(np.diff(line_edges)))

    # each output edge comes from the last line edge before it
    source = np.searchsorted(line_edges, kept) - 1
    if np.any(source < 0):
        raise ValueError("an output edge comes before every line edge")
    delay = kept - line_edges[source]
    if np.any(delay >= line_period):
        raise ValueError(f"an output edge trails its line edge by {delay.max() * PS_PER_S:.1f} ps, a period or more")

    replaced_lines = set()
    for edge in injected:
        later = np.flatnonzero(line_edges > edge + line_period / 2)
        if len(later):
            replaced_lines.add(int(later[0]))

    period = np.diff(kept)
    median = float(np.median(period))
    rows = []
    for end, value, line_index in zip(kept[1:], period, source[1:]):
        rise = rising_ref[rising_ref < end]
        fall = falling_ref[falling_ref < end]
        rows.append({"end": float(end), "period": float(value), "deviation": float(value - median),
                     "after_rise": float(end - rise[-1]) if len(rise) else float("nan"),
                     "after_fall": float(end - fall[-1]) if len(fall) else float("nan"),
                     "replaced": int(line_index) in replaced_lines})
    return rows


def largest_deviation_ps(rows):
    """Largest deviation from the median of any period outside the replaced cycles, in ps."""
    others = [row["deviation"] for row in rows if not row["replaced"]]
    if not others:
        raise ValueError("no period outside the replaced cycles")
    if len(others) == len(rows):
        raise ValueError("no replaced cycle found")
    return float(np.max(np.abs(others)) * PS_PER_S)


def bias_movement_mv(t, v, edges, period, span):
    """Largest movement of a bias net's one-period mean after any of the edges, in mV.

    The one-period mean cancels the ring's own ripple at its frequency, and its change is what shifts the
    ring's phase. The reference is the mean over the period that ends 0.1 ns before each edge.
    """
    t, v = _waveform(t, v)
    edges = _array("edges", edges)
    period = _scalar("period", period)
    span = _scalar("span", span)
    if period <= 0 or span <= 0:
        raise ValueError(f"period and span must be positive, got {period} and {span}")
    guard = 0.1e-9
    if edges[0] - guard - period < t[0] or edges[-1] + span + period > t[-1]:
        raise ValueError("an edge lies too close to the start or end of the waveform")

    integral = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)))

    def mean_before(times):
        return (np.interp(times, t, integral) - np.interp(times - period, t, integral)) / period

    worst = 0.0
    for edge in edges:
        reference = mean_before(edge - guard)
        # the mean of the period after each point, so that the window reaches past the edge
        points = np.linspace(edge - guard, edge + span, 400) + period
        worst = max(worst, float(np.max(np.abs(mean_before(points) - reference))))
    return worst * MV_PER_V
