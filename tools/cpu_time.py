#!/usr/bin/env python3
#------------------------------------------------------------------
# cpu_time.py  CPU minutes of one command and its children
#------------------------------------------------------------------
"""Run a command and print the user and system CPU time of it and every child it waited for."""
import resource
import subprocess
import sys


def main(argv):
    if not argv:
        print("usage: cpu_time.py COMMAND [ARG ...]", file=sys.stderr)
        return 2
    result = subprocess.run(argv, check=False)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
