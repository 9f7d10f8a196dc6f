import re
import sys

from merge_fingers import NetlistError, logical_lines

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RULE = re.compile(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+(\S+)\s*$")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def read_coefficient(path):
    """The kit's metal4-to-metal3 overlap capacitance in aF/um2, from the first (nominal) extract rule."""
    try:
        with open(path) as handle:
            for line in handle:
                match = RULE.match(line)
                if match:
                    return float(match.group(1))
    except (OSError, ValueError) as error:
        raise NetlistError(f"{path}: {error}") from error
    raise NetlistError(f"{path}: no metal4-to-metal3 overlap rule")


def capacitance(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([afpnu]?)", text)
    if not match:
        raise NetlistError(f"capacitance {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def plates(lines, coefficient):
    """The overlap that Magic puts between the plates of each MIM, by pair of nets."""
    overlap = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or line[:1] not in "Xx" or fields[3] != MIM_MODEL:
            continue
        values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        try:
            area = float(values["w"]) * float(values["l"])
        except (KeyError, ValueError) as error:
            raise NetlistError(f"no size in: {line}") from error
        if len(values) != len(fields) - 4 or set(values) - {"w", "l"}:
            raise NetlistError(f"unexpected fields in: {line}")
        pair = frozenset(fields[1:3])
        overlap[pair] = overlap.get(pair, 0.0) + area * coefficient * 1e-18
    if not overlap:
        raise NetlistError("no MIM capacitor")
    return overlap


# The kit orders the MIM plate's plane above metal5, so Magic never counts the top plate as a shield
# between metal4 and metal3 and extracts their whole overlap inside every MIM, which the plate
# screens and the MIM model already holds. Each MIM's plate area times the kit's own coefficient is
# taken off the one capacitor between its two nets; every other line passes through unchanged.
def remove_overlap(text, coefficient):
    lines = logical_lines(text)
    overlap = plates(lines, coefficient)
    found = {}
    out = []
    for line in lines:
        fields = line.split()
        pair = frozenset(fields[1:3]) if line[:1] in "Cc" and len(fields) == 4 else None
        if pair not in overlap:
            out.append(line)
            continue
        if pair in found:
            raise NetlistError(f"two capacitors between {' and '.join(sorted(pair))}")
        before = capacitance(fields[3])
        after = before - overlap[pair]
        if after < 0:
            raise NetlistError(f"{fields[0]} holds {before:.4g} F, less than the plate overlap {overlap[pair]:.4g} F")
        found[pair] = (fields[0], before, after)
        out.append(f"{fields[0]} {fields[1]} {fields[2]} {after:.6g}")
    missing = [" and ".join(sorted(pair)) for pair in overlap if pair not in found]
    if missing:
        raise NetlistError(f"no capacitor between {', '.join(missing)}")
    return "\n".join(out) + "\n", found


def main(argv):
    if len(argv) != 4:
        print("usage: mim_overlap.py TECH EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        coefficient = read_coefficient(argv[1])
        with open(argv[2]) as source:
            text, found = remove_overlap(source.read(), coefficient)
    except (OSError, NetlistError) as error:
        print(f"mim_overlap: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as target:
        target.write(text)
    for name, before, after in found.values():
        print(f"mim_overlap: {name} {before * 1e15:.3f} fF -> {after * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
