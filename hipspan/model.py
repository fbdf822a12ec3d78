"""Sampled loop model of hipspan, one update per reference cycle, and its linear analysis."""
import bisect
import cmath
import math
from dataclasses import dataclass, field
from statistics import NormalDist

import numpy as np

T_REF = 20e-9
ARBITERS = 31
FINE_CODES = 256
COARSE_CODES = 64
GAIN_INTEGRAL = 0.12
GAIN_PROPORTIONAL = 0.125
GAIN_SCALE = 256
# G Ki accepted after calibration; a ki of 1 is refused, which keeps the largest accepted G at 0.16 * 256 / 2
GAIN_WINDOW = (0.09, 0.16)
GAIN_INTEGRAL_MIN = 2
GAIN_REGISTER_MAX = 63
SATURATION_LIMIT = 0.25
# reference cycles from a skew to the code that it moves: the arbiters decide at the next edge, the logic
# registers their popcount at the one after, and the filter updates at the third
LOOP_DELAY = 3
NYQUIST = 0.5 / T_REF
HALF_POWER_DB = 10 * math.log10(0.5)
# jitter budget of the ring, taken as the rms edge noise that each converter decision sees
EDGE_NOISE_PS = 2.3


def _finite(name, values, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def gray(value):
    return value ^ (value >> 1)


def gray_decode(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


@dataclass
class Params:
    """Fitted blocks of one corner and sample.

    frequency[i, j] is the line frequency in Hz at coarse_codes[i] and fine_codes[j]. fine_level holds the
    fine DAC's output at every code in a unit that follows the tail current (the bench reads the current of
    the fine tail diode), and the frequency is interpolated over that level. Thresholds are in ps of skew (line edge minus
    reference edge): arbiter i reads 1 when the skew is above thresholds_ps[i]. The window opens
    window_open_ps after the falling line edge before the replaced edge, and closes window_close_ps after
    the replaced edge. The injection share is the part of the ring's own skew that the injected edge keeps (0
    for an injection that resets the ring's phase).
    """
    coarse_codes: np.ndarray
    fine_codes: np.ndarray
    frequency: np.ndarray
    fine_level: np.ndarray
    thresholds_ps: np.ndarray
    sign_threshold_ps: float
    window_open_ps: float
    window_close_ps: float
    noise_ps: float = EDGE_NOISE_PS
    source: dict = field(default_factory=dict)
    # a share, or (line frequency in Hz, share) points that are interpolated over the line frequency
    injection_share: object = 0.0

    def __post_init__(self):
        self.coarse_codes = _finite("coarse_codes", self.coarse_codes)
        self.fine_codes = _finite("fine_codes", self.fine_codes)
        self.frequency = _finite("frequency", self.frequency, (len(self.coarse_codes), len(self.fine_codes)))
        self.fine_level = _finite("fine_level", self.fine_level, (FINE_CODES,))
        self.thresholds_ps = np.sort(_finite("thresholds_ps", self.thresholds_ps, (ARBITERS,)))
        for name in ("sign_threshold_ps", "window_open_ps", "window_close_ps", "noise_ps"):
            setattr(self, name, float(_finite(name, getattr(self, name), ())))
        if len(self.coarse_codes) < 2 or np.any(np.diff(self.coarse_codes) <= 0):
            raise ValueError("coarse_codes must hold at least two rising codes")
        if len(self.fine_codes) < 2 or np.any(np.diff(self.fine_codes) <= 0):
            raise ValueError("fine_codes must hold at least two rising codes")
        if np.any(self.frequency <= 0):
            raise ValueError("frequency must be positive")
        if self.coarse_codes[0] != 0 or self.coarse_codes[-1] != COARSE_CODES - 1:
            raise ValueError("coarse_codes must span 0 to 63")
        if self.fine_level[-1] == self.fine_level[0]:
            raise ValueError("fine_level does not move over the fine range")
        if self.noise_ps < 0 or self.window_open_ps < 0 or self.window_close_ps < 0:
            raise ValueError("noise and window edges must not be negative")
        self.share_points = _share_points(self.injection_share)

        # every code pair, over the fine level (a parabola through three or more columns), then the bands
        columns = self.fine_level[self.fine_codes.astype(int)]
        degree = 1 if len(columns) == 2 else 2
        rows = np.array([np.polyval(np.polyfit(columns, row, degree), self.fine_level) for row in self.frequency])
        self.table = np.array([np.interp(np.arange(COARSE_CODES), self.coarse_codes, rows[:, fine])
                               for fine in range(FINE_CODES)]).T
        if np.any(self.table <= 0):
            raise ValueError("the fitted line frequency is not positive at every code")

    @classmethod
    def synthetic(cls, sigma_ps=10.0, offset_ps=0.0, ps_per_code=4.0, sign_offset_ps=0.0, f_low=350e6,
                  f_high=1.05e9, window_open_ps=300.0, window_close_ps=300.0, noise_ps=EDGE_NOISE_PS,
                  seed=None, injection_share=0.0):
        """Typical blocks: bands spaced evenly from f_low to f_high, a fine range that moves the skew by
        ps_per_code a code at any N, and thresholds at the normal quantiles of sigma_ps about offset_ps
        (or a normal draw when seed is given)."""
        coarse = np.arange(COARSE_CODES, dtype=float)
        fine = np.array([0.0, FINE_CODES - 1.0])
        base = f_low + (f_high - f_low) * coarse / (COARSE_CODES - 1)
        # skew per code is T_REF times the relative frequency step, whatever N is
        relative = ps_per_code * 1e-12 / T_REF
        table = np.outer(base, 1 + relative * (fine - 128))
        if seed is None:
            quantiles = [NormalDist().inv_cdf((index + 0.5) / ARBITERS) for index in range(ARBITERS)]
            thresholds = offset_ps + sigma_ps * np.array(quantiles)
        else:
            thresholds = offset_ps + sigma_ps * np.random.default_rng(seed).standard_normal(ARBITERS)
        return cls(coarse, fine, table, np.arange(FINE_CODES, dtype=float), thresholds,
                   offset_ps + sign_offset_ps, window_open_ps, window_close_ps, noise_ps,
                   {"all": "synthetic"}, injection_share)

    def line_frequency(self, coarse, fine):
        if not 0 <= coarse < COARSE_CODES or not 0 <= fine < FINE_CODES:
            raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}")
        return float(self.table[int(coarse), int(fine)])

    def share_at(self, frequency):
        """Injection share at a line frequency, held at the nearer end outside the measured points."""
        return float(np.interp(frequency, self.share_points[:, 0], self.share_points[:, 1]))

    def mean_popcount(self, skew_ps):
        """Expected popcount at a skew, with the edge noise."""
        skew_ps = np.asarray(skew_ps, dtype=float)
        if self.noise_ps == 0:
            return np.sum(skew_ps[..., None] > self.thresholds_ps, axis=-1).astype(float)
        z = (skew_ps[..., None] - self.thresholds_ps) / (self.noise_ps * math.sqrt(2))
        return np.sum(0.5 * (1 + _erf(z)), axis=-1)


    def saturation(self, skew_ps):
        """Probability that the popcount reads 0 or 31 at a skew, with the edge noise."""
        if self.noise_ps == 0:
            count = np.sum(skew_ps > self.thresholds_ps)
            return float(count in (0, ARBITERS))
        z = (skew_ps - self.thresholds_ps) / (self.noise_ps * math.sqrt(2))
        ones = 0.5 * (1 + _erf(z))
        return float(np.prod(ones) + np.prod(1 - ones))


def _share_points(share):
    points = _finite("injection_share", [[0.0, share]] if np.ndim(share) == 0 else share)
    if points.ndim != 2 or points.shape[1] != 2 or not len(points):
        raise ValueError("injection_share must be a share or (frequency, share) points")
    points = points[np.argsort(points[:, 0])]
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("injection_share repeats a frequency")
    return points


def _erf(values):
    return np.vectorize(math.erf, otypes=[float])(values)


class Plant:
    """Line, divider and converter for one reference cycle at a time.

    Edge times are at the multiplexer inputs in seconds from the first reference edge. The divider is
    clocked by the ring's own edges: a replaced edge is still counted, and the next edge follows the
    injected one by one line period.
    """

    def __init__(self, params: Params, n_ratio: int = 16, seed: int = 1, start_phase: float = 0.0):
        if not 8 <= n_ratio <= 16:
            raise ValueError(f"n_ratio {n_ratio} is outside 8 to 16")
        if not 0 <= start_phase < 1:
            raise ValueError(f"start_phase {start_phase} is not a fraction of a line period")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.reload = n_ratio - 1
        self.cycle_index = 0
        period = 1.0 / params.line_frequency(32, 128)
        # last committed ring edge, the divider's down-counter and its wrap count after it
        self.state = (-start_phase * period, self.reload, 0)
        # the divider's flag flops hold their last window
        self.flags = (False, False, math.nan)

    def cycle(self, coarse: int, fine: int, n_minus_1: int, inj_en: bool) -> dict:
        """The logic's outputs just after rising reference edge k (so they hold until edge k+1).
        Returns what the analog side shows for reference edge k+1:
        {"q": int (32 bits), "valid": bool, "early": bool, "late": bool, "count": int (0..15),
         "wrap": int (2-bit Gray), "skew_ps": float (line edge minus reference edge, nan when not valid),
         "frequency": float}"""
        if not 7 <= n_minus_1 <= 15:
            raise ValueError(f"n_minus_1 {n_minus_1} is outside 7 to 15")
        frequency = self.params.line_frequency(coarse, fine)
        period = 1.0 / frequency
        share = self.params.share_at(frequency)
        self.reload = n_minus_1
        self.cycle_index += 1
        reference = self.cycle_index * T_REF
        falling = reference + T_REF / 2

        # ring edges until the falling reference edge, with the window of each reload. The edges after the
        # reference edge (or after the edge that it replaced) are run again in the next cycle, because the
        # codes change at the reference edge.
        inject_at = reference if inj_en else None
        open_s = self.params.window_open_ps * 1e-12
        close_s = self.params.window_close_ps * 1e-12
        gated = None
        flags = None
        capture = None
        restart = self.state
        replaced = False
        last_edge, counter, wraps = self.state
        while True:
            # next rising edge, with its window when the divider reloads; the reference replaces it inside
            # the window
            natural = last_edge + period
            window = None
            if counter == 0:
                window = (natural - period / 2 + open_s, natural + close_s, natural)
                counter = n_minus_1
                wraps = (wraps + 1) % 4
            else:
                counter -= 1
            injected = window is not None and inject_at is not None and window[0] <= inject_at <= window[1]
            # the injected edge keeps a share of the ring's own skew, so x[k+1] = s x[k] + (N P - T_REF)
            last_edge = inject_at + share * (natural - inject_at) if injected else natural
            state = (last_edge, counter, wraps)

            if injected or (natural <= reference and not replaced):
                restart = state
            replaced = replaced or injected
            if capture is None and natural > reference:
                capture = state
            if window:
                if window[1] <= falling:
                    flags = window
                # the line gate is armed from one falling reference edge to the next
                if gated is None and reference - T_REF / 2 < natural < falling:
                    gated = window
            if capture is not None and last_edge + period > falling:
                break
        self.state = restart

        # flags: the reference level at the open and close of the last window
        if flags is not None:
            self.flags = (_reference_high(flags[0]), not _reference_high(flags[1]), flags[2])
        early, late, natural = self.flags
        valid = not early and not late
        skew_ps = (natural - reference) * 1e12 if valid and abs(natural - reference) < T_REF / 2 else math.nan

        # converter: a line edge that never reached the gate leaves the reference first
        if gated is None:
            decision_ps = math.inf
        else:
            decision_ps = (gated[2] - reference) * 1e12 + self.params.noise_ps * self.rng.standard_normal()
        # the thresholds are sorted, so the arbiters that read 1 are the lowest ones
        ones = bisect.bisect_left(self.params.thresholds_ps, decision_ps)
        q = (1 << ones) - 1 | int(decision_ps > self.params.sign_threshold_ps) << ARBITERS

        _, count, wraps = capture
        return {"q": q, "valid": valid, "early": early, "late": late, "count": count, "wrap": gray(wraps),
                "skew_ps": skew_ps, "frequency": frequency}


def _reference_high(when):
    return when >= 0 and when % T_REF < T_REF / 2


# lock point and gains

def skew_per_code_ps(params, n_ratio, coarse, fine):
    low, high = max(fine - 1, 0), min(fine + 1, FINE_CODES - 1)
    periods = [n_ratio / params.line_frequency(coarse, code) for code in (low, high)]
    return (periods[0] - periods[1]) / (high - low) * 1e12


def lock_point(params, n_ratio):
    """Band and fine code where the line runs at n_ratio / T_REF, the fine code nearest mid scale."""
    target = n_ratio / T_REF
    best = None
    for coarse in range(COARSE_CODES):
        frequencies = np.array([params.line_frequency(coarse, code) for code in range(FINE_CODES)])
        if not frequencies.min() <= target <= frequencies.max():
            continue
        fine = int(np.argmin(np.abs(frequencies - target)))
        if best is None or abs(fine - 128) < abs(best[1] - 128):
            best = (coarse, fine)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e6:.1f} MHz")
    return best


def converter_centre_ps(params):
    """Skew where the expected popcount is 15.5."""
    grid = np.linspace(params.thresholds_ps[0] - 5 * params.noise_ps - 1,
                       params.thresholds_ps[-1] + 5 * params.noise_ps + 1, 4001)
    counts = params.mean_popcount(grid)
    return float(np.interp(ARBITERS / 2, counts, grid))


def calibrated_gain(params, step_ps):
    """G in converter codes per fine code as the calibration reads it: half the difference of the mean
    popcount one code either side of the centre."""
    if not step_ps > 0:
        raise ValueError(f"skew per code must be positive, got {step_ps}")
    centre = converter_centre_ps(params)
    high, low = params.mean_popcount(np.array([centre + step_ps, centre - step_ps]))
    return float((high - low) / 2)


def converter_slope(params, span_ps=0.5):
    """Small-signal converter gain at its centre, codes a ps."""
    centre = converter_centre_ps(params)
    high, low = params.mean_popcount(np.array([centre + span_ps, centre - span_ps]))
    return float((high - low) / (2 * span_ps))


def dither_saturation(params, step_ps):
    """Share of the calibration's correlated cycles, one code either side of the centre, that saturate."""
    centre = converter_centre_ps(params)
    return 0.5 * (params.saturation(centre + step_ps) + params.saturation(centre - step_ps))


def scaled_gains(gain):
    """ki and kp as calibration sets them, or None where the gain window makes it select fallback."""
    if not gain > 0:
        return None
    ki = int(round(GAIN_INTEGRAL * GAIN_SCALE / gain))
    kp = int(round(GAIN_PROPORTIONAL * GAIN_SCALE / gain))
    if not GAIN_INTEGRAL_MIN <= ki <= GAIN_REGISTER_MAX or not GAIN_WINDOW[0] <= gain * ki / GAIN_SCALE <= GAIN_WINDOW[1]:
        return None
    return ki, min(max(kp, 1), GAIN_REGISTER_MAX)


# linear analysis

def open_loop_sampled(frequency, integral, proportional, delay=LOOP_DELAY, share=0.0):
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * T_REF)
    return z ** -delay * (integral / (1 - 1 / z) + proportional) * injection_plant(z, share)


def injection_plant(z, share):
    """The ring's memory of its skew across an injection.

    The skew obeys e[k+1] = s e[k] + (code term), so the plant is 1 / (1 - s z^-1) in place of the ideal
    reset's 1. The code term's own delay stays in z^-delay.
    """
    return 1 / (1 - share / z)


def open_loop_continuous(frequency, integral, proportional, delay=LOOP_DELAY, share=0.0):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    # the accumulator adds the present error, so 1 / (1 - z^-1) = exp(sT/2) / (2 sinh(sT/2)) leads 1 / (sT)
    # by half a cycle
    accumulator = np.exp(s * T_REF / 2) / (s * T_REF)
    # the share acts through one reference period of the ring's phase, which is a pure delay in continuous
    # time as well, so it is kept whole
    return (np.exp(-s * delay * T_REF) * (integral * accumulator + proportional)
            * injection_plant(np.exp(s * T_REF), share))


def loop_figures(open_loop, f_low=1e3, f_high=NYQUIST, points=20001):
    """Bandwidth, phase margin, gain margin and peaking of a unity-feedback loop.

    Bandwidth is the highest frequency where the closed loop is within 3 dB of unity. Phase margin is the
    worst over every unity-gain crossing, gain margin the worst over every -180 degree crossing (infinite
    when there is none).
    """
    frequency = np.geomspace(f_low, f_high, points)
    loop = open_loop(frequency)
    if not np.all(np.isfinite(loop)):
        raise ValueError("open loop is not finite over the grid")
    closed = np.abs(loop / (1 + loop))
    closed_db = 20 * np.log10(closed)
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.unwrap(np.angle(loop))

    inside = np.flatnonzero(closed_db >= HALF_POWER_DB)
    if not len(inside):
        raise ValueError("the closed loop is below -3 dB over the whole grid")
    last = inside[-1]
    if last == len(frequency) - 1:
        bandwidth = frequency[-1]
    else:
        bandwidth = _crossing(frequency, closed_db, last, HALF_POWER_DB)

    crossings = np.flatnonzero(np.diff(np.sign(magnitude_db)) != 0)
    if not len(crossings):
        raise ValueError("the open loop never crosses unity gain")
    margins = []
    for index in crossings:
        at = _crossing(frequency, magnitude_db, index, 0)
        angle = np.interp(np.log(at), np.log(frequency[index:index + 2]), phase[index:index + 2])
        margins.append(180 + math.degrees(_wrap(angle)))
    phase_margin = min(margins)

    gain_margins = []
    turns = np.floor((phase + np.pi) / (2 * np.pi))
    for index in np.flatnonzero(np.diff(turns) != 0):
        gain_margins.append(-float(magnitude_db[index:index + 2].mean()))
    gain_margin = min(gain_margins) if gain_margins else math.inf
    return {"bandwidth_hz": float(bandwidth), "phase_margin_deg": float(phase_margin),
            "gain_margin_db": float(gain_margin), "peaking_db": float(max(closed_db.max(), 0.0))}


def _wrap(angle):
    return cmath.phase(cmath.exp(1j * angle))


def _crossing(x, y, index, level):
    # log-frequency interpolation between two grid points
    x0, x1 = math.log(x[index]), math.log(x[index + 1])
    y0, y1 = y[index], y[index + 1]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def analyse(integral, proportional, delay=LOOP_DELAY, share=0.0):
    """Sampled and continuous-time figures of one loop, and the errors between them."""
    # the plant's pole sits at z = s, and outside the unit circle the open loop is unstable and its margins
    # mean nothing
    if not abs(share) < 1:
        raise ValueError(f"an injection share of {share:.2f} keeps the ring's skew from settling at a held code")
    sampled = loop_figures(lambda f: open_loop_sampled(f, integral, proportional, delay, share))
    continuous = loop_figures(lambda f: open_loop_continuous(f, integral, proportional, delay, share))
    return {"sampled": sampled, "continuous": continuous,
            "bandwidth_error_pct": 100 * abs(sampled["bandwidth_hz"] / continuous["bandwidth_hz"] - 1),
            "margin_error_deg": abs(sampled["phase_margin_deg"] - continuous["phase_margin_deg"])}


def loop_at(params, n_ratio):
    """The calibrated loop at one ratio: lock point, G, gains and both analyses."""
    coarse, fine = lock_point(params, n_ratio)
    step = skew_per_code_ps(params, n_ratio, coarse, fine)
    share = params.share_at(n_ratio / T_REF)
    # calibration correlates the end of each eight-cycle hold, where a code's skew has settled to
    # step / (1 - s)
    held_step = step / (1 - share)
    gain = calibrated_gain(params, held_step)
    saturated = dither_saturation(params, held_step)
    if saturated > SATURATION_LIMIT:
        raise ValueError(f"calibration selects fallback at N = {n_ratio} ({100 * saturated:.0f}% of the dither "
                         f"cycles saturate)")
    gains = scaled_gains(gain)
    if gains is None:
        raise ValueError(f"calibration selects fallback at N = {n_ratio} (G = {gain:.3f})")
    ki, kp = gains

    # the loop is linearised on the converter's slope at its centre, while calibration reads a secant over
    # one code either side, and the two part when a code step is large against the threshold spread
    linear_gain = converter_slope(params) * step
    result = analyse(linear_gain * ki / GAIN_SCALE, linear_gain * kp / GAIN_SCALE, share=share)
    result.update({"n_ratio": n_ratio, "coarse": coarse, "fine": fine, "ps_per_code": step, "gain": gain,
                   "linear_gain": linear_gain, "ki": ki, "kp": kp, "share": share})
    return result


# injection share

def injection_share(runs, skip=0, least_spread_ps=1.0):
    """The share s and the rms residual in ps of held-code runs whose skews follow x[k+1] = s x[k] + b.

    Each run is the skew at successive injections at one held code and evenly spaced reference edges, so each
    has its own b. The first skip skews of each run are left out of the regressors (a code that changes at
    the first edge moves b in that cycle). Skews that move less than least_spread_ps show no share, which is
    then taken as 0, as a held-code settle finds it.
    """
    centred_x, centred_y, pairs = [], [], 0
    for run in runs:
        skews = _finite("skews_ps", run)
        if skews.ndim != 1:
            raise ValueError("each run must be a sequence of skews")
        before, after = skews[skip:-1], skews[skip + 1:]
        if len(before) < 2:
            raise ValueError(f"a run of {len(skews)} skews leaves {len(before)} pairs after {skip} skipped, "
                             "and a share needs two")
        centred_x.append(before - before.mean())
        centred_y.append(after - after.mean())
        pairs += len(before)
    if pairs < len(centred_x) + 1:
        raise ValueError("too few skews to fit a share and an offset for each run")
    x, y = np.concatenate(centred_x), np.concatenate(centred_y)
    spread = float(np.sqrt(np.sum(x ** 2)))
    if spread < least_spread_ps:
        return 0.0, float(np.sqrt(np.mean(y ** 2)))
    share = float(np.sum(x * y) / np.sum(x ** 2))
    residual = y - share * x
    return share, float(np.sqrt(np.sum(residual ** 2) / max(pairs - len(centred_x) - 1, 1)))
