#!/usr/bin/env python3
#------------------------------------------------------------------
# converge_table.py  one bench's figures at two solver settings
#------------------------------------------------------------------
"""Print the figures of two runs of one bench side by side.

    python3 tools/converge_table.py STANDARD_FOLDER FINE_FOLDER

Each folder is a signoff run folder, whose run.log holds the deck's
"name = number" lines and post.log, where there is one, its post script's. Every figure of the standard run
must be in the fine one too. The difference is standard minus fine.
"""
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class TableError(ValueError):
    pass


def figures(folder):
    """{name: value} of the last value printed under each name in a run folder."""
    found = {}
    log = Path(folder) / "run.log"
    post = Path(folder) / "post.log"
    for path in (log, post) if post.exists() else (log,):
        found.update(read_log(path))
    if not found:
        raise TableError(f"{log}: no figures")
    return found


def read_log(log):
    try:
        text = log.read_text()
    except OSError as error:
        raise TableError(f"{log}: {error.strerror}") from error
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise TableError(f"{log}: {name} = {word} is not a number") from error
        if not math.isfinite(value):
            raise TableError(f"{log}: {name} = {word} is not finite")
        found[name] = value
    return found


def table(standard, fine):
    missing = sorted(set(standard) - set(fine))
    if missing:
        raise TableError("not in the fine run: " + ", ".join(missing))
    width = max(len(name) for name in standard)
    rows = [f"{'figure':<{width}} {'standard':>12} {'fine':>12} {'difference':>12}"]
    for name in sorted(standard):
        rows.append(f"{name:<{width}} {standard[name]:12.5g} {fine[name]:12.5g} "
                    f"{standard[name] - fine[name]:12.4g}")
    return "\n".join(rows)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2].strip())
    try:
        print(table(figures(argv[1]), figures(argv[2])))
    except TableError as error:
        sys.exit(f"converge_table: {error}")


if __name__ == "__main__":
    main(sys.argv)
