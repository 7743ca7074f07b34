#!/usr/bin/env python3
#------------------------------------------------------------------
# checks.py  DRC, LVS and wiring figures of pa_stage
#------------------------------------------------------------------
import json
import sys
from pathlib import Path

CHECKS = ("drc", "lvs", "pex")


def drc_errors(folder):
    databases = sorted(folder.glob("drc/*.lyrdb"))
    if not databases:
        return None
    return sum(path.read_text().count("<item>") for path in databases)


def main(report_path):
    report_path = Path(report_path)
    if not report_path.is_file():
        print(f"no report at {report_path}")
        return 1
    report = json.loads(report_path.read_text())
    checks = report.get("checks", {})
    figures = report.get("figures", {})
    failed = [name for name in CHECKS if checks.get(name, {}).get("status") != "pass"]

    errors = drc_errors(report_path.parent)
    lvs_items = checks.get("lvs", {}).get("items", [])
    wiring = figures.get("pa_stage.wiring_fF")

    print(f"{'check':<8}{'status':<8}result")
    print(f"{'drc':<8}{checks.get('drc', {}).get('status', 'not run'):<8}"
          f"{'not run' if errors is None else f'{errors} errors'}")
    print(f"{'lvs':<8}{checks.get('lvs', {}).get('status', 'not run'):<8}"
          f"{lvs_items[0]['text'] if lvs_items else 'not run'}")
    print(f"{'pex':<8}{checks.get('pex', {}).get('status', 'not run'):<8}"
          f"{'not run' if wiring is None else f'{wiring:.0f} fF of wiring'}")

    # A DRC database that could not be read counts as a failure
    if errors is None:
        failed.append("drc database")
    if failed:
        print("failed: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else
                  "build/signoff/clesta_stage/report.json"))
