"""Converter mid scale in the core, from the (skew, popcount) pairs of the loop bench's held pre-runs."""
import re
import sys

import numpy as np

from hipspan import measure

FULL_SCALE = 31
MID_SCALE = 15.5
# the first held cycle is the bench's phase step, injected while the code changes
PHASE_STEP_CYCLES = 1
# calibration holds each polarity of its dither for eight cycles and correlates the readings of the last
# four, counted in cycles since the code changed
DITHER_HOLD = 8
CORRELATED_CYCLES = (5, 6, 7, 8)
HELD_LINE = re.compile(r"held pre-run: code (\d+), skew ([-+0-9.eE ]+) ps, popcount ([0-9 ]+), ")


def core_offset_ps(skews_ps, popcounts, level=MID_SCALE):
    """Skew in ps where the popcount crosses level, interpolated between the pairs sorted by skew.

    The pairs come from cycles at a held code and lie wherever the skew settled, so they must reach both
    sides of level, and the popcount must rise with a late line: the pairs above level must lie at a later
    mean skew than those below.
    """
    skews_ps = measure._array("skews_ps", skews_ps, 2)
    popcounts = measure._array("popcounts", popcounts, 2)
    if len(skews_ps) != len(popcounts):
        raise ValueError(f"skews_ps has {len(skews_ps)} points and popcounts has {len(popcounts)}")
    if np.any((popcounts < 0) | (popcounts > FULL_SCALE) | (popcounts != np.round(popcounts))):
        raise ValueError(f"popcounts must be whole numbers from 0 to {FULL_SCALE}")
    level = measure._scalar("level", level)
    below = popcounts < level
    if np.all(below) or not np.any(below):
        side = "below" if below[0] else "above"
        raise ValueError(f"every popcount lies {side} {level:g}, from {np.min(skews_ps):.2f} to "
                         f"{np.max(skews_ps):.2f} ps of skew")
    if np.mean(skews_ps[~below]) <= np.mean(skews_ps[below]):
        raise ValueError("the popcount falls as the line gets later, so the pairs do not describe the converter")
    return measure.code_centre_ps(skews_ps, popcounts, level)


def calibration_gain(skews_ps, popcounts, middle_ps, step_ps, share=0.0):
    """G in popcounts a fine code as hs_logic's calibration reads it, half the difference of the popcount one
    code either side of the converter's mid scale, with the popcount interpolated between the pairs sorted by
    skew and step_ps the settled skew of one fine code.

    With a share s the skew does not settle within a hold. In the dither's steady state the skew k cycles
    into a hold lies at a fraction 1 - 2 s^k / (1 + s^8) of the settled step from the middle, and only the
    correlated cycles are read.
    """
    skews_ps, popcounts = measure._sweep(skews_ps, popcounts, "popcounts")
    middle_ps = measure._scalar("middle_ps", middle_ps)
    step_ps = measure._scalar("step_ps", step_ps)
    share = measure._scalar("share", share)
    if not step_ps > 0:
        raise ValueError(f"the skew of a fine code must be positive, got {step_ps}")
    if not abs(share) < 1:
        raise ValueError(f"a share of {share} never settles")
    if not skews_ps[0] <= middle_ps - step_ps or not middle_ps + step_ps <= skews_ps[-1]:
        raise ValueError(f"the pairs span {skews_ps[0]:.2f} to {skews_ps[-1]:.2f} ps, short of a code either side "
                         f"of {middle_ps:.2f} ps")
    cycles = np.array(CORRELATED_CYCLES, dtype=float)
    reached = step_ps * (1 - 2 * share ** cycles / (1 + share ** DITHER_HOLD))
    high = np.interp(middle_ps + reached, skews_ps, popcounts)
    low = np.interp(middle_ps - reached, skews_ps, popcounts)
    return float(np.mean(high - low) / 2)


def held_pairs(text):
    """(skew, popcount) pairs from the held pre-run lines of the loop bench's output.

    Each run prints one skew more than popcounts, because the popcount of a cycle is registered at the
    next reference edge, so the last skew has no popcount. The first pair of each run is the phase step,
    which reads a rail and says only on which side the middle lies, so it is left out.
    """
    skews, counts = [], []
    for line in text.splitlines():
        found = HELD_LINE.search(line)
        if not found:
            if "held pre-run: code" in line and " popcount " in line:
                raise ValueError(f"garbled held pre-run line {line.strip()!r}")
            continue
        skew = [float(value) for value in found.group(2).split()]
        count = [int(value) for value in found.group(3).split()]
        if len(skew) != len(count) + 1:
            raise ValueError(f"held pre-run at code {found.group(1)}: {len(skew)} skews and {len(count)} "
                             "popcounts")
        skews += skew[PHASE_STEP_CYCLES:-1]
        counts += count[PHASE_STEP_CYCLES:]
    if not counts:
        raise ValueError("no held pre-run line")
    return np.array(skews), np.array(counts)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m hipspan.core_offset LOOP_OUTPUT")
        return 2
    try:
        with open(argv[0]) as handle:
            skews, counts = held_pairs(handle.read())
        print(f"core_offset_ps = {core_offset_ps(skews, counts):.2f}")
    except (OSError, ValueError) as error:
        print(f"core_offset: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
