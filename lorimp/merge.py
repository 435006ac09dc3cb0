"""The extracted core with its parallel fingers written as one device each.

Magic extracts every finger of a wide transistor as a device of its own, so the drawn
core has 357 transistors where the schematic has about 120, and each transient
spends most of its time evaluating them. Fingers that share all four nets, the model,
W, L and the diffusion of each side are one device k times over. They are written as
one instance with m = k, which multiplies its current and charge, and mult = k, which
the kit's models use to scale the mismatch of the threshold as 1/sqrt(l*w*mult), as
for k independent fingers in parallel. Every other line, the wiring capacitance too,
is kept as it is.
"""

import argparse
import sys
from pathlib import Path

# diffusion parameters of each side of a device, which swap with drain and source
DRAIN_SIDE = ("ad", "pd")
SOURCE_SIDE = ("as", "ps")


class NetlistError(ValueError):
    """A device line that the merge cannot read."""


def joined(text):
    """The netlist's lines with continuation lines joined to their first line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """Name, nets, model and parameters of a transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 7 or fields[0][0] not in "Xx" or "fet" not in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in: {line}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"a device that is already multiplied: {line}")
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"a transistor without w and l: {line}")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": fields[5], "parameters": parameters}


def key(part):
    """What parallel fingers share, with drain and source in a fixed order."""
    parameters = dict(part["parameters"])
    drain, source = part["drain"], part["source"]
    if source < drain:
        drain, source = source, drain
        for near, far in zip(DRAIN_SIDE, SOURCE_SIDE):
            parameters[near], parameters[far] = parameters.get(far), parameters.get(near)
    return (part["model"], drain, part["gate"], source, part["bulk"],
            tuple(sorted((name, value) for name, value in parameters.items() if value is not None)))


def merge(text):
    """The netlist text with parallel identical fingers merged, and the device counts."""
    lines = joined(text)
    groups = {}
    for index, line in enumerate(lines):
        part = device(line)
        if part is not None:
            groups.setdefault(key(part), []).append((index, part))
    written = {}
    for members in groups.values():
        index, first = members[0]
        count = len(members)
        fields = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"],
                  first["model"]]
        fields += [f"{name}={value}" for name, value in first["parameters"].items()]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        written[index] = " ".join(fields)
        for other, _ in members[1:]:
            written[other] = None
    out = []
    for index, line in enumerate(lines):
        if index in written:
            if written[index] is not None:
                out.append(written[index])
        else:
            out.append(line)
    fingers = sum(len(members) for members in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="Magic's extracted netlist (signoff extract)")
    parser.add_argument("target", help="the merged netlist to write")
    args = parser.parse_args()
    source = Path(args.source)
    if not source.is_file():
        print(f"merge failed: {source} is missing; run signoff extract first", file=sys.stderr)
        return 1
    try:
        text, fingers, devices = merge(source.read_text())
    except NetlistError as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge failed: {source} holds no transistor", file=sys.stderr)
        return 1
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by python3 -m lorimp.merge from {source.name}: "
                      f"{fingers} fingers as {devices} devices\n" + text)
    print(f"{target}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
