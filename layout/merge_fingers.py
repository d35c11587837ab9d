#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py   Parallel fingers of an extracted netlist merged
# ==============================================================================
"""Usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED

Magic lists every finger of a drawn transistor as its own device, so the
drawn VCO core simulates about four times slower than its schematic. Fingers
that share all four nets, the model, w and l are written as one instance with
m and mult set to their count; m scales the currents and charges, and mult
scales the kit's mismatch to that of the fingers' total area. Junction areas
and perimeters are averaged over the fingers, which keeps their sums, so the
merged netlist is the same circuit. Devices whose four terminals are one net
are dropped, and capacitors between the same two nets are summed. A merged
set takes the name of the schematic's device when exactly one device there
has its nets, model and length and the set's total width, so that benches
can probe it by name.
"""

import sys

MOS_FIELDS = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    """A line of the extracted netlist is not understood."""


# ==============================================================================
# Reading
# ==============================================================================
def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parameters(words, number):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {number}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: '{word}' has no number") from None
    return values


def capacitance(word, number):
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    text = word.lower()
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise NetlistError(f"line {number}: '{word}' is not a capacitance") from None


def schematic_devices(text):
    """Transistors of the first subcircuit of a schematic, by name."""
    devices = {}
    inside = False
    for number, line in logical_lines(text):
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "xX" and len(words) >= 6 and "fet" in words[5]:
            values = parameters(words[6:], number)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"schematic line {number}: transistor without w or l")
            drain, gate, source, body_net, model = words[1:6]
            devices[words[0]] = (frozenset((drain, source)), gate, body_net, model,
                                 values["l"], values["w"])
    if not inside:
        raise NetlistError("no .subckt in the schematic")
    return devices


def schematic_name(key, count, devices):
    drain, gate, source, body_net, model, width, length = key
    found = [name for name, (regions, g, b, m, l, w) in devices.items()
             if regions == frozenset((drain, source)) and g == gate and b == body_net
             and m == model and abs(l - length) < 1e-6
             and abs(w - count * width) <= 0.01 * w]
    return found[0] if len(found) == 1 else None


# ==============================================================================
# Merging
# ==============================================================================
def merge(text, schematic=None):
    lines = logical_lines(text)
    header, body, footer = [], [], []
    state = "header"
    for number, line in lines:
        words = line.split()
        if state == "header":
            header.append(line)
            if words and words[0].lower() == ".subckt":
                state = "body"
        elif state == "body":
            if words and words[0].lower() == ".ends":
                footer.append(line)
                state = "footer"
            else:
                body.append((number, line, words))
        else:
            footer.append(line)
    if state != "footer":
        raise NetlistError("no complete .subckt in the netlist")

    fingers = {}
    caps = {}
    others = []
    for number, line, words in body:
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) != 4:
                raise NetlistError(f"line {number}: capacitor needs two nets and a value")
            a, b = sorted(words[1:3])
            if a != b:
                caps[(a, b)] = caps.get((a, b), 0.0) + capacitance(words[3], number)
        elif kind == "x" and len(words) >= 6 and "fet" in words[5]:
            drain, gate, source, body_net, model = words[1:6]
            values = parameters(words[6:], number)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"line {number}: transistor without w or l")
            if drain == gate == source == body_net:
                continue
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            key = (drain, gate, source, body_net, model, values["w"], values["l"])
            entry = fingers.setdefault(key, {"count": 0, **{f: 0.0 for f in MOS_FIELDS}})
            entry["count"] += 1
            for field in MOS_FIELDS:
                entry[field] += values.get(field, 0.0)
        elif kind == "x" and len(words) >= 4:
            others.append(line)
        else:
            raise NetlistError(f"line {number}: '{line.strip()}' is not understood")

    devices = schematic_devices(schematic) if schematic is not None else {}
    out = list(header)
    names = {line.split()[0].lower() for line in others}
    for index, (key, entry) in enumerate(fingers.items()):
        drain, gate, source, body_net, model, width, length = key
        count = entry["count"]
        name = schematic_name(key, count, devices) or f"XF{index}"
        if name.lower() in names:
            raise NetlistError(f"two merged devices would be named {name}")
        names.add(name.lower())
        junctions = " ".join(f"{field}={entry[field] / count:.6g}" for field in MOS_FIELDS)
        out.append(f"{name} {drain} {gate} {source} {body_net} {model} {junctions} "
                   f"w={width:g} l={length:g} mult={count} m={count}")
    out.extend(others)
    for index, ((a, b), value) in enumerate(caps.items()):
        out.append(f"CM{index} {a} {b} {value:.6g}")
    out.extend(footer)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        with open(argv[2]) as handle:
            schematic = handle.read()
        merged = merge(text, schematic)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    note = f"* generated by layout/merge_fingers.py from {argv[1]}; do not edit\n"
    with open(argv[3], "w") as handle:
        handle.write(note + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
