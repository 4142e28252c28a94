#!/usr/bin/env python3
"""Join the fingers of each transistor in a Magic extraction into one multi-finger device."""

# Magic writes every finger as its own device, which triples the device count of the drawn cells and the
# cost of every transient that uses them. Junction areas are summed on the net they sit on; every other
# line, the parasitic capacitors among them, is kept as it is.

import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(text):
    lines, groups = [], {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MODELS:
            drain, gate, source, bulk, model = fields[1:6]
            params = dict(item.split("=", 1) for item in fields[6:])
            if "nf" in params or "ng" in params or params.get("m", "1") != "1":
                raise ValueError(f"already a multi-finger device: {line}")
            # other parameters (pre_layout=0 above all, which drops the model's own overlap and fringe
            # estimates) pass through, so they must agree among the fingers
            extra = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")))
            key = (tuple(sorted((drain, source))), gate, bulk, model, params["l"], extra)
            if key not in groups:
                groups[key] = []
                lines.append(key)
            groups[key].append((drain, source, params))
        else:
            lines.append(line)

    out, count = [], 0
    for item in lines:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        drain, source, _ = fingers[0]
        area, perimeter = {}, {}
        for finger_drain, finger_source, params in fingers:
            for net, a, p in ((finger_drain, "ad", "pd"), (finger_source, "as", "ps")):
                area[net] = area.get(net, 0.0) + value(params[a])
                perimeter[net] = perimeter.get(net, 0.0) + value(params[p])
        if drain == source:
            ad = as_ = area[drain] / 2
            pd = ps = perimeter[drain] / 2
        else:
            ad, as_, pd, ps = area[drain], area[source], perimeter[drain], perimeter[source]
        width = sum(value(params["w"]) for _, _, params in fingers)
        count += 1
        _, gate, bulk, model, length, extra = item
        tail = "".join(f" {k}={v}" for k, v in extra)
        out.append(f"XM{count} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length} ng={len(fingers)} "
                   f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}{tail}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    with open(sys.argv[1]) as source:
        text = source.read()
    with open(sys.argv[2], "w") as target:
        target.write(merge(text))


if __name__ == "__main__":
    main()
