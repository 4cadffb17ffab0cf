#!/usr/bin/env python3
"""The routed test controller as a SPICE subcircuit, with junction areas and wire loads.

Three sources, all from this machine:
- the routed gate netlist that the stock OpenROAD flow writes (6_final.v), read by Yosys with the kit's
  Liberty cells as black boxes; its clock tree and port buffers are in it, its fill and tap cells are not
  (they hold no device);
- each kit cell that the netlist uses, extracted by Magic from the kit's GDS, so that every transistor
  carries the drain and source areas and perimeters of its drawn diffusion (ad, as, pd, ps), and the cell
  its own wiring capacitance; the kit's SPICE library gives the cells without them;
- the flow's extraction of the routed wires (6_final.spef, OpenRCX): the ground capacitance of each net,
  summed over its nodes, and the coupling capacitance between each pair of nets. The wires' resistance,
  about 10 Ohm a segment against drivers of kOhm, is left out, so each net is one node.

The extracted cells are renamed with the prefix ext_, so that a bench may still include the kit's library
for its own loads. The output is a generated file in build/, made by `make build`; it is not committed.

    python3 scripts/logic_parasitics.py RESULTS_DIR OUT.spice --flops-at-one OUT_IC.spice
"""

import argparse
import collections
import io
import json
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_spice  # noqa: E402

KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = KIT + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
GDS = KIT + "/gds/sky130_fd_sc_hd.gds"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
PREFIX = "ext_"


def fail(message):
    sys.exit("logic_parasitics: " + message)


def routed_json(verilog, liberty, work):
    """The routed Verilog netlist as Yosys JSON."""
    out = os.path.join(work, "routed.json")
    script = "read_liberty -lib %s; read_verilog %s; hierarchy -top test_controller; write_json %s" % (
        liberty, verilog, out)
    subprocess.run(["yosys", "-q", "-p", script], check=True)
    with open(out) as handle:
        return json.load(handle)


def extract_cells(kinds, kit_root, work):
    """Magic's extraction of each used kit cell, as one SPICE text with the cells renamed."""
    lines = ["gds read %s" % os.path.join(kit_root, GDS)]
    for kind in kinds:
        lines += ["load %s" % kind, "select top cell", "extract path %s" % work, "extract all",
                  "ext2spice lvs", "ext2spice cthresh 0",
                  "ext2spice -p %s -o %s" % (work, os.path.join(work, kind + ".spice"))]
    lines.append("quit -noprompt")
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(work, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(kit_root, MAGICRC),
                        script], check=True, stdout=log, stderr=subprocess.STDOUT, cwd=work)
    texts = []
    for kind in kinds:
        path = os.path.join(work, kind + ".spice")
        if not os.path.exists(path):
            fail("Magic wrote no extraction of %s" % kind)
        with open(path) as handle:
            text = handle.read()
        if not re.search(r"^\.subckt %s " % kind, text, re.M):
            fail("the extraction of %s holds no subcircuit of that name" % kind)
        if not re.search(r" ad=\S+ pd=\S+ as=\S+ ps=\S+", text):
            fail("the extraction of %s gives no junction areas" % kind)
        text = re.sub(r"^(\.subckt\s+)(\S+)", lambda m: m.group(1) + PREFIX + m.group(2), text, flags=re.M)
        texts.append("\n".join(line for line in text.splitlines() if not line.startswith("* NGSPICE")))
    return "\n".join(texts) + "\n"


def read_spef(path):
    """Ground capacitance of each net and coupling capacitance of each pair, in F, keyed by net name."""
    with open(path) as handle:
        text = handle.read()
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[1], re.M))
    if not names:
        fail("%s has no name map" % path)
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.M)
    if not units or units.group(2) != "PF":
        fail("%s gives capacitance in another unit than PF" % path)
    scale = float(units.group(1)) * 1e-12

    def net_of(token):
        return names[token.lstrip("*")].replace("\\", "")

    sections = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*\n(.*?)^\*END", text, re.M | re.S)
    if not sections:
        fail("%s has no net" % path)
    # the net of every pin, from the connection lists
    pin_net = {}
    tokens = {token for token, _, _ in sections}
    for token, _, body in sections:
        for pin in re.findall(r"^\*[IP]\s+(\S+)", body, re.M):
            pin_net[pin] = token
    ground = {}
    coupling = collections.defaultdict(dict)
    for token, total, body in sections:
        net = net_of(token)
        cap = body.split("*CAP")[1].split("*RES")[0] if "*CAP" in body else ""
        ground[net] = 0.0
        listed = 0.0
        for line in cap.strip().splitlines():
            fields = line.split()
            if len(fields) == 3:
                ground[net] += float(fields[2]) * scale
            elif len(fields) == 4:
                # a pin is found by its connection; a node within a wire or a port is named by its net
                other_token = pin_net.get(fields[2]) or fields[2].split(":")[0]
                if other_token not in tokens:
                    other_token = None
                if other_token is None:
                    fail("%s: no net found for node %s" % (path, fields[2]))
                other_net = net_of(other_token)
                coupling[net][other_net] = coupling[net].get(other_net, 0.0) + float(fields[3]) * scale
            else:
                fail("%s: unparsed capacitance line '%s'" % (path, line))
            listed += float(fields[-1]) * scale
        if abs(listed - float(total) * scale) > 1e-3 * float(total) * scale + 1e-19:
            fail("%s: net %s lists %.4g F against its total %.4g F" % (path, net, listed, float(total) * scale))
    # each coupling is listed under both of its nets; take it once
    pairs = {}
    for net, others in coupling.items():
        for other, value in others.items():
            key = tuple(sorted((net, other)))
            pairs[key] = max(pairs.get(key, 0.0), value)
    return ground, pairs


def node_names(module):
    """The SPICE node of each single-bit net of the routed netlist, by its Verilog name."""
    names = logic_spice.net_names(module)
    nodes = {}
    for name, net in module["netnames"].items():
        if len(net["bits"]) == 1 and isinstance(net["bits"][0], int):
            nodes[name] = logic_spice.spice_net(net["bits"][0], names)
    return nodes


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("results", help="the flow's results folder of the design")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--flops-at-one", metavar="FILE", required=True,
                        help="also write .ic lines that start every flip-flop at 1")
    parser.add_argument("--ports-from", metavar="JSON", required=True,
                        help="the synthesised netlist, whose port order the parent cell uses")
    parser.add_argument("--prefix", default="xdut.xctl", help="instance path of the controller in that bench")
    args = parser.parse_args()
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        fail("PDK_ROOT is not set")
    verilog = os.path.join(args.results, "6_final.v")
    spef = os.path.join(args.results, "6_final.spef")
    for path in (verilog, spef):
        if not os.path.exists(path):
            fail("missing " + path)

    with tempfile.TemporaryDirectory(prefix="logic_parasitics_") as work:
        netlist = routed_json(verilog, os.path.join(kit_root, LIBERTY), work)
        module = netlist["modules"]["test_controller"]
        kinds = sorted({cell["type"] for cell in module["cells"].values()})
        cells = extract_cells(kinds, kit_root, work)
    orders = {name[len(PREFIX):]: ports for name, ports in logic_spice.port_orders(cells).items()}
    ground, pairs = read_spef(spef)

    body = io.StringIO()
    names = set()
    nodes = node_names(module)

    def spice_name(net):
        if net not in nodes:
            fail("net %s of the extraction is not in the routed netlist" % net)
        return nodes[net]
    # the flow writes the ports in another order than the RTL's, which the parent follows
    with open(args.ports_from) as handle:
        ports = list(json.load(handle)["modules"]["test_controller"]["ports"])
    logic_spice.write_subckt(netlist, "test_controller", orders, body, cell_prefix=PREFIX, ports=ports)
    text = body.getvalue()
    for line in text.splitlines():
        if line.startswith("xg"):
            names.update(line.split()[1:-1])
        elif line.startswith(".subckt"):
            names.update(line.split()[2:])
    loads = ["* wire loads of the routed block, from the flow's extraction (6_final.spef)"]
    for index, net in enumerate(sorted(ground)):
        node = spice_name(net)
        if node not in names:
            fail("the wire of net %s has no node %s in the gate netlist" % (net, node))
        loads.append("cw%d %s vss %.4e" % (index, node, ground[net]))
    for index, (net_a, net_b) in enumerate(sorted(pairs)):
        if pairs[(net_a, net_b)] < 1e-20:
            continue
        for net in (net_a, net_b):
            if spice_name(net) not in names:
                fail("the coupling of net %s has no node in the gate netlist" % net)
        loads.append("cc%d %s %s %.4e" % (index, spice_name(net_a), spice_name(net_b), pairs[(net_a, net_b)]))
    text = text.replace(".ends test_controller", "\n".join(loads) + "\n.ends test_controller")
    text = text.replace("* Generated by scripts/logic_spice.py from the Yosys netlist; do not edit.",
                        "* Generated by scripts/logic_parasitics.py from the flow's routed netlist and its "
                        "extraction, with the kit cells extracted by Magic; do not edit.")
    with open(args.output, "w") as out:
        out.write(text)
        out.write("\n* kit cells extracted by Magic from the kit's GDS\n")
        out.write(cells)
    total_ground = sum(ground.values())
    total_coupling = sum(pairs.values())
    print("logic_parasitics: %d cells of %d kinds, %d nets, %.1f fF to ground and %.1f fF between nets"
          % (len(module["cells"]), len(kinds), len(ground), total_ground * 1e15, total_coupling * 1e15))
    print("logic_parasitics: wrote " + args.output)
    lines = io.StringIO()
    count = logic_spice.write_flops_at_one(netlist, "test_controller", args.prefix, lines)
    with open(args.flops_at_one, "w") as out:
        out.write(lines.getvalue().replace("scripts/logic_spice.py from the Yosys netlist",
                                         "scripts/logic_parasitics.py from the flow's routed netlist"))
    print("logic_parasitics: wrote %s for %d flip-flops" % (args.flops_at_one, count))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        fail(str(error))
