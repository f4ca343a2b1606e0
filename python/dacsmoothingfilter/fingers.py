"""Merge the fingers of an extracted netlist into one device each.

Magic writes every gate finger of a drawn transistor as a device of its own, so the
drawn ota reaches ngspice with about ten times the devices of its schematic, and a
filter transient takes ten times as long. Fingers in parallel (the same gate, bulk,
model and length, between the same two nets in either order) are one device with the
summed width, junction areas and perimeters and a finger count, which is how the
schematic gives them. Each merged device takes the drain and source order of its schematic device,
because the models are symmetric but the operating-point search is not: with Magic's order the
stability bench found no operating point. Junctions are summed by net in that order, so a finger
that Magic wrote the other way round gives its ad and pd to the source side. Dummies with all four
terminals on one net are dropped, as LVS drops them. Every other line, capacitors among them, passes
unchanged.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+0-9.eE]+?)(f|p|n|u|m|)$")


def number(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    """Nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split("$", 1)[0].split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"a parameter without a value in {line!r}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in (*SUMMED, "l"):
        if key not in parameters:
            raise ValueError(f"{key} is missing in {line!r}")
    return fields[0], fields[1:5], fields[5], parameters


def schematic_order(lines):
    """Drain and source of each schematic device, by model, gate, bulk, the pair of nets and length."""
    order = {}
    for line in lines:
        device = parse_device(line)
        if device is not None:
            _, (drain, gate, source, bulk), model, parameters = device
            key = (model, gate, bulk, frozenset((drain, source)), number(parameters["l"]))
            order.setdefault(key, (drain, source))
    return order


def merge(lines, schematic=()):
    """The lines of a netlist with parallel fingers merged, each group where its first finger stood."""
    oriented = schematic_order(schematic)
    groups = {}
    order = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        # a dummy with every terminal on one net carries no current and no charge
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, frozenset((drain, source)), number(parameters["l"]))
        if key not in groups:
            drain_net, source_net = oriented.get(key, (drain, source))
            groups[key] = [name, drain_net, gate, source_net, bulk, model, parameters, []]
            order.append(key)
        groups[key][7].append((drain, parameters))
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        name, drain, gate, source, bulk, model, parameters, fingers = groups[item]
        totals = {key: 0.0 for key in SUMMED}
        for finger_drain, finger in fingers:
            turned = finger_drain != drain
            totals["w"] += number(finger["w"])
            totals["ad"] += number(finger["as" if turned else "ad"])
            totals["as"] += number(finger["ad" if turned else "as"])
            totals["pd"] += number(finger["ps" if turned else "pd"])
            totals["ps"] += number(finger["pd" if turned else "ps"])
        count = sum(int(finger.get("ng", "1")) for _, finger in fingers)
        extra = " ".join(f"{key}={value}" for key, value in parameters.items() if key not in (*SUMMED, "l", "ng"))
        text = (f"{name} {drain} {gate} {source} {bulk} {model} w={totals['w']:.6g} l={parameters['l']} ng={count}"
                f" ad={totals['ad']:.6g} as={totals['as']:.6g} pd={totals['pd']:.6g} ps={totals['ps']:.6g}")
        merged.append(f"{text} {extra}".rstrip())
    return merged


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m dacsmoothingfilter.fingers EXTRACTED SCHEMATIC MERGED")
    with open(sys.argv[1]) as source:
        lines = source.read().splitlines()
    with open(sys.argv[2]) as source:
        schematic = source.read().splitlines()
    if not any(parse_device(line) for line in lines):
        raise SystemExit(f"fingers: {sys.argv[1]} holds no transistor")
    merged = merge(lines, schematic)
    with open(sys.argv[3], "w") as target:
        target.write(f"* generated by python/dacsmoothingfilter/fingers.py from {sys.argv[1]}\n")
        target.write("\n".join(merged) + "\n")
    print(f"fingers: {sum(1 for line in lines if parse_device(line))} devices into "
          f"{sum(1 for line in merged if parse_device(line))}")


if __name__ == "__main__":
    main()
