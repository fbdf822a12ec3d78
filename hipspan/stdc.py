"""Figures of the stdc bench from the codes and signs that its deck writes and the waveforms at the taps."""
import sys

import numpy as np

from hipspan import measure, wave

COLUMNS = ["frequency_mhz", "skew_ps", "time_ns", "code", "sign"]
FREQUENCIES = (400, 800)
TAP_VECTORS = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)"]
# a tap skew this far from its point means that the deck's calibration of the line path failed; the
# sweeps at ff stretched by up to 1.94 ps at their ends
TAP_TOLERANCE_PS = 4.0
# the reference crossing follows the pad edge by the reference path, under 1 ns at every corner
REFERENCE_SEARCH_S = 2e-9
LINE_WINDOW_S = 200e-12


def read_codes(path):
    """Sweep of each line frequency: skew_ps, time_ns (the reference pad edge), code and sign arrays."""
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
    rows = np.array(rows).reshape(-1, len(COLUMNS))
    sweeps = {}
    for frequency in np.unique(rows[:, 0]):
        if frequency not in FREQUENCIES:
            raise ValueError(f"{path}: line frequency {frequency:g} MHz is not one of {FREQUENCIES}")
        chosen = rows[rows[:, 0] == frequency]
        if len(chosen) < 2:
            raise ValueError(f"{path}: {len(chosen)} skew points at {frequency:g} MHz")
        sweeps[int(frequency)] = {name: chosen[:, index] for index, name in enumerate(COLUMNS) if index}
    if not sweeps:
        raise ValueError(f"{path}: no skew points")
    return sweeps


def tap_skews_ps(time, reference, line, pad_edges):
    """Line minus reference at the taps in ps, for the reference pad edge of each skew point.

    Each point takes the first rising crossing of the differential reference after its pad edge and the
    rising crossing of the differential line nearest to it.
    """
    pad_edges = np.asarray(pad_edges, dtype=float)
    reference_edges = measure.edge_times(time, reference, 0.0, rising=True)
    line_edges = measure.edge_times(time, line, 0.0, rising=True)
    skews = []
    for pad in pad_edges:
        found = reference_edges[(reference_edges > pad) & (reference_edges < pad + REFERENCE_SEARCH_S)]
        if not len(found):
            raise ValueError(f"no reference crossing within {REFERENCE_SEARCH_S * 1e9:g} ns of the pad edge "
                             f"at {pad * 1e9:.3f} ns")
        nearest = line_edges[np.argmin(np.abs(line_edges - found[0]))]
        if abs(nearest - found[0]) > LINE_WINDOW_S:
            raise ValueError(f"no line crossing within {LINE_WINDOW_S * 1e12:g} ps of the reference crossing "
                             f"at {found[0] * 1e9:.3f} ns")
        skews.append((nearest - found[0]) * measure.PS_PER_S)
    return np.array(skews)


def read_taps(path, pad_edges):
    time, data = wave.read_wrdata(path, TAP_VECTORS)
    # ngspice can repeat a time point at a breakpoint
    keep = np.concatenate([[True], np.diff(time) > 0])
    reference = data["v(ref_p)"] - data["v(ref_n)"]
    line = data["v(fb_p)"] - data["v(fb_n)"]
    return tap_skews_ps(time[keep], reference[keep], line[keep], pad_edges)


def figures(skews, sweep):
    """(name, function) pairs against the tap skews, so that one figure that can't be taken leaves the others."""
    code = sweep["code"]
    sign = sweep["sign"]
    return [("gain_code_per_ps", lambda: measure.converter_gain(skews, code)[0]),
            ("reversals", lambda: measure.converter_gain(skews, code)[1]),
            ("sign_errors", lambda: measure.sign_errors(skews, sign)),
            ("sign_threshold_ps", lambda: measure.sign_threshold_ps(skews, sign)),
            ("offset_ps", lambda: measure.code_centre_ps(skews, code))]


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m hipspan.stdc CODES FREQUENCY:TAPS ...")
        return 2
    try:
        sweeps = read_codes(argv[0])
        taps = {}
        for item in argv[1:]:
            frequency, _, path = item.partition(":")
            if not frequency.isdigit() or not path:
                raise ValueError(f"{item!r} is not FREQUENCY:TAPS")
            taps[int(frequency)] = path
    except (OSError, ValueError) as error:
        print(f"stdc: {error}")
        return 1

    status = 0
    for frequency in FREQUENCIES:
        print(f"line at {frequency} MHz")
        if frequency not in sweeps or frequency not in taps:
            print(f"stdc: {frequency} MHz: no {'sweep' if frequency not in sweeps else 'tap waveforms'}")
            status = 1
            continue
        sweep = sweeps[frequency]
        try:
            measured = read_taps(taps[frequency], sweep["time_ns"] * 1e-9)
        except (OSError, ValueError) as error:
            print(f"stdc: {frequency} MHz: {error}")
            status = 1
            continue
        error = float(np.max(np.abs(measured - sweep["skew_ps"])))
        print("tap skews: " + " ".join(f"{value:.2f}" for value in measured))
        print(f"tap_skew_error_ps = {error:g}")
        if error > TAP_TOLERANCE_PS or np.any(np.diff(measured) <= 0):
            print(f"stdc: {frequency} MHz: the tap skews leave the sweep by up to {error:.2f} ps (at most "
                  f"{TAP_TOLERANCE_PS:g}) or do not rise with it, so no figure is given")
            status = 1
            continue
        for name, figure in figures(measured, sweep):
            try:
                print(f"{name} = {figure():g}")
            except ValueError as error:
                print(f"stdc: {frequency} MHz: {name}: {error}")
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
