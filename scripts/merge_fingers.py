"""Merge the fingers that Magic extracts one by one back into multi-finger transistors.

Magic writes every gate stripe of a PCell as a transistor of its own. Fingers that share gate,
bulk, length, width and both diffusion nets are one device in parallel, so they are joined into
one instance with ng fingers, their widths and junction areas and perimeters summed side by side.
Every other line, capacitors and resistors included, is copied as it stands.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JOINED = ("ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(text):
    pairs = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {item!r}")
        pairs[name.lower()] = value
    for name in ("w", "l", *JOINED):
        if name not in pairs:
            raise ValueError(f"transistor without {name}")
    if pairs.get("ng", "1") != "1" or pairs.get("m", "1") != "1":
        raise ValueError("transistor already has ng or m")
    return pairs


def lines_of(text):
    """Netlist lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def merge(text):
    out, groups, order = [], {}, []
    for line in lines_of(text):
        match = MOS.match(line)
        if not match:
            if line.lower().startswith(".ends"):
                out += [render(groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        pairs = parameters(rest)
        key = (model.lower(), gate, bulk, pairs["l"], pairs["w"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "model": model, "d": drain, "g": gate, "s": source, "b": bulk,
                           "pairs": pairs, "count": 0, "sums": {side: 0.0 for side in JOINED}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        same = drain == group["d"]
        group["sums"]["ad"] += number(pairs["ad"] if same else pairs["as"])
        group["sums"]["as"] += number(pairs["as"] if same else pairs["ad"])
        group["sums"]["pd"] += number(pairs["pd"] if same else pairs["ps"])
        group["sums"]["ps"] += number(pairs["ps"] if same else pairs["pd"])
    if order:
        raise ValueError("transistors outside a subcircuit")
    return "\n".join(out) + "\n"


def render(group):
    pairs = dict(group["pairs"])
    count = group["count"]
    pairs["w"] = f"{number(pairs['w']) * count:.6g}"
    pairs["ng"] = str(count)
    for side in JOINED:
        pairs[side] = f"{group['sums'][side]:.6g}"
    text = " ".join(f"{name}={value}" for name, value in pairs.items())
    return f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} {text}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    try:
        text = merge(args.source.read_text())
    except (OSError, ValueError) as trouble:
        sys.exit(f"merge_fingers: {args.source}: {trouble}")
    args.target.write_text(text)


if __name__ == "__main__":
    main()
