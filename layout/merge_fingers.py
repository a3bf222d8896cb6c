# Finger merge of the extracted slice

import re
import sys

AREAS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(ValueError):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)", text.lower())
    if not match:
        raise MergeError(f"{where}: cannot read the value {text}")
    return float(match[1]) * SUFFIXES[match[2]]


def device(line, where):
    """Terminals, model and parameters of one extracted MOS line."""
    words = line.split()
    values = [word for word in words[1:] if "=" not in word]
    if len(values) != 5:
        raise MergeError(f"{where}: expected four terminals and a model in '{line}'")
    drain, gate, source, bulk, model = values
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise MergeError(f"{where}: {words[0]} has no {key}")
    extra = set(parameters) - {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}
    if extra:
        raise MergeError(f"{where}: {words[0]} has parameters this merge does not carry: {' '.join(sorted(extra))}")
    sizes = {key: number(parameters[key], f"{where}, {key}") for key in ("w", "l", "ad", "as", "pd", "ps")}
    return words[0], drain, gate, source, bulk, model, sizes, parameters.get("pre_layout")


def merge(lines):
    """Join the fingers that Magic extracts one by one into one device of ng fingers each.

    Fingers in parallel share gate, bulk, model and length, and their drain and source nets
    in either order. Widths and junction areas add up, and every capacitor and net is kept.
    """
    groups, order, others = {}, [], []
    for number_of_line, line in enumerate(lines, 1):
        where = f"line {number_of_line}"
        if line[:1].lower() != "x" or not re.search(r"\bsg13_lv_[np]mos\b", line):
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, sizes, pre_layout = device(line, where)
        pair = tuple(sorted((drain, source)))
        key = (model, gate, bulk, pair, round(sizes["l"] * 1e12))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "fingers": 0, "pre_layout": pre_layout,
                           **{k: 0.0 for k in ("w", "ad", "as", "pd", "ps")}, "l": sizes["l"]}
            order.append(key)
            others.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["w"] += sizes["w"]
        flipped = drain != group["drain"]
        for area in ("ad", "as", "pd", "ps"):
            group[AREAS[area] if flipped else area] += sizes[area]

    merged = []
    for item in others:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        fields = [f"XM{order.index(item)}", group["drain"], gate, group["source"], bulk, model,
                  f"w={group['w'] * 1e6:.6g}u", f"l={group['l'] * 1e6:.6g}u", f"ng={group['fingers']}",
                  f"ad={group['ad'] * 1e12:.6g}p", f"as={group['as'] * 1e12:.6g}p",
                  f"pd={group['pd'] * 1e6:.6g}u", f"ps={group['ps'] * 1e6:.6g}u"]
        if group["pre_layout"] is not None:
            fields.append(f"pre_layout={group['pre_layout']}")
        merged.append(" ".join(fields))
    return merged, sum(group["fingers"] for group in groups.values()), len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = sys.argv[1:]
    with open(source) as netlist:
        lines = netlist.read().splitlines()
    try:
        merged, fingers, devices = merge(lines)
    except MergeError as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    if not fingers:
        sys.exit(f"merge_fingers: {source} holds no sg13_lv MOS device")
    with open(target, "w") as netlist:
        netlist.write("* fingers joined by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")
    print(f"merge_fingers: {fingers} fingers of {source} joined into {devices} devices, written to {target}")


if __name__ == "__main__":
    main()
