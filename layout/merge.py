"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a multi-finger device as a device of its own, which triples the
number of model evaluations in a transient. Fingers of the same model, width and length on the
same four nets become one device with m set to their count and the mean of their junction areas
and perimeters, so the totals stay the same and the kit's mismatch model, which scales with m,
still sees the whole gate area. Devices whose four terminals sit on one net carry no current and
are dropped. Capacitors and every other line pass unchanged.

usage: merge.py EXTRACTED MERGED
"""
import re
import sys

SUMMED = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"unreadable value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def device(line):
    """(name, nets, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0].upper() != "X" or len(fields) < 6 or "=" in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable device line: {line.strip()}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    merged = {}
    out = []
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{name}: no w or l")
        if "m" in parameters or value(parameters.get("ng", "1")) != 1:
            raise NetlistError(f"{name}: already merged")
        if len({drain, gate, source, bulk}) == 1:
            continue
        if source < drain:
            drain, source = source, drain
            for left, right in (("ad", "as"), ("pd", "ps")):
                parameters[left], parameters[right] = parameters.get(right, "0"), parameters.get(left, "0")
        others = tuple(sorted((key, text) for key, text in parameters.items()
                              if key not in SUMMED + ("ng",)))
        key = (model, drain, gate, source, bulk, others)
        sums = [value(parameters.get(field, "0")) for field in SUMMED]
        if key not in merged:
            merged[key] = [name, 1] + sums
            out.append(key)
        else:
            entry = merged[key]
            entry[1] += 1
            entry[2:] = [total + extra for total, extra in zip(entry[2:], sums)]
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, drain, gate, source, bulk, others = item
            name, fingers, *sums = merged[item]
            fields = [name, drain, gate, source, bulk, model]
            fields += [f"{key}={text}" for key, text in others]
            fields += [f"{field}={total / fingers:.6g}" for field, total in zip(SUMMED, sums)]
            if fingers > 1:
                fields.append(f"m={fingers}")
            text.append(" ".join(fields))
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            lines = source.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no subcircuit")
        text = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
