# Loop model

The loop model runs the alias-locked loop one reference period at a time. The ring phase is integrated exactly over each 4 ns half-period of fs, with the integral pump ramping vint and the proportional pump adding a frequency excursion for the length of each detector pulse. The sampler takes the ring phase at every rising fs edge, the alias divider and the tri-state detector follow, and the wide flag is read 8 ns after the reference edge (UP) and 8 ns before the next one (DOWN).

You import it with the project root on sys.path:

```python
from model.loop import Params, Controls, Loop
```

## Interface

| Name | Contents |
|---|---|
| `Params` | one corner's block figures; `Params.typical()` gives the plan's design values. `tuning` maps a band to its measured curve, (vint offsets from vmid, frequencies), which must rise and pass through `band_hz` at vmid; the ring follows it on that band, with its end segments extended. Without `tuning` every band is a straight line of slope `kvco_i_hz_per_v`; with it, a band that has no curve may be used only at vmid |
| `Controls` | the logic's outputs for one period (band, swap, div2, gears, run, enables, cal, preset) |
| `Loop(params, seed, vint_v, phase_s, noise)` | the loop state; time 0 is a rising fs edge and reference edges are at 4 ns + n 40 ns |
| `Loop.period(controls)` | applies the controls at the current reference edge and returns the `Cycle` up to the next one |
| `Loop.force(vint_v, phase_s)` | sets vint or the phase error at the current reference edge |
| `alias_hz(f)`, `decode_target(k)`, `target_controls(k)` | the signed alias, (M, N, sign) of a target code, and its swap and div2 |
| `model.transfer` | `gains`, `jtf`, `bandwidth_hz` and `peaking_db` of the sampled loop |

`Cycle.error_s` is the phase error of the feedback edge at the decision edge 4 ns before the period's starting reference edge, in seconds of ring phase, positive when the feedback edge is late. At the positive-alias targets this is the ring's own lag. A phase error given to `Loop` or `force` is the error at that same kind of point, so a ring started at the target frequency reports it unchanged in its first cycle.

## Enables

The detector pairs edges by their order after pd_en rises. An enable at a reference edge with a late feedback edge pairs every feedback edge with the following reference edge, and the loop then pushes the wrong way with 36 ns pulses. The model reproduces this. You must therefore raise pd_en halfway through a reference cycle. `Loop.period(controls, enable_delay_s=20e-9)` moves the change of pd_en, pp_en and pi_en to that point of the period. `cal_end_s=20e-9` ends the period's calibration pulse there, as hasp_ctrl does when a step has an odd number of half-cycles.

## Calibration leg

`i_cal_up_a` and `i_cal_dn_a` are the leg's currents through a closed hold switch, and they reach vint whole while pi_en is high. While pi_en is low, as it is in STEP, each reaches vint scaled by `cal_reach_up` or `cal_reach_dn`. The model bench measures both shares on transistors with the enables of STEP, so a circuit whose hold switch stayed open in STEP would give shares near 0 and the model's calibration would stall as the circuit's does.

## Stop and restart

With run = 0 the ring phase is held, vint moves only by `leak_a`, and the alias divider holds. When run rises, the ring restarts at a phase drawn uniformly within `restart_phase_s` of its held phase. A restart behind the last alias edge gives the divider one more alias edge, so the feedback edge can move by a whole ring cycle.

## Noise

`Loop(..., noise=True)` adds Gaussian jitter of `sigma_d_s` to each sampling instant, drawn from the seeded generator. Without it the model is noiseless.
