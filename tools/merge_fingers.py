"""Magic's extraction of a drawn cell, with the parallel fingers of each device written as one instance.

Magic writes one device for every gate finger (the OTA's input pair alone is 48), and ngspice then evaluates
each. A finger array is the same device in parallel: same model, same width and length, the same gate and bulk,
and the same two diffusion nets (the drain and source swap from finger to finger). This writes it as the
schematic does, one instance of the whole width with nf = fingers, whose drain and source carry the total area
and perimeter of that net's diffusions. MIM units in parallel become one instance with m and mult = units.
Capacitors, resistors and every other line pass through unchanged.

The kit's mismatch scales with 1/sqrt(l * w * mult) of an instance, so a merged device must carry its whole
width or its unit count there: with m = fingers alone, the input pair drew the mismatch of one 10/0.5 finger,
and the OTA's offset came out 11 mV over 30 samples against 3.2 mV finger by finger.

    python3 tools/merge_fingers.py build/extracted/imacyc_mdac.spice build/merged/imacyc_mdac.spice
"""

import collections
import pathlib
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d$")
DIFFUSION = ("ad", "pd", "as", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """A line that is not what an extraction holds."""


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def parse_device(line, terminals):
    """(name, nodes, model, {key: text}) of an X line with `terminals` nodes before its model."""
    words = line.split()
    if len(words) < terminals + 2 or "=" in "".join(words[1:terminals + 2]):
        raise NetlistError(f"'{line}' does not have {terminals} nodes and a model")
    values = {}
    for word in words[terminals + 2:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"'{word}' in '{line}' is no key=value")
        values[key.lower()] = value
    return words[0], words[1:terminals + 1], words[terminals + 1], values


def unmultiplied(name, values, multipliers, left_out=()):
    """The sizes that identify a device's group; a device that one of the multipliers already scales fails."""
    if any(number(values.get(key, "1")) != 1 for key in multipliers):
        raise NetlistError(f"{name} is already multiplied")
    return tuple(sorted((key, number(value)) for key, value in values.items() if key not in (*multipliers, *left_out)))


def merge_subcircuit(lines):
    """The body of one .subckt with its parallel devices merged, in the order of each group's first finger."""
    groups = collections.OrderedDict()
    passed = []
    for line in lines:
        words = line.split()
        model = next((word for word in words[1:] if "=" not in word and (MOS.match(word) or MIM.match(word))), None)
        if not words or not words[0][0] in "Xx" or model is None:
            passed.append(line)
            continue
        if MOS.match(model):
            name, (drain, gate, source, bulk), model, values = parse_device(line, 4)
            for key in ("w", "l", *DIFFUSION):
                if key not in values:
                    raise NetlistError(f"{name} has no {key}")
                number(values[key])
            fixed = unmultiplied(name, values, ("m", "nf", "mult"), DIFFUSION)
            key = ("mos", model, gate, bulk, *sorted((drain, source)), fixed)
            groups.setdefault(key, []).append((drain, source, values))
        else:
            name, nodes, model, values = parse_device(line, 2)
            fixed = unmultiplied(name, values, ("m", "mult"))
            groups.setdefault(("mim", model, *nodes, fixed), []).append(values)
    merged = []
    for index, (key, members) in enumerate(groups.items()):
        count = len(members)
        if key[0] == "mim":
            _, model, top, bottom, _ = key
            sizes = " ".join(f"{name}={value}" for name, value in members[0].items() if name not in ("m", "mult"))
            merged.append(f"XM{index} {top} {bottom} {model} {sizes} m={count} mult={count}")
            continue
        _, model, gate, bulk, first, second, fixed = key
        area, perimeter = collections.defaultdict(float), collections.defaultdict(float)
        for drain, source, values in members:
            area[drain] += number(values["ad"])
            perimeter[drain] += number(values["pd"])
            area[source] += number(values["as"])
            perimeter[source] += number(values["ps"])
        sizes = dict(fixed)
        width = sizes.pop("w") * count
        rest = " ".join(f"{name}={value:.6g}" for name, value in sizes.items())
        merged.append(f"XM{index} {first} {gate} {second} {bulk} {model} ad={area[first]:.6g} pd={perimeter[first]:.6g} "
                      f"as={area[second]:.6g} ps={perimeter[second]:.6g} w={width:.6g} {rest} nf={count}")
    return merged + passed


def merge(text):
    """The netlist with every .subckt merged; continuation lines are joined first."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise NetlistError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out, body, inside = [], [], False
    for line in joined:
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if inside:
                raise NetlistError("a .subckt inside a .subckt")
            inside, body = True, []
            out.append(line)
        elif head == ".ends":
            if not inside:
                raise NetlistError(".ends with no .subckt")
            out += merge_subcircuit(body)
            out.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise NetlistError("a .subckt with no .ends")
    if not any(line.split()[:1] == [".subckt"] or line.lower().startswith(".subckt") for line in out):
        raise NetlistError("the netlist holds no .subckt")
    return "\n".join(out) + "\n"


def main(source, target):
    text = pathlib.Path(source).read_text()
    first = text.splitlines()[0] if text else ""
    if not re.match(r"\* \S+, extracted by ", first):
        raise NetlistError(f"{source} does not start as signoff's extraction does")
    cell = first.split()[1].rstrip(",")
    header = (f"* {cell}, extracted by Magic through signoff extract, with parallel fingers merged by tools/merge_fingers.py\n"
              f"* generated from {source}; do not edit\n")
    pathlib.Path(target).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(target).write_text(header + merge("\n".join(text.splitlines()[1:])))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        main(*sys.argv[1:])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
