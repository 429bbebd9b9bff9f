"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a multi-finger device as a device of its own, which triples the
number of model evaluations in a transient. Fingers of the same model, width and length on the
same four nets become one device with m set to their count and the mean of their junction areas
and perimeters, so the totals stay the same and the kit's mismatch model, which scales with m,
still sees the whole gate area. Devices whose four terminals sit on one net carry no current and
are dropped. Capacitors and every other line pass unchanged.

A device with a terminal on a net that starts with a --keep prefix is written as extracted, so
each of its fingers draws its own width and length mismatch, which m copies would share.
--name writes the subcircuit under another name with the same ports.

usage: merge.py [--keep PREFIX]... [--name SUBCKT] EXTRACTED MERGED
"""
import argparse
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


def merge(lines, keep=()):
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
        for field in SUMMED:
            value(parameters.get(field, "0"))
        if len({drain, gate, source, bulk}) == 1:
            continue
        if any(net.startswith(prefix) for net in (drain, gate, source, bulk) for prefix in keep):
            out.append(line.rstrip("\n"))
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


def check_prefixes(lines, keep):
    nets = {net for found in map(device, lines) if found for net in found[1]}
    for prefix in keep:
        if not any(net.startswith(prefix) for net in nets):
            raise NetlistError(f"no device on a net that starts with {prefix!r}")


def rename(lines, name):
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise NetlistError(f"{len(heads)} subcircuits and {len(ends)} ends; can rename only one")
    head = lines[heads[0]].split()
    if len(head) < 2:
        raise NetlistError("subcircuit without a name")
    lines[heads[0]] = " ".join([head[0], name] + head[2:])
    lines[ends[0]] = f".ends {name}"
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="merge.py", description=__doc__.splitlines()[0])
    parser.add_argument("--keep", action="append", default=[], metavar="PREFIX")
    parser.add_argument("--name", metavar="SUBCKT")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.extracted) as source:
            lines = source.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.extracted}: no subcircuit")
        check_prefixes(lines, args.keep)
        text = merge(lines, args.keep)
        if args.name:
            text = rename(text, args.name)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as target:
        target.write("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
