"""Merge the parallel fingers of an extracted netlist into multiplied devices.

Magic extracts every gate finger of the drawn core as a transistor of its own, about 750 of
them against 140 in the schematic, which makes each operating point and each time step about six
times slower. Fingers with the same model, width, length, gate, bulk and source-drain pair become
one device of that finger with m set to their count and their mean junction areas and perimeters;
every capacitor, resistor and net is kept as extracted. A multi-finger device (ng) would not do:
the models split its perimeter between gate edge and isolation edge by the finger count, and the
core's n = 0 bandwidth moved by 9%.

A finger whose drain and source are the same net (the coupling devices on X2_N, the clamp
dummies, the unit row's end dummies) comes out of Magic as one terminal over both edges of its
gate: the drain holds the area and perimeter of one of its two diffusion strips, and the source
holds 0, or, on the first such finger of a net, that net's whole Metal1 area and perimeter, which
is no junction at all. The coupling devices and clamp dummies are drawn as parts of one finger,
whose two strips are end strips of the same size, so both ends take the drain's figure and the
source's is dropped (the end dummies' junctions lie between REF and REF). A device left with 0
on either end fails, since the kit's model would replace its areas with defaults of its own.

    python3 layout/merge_fingers.py build/extracted/volant_core.spice build/layout/volant_core_sim.spice
"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w*[np]mos\w*)\s+(.*)$", re.I)
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match[2].lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2].lower()]


def parameters(text):
    result = {}
    for word in text.split():
        if "=" not in word:
            raise NetlistError(f"not a parameter: {word}")
        name, _, setting = word.partition("=")
        result[name.lower()] = setting
    return result


def merge(lines):
    """The lines with every group of parallel fingers as one device, in the order first seen."""
    groups = {}
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        given = parameters(rest)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in given:
                raise NetlistError(f"{name}: no {key}")
        if "m" in given or "ng" in given:
            raise NetlistError(f"{name}: already multiplied")
        value(given["w"])
        ends = tuple(sorted((drain, source)))
        key = (model.lower(), given["w"], given["l"], gate, bulk, ends,
               given.get("pre_layout", "0"))
        # the group's drain is its first member's; a finger drawn the other way round swaps
        # its drain and source areas
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model,
                           "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += 1
        areas = {end: value(given[end]) for end in ("ad", "as", "pd", "ps")}
        if drain == source:
            # both strips as the one that the drain holds; the source's figure is none of its own
            if areas["ad"] <= 0 or areas["pd"] <= 0:
                raise NetlistError(f"{name}: drain and source on {drain} and no area on its drain")
            areas["as"], areas["ps"] = areas["ad"], areas["pd"]
        for mine, theirs in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
            group[theirs if flipped else mine] += areas[mine]

    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        model, width, length, gate, bulk, _, layout = item
        count = group["count"]
        for end in ("ad", "as", "pd", "ps"):
            if group[end] <= 0:
                raise NetlistError(f"{group['name']}: {end} is {group[end]:g}")
        result.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {group['model']} "
            f"w={width} l={length} m={count} ad={group['ad'] / count:.6g} "
            f"as={group['as'] / count:.6g} pd={group['pd'] / count:.6g} "
            f"ps={group['ps'] / count:.6g} pre_layout={layout}")
    return result


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = argv
    with open(source) as stream:
        lines = stream.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source}: continuation lines are not read")
    merged = merge(lines)
    devices = sum(1 for line in lines if MOS.match(line))
    kept = sum(1 for line in merged if MOS.match(line))
    with open(target, "w") as stream:
        stream.write(f"* generated by layout/merge_fingers.py from {source}: "
                     f"{devices} extracted fingers as {kept} devices\n")
        stream.write("\n".join(merged) + "\n")
    print(f"{target}: {devices} fingers as {kept} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
