# Check run alignment at slow

## Failure

At slow the check run started 11.76 ps from its lock point against an aim of 10 ps, reversed at cycle 6 and left four judged cycles after the first reversal, so the loop bench printed locked = 0. The x1 step at slow is about 2.2 ps a cycle with the integral path, so an error of more than about 10.5 ps needs six one-sided cycles.

## Cause

The fs delay and the alias divider state were set from the second open-loop run (open1), which ran with the first, coarse fs delay and 60 kHz from the target. The check run then used a new fs delay (55 ps later), a new vint and, at slow, the alias divider started in its other state. The phase error that these changes give was predicted, not measured, and the prediction was 1.6 ps off at slow (1.1 ps at typical, 3.8 ps at fast).

## Fix

A third open-loop run (open2) uses exactly the check run's vint, fs delay and divider state, with the pumps off. Its expected error at the pump enable corrects the fs delay once more, and the bench fails if that correction exceeds 100 ps (a wrong ring cycle). At slow (`signoff sim`, schematic) open2 expected +11.56 ps, and the check run then started at 10.07 ps, reversed at cycle 5 and locked, with five cycles after the reversal and 1.04 ps of dither. open2 costs about 90 s of CPU a corner.

The aim stays at 10 ps. The check is as strict as before, and the bench now lands on the error it aims at.
