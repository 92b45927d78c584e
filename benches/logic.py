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


def unreachable_params(params):
    """Return params with every band scaled so band 15 sits at 600 MHz, out of reach of 800 MHz."""
    scale = 600e6 / params.band_hz[-1]
    return dataclasses.replace(params, band_hz=tuple(band * scale for band in params.band_hz))


def gain_params(params, ratio):
    """Return params whose calibration leg makes the TUNING_GAIN reset value ratio of the true gain.

    The true gain is the reference cycles of the calibration current that move the ring by one 128-cycle
    count, the same up and down."""
    current = GAIN_COUNT_HZ * params.c_int_f * ratio / (CODE_PERIOD_S * params.kvco_i_hz_per_v)
    return dataclasses.replace(params, i_cal_up_a=current, i_cal_dn_a=current)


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
            _, verdict, reason, _ = run_case(runner, folder, label, case, case_params, args)
        except CaseCrash as crash:
            crashes.append(str(crash))
            print(f"case {label}: could not run ({crash})", flush=True)
            continue
        ran += 1
        if verdict == "fail":
            misses.append((label, reason))
        print(f"case {label}: {verdict} in {cpu_seconds() - start:.1f} s CPU", flush=True)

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
