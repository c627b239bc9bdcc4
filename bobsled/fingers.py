# ----------------------------------------------------------------------------
# fingers.py    Merges the parallel fingers of an extracted netlist
# ----------------------------------------------------------------------------

"""Usage: python3 -m bobsled.fingers EXTRACTED.spice MERGED.spice

Magic writes every finger of a multi-finger MOS as its own device, so the
drawn driver holds about 20 times the devices of its schematic and simulates
about 20 times slower. Fingers that share gate, bulk, length and the pair of
diffusion nets are one transistor: they become one device with the summed
width, diffusion areas and perimeters, and ng set to their count. Capacitors
between the same two nets are summed. Every other line is kept as it is.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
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
    before = 0
    for line in joined_lines(text):
        mos = parse_mos(line) if line[:1] in "xXmM" else None
        if mos:
            before += 1
            name, drain, gate, source, bulk, model, params = mos
            key = (model, gate, bulk, params["l"], params.get("pre_layout", ""), *sorted((drain, source)))
            drain_first = drain <= source
            if key not in transistors:
                transistors[key] = {"name": name, "ng": 0, **{field: 0.0 for field in SUMMED}}
                order.append(("mos", key))
            device = transistors[key]
            device["ng"] += int(value(params.get("ng", "1")))
            device["w"] += value(params["w"])
            # areas follow the net, whichever end the finger calls its drain
            low, high = ("ad", "pd"), ("as", "ps")
            if not drain_first:
                low, high = high, low
            device["ad"] += value(params.get(low[0], "0"))
            device["pd"] += value(params.get(low[1], "0"))
            device["as"] += value(params.get(high[0], "0"))
            device["ps"] += value(params.get(high[1], "0"))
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
            out.extend(emit(order, transistors, capacitors))
            order = []
        out.append(line)
    if order:
        raise NetlistError("devices after the last .ends")
    return "\n".join(out) + "\n", before, len(transistors)


def emit(order, transistors, capacitors):
    lines = []
    for kind, key in order:
        if kind == "mos":
            model, gate, bulk, length, pre_layout, drain, source = key
            device = transistors[key]
            sizes = " ".join(f"{field}={device[field]:.6g}" for field in ("ad", "pd", "as", "ps"))
            tail = f" pre_layout={pre_layout}" if pre_layout else ""
            lines.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} {sizes} "
                         f"w={device['w']:.6g} l={length} ng={device['ng']}{tail}")
        else:
            name, farads = capacitors[key]
            lines.append(f"{name} {key[0]} {key[1]} {farads:.6g}")
    return lines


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
