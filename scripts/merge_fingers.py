#!/usr/bin/env python3
"""Reduce Magic's extracted netlist to what the carrier benches need: one device for each set of parallel
fingers, one resistor for each chain of resistor pieces, and no coupling capacitor under 0.5 fF."""

import argparse
import re
import sys
from collections import OrderedDict, defaultdict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\S+)\s+(.*)$", re.I)
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SMALLEST_COUPLING = 0.5e-15


def parameters(text):
    return OrderedDict((key.lower(), value) for key, value in re.findall(r"(\w+)=(\S+)", text))


def merge_fingers(lines):
    """Group transistors by model, length, gate, body and the unordered pair of drain and source."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()

        # keep the source on the body's net where one of the two is, as the schematic writes it
        if drain == body and source != body:
            drain, source = source, drain
        values = parameters(rest)
        key = (model, values.get("l"), gate, body, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = dict(name=name, drain=drain, source=source, values=dict.fromkeys(SUMMED, 0.0), fingers=0)
            kept.append(key)
        group = groups[key]
        for field in SUMMED:
            group["values"][field] += float(values.get(field, 0))
        group["fingers"] += int(float(values.get("nf", 1)))

    # write each group where its first finger stood
    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, length, gate, body, _ = item
        sizes = " ".join(f"{field}={group['values'][field]:.6g}" for field in SUMMED)
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} {sizes} "
                      f"l={length} nf={group['fingers']}")
    return merged, len(groups)


def join_resistors(lines, ports):
    """Join resistor pieces in series through nets that nothing else but capacitors touches."""
    pieces = {}
    touches = defaultdict(int)
    for index, line in enumerate(lines):
        match = RESISTOR.match(line)
        if match:
            pieces[index] = match.groups()
            touches[match.group(2)] += 1
            touches[match.group(3)] += 1
    others = set()
    for index, line in enumerate(lines):
        if line.startswith("X") and index not in pieces:
            others.update(line.split()[1:])
    inner = {net for net, count in touches.items() if count == 2 and net not in others and net not in ports}

    # walk each chain from its first piece to both ends
    ends_of = defaultdict(list)
    for index, (_, a, b, *_rest) in pieces.items():
        ends_of[a].append(index)
        ends_of[b].append(index)
    done, joined, moved = set(), {}, {}
    for index, (name, a, b, body, model, rest) in pieces.items():
        if index in done:
            continue
        chain, ends = {index}, []
        for start in (a, b):
            net, previous = start, index
            while net in inner:
                following = [piece for piece in ends_of[net] if piece != previous][0]
                chain.add(following)
                _, p, q, *_rest = pieces[following]
                net = q if p == net else p
                previous = following
            ends.append(net)
        done |= chain
        length = sum(float(parameters(pieces[piece][5])["l"]) for piece in chain)
        joined[index] = f"{name} {ends[0]} {ends[1]} {body} {model} l={length:.6g}"
        for piece in chain:
            for net in pieces[piece][1:3]:
                if net in inner:
                    moved[net] = ends
    result = []
    for index, line in enumerate(lines):
        if index in joined:
            result.append(joined[index])
        elif index not in pieces:
            result.append(line)
    return result, moved, len(pieces), len(joined)


def reduce_capacitors(lines, moved):
    """Move the capacitance of joined resistor nets to the chain's ends, half to each, and drop small couplings."""
    totals = OrderedDict()
    rest = []
    for line in lines:
        match = CAPACITOR.match(line)
        if not match:
            rest.append(line)
            continue
        _, a, b, value = match.groups()
        shares = [(a, b, float(value))]
        if a in moved:
            shares = [(end, q, share / 2) for (_, q, share) in shares for end in moved[a]]
        if b in moved:
            shares = [(p, end, share / 2) for (p, _, share) in shares for end in moved[b]]
        for p, q, share in shares:
            if p != q:
                key = tuple(sorted((p, q)))
                totals[key] = totals.get(key, 0.0) + share
    kept, dropped = [], 0.0
    for (p, q), value in totals.items():
        grounded = "vss" in (p, q)
        if not grounded and value < SMALLEST_COUPLING:
            dropped += value
            continue
        kept.append(f"C{len(kept)} {p} {q} {value:.6g}")
    body = [line for line in rest if not line.startswith(".ends")]
    return body + kept + [".ends"], len(kept), dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    if not args.source.is_file():
        sys.exit(f"merge_fingers: {args.source} is missing")

    # join continuation lines first, so that every device is one line
    lines = []
    for line in args.source.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    ports = set(header.split()[2:])
    fingers = sum(1 for line in lines if MOS.match(line))
    capacitance = sum(float(match.group(4)) for match in map(CAPACITOR.match, lines) if match)

    # merge fingers, join resistor pieces, then gather and trim the capacitors
    lines, devices = merge_fingers(lines)
    lines, moved, before, after = join_resistors(lines, ports)
    lines, capacitors, dropped = reduce_capacitors(lines, moved)

    args.target.parent.mkdir(parents=True, exist_ok=True)
    note = (f"* Generated by scripts/merge_fingers.py from Magic's extraction: {fingers} fingers in {devices} devices, "
            f"{before} resistor pieces in {after} resistors, {capacitors} capacitors, {dropped * 1e15:.1f} of "
            f"{capacitance * 1e15:.0f} fF dropped as couplings under 0.5 fF.")
    args.target.write_text("\n".join([note] + lines) + "\n")
    print(f"merge_fingers: wrote {args.target}: {fingers} fingers in {devices} devices, {before} resistor pieces "
          f"in {after}, {capacitors} capacitors, {dropped * 1e15:.1f} fF dropped")


if __name__ == "__main__":
    main()
