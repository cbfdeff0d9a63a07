#!/usr/bin/env python3
import argparse
import sys

from coupling import logical_lines, spice_value

AREAS = ("ad", "as", "pd", "ps")


def parse_device(number, line):
    fields = line.split()
    if len(fields) < 6:
        raise ValueError(f"line {number}: transistor needs four nets and a model: {line!r}")
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"line {number}: {name}: parameter {field!r} is not key=value")
        params[key.lower()] = value
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise ValueError(f"line {number}: {name} has no {key}")
        try:
            spice_value(params[key])
        except ValueError:
            raise ValueError(f"line {number}: {name}: {key}={params[key]} is not a number") from None
    if params.get("m", "1") != "1" or params.get("mult", "1") != "1":
        raise ValueError(f"line {number}: {name} is already a multiple")
    return name, [drain, gate, source, body], model, params


def is_transistor(line):
    fields = line.split()
    return fields[0][0] in "xX" and len(fields) > 5 and "fet" in fields[5]


def merge(text):
    """The netlist with parallel copies of a transistor as one instance of mult = m = copies, and
    transistors with every terminal on one net left out. Returns (text, transistors in, out)."""
    lines = []
    body = None
    count_in = 0
    count_out = 0
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if body is not None:
                raise ValueError(f"line {number}: .subckt inside a subcircuit")
            lines.append(line)
            body = []
            groups = {}
            continue
        if body is None:
            if word == ".ends":
                raise ValueError(f"line {number}: .ends without .subckt")
            lines.append(line)
            continue
        if word == ".ends":
            lines.extend(render(item, *groups[item]) if isinstance(item, tuple) else item for item in body)
            lines.append(line)
            body = None
            continue
        if not is_transistor(line):
            body.append(line)
            continue

        name, nets, model, params = parse_device(number, line)
        count_in += 1
        if len(set(nets)) == 1:
            continue

        # Drain and source are interchangeable: order them by name, with their areas
        if nets[0] > nets[2]:
            nets[0], nets[2] = nets[2], nets[0]
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        rest = tuple(sorted((key, value) for key, value in params.items() if key not in AREAS + ("m", "mult")))
        key = (tuple(nets), model, rest)
        if key not in groups:
            groups[key] = [name, []]
            body.append(key)
            count_out += 1
        groups[key][1].append(params)

    if body is not None:
        raise ValueError("the last .subckt has no .ends")
    if not count_in:
        raise ValueError("no transistors in the netlist")
    return "\n".join(lines) + "\n", count_in, count_out


def render(key, name, copies):
    nets, model, rest = key
    count = len(copies)
    fields = [name, *nets, model]
    fields += [f"{area}={sum(spice_value(copy[area]) for copy in copies) / count:.6g}" for area in AREAS]
    fields += [f"{param}={value}" for param, value in rest]
    if count > 1:
        fields += [f"mult={count}", f"m={count}"]
    return " ".join(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Parallel transistors of an extracted netlist merged, shorted dummies dropped.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as file:
            text, count_in, count_out = merge(file.read())
    except (OSError, ValueError) as error:
        print(f"merge_devices.py: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as file:
        file.write(text)
    print(f"merge_devices.py: {count_in} transistors into {count_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
