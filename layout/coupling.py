#!/usr/bin/env python3
import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return lines


def read_capacitors(text):
    """Capacitance between each pair of nets, in F, summed over every capacitor."""
    pairs = {}
    for number, line in logical_lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor needs two nets and a value: {line!r}")
        name, first, second, value = fields[:4]
        if first == second:
            raise ValueError(f"line {number}: {name} has both ends on {first}")
        try:
            farads = spice_value(value)
        except ValueError as error:
            raise ValueError(f"line {number}: {name}: {error}") from None
        if farads < 0:
            raise ValueError(f"line {number}: {name} is negative")
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads
    if not pairs:
        raise ValueError("no capacitors in the netlist")
    return pairs


def coupling(pairs, net):
    """(other net, F) for every net coupled to net, largest first."""
    found = {}
    for (first, second), farads in pairs.items():
        if net == first:
            found[second] = found.get(second, 0.0) + farads
        elif net == second:
            found[first] = found.get(first, 0.0) + farads
    if not found:
        raise ValueError(f"net {net} has no capacitor in the netlist")
    return sorted(found.items(), key=lambda item: (-item[1], item[0]))


def table(rows, total):
    width = max([len(name) for name, _ in rows] + [len("all nets")])
    lines = [f"{name:<{width}}  {farads * 1e15:10.3f}" for name, farads in rows]
    lines.append(f"{'all nets':<{width}}  {total * 1e15:10.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of every net to one net, in fF, from an extracted SPICE netlist.")
    parser.add_argument("netlist")
    parser.add_argument("net")
    parser.add_argument("--nets", help="comma-separated nets to print, in this order (0 where none)")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as file:
            pairs = read_capacitors(file.read())
        rows = coupling(pairs, args.net)
    except (OSError, ValueError) as error:
        print(f"coupling.py: {args.netlist}: {error}", file=sys.stderr)
        return 1

    total = sum(farads for _, farads in rows)
    if args.nets:
        found = dict(rows)
        rows = [(name, found.get(name, 0.0)) for name in args.nets.split(",") if name]
    print(f"# coupling to {args.net}, fF")
    print(table(rows, total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
