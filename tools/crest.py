#!/usr/bin/env python3
#------------------------------------------------------------------
# crest.py  highest crest of a sampled waveform, interpolated
#------------------------------------------------------------------
"""Print the highest crest of each waveform that a whole-core bench wrote.

The simulator's time points fall up to half a step from a crest, and at
20 ps a sharp class-E crest is read tens of millivolts low. The crest is
taken as the vertex of the parabola through the highest sample and its two
neighbours, which is never below the highest sample.

    python3 tools/crest.py FILE NAME [NAME ...]

FILE holds ngspice wrdata columns (time, value) for each named waveform,
in the order given. Each crest is printed as "NAME = volts", and the time
of its highest sample as "NAME_at_ns = ns".
"""
import math
import os
import sys
from pathlib import Path


class CrestError(ValueError):
    pass


def crest(times, values):
    """Vertex of the parabola through the highest sample and its neighbours."""
    if len(times) != len(values) or len(values) < 3:
        raise CrestError("a crest needs at least three samples")
    top = max(range(len(values)), key=values.__getitem__)
    if top == 0 or top == len(values) - 1:
        return values[top]
    (t0, v0), (t1, v1), (t2, v2) = ((times[i], values[i]) for i in (top - 1, top, top + 1))
    if not t0 < t1 < t2:
        raise CrestError(f"time does not rise at {t1:g} s")
    # divided differences of the parabola through the three points
    slope_left = (v1 - v0) / (t1 - t0)
    slope_right = (v2 - v1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature >= 0:
        return v1
    slope_at_t1 = slope_left + curvature * (t1 - t0)
    shift = -slope_at_t1 / (2 * curvature)
    return v1 + slope_at_t1 * shift + curvature * shift * shift


def read_columns(path, count):
    """Time and value lists of each of count wrdata column pairs."""
    waves = [([], []) for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise CrestError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise CrestError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for value in numbers):
                raise CrestError(f"{path}:{number}: value is not finite")
            for index, (times, values) in enumerate(waves):
                times.append(numbers[2 * index])
                values.append(numbers[2 * index + 1])
    if not waves[0][0]:
        raise CrestError(f"{path}: no samples")
    return waves


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.exit("usage: crest.py FILE NAME [NAME ...]")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[0]
    names = argv[1:]
    try:
        waves = read_columns(path, len(names))
        results = [(name, crest(times, values), times[values.index(max(values))])
                   for name, (times, values) in zip(names, waves)]
    except (CrestError, OSError) as error:
        sys.exit(f"crest: {error}")
    for name, value, when in results:
        print(f"{name} = {value:.5f}")
        print(f"{name}_at_ns = {when * 1e9:.3f}")


if __name__ == "__main__":
    main()
