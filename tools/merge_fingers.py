#!/usr/bin/env python3
#------------------------------------------------------------------
# merge_fingers.py  extracted fingers merged into multi-finger devices
#------------------------------------------------------------------
"""Merge the parallel MOS fingers of an extracted netlist.

Magic extracts every gate finger of pa_stage as its own device, about 540
in all, which would triple the cost of a whole-core time point. Fingers of
one model and length that share gate, bulk and the same two diffusion nets
become one instance with the summed width, ng equal to their count, and
the summed junction areas and perimeters, which is how the kit's device
takes a drawn multi-finger transistor (pre_layout=0). A finger drawn with
source and drain the other way round has its areas swapped to match.
Every other line is copied unchanged.

    python3 tools/merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"not a value: {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise MergeError(f"not a value: {text!r}")


def is_mos(line):
    fields = line.split()
    return line[:1] in "Xx" and len(fields) > 5 and fields[5] in MOS_MODELS


def parse_mos(line):
    if not is_mos(line):
        return None
    fields = line.split()
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise MergeError(f"parameter without a value in {line!r}")
        params[key.lower()] = value
    for key in SUMMED + ("l",):
        if key not in params:
            raise MergeError(f"{fields[0]} has no {key}")
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise MergeError(f"{fields[0]} is already a multi-finger device")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": fields[5], "params": params}


def merge(lines):
    """Merged netlist lines: one device for each group of parallel fingers."""
    groups = OrderedDict()
    output = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        key = (device["model"], number(device["params"]["l"]), device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])))
        if key not in groups:
            groups[key] = {"first": device, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            output.append(key)
        group = groups[key]
        flipped = device["drain"] != group["first"]["drain"]
        params = device["params"]
        group["count"] += 1
        group["sums"]["w"] += number(params["w"])
        group["sums"]["ad"] += number(params["as" if flipped else "ad"])
        group["sums"]["as"] += number(params["ad" if flipped else "as"])
        group["sums"]["pd"] += number(params["ps" if flipped else "pd"])
        group["sums"]["ps"] += number(params["pd" if flipped else "ps"])

    merged = []
    for entry in output:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        group = groups[entry]
        first, sums = group["first"], group["sums"]
        merged.append(
            f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
            f"{first['model']} w={sums['w']:.6g} l={first['params']['l']} ng={group['count']} "
            f"ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} "
            f"pre_layout=0")
    return merged


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        with open(argv[0]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{argv[0]} holds no subcircuit")
        merged = merge(lines)
    except (MergeError, OSError) as error:
        sys.exit(f"merge_fingers: {error}")
    before = sum(1 for line in lines if is_mos(line))
    after = sum(1 for line in merged if is_mos(line))
    with open(argv[1], "w") as handle:
        handle.write(f"* merged by tools/merge_fingers.py from {argv[0]}; do not edit\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers into {after} devices")


if __name__ == "__main__":
    main()
