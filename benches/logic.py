"""Logic bench"""

import contextlib
import dataclasses
import io
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from corner_runs import cpu_seconds  # noqa: E402
from simulate import ROOT, CaseCrash, build, run_case  # noqa: E402

GAIN_COUNT_HZ = 3.125e6
CODE_PERIOD_S = 40e-9

# True calibration steps in 128-cycle counts a reference cycle. The model bench measures 0.27 to 0.37 at
# ss, -40 C and 1.71 V and 1.68 to 2.45 at ff, 105 C and 1.89 V, so the cases run from 0.2 to 2.8, and
# the 30 us budget is asked of every step within 0.27 to 2.45.
STEP_COUNTS = (0.2, 0.27, 0.4, 0.6, 1.0, 1.25, 1.6, 2.0, 2.45, 2.8)
BEYOND_BUDGET = (0.2, 2.8)
WORST_START_COUNTS = 12.5

# (true step, first error in counts) of the worst band-search error at the ends of the spread, and the
# error at 2.8 counts a cycle whose whole-cycle steps needed a third step
WORST_STARTS = ((0.6, -WORST_START_COUNTS), (1.25, WORST_START_COUNTS), (2.45, -WORST_START_COUNTS),
                (2.45, WORST_START_COUNTS), (2.8, 10.3))

# (true step, first error in counts, TUNING_GAIN, gain the logic must clamp to), gains in sixteenths
# of a cycle a count
CLAMPS = ((0.2, -20.0, 16, 64), (1.6, 8.0, 48, 12))

# (true step, first error in counts, TUNING_GAIN) of starts from a TUNING_GAIN well below the true gain:
# from 8 counts the first step moves the ring by 1.6 counts, about the 2 counts that a measurement
# needs, and from 4 counts every step moves it by less
SHORT_STEP_STARTS = ((0.4, 8.0, 8), (0.4, 4.0, 8))

# (up, down) steps and the first count's error in counts, None for the band search's own
UP_DOWN_STARTS = (
    (0.66, 0.6, None), (0.6, 0.66, None),
    (1.25, 1.14, -WORST_START_COUNTS), (1.25, 1.14, WORST_START_COUNTS),
    (1.14, 1.25, -WORST_START_COUNTS), (1.14, 1.25, WORST_START_COUNTS),
    (1.33, 1.0, -WORST_START_COUNTS), (1.33, 1.0, WORST_START_COUNTS),
)

# At 1.3 counts a cycle an error of -6.58 counts read -6 on the rising edges alone, six cycles left
# +1.22 that read +2, and the loop bounced between +2 and -2 into FAIL. The phases place each count.
BOUNCE_COUNTS = 1.3
BOUNCE_START = {"code": 9, "error_counts": -6.58, "phases": [0.8, 0.9, 0.1, 0.9, 0.1]}


def unreachable_params(params):
    """Return params with every band scaled so band 15 sits at 600 MHz, out of reach of 800 MHz."""
    scale = 600e6 / params.band_hz[-1]
    return dataclasses.replace(params, band_hz=tuple(band * scale for band in params.band_hz))


def step_params(params, up_counts, down_counts=None):
    """Return params whose calibration leg moves the ring by up_counts 128-cycle counts a reference cycle
    while cal_up is high, and by down_counts (the same if None) while cal_dn is high."""
    def current(counts):
        return GAIN_COUNT_HZ * params.c_int_f * counts / (CODE_PERIOD_S * params.kvco_i_hz_per_v)

    down_counts = up_counts if down_counts is None else down_counts
    return dataclasses.replace(params, i_cal_up_a=current(up_counts), i_cal_dn_a=current(down_counts))


def gain_params(params, ratio):
    """Return params whose calibration leg makes the TUNING_GAIN reset value ratio of the true gain.

    The true gain is the reference cycles of the calibration current that move the ring by one 128-cycle
    count, so the ring moves by ratio counts a cycle."""
    return step_params(params, ratio)


def case_figures(figures):
    """Return the lock time and the calibration of a case as text, empty when it has neither."""
    parts = []
    if "lock_us" in figures:
        parts.append(f"lock {figures['lock_us']:.2f} us")
    if figures.get("steps"):
        pulses = [f"{figures[f'step_{index}_cycles']:+g}" for index in range(1, int(figures["steps"]) + 1)]
        parts.append(f"steps ({', '.join(pulses)}) cycles")
    elif "steps" in figures:
        parts.append("no step")
    if "step_gain" in figures and "measured" in figures:
        kind = "measured" if figures["measured"] else "TUNING_GAIN"
        if figures.get("doubled"):
            kind += ", doubled"
        if figures.get("clamped"):
            kind += ", clamped"
        parts.append(f"gain {figures['step_gain']:g} cycles a count ({kind})")
    return "".join(f", {part}" for part in parts)


def cases(params):
    """Return the bench's cases as (label, case, params, args)."""
    listed = [(f"cold_k{code}", "cold", params, {"code": code}) for code in (0, 1, 3, 4, 5, 6, 8, 9)]
    listed += [
        ("refused_codes", "refused", params, {"code": 8}),
        ("unreachable_target", "unreachable", unreachable_params(params), {"code": 9}),
        ("tuning_gain_0.85", "cold", gain_params(params, 0.85), {"code": 9}),
        ("tuning_gain_1.15", "cold", gain_params(params, 1.15), {"code": 9}),
        ("lock_at_x1", "ladder", params, {"code": 0}),
        ("standby_from_locked", "relock", params, {"code": 9, "seed": 1}),
        ("standby_from_track", "standby_track", params, {"code": 3}),
        ("standby_after_wake", "relock", params, {"code": 9, "seed": 2, "after_wake_us": 1.5}),
        ("target_in_standby", "target_in_standby", params, {"code": 3, "new_code": 8}),
        ("long_standby", "long_standby", params, {"code": 5, "standby_us": 110.0}),
        ("reference_loss", "reference_loss", params, {"code": 9}),
        ("wrong_m", "wrong_m", params, {"code": 3, "forced_code": 8}),
        ("register_port", "register_port", params, {"bus_periods_ps": [30_030, 9_901]}),
    ]

    # measured steps across the circuit's spread and beyond it, where the 30 us budget is not asked
    for counts in STEP_COUNTS:
        for code in (0, 9):
            args = {"code": code, "budget": counts not in BEYOND_BUDGET}
            args.update(up_counts=counts, down_counts=counts)
            listed.append((f"step_{counts}_k{code}", "cold", step_params(params, counts), args))

    # the worst first error of the band search at both ends of the circuit's spread
    for counts, error_counts in WORST_STARTS:
        listed.append((f"step_{counts}_from_{error_counts:+g}_k9", "forced_start", step_params(params, counts),
                       {"code": 9, "error_counts": error_counts, "up_counts": counts, "down_counts": counts,
                        "budget": counts not in BEYOND_BUDGET}))

    # up and down steps apart, the first step both ways where it overshoots
    for up_counts, down_counts, error_counts in UP_DOWN_STARTS:
        changed = step_params(params, up_counts, down_counts)
        label = f"up_{up_counts}_down_{down_counts}_k9"
        args = {"code": 9, "up_counts": up_counts, "down_counts": down_counts}
        if error_counts is None:
            listed.append((label, "cold", changed, args))
        else:
            listed.append((f"{label}_from_{error_counts:+g}", "forced_start", changed,
                           dict(args, error_counts=error_counts)))

    # measurements beyond 0.25 and 4 times TUNING_GAIN
    for counts, error_counts, tuning_gain, clamped_gain in CLAMPS:
        listed.append((f"clamp_{counts}_from_{error_counts:+g}_at_tuning_{tuning_gain / 16:g}_k9", "forced_start",
                       step_params(params, counts), {"code": 9, "error_counts": error_counts,
                                                     "tuning_gain": tuning_gain, "clamped_gain": clamped_gain,
                                                     "budget": False}))

    # first steps too short to measure, from a TUNING_GAIN well below the true gain
    for counts, error_counts, tuning_gain in SHORT_STEP_STARTS:
        listed.append((f"step_{counts}_from_{error_counts:+g}_at_tuning_{tuning_gain / 16:g}_k9", "forced_start",
                       step_params(params, counts), {"code": 9, "error_counts": error_counts,
                                                     "tuning_gain": tuning_gain, "up_counts": counts,
                                                     "down_counts": counts, "budget": False}))

    # the start that bounced into FAIL on counts read on one clk_pre edge
    listed.append(("bounce_start", "forced_start", step_params(params, BOUNCE_COUNTS),
                   dict(BOUNCE_START, up_counts=BOUNCE_COUNTS, down_counts=BOUNCE_COUNTS)))

    # counts against the ring's frequency
    listed += [(f"half_counts_k{code}", "half_counts", params, {"code": code}) for code in (0, 9)]
    return listed


def main():
    from model.loop import Params
    import logic_reset

    folder = (Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")) / "logic").resolve()
    params = Params.typical()
    print(f"logic bench: building hasp_ctrl in {folder}", flush=True)
    runner = build(folder)

    # run every case, keeping a failing one as a listed miss
    misses = []
    crashes = []
    ran = 0
    for label, case, case_params, args in cases(params):
        start = cpu_seconds()
        try:
            _, verdict, reason, figures = run_case(runner, folder, label, case, case_params, args)
        except CaseCrash as crash:
            crashes.append(str(crash))
            print(f"case {label}: could not run ({crash})", flush=True)
            continue
        ran += 1
        if verdict == "fail":
            misses.append((label, reason))
        print(f"case {label}: {verdict} in {cpu_seconds() - start:.1f} s CPU{case_figures(figures)}", flush=True)

    for label, reason in misses:
        print(f"miss: {label}: {reason}")

    # Keep the reset test's printout in its log, because its counts have the form of figures.
    print("logic bench: reset test", flush=True)
    printout = io.StringIO()
    try:
        with contextlib.redirect_stdout(printout):
            unknown = logic_reset.reset_unknown(folder / "reset")
    except logic_reset.ResetTestError as error:
        raise CaseCrash(f"reset test: {error}") from error
    print(f"logic bench: reset test leaves {unknown} unknown output bits, see {folder / 'reset'}", flush=True)

    print(f"logic bench: {cpu_seconds():.0f} s CPU in all")
    print(f"failures = {len(misses)}")
    print(f"cases = {ran}")
    print(f"reset_unknown = {unknown}")
    if crashes:
        for crash in crashes:
            print(f"error: {crash}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CaseCrash as crash:
        print(f"error: {crash}", file=sys.stderr)
        sys.exit(1)
