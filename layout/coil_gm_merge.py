# ==============================================================================
# coil_gm_merge.py    Magic's flat extraction, devices merged for simulation
# ==============================================================================

# Run from the project root after `signoff extract` (make merged):
#   python3 layout/coil_gm_merge.py build/extracted/coil_gm.spice build/merged/coil_gm.spice

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS      = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
MOS_KEYS        = {"w", "l", "ng", "as", "ad", "ps", "pd", "pre_layout"}
RESISTOR_KEYS   = {"w", "l", "b"}
FLOAT_TIE       = 1e12
SUFFIX          = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                   "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?",
                         text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def spice(value, unit=""):
    scale = {"u": 1e-6, "p": 1e-12, "f": 1e-15}.get(unit, 1.0)
    return f"{value / scale:.6g}{unit}"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(tokens, allowed, where):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise MergeError(f"{where}: unexpected token {token!r}")
        key, value = token.split("=", 1)
        key = key.lower()
        if key not in allowed:
            raise MergeError(f"{where}: unknown parameter {key!r}")
        values[key] = parse_value(value)
    return values


def read(text):
    cell, ports = None, []
    mos, resistors, capacitors, ties = [], [], [], set()
    ended = False

    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if ended:
            raise MergeError(f"line after .ends: {line!r}")

        if head == ".subckt":
            if cell is not None:
                raise MergeError("more than one .subckt")
            if len(tokens) < 3:
                raise MergeError(f"subcircuit without ports: {line!r}")
            cell, ports = tokens[1], tokens[2:]
        elif head == ".ends":
            ended = True
        elif cell is None:
            raise MergeError(f"line before .subckt: {line!r}")
        elif head.startswith("x"):
            models = [i for i, token in enumerate(tokens) if token.lower() in MOS_MODELS | RESISTOR_MODELS]
            if len(models) != 1:
                raise MergeError(f"unknown device: {line!r}")
            index = models[0]
            model = tokens[index].lower()
            nets = tokens[1:index]
            if model in MOS_MODELS:
                if len(nets) != 4:
                    raise MergeError(f"{tokens[0]}: a MOS needs 4 nets, has {len(nets)}")
                values = parameters(tokens[index + 1:], MOS_KEYS, tokens[0])
                for key in ("w", "l"):
                    if key not in values:
                        raise MergeError(f"{tokens[0]}: no {key}")
                mos.append({"name": tokens[0], "model": model, "nets": nets, **values})
            else:
                if len(nets) != 3:
                    raise MergeError(f"{tokens[0]}: a resistor needs 3 nets, has {len(nets)}")
                values = parameters(tokens[index + 1:], RESISTOR_KEYS, tokens[0])
                for key in ("w", "l"):
                    if key not in values:
                        raise MergeError(f"{tokens[0]}: no {key}")
                resistors.append({"name": tokens[0], "model": model, "nets": nets, **values})
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise MergeError(f"capacitor line not understood: {line!r}")
            capacitors.append((tokens[1], tokens[2], parse_value(tokens[3])))
        elif head.startswith("r"):
            # A net that holds only capacitors comes tied to ground through
            # 1e15 Ohm. The tie is dropped, and any other resistor is refused
            # because the extraction is capacitance only.
            if len(tokens) != 4 or tokens[2] != "0" or parse_value(tokens[3]) < FLOAT_TIE:
                raise MergeError(f"resistor line not understood: {line!r}")
            ties.add(tokens[1])
        else:
            raise MergeError(f"line not understood: {line!r}")

    if cell is None or not ended:
        raise MergeError("no complete .subckt")
    if not mos and not resistors:
        raise MergeError("no devices")
    return cell, ports, mos, resistors, capacitors, ties


# ------------------------------------------------------------------------------
# Parallel MOS units
# ------------------------------------------------------------------------------

def merge_mos(units):
    groups, dummies = {}, 0
    for unit in units:
        drain, gate, source, bulk = unit["nets"]
        if len({drain, gate, source, bulk}) == 1:
            dummies += 1
            continue
        key = (unit["model"], unit["l"], unit.get("pre_layout"), gate, bulk, frozenset((drain, source)))
        group = groups.setdefault(key, {"model": unit["model"], "l": unit["l"],
                                        "pre_layout": unit.get("pre_layout"),
                                        "nets": [drain, gate, source, bulk],
                                        "w": 0.0, "ng": 0, "area": defaultdict(float),
                                        "perimeter": defaultdict(float), "units": 0})
        group["w"] += unit["w"]
        group["ng"] += int(unit.get("ng", 1))
        group["units"] += 1
        group["area"][drain] += unit.get("ad", 0.0)
        group["area"][source] += unit.get("as", 0.0)
        group["perimeter"][drain] += unit.get("pd", 0.0)
        group["perimeter"][source] += unit.get("ps", 0.0)

    devices = []
    for group in groups.values():
        drain, _, source, _ = group["nets"]
        if drain == source:
            ad = pd = 0.0
            area, perimeter = group["area"][drain], group["perimeter"][drain]
        else:
            ad, pd = group["area"][drain], group["perimeter"][drain]
            area, perimeter = group["area"][source], group["perimeter"][source]
        devices.append({**group, "ad": ad, "pd": pd, "as": area, "ps": perimeter})
    devices.sort(key=lambda device: (device["model"], device["nets"]))
    return devices, dummies


# ------------------------------------------------------------------------------
# Series resistor segments
# ------------------------------------------------------------------------------

def merge_resistors(segments, mos, ports):
    kept = set(ports) | {"0"}
    dummies = [unit for unit in mos if len(set(unit["nets"])) == 1]
    for unit in mos:
        if unit not in dummies:
            kept.update(unit["nets"])
    for segment in segments:
        kept.add(segment["nets"][2])
    for unit in dummies:
        if unit["nets"][0] not in kept:
            raise MergeError(f"cannot map net {unit['nets'][0]}: it holds only the dummy {unit['name']}")

    touching = defaultdict(list)
    for index, segment in enumerate(segments):
        a, b, _ = segment["nets"]
        if a == b:
            raise MergeError(f"{segment['name']}: both ends on {a}")
        touching[a].append(index)
        touching[b].append(index)

    def kind(index):
        segment = segments[index]
        return segment["model"], segment["w"], segment["nets"][2]

    inner = {net for net, found in touching.items()
             if net not in kept and len(found) == 2 and kind(found[0]) == kind(found[1])}

    chains, seen = [], set()
    for start in range(len(segments)):
        if start in seen:
            continue
        ends = [net for net in segments[start]["nets"][:2] if net not in inner]
        if not ends:
            continue
        net, index, order, nodes = ends[0], start, [], []
        while True:
            seen.add(index)
            order.append(index)
            a, b, _ = segments[index]["nets"]
            net = b if net == a else a
            if net not in inner:
                break
            nodes.append(net)
            index = next(other for other in touching[net] if other != index)
            if index in seen:
                raise MergeError(f"resistor segments through {net} close a loop")
        chains.append({"ends": (ends[0], net), "order": order, "nodes": nodes})

    left = set(range(len(segments))) - seen
    if left:
        names = ", ".join(segments[index]["name"] for index in sorted(left))
        raise MergeError(f"resistor segments in a loop with no end: {names}")

    # position along each chain, as a share of its length
    devices, place, segment_place, chain_of = [], {}, {}, {}
    for count, chain in enumerate(chains):
        first = segments[chain["order"][0]]
        lengths = [segments[index]["l"] for index in chain["order"]]
        total = sum(lengths)
        position = 0.0
        for step, index in enumerate(chain["order"]):
            segment_place[index] = (position + lengths[step] / 2) / total
            chain_of[index] = count
            position += lengths[step]
            if step < len(chain["nodes"]):
                place[chain["nodes"][step]] = (count, position / total)
        devices.append({"model": first["model"], "nets": [*chain["ends"], first["nets"][2]],
                        "w": first["w"], "l": total,
                        "b": sum(segments[index].get("b", 0.0) for index in chain["order"]),
                        "units": len(chain["order"])})
    return devices, chains, inner, place, segment_place, chain_of, kept


# ------------------------------------------------------------------------------
# Resistor bodies
# ------------------------------------------------------------------------------

def place_bodies(floating, segments, coupled, segment_place, chain_of):
    """Give each floating net to the resistor chain whose segment it is the body of.

    A body couples to both ends of its own segment. Where several segments
    qualify, a segment or body left with one choice is settled first, and what
    remains must share one chain."""
    candidates = {}
    for net in floating:
        found = {index for index, segment in enumerate(segments)
                 if segment["nets"][0] in coupled[net] and segment["nets"][1] in coupled[net]}
        if not found:
            raise MergeError(f"cannot map net {net}: it touches no device and is the body of no resistor")
        candidates[net] = found

    settled = {}
    changed = True
    while changed:
        changed = False
        taken = set(settled.values())
        for net, found in candidates.items():
            if net in settled:
                continue
            free = found - taken
            if len(free) == 1:
                settled[net] = free.pop()
                taken.add(settled[net])
                changed = True
        for index in range(len(segments)):
            if index in taken:
                continue
            free = [net for net, found in candidates.items() if net not in settled and index in found]
            if len(free) == 1:
                settled[free[0]] = index
                taken.add(index)
                changed = True

    placed = {}
    taken = set(settled.values())
    for net, found in candidates.items():
        options = {settled[net]} if net in settled else found - taken
        chains = {chain_of[index] for index in options}
        if len(chains) != 1:
            raise MergeError(f"cannot map net {net}: body of {len(chains)} resistor chains")
        placed[net] = (chains.pop(), sum(segment_place[index] for index in options) / len(options))
    return placed


# ------------------------------------------------------------------------------
# Capacitance onto the remaining nets
# ------------------------------------------------------------------------------

def lump(capacitors, kept, place, chains):
    def share(net):
        if net in kept:
            return [(net, 1.0)]
        if net in place:
            chain, position = place[net]
            a, b = chains[chain]["ends"]
            return [(a, 1.0 - position), (b, position)]
        raise MergeError(f"cannot map net {net}")

    lumped = defaultdict(float)
    for first, second, value in capacitors:
        for a, weight_a in share(first):
            for b, weight_b in share(second):
                lumped[tuple(sorted((a, b)))] += value * weight_a * weight_b
    return lumped


def merge(text):
    cell, ports, mos_units, segments, capacitors, ties = read(text)
    mos, dummies = merge_mos(mos_units)
    resistors, chains, inner, place, segment_place, chain_of, kept = merge_resistors(segments, mos_units, ports)

    coupled = defaultdict(set)
    for first, second, _ in capacitors:
        coupled[first].add(second)
        coupled[second].add(first)
    floating = {net for net in coupled if net not in kept and net not in inner}
    untied = ties - floating
    if untied:
        raise MergeError(f"cannot map net {sorted(untied)[0]}: tied to ground but not floating")
    place.update(place_bodies(sorted(floating), segments, coupled, segment_place, chain_of))

    lumped = lump(capacitors, kept, place, chains)
    total = sum(value for _, _, value in capacitors)
    return {"cell": cell, "ports": ports, "mos": mos, "resistors": resistors, "lumped": lumped,
            "total": total, "dummies": dummies, "units": len(mos_units),
            "segments": len(segments), "capacitors": len(capacitors)}


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write(result, source):
    cross = sorted(pair for pair in result["lumped"] if pair[0] != pair[1])
    across = sorted(pair for pair in result["lumped"] if pair[0] == pair[1])
    lines = [f"* {result['cell']}, Magic's extraction with parallel units and series segments merged",
             f"* written by layout/coil_gm_merge.py from {source}",
             f"* {result['units']} MOS units into {len(result['mos'])} devices "
             f"({result['dummies']} shorted dummies dropped), "
             f"{result['segments']} resistor segments into {len(result['resistors'])}",
             f"* {result['capacitors']} capacitors of {spice(result['total'], 'f')}F in all "
             f"into {len(cross) + len(across)}",
             f".subckt {result['cell']} {' '.join(result['ports'])}",
             "",
             "* parallel units"]

    for count, device in enumerate(result["mos"], 1):
        text = (f"XM{count} {' '.join(device['nets'])} {device['model']} "
                f"w={spice(device['w'], 'u')} l={spice(device['l'], 'u')} ng={device['ng']} "
                f"as={spice(device['as'], 'p')} ad={spice(device['ad'], 'p')} "
                f"ps={spice(device['ps'], 'u')} pd={spice(device['pd'], 'u')}")
        if device["pre_layout"] is not None:
            text += f" pre_layout={device['pre_layout']:g}"
        lines.append(text)

    lines += ["", "* series segments"]
    for count, device in enumerate(result["resistors"], 1):
        lines.append(f"XR{count} {' '.join(device['nets'])} {device['model']} "
                     f"w={spice(device['w'], 'u')} l={spice(device['l'], 'u')} b={device['b']:g}")

    lines += ["", "* lumped capacitance"]
    for count, pair in enumerate(cross, 1):
        lines.append(f"C{count} {pair[0]} {pair[1]} {result['lumped'][pair]:.6g}")

    # A resistor body's share at an end that the capacitor's other plate also
    # lands on carries no charge. It is still written, so that the total
    # stays the extraction's.
    lines += ["", "* capacitance across one net"]
    for count, pair in enumerate(across, len(cross) + 1):
        lines.append(f"C{count} {pair[0]} {pair[1]} {result['lumped'][pair]:.6g}")

    lines.append(f".ends {result['cell']}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: coil_gm_merge.py EXTRACTED OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise MergeError(f"no extraction at {source}")
        result = merge(source.read_text())
    except MergeError as error:
        print(f"coil_gm_merge: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(write(result, source))
    print(f"wrote {target}: {len(result['mos'])} MOS, {len(result['resistors'])} resistors, "
          f"{len(result['lumped'])} capacitors, {result['total'] * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
