# ----------------------------------------------------------------------------
# fingers.py    Merges the parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------

"""Usage: python3 -m bobsled.fingers EXTRACTED.spice MERGED.spice

Magic writes every finger of a multi-finger MOS as its own device, so the
drawn driver holds about 20 times the devices of its schematic and simulates
about 20 times slower. Fingers that share gate, bulk, width, length and the
pair of diffusion nets are one transistor: they become one device at the
finger's width with m set to their count, and each finger's diffusion areas
and perimeters the mean of theirs. Writing them as one wide device with ng
set to the count would be wrong, because the kit's MOS parameters divide the
outer fringe capacitance per width by ng, and a switch of 60 fingers would
lose 28 % of its gate capacitance. A finger whose source area is zero gets
its areas from the kit's own estimate, so such fingers merge only with each
other and keep zero areas. Capacitors between the same two nets are summed.
Every other line is kept as it is.

The benches probe one unit of every group (xu0, xu1, xu2 and xu4). Extraction
names the nets of the units of groups 0 and 1 only, because the units of a
larger group are interchangeable. The first unit of each group is therefore
traced from its group's P input (inverter, inverter, pair slice, tail node,
START switch, STOP switch if there is one, source), its nets are named as in
the schematic,
and its source and pair slices are named xuK_xmcs, xuK_xmpp and xuK_xmpn.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def joined_lines(text):
    """Netlist lines with continuations folded into the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word!r} in {name}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    return name, drain, gate, source, bulk, model, params


def parse_capacitor(line):
    words = line.split()
    if not words or not words[0][0] in "cC" or len(words) != 4:
        return None
    return words[0], words[1], words[2], value(words[3])


def merge(text):
    """Merged netlist text, and the counts of MOS devices before and after."""
    out, transistors, capacitors, order = [], {}, {}, []
    before, kept, inside = 0, [], False
    for line in joined_lines(text):
        mos = parse_mos(line) if line[:1] in "xXmM" else None
        if mos:
            before += 1
            name, drain, gate, source, bulk, model, params = mos
            estimated = value(params.get("as", "0")) <= 1e-50
            key = (model, gate, bulk, params["w"], params["l"], params.get("ng", "1"),
                   params.get("pre_layout", ""), estimated, *sorted((drain, source)))
            drain_first = drain <= source
            if key not in transistors:
                transistors[key] = {"name": name, "m": 0, **{field: 0.0 for field in SUMMED}}
                order.append(("mos", key))
            device = transistors[key]
            copies = int(value(params.get("m", "1")))
            device["m"] += copies
            # areas follow the net, whichever end the finger calls its drain
            low, high = ("ad", "pd"), ("as", "ps")
            if not drain_first:
                low, high = high, low
            device["ad"] += copies * value(params.get(low[0], "0"))
            device["pd"] += copies * value(params.get(low[1], "0"))
            device["as"] += copies * value(params.get(high[0], "0"))
            device["ps"] += copies * value(params.get(high[1], "0"))
            continue
        capacitor = parse_capacitor(line) if line[:1] in "cC" else None
        if capacitor:
            name, first, second, farads = capacitor
            key = tuple(sorted((first, second)))
            if key not in capacitors:
                capacitors[key] = [name, 0.0]
                order.append(("cap", key))
            capacitors[key][1] += farads
            continue
        if line.strip().lower().startswith(".ends"):
            body = emit(order, transistors, capacitors) + kept
            out.extend(name_units(body))
            order, kept, inside = [], [], False
            out.append(line)
        elif inside and line.strip() and not line.startswith(("*", ".")):
            kept.append(line)
        else:
            inside = inside or line.lower().startswith(".subckt")
            out.append(line)
    if order:
        raise NetlistError("devices after the last .ends")
    return "\n".join(out) + "\n", before, len(transistors)


def emit(order, transistors, capacitors):
    lines = []
    for kind, key in order:
        if kind == "mos":
            model, gate, bulk, width, length, ng, pre_layout, estimated, drain, source = key
            device = transistors[key]
            count = device["m"]
            sizes = " ".join(f"{field}={0.0 if estimated else device[field] / count:.6g}"
                             for field in ("ad", "pd", "as", "ps"))
            fingers = f" ng={ng}" if ng != "1" else ""
            tail = f" pre_layout={pre_layout}" if pre_layout else ""
            lines.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} {sizes} "
                         f"w={width} l={length}{fingers} m={count}{tail}")
        else:
            name, farads = capacitors[key]
            lines.append(f"{name} {key[0]} {key[1]} {farads:.6g}")
    return lines


# ----------------------------------------------------------------------------
# One unit of every group
# ----------------------------------------------------------------------------

GROUP_UNITS = {0: "xu0", 1: "xu1", 2: "xu2", 3: "xu4"}


def terminals(words):
    return [word for word in words[1:] if "=" not in word][:-1]


def name_units(lines):
    """Lines with one traced unit of every group named as in the schematic.

    A group whose P input drives no unit (a driver without that group) is
    left alone; a unit whose chain breaks on the way raises NetlistError.
    """
    mos = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[5] in MOS_MODELS:
            mos.append((index, words))

    def nmos(*nets, gate=None, exclude=()):
        found = []
        for index, words in mos:
            if words[5] != "sg13_lv_nmos" or index in exclude:
                continue
            ends = {words[1], words[3]}
            if all(net in ends for net in nets) and (gate is None or words[2] == gate):
                found.append((index, words))
        return found

    def other(words, net):
        return words[3] if words[1] == net else words[1]

    def single(found, what):
        if len(found) != 1:
            raise NetlistError(f"{what}: {len(found)} devices found")
        return found[0]

    renames, devices = {}, {}
    for group, unit in GROUP_UNITS.items():
        firsts = nmos("VSS", gate=f"P{group}")
        if not firsts:
            continue
        index, words = firsts[0]
        pb = other(words, "VSS")
        index, words = single(nmos("VSS", gate=pb), f"{unit} second P inverter")
        pg = other(words, "VSS")
        mpp = single(nmos("OUTP", gate=pg), f"{unit} pair slice on OUTP")
        tail = other(mpp[1], "OUTP")
        mpn = single(nmos("OUTN", tail), f"{unit} pair slice on OUTN")
        msa = single([(i, w) for i, w in nmos(tail) if other(w, tail) not in ("OUTP", "OUTN", "VR", "vr")],
                     f"{unit} START switch")
        y = other(msa[1], tail)
        sources = nmos(y, "VSS", exclude=(msa[0],))
        if sources:
            # a unit with one switch: its source hangs on the switch
            mcs, x, names = single(sources, f"{unit} source"), y, ((msa[1][2], "gs"),)
        else:
            msb = single(nmos(y, exclude=(msa[0],)), f"{unit} STOP switch")
            x = other(msb[1], y)
            mcs, names = single(nmos(x, "VSS", exclude=(msb[0],)), f"{unit} source"), ((y, "y"),)
        for net, suffix in ((pb, "pb"), (pg, "pg"), (mpn[1][2], "ng"), (tail, "t"), (x, "x"), (mcs[1][2], "vb"),
                            *names):
            renames[net] = f"{unit}_{suffix}"
        for (index, words), (suffix, drain) in ((mcs, ("xmcs", x)), (mpp, ("xmpp", "OUTP")),
                                                 (mpn, ("xmpn", "OUTN"))):
            devices[index] = (f"{unit}_{suffix}", drain)

    taken = {word for _, words in mos for word in terminals(words)}
    for net, name in renames.items():
        if net != name and name in taken:
            raise NetlistError(f"net {name} is named already, apart from the traced unit")
    result = []
    for index, line in enumerate(lines):
        words = [renames.get(word, word) if position and "=" not in word else word
                 for position, word in enumerate(line.split())]
        if index in devices:
            name, drain = devices[index]
            words[0] = name
            if renames.get(drain, drain) != words[1]:
                words[1], words[3] = words[3], words[1]
                values = dict(word.split("=", 1) for word in words[6:])
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
                words = words[:6] + [f"{key}={text}" for key, text in values.items()]
        result.append(" ".join(words))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.extracted) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{arguments.extracted} holds no subcircuit")
        merged, before, after = merge(text)
        if not before:
            raise NetlistError(f"{arguments.extracted} holds no MOS device")
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.merged, "w") as handle:
        handle.write(merged)
    print(f"{arguments.extracted}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
