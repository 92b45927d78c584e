"""Cold starts and relocks of one corner"""

from pathlib import Path

from figures import worst
from simulate import CaseCrash, build, run_case

START_CODES = (0, 1, 3, 4, 5, 6, 8, 9)

# (label, code, model seed, time from a wake to the second standby in us or None)
RELOCKS = (
    ("relock_k9_seed1", 9, 1, None),
    ("relock_k9_seed2", 9, 2, None),
    ("relock_k0_seed3", 0, 3, None),
    ("relock_after_wake_k9_seed4", 9, 4, 1.5),
)


def run_starts(params_by_code, folder):
    """Return the worst cold start and relock of the RTL around the model, each code with its own Params.

    params_by_code maps each of the eight target codes to Params. coldstart_us and relock_us are inf
    when a run never locks or never settles within its cycles."""
    if sorted(params_by_code) != sorted(START_CODES):
        raise ValueError(f"Params given for codes {sorted(params_by_code)}, not {list(START_CODES)}")
    corners = sorted({params.corner for params in params_by_code.values()})
    folder = Path(folder)
    print(f"logic starts at {', '.join(corners)}: building in {folder}", flush=True)
    runner = build(folder)

    # eight cold starts
    lock_times = []
    right = 1
    for code in START_CODES:
        _, _, reason, figures = run_case(runner, folder, f"cold_k{code}", "cold", params_by_code[code],
                                         {"code": code, "budget": False})
        if "lock_us" not in figures or "right" not in figures:
            raise CaseCrash(f"cold start at code {code} gave no lock time")
        lock_times.append(figures["lock_us"])
        right &= int(figures["right"] == 1 and figures["lock_us"] != float("inf"))
        print(f"cold start code {code}: lock {figures['lock_us']:.2f} us, "
              f"right M and sign {int(figures['right'])} {reason}".rstrip(), flush=True)

    # relocks after standby
    relock_times = []
    for label, code, seed, after_wake_us in RELOCKS:
        args = {"code": code, "seed": seed}
        if after_wake_us is not None:
            args["after_wake_us"] = after_wake_us
        _, _, reason, figures = run_case(runner, folder, label, "relock", params_by_code[code], args)
        if "relock_us" not in figures:
            raise CaseCrash(f"{label} gave no relock time: {reason}")
        relock_times.append(figures["relock_us"])
        print(f"{label}: relock {figures['relock_us']:.3f} us", flush=True)

    return {
        "coldstart_us": worst(lock_times),
        "coldstart_right": right,
        "relock_us": worst(relock_times),
    }
