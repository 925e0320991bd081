"""Magic's extracted marxo_ana with each transistor's parallel fingers merged into one instance.

Magic extracts every gate finger as a transistor of its own, so T1's forty fingers and the tail's six units
become 52 instances that ngspice evaluates one by one, and osc ran about twice as long on that netlist as on
the schematic. Fingers in parallel (same model, gate, bulk, length and width, the same two diffusion nets in
either order) become one finger with the kit's multiplier m, and the finger's junction areas and perimeters
are the group's means, each side's going with its own net. The junction model is linear in them, and the
kit's mismatch scales with m w l, so the instance simulates exactly as its fingers do (rn the same to
1e-9 at tt) and its one mismatch draw has the spread of their sum. Fingers merged into ng instead would
not: the models' finger handling read 1.2 to 1.4% more negative resistance at the four corners. A
transistor with all four terminals on one net (a shorted dummy) carries no current and is left out, as LVS
leaves it out. Every other line, the wiring capacitances too, is kept as it is.

    python3 layout/merge_fingers.py build/extracted/marxo_ana.spice build/extracted/marxo_ana_merged.spice
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mos(number, fields):
    """Name, drain, gate, source, bulk, model and its parameters, or None for a line that is no transistor."""
    if len(fields) < 6 or not fields[0][:1] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    where = f"line {number} ({fields[0]})"
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: '{field}' is not a parameter")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    if "m" in params and value(params["m"], where) != 1:
        raise NetlistError(f"{where}: m={params['m']}, which the merge does not read")
    if value(params.get("ng", "1"), where) != 1:
        raise NetlistError(f"{where}: ng={params['ng']}; the merge reads single fingers")
    sums = {key: value(params[key], where) for key in SUMMED}
    drain, gate, source, bulk = fields[1:5]
    return dict(name=fields[0], drain=drain, gate=gate, source=source, bulk=bulk, model=fields[5],
                l=value(params["l"], where), count=1, sums=sums, rest={k: v for k, v in params.items()
                                                                         if k not in SUMMED + ("l", "ng", "m")})


def oriented(mos):
    """The device with its diffusion nets in name order, so fingers drawn either way round meet."""
    if mos["drain"] <= mos["source"]:
        return mos
    sums = dict(mos["sums"])
    sums["ad"], sums["as"] = mos["sums"]["as"], mos["sums"]["ad"]
    sums["pd"], sums["ps"] = mos["sums"]["ps"], mos["sums"]["pd"]
    return dict(mos, drain=mos["source"], source=mos["drain"], sums=sums)


def group_key(mos):
    return (mos["model"], mos["gate"], mos["bulk"], mos["drain"], mos["source"], f"{mos['l']:.6g}",
            f"{mos['sums']['w']:.6g}", tuple(sorted(mos["rest"].items())))


def format_mos(mos):
    count = mos["count"]
    mean = {key: total / count for key, total in mos["sums"].items()}
    rest = "".join(f" {key}={text}" for key, text in sorted(mos["rest"].items()))
    multiplier = f" m={count}" if count > 1 else ""
    return (f"{mos['name']} {mos['drain']} {mos['gate']} {mos['source']} {mos['bulk']} {mos['model']}"
            f" w={mean['w']:.6g} l={mos['l']:.6g} ad={mean['ad']:.6g} as={mean['as']:.6g}"
            f" pd={mean['pd']:.6g} ps={mean['ps']:.6g}{rest}{multiplier}")


def merge(text):
    """The merged netlist and a count of transistors before, after and dropped as shorted dummies."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    order = []
    before = dropped = 0
    for number, line in lines:
        mos = parse_mos(number, line.split())
        if mos is None:
            order.append(line)
            continue
        before += 1
        if len({mos["drain"], mos["gate"], mos["source"], mos["bulk"]}) == 1:
            dropped += 1
            continue
        mos = oriented(mos)
        key = group_key(mos)
        if key in groups:
            merged = groups[key]
            merged["count"] += 1
            for name in SUMMED:
                merged["sums"][name] += mos["sums"][name]
        else:
            groups[key] = dict(mos, sums=dict(mos["sums"]))
            order.append(key)
    if before == 0:
        raise NetlistError("no transistor in the netlist")
    out = [format_mos(groups[item]) if isinstance(item, tuple) else item for item in order]
    return "\n".join(out) + "\n", (before, len(groups), dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        merged, (before, after, dropped) = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by layout/merge_fingers.py from {args.extracted}: {before} transistors,"
              f" {after} after merging parallel fingers, {dropped} shorted dummies left out\n")
    with open(args.merged, "w") as handle:
        handle.write(header + merged)
    print(header.strip("* \n"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
