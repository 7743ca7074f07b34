#!/usr/bin/env python3
#------------------------------------------------------------------
# cpu_time.py  CPU minutes of one command and its children
#------------------------------------------------------------------
"""Run a command and print the user and system CPU time of it and every child it waited for."""
import resource
import subprocess
import sys


def child_cpu_seconds():
    """User and system CPU seconds of every child this process waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if not argv:
        print("usage: cpu_time.py COMMAND [ARG ...]", file=sys.stderr)
        return 2
    result = subprocess.run(argv, check=False)
    print(f"cpu_minutes = {child_cpu_seconds() / 60:.2f}")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
