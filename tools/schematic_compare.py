#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CLASS_LINE = re.compile(r"^(\S+) \((\d+)(?:->(\d+))?\)$")
COUNT_LINE = re.compile(r"^Number of (devices|nets): (\d+)( \*\*Mismatch\*\*)?$")


def columns(line):
    """The two halves of one line of netgen's side-by-side tables, stripped."""
    left, bar, right = line.partition("|")
    if not bar:
        raise ValueError(f"not a two-column line: {line!r}")
    return left.strip(), right.strip()


def parse_report(text, cell):
    """Verdict and counts of one netgen LVS report (the file netgen -batch lvs writes).

    Returns a dict: verdict ('match', 'property errors' or 'no match'), instances (before parallel
    devices are merged), devices and nets (after), each a pair (circuit 1, circuit 2)."""
    lines = text.splitlines()
    header = f"Circuit 1: {cell}"
    starts = [i for i, line in enumerate(lines)
              if line.startswith("Subcircuit summary:") and i + 1 < len(lines)
              and columns(lines[i + 1])[0] == header]
    if not starts:
        raise ValueError(f"no subcircuit summary of {cell}")

    instances = [0, 0]
    counts = {}
    for line in lines[starts[-1] + 3:]:
        if line.startswith("-----"):
            break
        for side, half in enumerate(columns(line)):
            found = CLASS_LINE.match(half)
            if found:
                instances[side] += int(found.group(2))
                continue
            found = COUNT_LINE.match(half)
            if found:
                counts.setdefault(found.group(1), [None, None])[side] = int(found.group(2))
                continue
            if half and half != "(no matching element)":
                raise ValueError(f"unexpected line in the summary of {cell}: {line!r}")
    for kind in ("devices", "nets"):
        if None in counts.get(kind, [None]):
            raise ValueError(f"the summary of {cell} gives no number of {kind} on both sides")

    finals = [i for i, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        raise ValueError("no final result")
    final = lines[finals[-1]]
    if final == "Final result: Circuits match uniquely.":
        property_errors = any(line.startswith("Property errors were found.") for line in lines[finals[-1]:])
        verdict = "property errors" if property_errors else "match"
    elif final.startswith("Final result: Netlists do not match") or final.startswith("Final result: Top level cell failed"):
        verdict = "no match"
    else:
        raise ValueError(f"unknown final result: {final!r}")

    return {"verdict": verdict, "instances": tuple(instances),
            "devices": tuple(counts["devices"]), "nets": tuple(counts["nets"])}


def ports(netlist, cell):
    """The port list of .subckt cell, in order."""
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise ValueError(f"{netlist}: no .subckt {cell}")


def build_reference(reference, folder):
    """The leaf-cell netlists of a commit, built by that commit's own Makefile in folder."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", reference],
                             check=True, capture_output=True).stdout
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    subprocess.run(["make", "-C", str(folder), "netlists"], check=True,
                   stdout=subprocess.DEVNULL)
    return folder / "build" / "xschem"


def compare(cell, old_netlist, new_netlist, setup, report):
    """One netgen run; netgen's console output goes beside its report."""
    with open(report.with_suffix(".log"), "w") as log:
        subprocess.run(["netgen", "-batch", "lvs", f"{old_netlist} {cell}", f"{new_netlist} {cell}",
                        str(setup), str(report)], check=True, stdout=log, stderr=subprocess.STDOUT)
    result = parse_report(report.read_text(), cell)
    result["ports"] = ports(old_netlist, cell) == ports(new_netlist, cell)
    return result


def pair(values):
    return f"{values[0]} / {values[1]}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the leaf-cell netlists with those of another commit, by netgen.")
    parser.add_argument("--reference", required=True, help="commit or branch whose netlists are circuit 1")
    parser.add_argument("--new", type=Path, default=ROOT / "build" / "xschem", help="folder of this tree's netlists")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "schematic_compare")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    setup = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    if not setup.is_file():
        print(f"schematic_compare: the kit's netgen setup is missing: {setup}", file=sys.stderr)
        return 2

    old = build_reference(args.reference, args.work / "reference")
    print("| cell | verdict | port order | instances | devices (merged) | nets |")
    print("|---|---|---|---|---|---|")
    failed = 0
    for cell in args.cells:
        result = compare(cell, old / f"{cell}.spice", args.new / f"{cell}.spice", setup, args.work / f"{cell}.out")
        good = result["verdict"] == "match" and result["ports"]
        failed += not good
        print(f"| {cell} | {result['verdict']} | {'same' if result['ports'] else 'differs'} | "
              f"{pair(result['instances'])} | {pair(result['devices'])} | {pair(result['nets'])} |")
    print(f"schematic_compare: {len(args.cells) - failed} of {len(args.cells)} cells equivalent to {args.reference}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
