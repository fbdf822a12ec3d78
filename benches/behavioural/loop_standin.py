"""Per-cycle stand-in of the whole loop, used to close it before the transistor blocks existed.

Each block is a plain function with the transistor block's behaviour: the line as a period that is linear in
the fine code, the converter as 31 seeded Gaussian thresholds plus a sign threshold, and the filter with the
same integer arithmetic as rtl/hs_filter.sv. The code acts two reference cycles after the skew that caused it.
Each injection keeps a share of the skew before it, as the core does with the code held.
"""
import argparse

import numpy as np

T_REF = 20e-9


def line_period(code, n, lock_code, step_ps):
    return (T_REF + (lock_code - code) * step_ps * 1e-12) / n


def converter(skew_ps, thresholds_ps):
    return int(np.sum(skew_ps > thresholds_ps))


def filter_step(state, popcount, ki, kp):
    e2 = 2 * popcount - 31
    state["integ"] = int(np.clip(state["integ"] + ki * e2, 0, 65535))
    return int(np.clip(state["integ"] + kp * e2, 0, 65535)) >> 8


def run(n=16, cycles=80, ki=4, kp=3, sigma_ps=10.0, offset_ps=0.0, step_ps=4.0, seed=1,
        start_offset=-1, phase_ps=60.0, frozen=False, step_cycle=None, boost_cycles=0, boost=4, lock_code=128.3,
        share=0.0):
    rng = np.random.default_rng(seed)
    thresholds = rng.normal(offset_ps, sigma_ps, 31)
    preset = int(round(lock_code)) + start_offset
    state = {"integ": preset * 256 + 128}
    codes = [preset, preset]
    skews, pops, integ = [], [], []
    ref_shift = 0.0
    step_cycle = cycles // 2 if step_cycle is None else step_cycle
    for k in range(cycles):
        period = line_period(codes[-2], n, lock_code, step_ps)
        # x[k+1] = s x[k] + (N P - T_REF)
        skew = share * (skews[-1] if skews else 0.0) + (n * period - T_REF) * 1e12
        if k == 0:
            skew += phase_ps
        if k == step_cycle:
            skew -= phase_ps
            ref_shift = -phase_ps
        pop = converter(skew, thresholds)
        skews.append(skew)
        pops.append(pop)
        gain = boost if k < boost_cycles else 1
        if not frozen:
            codes.append(filter_step(state, pop, ki * gain, kp * gain))
        else:
            codes.append(codes[-1])
        integ.append(state["integ"])
    return {"skew_ps": np.array(skews), "popcount": np.array(pops), "code": np.array(codes[2:]),
            "integ": np.array(integ), "preset_integ": preset * 256 + 128, "ref_shift_ps": ref_shift}


def study(cycles, step_cycle, boost_cycles, ki, kp):
    """Share of locked runs over converter offsets, spreads, seeds, starting codes and lock-code fractions."""
    from hipspan import measure
    locked = []
    for start in (-1, 1):
        for offset in (-15, -10, -5, 0, 5, 10, 15):
            for sigma in (15.0, 20.0):
                for seed in range(8):
                    fraction = np.random.default_rng(100 + seed).uniform(-0.5, 0.5)
                    result = run(cycles=cycles, ki=ki, kp=kp, sigma_ps=sigma, offset_ps=offset, step_ps=4.2,
                                 seed=seed, start_offset=start, phase_ps=80.0, step_cycle=step_cycle,
                                 boost_cycles=boost_cycles, lock_code=128.3 + fraction)
                    judged, _ = measure.lock_judgement(result["popcount"] - 15.5, result["code"], result["integ"],
                                                       result["preset_integ"], window=32)
                    locked.append(judged)
    return float(np.mean(locked)), len(locked)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sigma", type=float, default=10.0)
    parser.add_argument("--step", type=float, default=4.0)
    parser.add_argument("--ki", type=int, default=4)
    parser.add_argument("--kp", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--share", type=float, default=0.0, help="injection share, 0 for an ideal injection")
    parser.add_argument("--study", action="store_true",
                        help="locked share of the loop bench's schedules, in place of one trajectory")
    args = parser.parse_args()
    if args.study:
        print("cycles step_cycle boost_cycles ki kp locked runs")
        for cycles, step_cycle, boost_cycles in ((40, 8, 0), (40, 20, 8), (50, 10, 8), (60, 10, 8)):
            for ki, kp in ((4, 3), (6, 5)):
                share, runs = study(cycles, step_cycle, boost_cycles, ki, kp)
                print(f"{cycles} {step_cycle} {boost_cycles} {ki} {kp} {share:.2f} {runs}")
        return
    result = run(ki=args.ki, kp=args.kp, sigma_ps=args.sigma, step_ps=args.step, seed=args.seed, share=args.share)
    for k, (skew, pop, code, integ) in enumerate(zip(result["skew_ps"], result["popcount"], result["code"],
                                                   result["integ"])):
        print(f"{k:3d} skew {skew:8.2f} ps  popcount {pop:2d}  code {code:3d}  integ {integ:5d}")
    last = slice(-32, None)
    print(f"mean error {np.mean(result['popcount'][last] - 15.5):.2f}  codes {sorted(set(result['code'][last]))}")


if __name__ == "__main__":
    main()
