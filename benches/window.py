#!/usr/bin/env python3
# Integral pump window

import math
import os
import sys
from pathlib import Path

# x1 current of the gear reference, 0.75 of a 0.1 uA unit
UNIT_CURRENT = 75e-9
GEARS = 8
TOLERANCE = 0.3
AGREEMENT = 0.1
COLUMNS = ['v-sweep', 'up_a', 'down_a', 'vmid_v']
MIN_POINTS = 10


class WindowError(Exception):
    pass


def nominal(code):
    return UNIT_CURRENT * 2**code


def read_sweep(path):
    """Sweep voltages, UP and DOWN currents and vmid from one wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f'{path.name}: missing')
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise WindowError(f'{path.name}: header is not {" ".join(COLUMNS)}')

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WindowError(f'{path.name}: line {number} does not parse') from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise WindowError(f'{path.name}: line {number} does not hold {len(COLUMNS)} finite numbers')
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise WindowError(f'{path.name}: {len(rows)} points, fewer than {MIN_POINTS}')

    volts = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise WindowError(f'{path.name}: sweep voltages do not rise')
    return volts, [row[1] for row in rows], [row[2] for row in rows], rows[0][3]


def good_points(up, down, expected):
    """A point is good when both currents flow the right way, lie within the gear's tolerance and agree."""
    good = []
    for source, sink in zip(up, down):
        sized = all(abs(current / expected - 1) <= TOLERANCE for current in (source, sink))
        agree = abs(source - sink) <= AGREEMENT * (source + sink) / 2
        good.append(source > 0 and sink > 0 and sized and agree)
    return good


def window(volts, good, vmid):
    """Lowest and highest good voltage of the run of good points around vmid, each with a sweep-end flag."""
    if not volts[0] <= vmid <= volts[-1]:
        raise WindowError(f'vmid {vmid:.3f} V lies outside the sweep')
    centre = min(range(len(volts)), key=lambda index: abs(volts[index] - vmid))
    if not good[centre]:
        raise WindowError(f'no window: the currents fail at {volts[centre]:.3f} V next to vmid')

    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < len(volts) - 1 and good[high + 1]:
        high += 1
    return volts[low], volts[high], int(low == 0), int(high == len(volts) - 1)


def worst(windows):
    """Highest low edge and lowest high edge over the gears. An edge measured on any gear at that voltage counts."""
    low = max(result[0] for result in windows.values())
    high = min(result[1] for result in windows.values())
    low_at_end = int(all(result[2] for result in windows.values() if result[0] == low))
    high_at_end = int(all(result[3] for result in windows.values() if result[1] == high))
    low_gear = min(code for code, result in windows.items() if result[0] == low)
    high_gear = min(code for code, result in windows.items() if result[1] == high)
    return low, high, low_at_end, high_at_end, 2**low_gear, 2**high_gear


def measure(folder):
    windows = {}
    for code in range(GEARS):
        volts, up, down, vmid = read_sweep(Path(folder) / f'window_code{code}.dat')
        result = window(volts, good_points(up, down, nominal(code)), vmid)
        ends = ['sweep end' if flag else 'edge' for flag in result[2:]]
        print(f'window: x{2**code} from {result[0]:.3f} V ({ends[0]}) to {result[1]:.3f} V ({ends[1]})')
        windows[code] = result
    return worst(windows)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get('SIGNOFF_DIR', '.')
    print(f'window: reading the gear sweeps in {folder}')
    try:
        low, high, low_at_end, high_at_end, low_gear, high_gear = measure(folder)
    except WindowError as error:
        print(f'window: {error}, no figures')
        return 1

    print(f'window_low_v = {low:.4g}')
    print(f'window_high_v = {high:.4g}')
    print(f'window_low_at_sweep_end = {low_at_end}')
    print(f'window_high_at_sweep_end = {high_at_end}')
    print(f'window_low_gear = {low_gear}')
    print(f'window_high_gear = {high_gear}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
