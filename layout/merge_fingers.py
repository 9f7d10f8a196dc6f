import math
import sys
from collections import OrderedDict, defaultdict

SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short transistor line: {line}")
    name, drain, gate, source, body, model = fields[:6]
    values = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"value {value!r} in: {line}") from error
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"no {key} in: {line}")
    return name, drain, gate, source, body, model, values


def is_mos(line):
    fields = line.split()
    return len(fields) > 5 and line[:1] in "Xx" and "fet" in fields[5]


def junctions(lines):
    """Drain and source junction area and perimeter on each net, over every transistor."""
    totals = defaultdict(lambda: [0.0, 0.0])
    for line in lines:
        if is_mos(line):
            _, drain, _, source, _, _, values = parse_mos(line)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                totals[net][0] += values.get(area, 0.0)
                totals[net][1] += values.get(perimeter, 0.0)
    return totals


def check_junctions(before, after):
    """Fails unless every net keeps its junctions, within the printed precision."""
    first, second = junctions(before), junctions(after)
    for net in set(first) | set(second):
        for old, new in zip(first[net], second[net]):
            if not math.isclose(old, new, rel_tol=1e-5, abs_tol=1e-6):
                raise NetlistError(f"junctions on net {net} change from {first[net]} to {second[net]}")


# Magic extracts every finger as its own transistor, which makes the transient benches about eight
# times slower. Fingers in parallel (same model, length, finger width, gate, body and the same pair
# of source and drain nets) become one device with nf fingers and the summed width and junctions,
# as the schematic draws it. Capacitors and resistors pass through unchanged.
def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no subcircuit")
    groups = OrderedDict()
    out = []
    for line in lines:
        if not is_mos(line):
            out.append(line)
            continue
        name, drain, gate, source, body, model, values = parse_mos(line)
        fingers = int(values.get("nf", 1))
        key = (model, values["l"], values["w"] / fingers, gate, body, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "body": body, "model": model, "l": values["l"], "nf": 0,
                           **{field: 0.0 for field in SUMMED}}
            out.append(key)
        group = groups[key]
        group["nf"] += fingers
        # A finger written with drain and source the other way round brings its drain junction to
        # the group's source net, so its ad/pd and as/ps trade places.
        if drain != source and drain == group["source"]:
            values = {**values, **{field: values.get(other, 0.0) for field, other in SWAPPED.items()}}
        for field in SUMMED:
            group[field] += values.get(field, 0.0)
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        g = groups[item]
        text_out.append(
            f"{g['name']} {g['drain']} {g['gate']} {g['source']} {g['body']} {g['model']}"
            f" ad={g['ad']:.6g} pd={g['pd']:.6g} as={g['as']:.6g} ps={g['ps']:.6g}"
            f" w={g['w']:.6g} l={g['l']:.6g} nf={g['nf']}")
    check_junctions(lines, text_out)
    return "\n".join(text_out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            merged = merge(source.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
