"""Merges the parallel units of an extracted netlist into one instance each, for simulation.

The drawn core holds its chargers and trim legs as rows of 1 um units, and Magic extracts every
unit as its own transistor. Units that share all four nets, the model and every size are one
device to the circuit. Each group becomes one instance, in the place of its first unit, with m
set to the sum of the units' m and with the mean of their junction areas and perimeters over
those m, so that the totals stay as extracted. A unit drawn with drain and source swapped joins its group with
its junctions swapped too. Capacitors, MIM units and every other line pass unchanged.

    python3 layout/merge_parallel.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
MOS_NAMED = re.compile(r"^X\S*\s.*\bsg13_(lv|hv)_[np]mos\b", re.IGNORECASE)
PARAM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
JUNCTIONS = ("ad", "as", "pd", "ps")
OTHER_END = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its suffix, such as 0.34p or 2.68u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse(line):
    """(name, (d, g, s, b), model, {param: text}) of a transistor line, or None for any other line."""
    match = MOS.match(line)
    if not match:
        if MOS_NAMED.match(line):
            raise ValueError(f"a transistor line that could not be read: {line!r}")
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    params = {}
    for item in rest.split():
        pair = PARAM.match(item)
        if not pair:
            raise ValueError(f"a transistor parameter that could not be read: {item!r} in {line!r}")
        params[pair.group(1).lower()] = pair.group(2)
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"a transistor without {key}: {line!r}")
    for key, value in params.items():
        if key in JUNCTIONS or key in ("w", "l", "m"):
            number(value)
    return name, (drain, gate, source, bulk), model.lower(), params


def joined_lines(text):
    """The lines of a netlist with SPICE continuation lines joined to the line before them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merged_line(units):
    """One instance line for a group of parallel units."""
    name, nets, model, params = units[0]
    params = dict(params)
    counts = [number(unit[3].get("m", "1")) for unit in units]
    for key in JUNCTIONS:
        if key in params:
            total = sum(count * number(unit[3].get(key, "0")) for count, unit in zip(counts, units))
            params[key] = f"{total / sum(counts):.9g}"
    params["m"] = f"{sum(counts):g}"
    return " ".join([name, *nets, model, *(f"{key}={value}" for key, value in params.items())])


def merge(text):
    """The netlist with the parallel units of each subcircuit merged, and the transistor counts before and after."""
    out, groups = [], {}
    before = 0
    inside = False

    def close():
        for index, item in enumerate(out):
            if isinstance(item, tuple):
                out[index] = merged_line(groups[item])
        groups.clear()

    for line in joined_lines(text):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError("a .subckt inside another")
            inside = True
        elif lower.startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            close()
            inside = False
        device = parse(line)
        if device is None:
            out.append(line)
            continue
        if not inside:
            raise ValueError(f"a transistor outside a subcircuit: {line!r}")
        before += 1
        name, (drain, gate, source, bulk), model, params = device
        if drain > source:
            # the same device seen from its other end: drain and source swap, with their junctions
            drain, source = source, drain
            params = {OTHER_END.get(key, key): value for key, value in params.items()}
        sizes = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTIONS and key != "m"))
        key = (drain, gate, source, bulk, model, sizes)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append((name, (drain, gate, source, bulk), model, params))
    if inside:
        raise ValueError("a .subckt without .ends")
    return "\n".join(out) + "\n", before, sum(parse(line) is not None for line in out)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    merged, before, after = merge(text)
    if before == 0:
        raise SystemExit(f"{source}: no transistor found")
    target.write_text(f"* {target.name}: generated by layout/merge_parallel.py from {source.name}\n" + merged)
    print(f"{target}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
