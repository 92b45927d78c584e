# hasp_ctrl: CPU time of the flow bench

## What was seen

The plan gives the flow bench 6 minutes of CPU. The first whole run of the bench, with CORE_UTILIZATION 40, PLACE_DENSITY 0.60 and two threads, took 695 s of CPU (433 s wall) and met every row.

## Cause

Routing takes most of it. The one-thread run of the same configuration spent 134 s in global routing, 123 s of them in pin access, and 459 s in detailed routing: pin access again (132 s), four router iterations of 50 to 63 s, a short fifth one and a 69 s iteration on three met1 shorts. Synthesis, floorplan, placement, the clock tree and the final report took about a minute together. The stock flow runs pin access in its global routing step and again in detailed routing, so about 250 s go to pin access before a wire is routed.

## What was tried

| Change | CPU (s) | Result |
|---|---|---|
| one thread instead of two | 685 against 695 (686 s wall) | same figures, no saving |
| ABC_AREA = 1 | 628 against 590 | 1 % less cell area after synthesis, 124 unique instance patterns against 176, pin access as long |
| CORE_UTILIZATION 30, PLACE_DENSITY 0.45, one thread | 491 against 614 for 40 and 0.60 run beside it | router iterations about 40 % shorter, but a third more block area |
| PLACE_DENSITY 0.50 | 576 against 590 to 695 | router converges in five iterations without the 69 s one |

PLACE_DENSITY 0.50 was kept, with two threads. Two runs of the bench then took 538 and 592 s of CPU (339 and 361 s wall), 9 to 10 minutes against the plan's 6. The runs beside each other shared the machine with other work, so their times are only a guide.
