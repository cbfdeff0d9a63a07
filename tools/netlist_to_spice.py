#!/usr/bin/env python3
"""Convert Yosys's structural Verilog of a sky130_fd_sc_hd netlist into a SPICE subcircuit.

    netlist_to_spice.py NETLIST.v OUT.spice [--ports "vddd vssd clk ..."] [--kit-spice F] [--liberty F]

One X line a kit cell, its pins in the order of the kit's own `.subckt` line (sky130_fd_sc_hd.spice);
VPWR and VPB go to vddd, VGND and VNB to vssd. The subcircuit's ports are vddd vssd and then the
module's ports in declaration order, buses MSB first as name+index (trim[6] -> trim6).
Fill, tap and decap cells are left out. The kit's cell file is not included: benches include it.

It stops with a message and exit code 1 on anything it does not understand: a line it can't parse,
a cell the kit's SPICE file lacks, an input pin left open, a constant on a pin, a net with only one
connection, or ports that differ from --ports.
"""
import argparse
import os
import re
import sys

SUPPLY = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
SKIPPED = re.compile(r"sky130_fd_sc_hd__(fill|tap|tapvpwrvgnd|decap)(_\d+)?$")
PREFIX = "sky130_fd_sc_hd__"


class ConvertError(Exception):
    pass


def kit_subckts(path):
    """Pin order of every .subckt in the kit's SPICE file, joining '+' continuation lines."""
    pins, last = {}, None
    with open(path) as f:
        for line in f:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                last = words[1]
                pins[last] = words[2:]
            elif words and words[0] == "+" and last is not None:
                pins[last] += words[1:]
            else:
                last = None
    return pins


def liberty_outputs(path):
    """Output pins of every cell in the Liberty file: {cell: {pin, ...}}."""
    outputs, cell, pin = {}, None, None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    dir_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as f:
        for line in f:
            m = cell_re.match(line)
            if m:
                cell, pin = m.group(1), None
                outputs.setdefault(cell, set())
                continue
            m = pin_re.match(line)
            if m:
                pin = m.group(1)
                continue
            m = dir_re.match(line)
            if m and cell and pin and m.group(1) == "output":
                outputs[cell].add(pin)
    return outputs


def spice_net(verilog_net, port_names):
    """A Verilog net reference as a SPICE node name: trim[6] -> trim6 for ports, else a[3] -> a_3."""
    name = verilog_net.strip()
    if name.startswith("\\"):
        name = name[1:]
    m = re.fullmatch(r"([A-Za-z_][\w$]*)(?:\[(\d+)\])?", name)
    if not m:
        raise ConvertError(f"cannot read the net '{verilog_net}'")
    base, index = m.group(1), m.group(2)
    if index is None:
        return base
    return f"{base}{index}" if base in port_names else f"{base}_{index}"


def parse_verilog(path):
    """The module's name, its ports (expanded, in order) and its cell instances."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    statements = [s.strip() for s in text.split(";")]
    module, header, widths, cells = None, [], {}, []
    for s in statements:
        if not s or s == "endmodule":
            continue
        m = re.fullmatch(r"module\s+(\w+)\s*\(([^)]*)\)", s, flags=re.S)
        if m:
            if module is not None:
                raise ConvertError("more than one module in the netlist: flatten it first")
            module = m.group(1)
            header = [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        m = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*([\w$\\]+)", s)
        if m:
            kind, msb, lsb, name = m.groups()
            if kind != "wire":
                widths[name] = (int(msb), int(lsb)) if msb is not None else None
            continue
        m = re.fullmatch(r"([\w$]+)\s+([\w$\\\[\]]+)\s*\((.*)\)", s, flags=re.S)
        if m:
            ctype, inst, body = m.groups()
            conns = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
                conns[pin] = net.strip()
            rest = re.sub(r"\.(\w+)\s*\(([^()]*)\)", "", body).replace(",", "").strip()
            if rest:
                raise ConvertError(f"cannot parse the connections of {inst}: '{rest}'")
            cells.append((ctype, inst, conns))
            continue
        raise ConvertError(f"cannot parse: '{' '.join(s.split())[:120]}'")
    if module is None:
        raise ConvertError("no module in the netlist")
    ports = []
    for p in header:
        if p not in widths:
            raise ConvertError(f"port {p} has no direction")
        if widths[p] is None:
            ports.append(p)
        else:
            msb, lsb = widths[p]
            step = -1 if msb >= lsb else 1
            ports += [f"{p}{i}" for i in range(msb, lsb + step, step)]
    return module, header, ports, cells


def convert(vfile, out, kit_spice, liberty, want_ports):
    module, port_names, ports, cells = parse_verilog(vfile)
    ports = ["vddd", "vssd"] + ports
    if want_ports is not None and ports != want_ports:
        raise ConvertError(f"ports differ:\n  netlist: {' '.join(ports)}\n  wanted:  {' '.join(want_ports)}")
    kit = kit_subckts(kit_spice)
    outputs = liberty_outputs(liberty)

    lines, uses, skipped = [], {}, 0
    for ctype, inst, conns in cells:
        if SKIPPED.match(ctype):
            skipped += 1
            continue
        if not ctype.startswith(PREFIX) or ctype not in kit:
            raise ConvertError(f"{inst}: cell {ctype} is not in {kit_spice}")
        unknown = set(conns) - set(kit[ctype])
        if unknown:
            raise ConvertError(f"{inst}: {ctype} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in kit[ctype]:
            if pin in SUPPLY:
                if pin in conns:
                    raise ConvertError(f"{inst}: supply pin {pin} is connected in the netlist")
                nodes.append(SUPPLY[pin])
                continue
            net = conns.get(pin, "")
            if net == "":
                if pin in outputs.get(ctype, ()):
                    nodes.append(f"nc_{spice_net(inst, ())}_{pin}")  # unused output
                    continue
                raise ConvertError(f"{inst}: input pin {pin} of {ctype} is not connected")
            if re.fullmatch(r"\d*'[bhdo][0-9a-fA-FxXzZ]+|\d+", net):
                raise ConvertError(f"{inst}: constant {net} on pin {pin}: map constants to tie cells")
            if net.startswith("{"):
                raise ConvertError(f"{inst}: concatenation on pin {pin}: '{net}'")
            node = spice_net(net, port_names)
            nodes.append(node)
            uses[node] = uses.get(node, 0) + 1
        lines.append(f"X{spice_net(inst, ())} {' '.join(nodes)} {ctype}")

    for node, n in sorted(uses.items()):
        if n < 2 and node not in ports:
            raise ConvertError(f"net {node} has only one connection")
    for p in ports[2:]:
        if p not in uses:
            raise ConvertError(f"port {p} is not connected to any cell")

    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(f"* {module}: kit-cell netlist on sky130_fd_sc_hd, {len(lines)} cells.\n")
        f.write(f"* Generated by tools/netlist_to_spice.py from {vfile}; do not edit.\n")
        f.write("* Needs the kit's cells: .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/"
                "sky130_fd_sc_hd.spice\n")
        f.write(f".subckt {module} {' '.join(ports)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {module}\n")
    os.replace(tmp, out)
    return len(lines), skipped


def main():
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("out")
    ap.add_argument("--ports", help="the subcircuit's ports, in order, that the netlist must give")
    ap.add_argument("--kit-spice", default=os.path.join(pdk, "spice/sky130_fd_sc_hd.spice"))
    ap.add_argument("--liberty", default=os.path.join(pdk, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"))
    a = ap.parse_args()
    try:
        n, skipped = convert(a.netlist, a.out, a.kit_spice, a.liberty,
                             a.ports.split() if a.ports else None)
    except (ConvertError, OSError) as e:
        sys.exit(f"netlist_to_spice: {a.netlist}: {e}")
    print(f"netlist_to_spice: {a.out}: {n} cells" + (f", {skipped} fill/tap/decap left out" if skipped else ""))


if __name__ == "__main__":
    main()
