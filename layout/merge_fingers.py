import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")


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
