"""Reduces a block's extracted netlist: reduce_extracted.py EXTRACTED SCHEMATIC OUT [--min-cap F]"""

import argparse
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumakg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def params(words, line):
    """key=value words as a dict, in order."""
    out = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"expected key=value in: {line}")
        key, val = word.split("=", 1)
        out[key.lower()] = val
    return out


def nets_of(line):
    """The words of a device line after its name that are no parameter (nets and model)."""
    return [word for word in line.split()[1:] if "=" not in word]


def add_capacitance(adjacent, a, b, c):
    """c between nets a and b, kept both ways in {net: {net: farad}}."""
    for one, other in ((a, b), (b, a)):
        row = adjacent.setdefault(one, {})
        row[other] = row.get(other, 0.0) + c


def schematic_devices(text, cell):
    """MOS devices of the subcircuit CELL in a schematic: [(name, model, d, g, s, b, w, l)]."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    devices, inside, found = [], False, False
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            p = params(words[6:], line)
            devices.append((words[0], words[5], *words[1:5], value(p["w"]), value(p["l"])))
    if not found:
        raise NetlistError(f"the schematic has no subcircuit {cell}")
    return devices


def reduce(text, min_cap=1e-16, schematic=None, merge_series=False):
    """The reduced netlist and a summary dict, from the text of one extracted subcircuit and,
    for the devices' names, the text of its schematic."""
    lines = [line.rstrip() for line in text.splitlines()]
    header = None
    mos = {}          # merge key -> summed device
    order = []        # merge keys in the order first met
    others = []       # device lines kept as they are
    caps = {}         # unordered pair of nets -> capacitance
    cap_order = []
    ties = []         # floating nets' 1 POhm ties to ground
    mos_in = dummies = 0
    ended = False
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line}")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise NetlistError("more than one subcircuit")
            header = line
        elif head == ".ends":
            ended = True
        elif header is None or ended:
            raise NetlistError(f"line outside the subcircuit: {line}")
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"capacitor without two nets and a value: {line}")
            pair = tuple(sorted(words[1:3]))
            if pair not in caps:
                caps[pair] = 0.0
                cap_order.append(pair)
            caps[pair] += value(words[3])
        elif head.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            mos_in += 1
            d, g, s, b, model = words[1:6]
            p = params(words[6:], line)
            for key in ("w", "l"):
                if key not in p:
                    raise NetlistError(f"transistor without {key}: {line}")
            # A shorted dummy carries nothing, and LVS drops it too
            if d == g == s == b:
                dummies += 1
                continue
            # Fingers between the same nets are one device of ng fingers, as the schematic draws it
            if s < d:  # one orientation for every finger between the same two nets
                d, s = s, d
                p["ad"], p["as"] = p.get("as", "0"), p.get("ad", "0")
                p["pd"], p["ps"] = p.get("ps", "0"), p.get("pd", "0")
            rest = tuple(sorted((k, v) for k, v in p.items() if k not in SUMMED + ("ng",)))
            key = (model, d, g, s, b, rest)
            ng = int(value(p.get("ng", "1")))
            if key not in mos:
                mos[key] = {"ng": 0, **{k: 0.0 for k in SUMMED}}
                order.append(key)
            mos[key]["ng"] += ng
            for k in SUMMED:
                mos[key][k] += value(p.get(k, "0"))
        elif head.startswith("r") and len(words) == 4 and words[2] == "0":
            ties.append(line)
        elif head.startswith("x"):
            others.append(line)
        else:
            raise NetlistError(f"line not read: {line}")
    if header is None or not ended:
        raise NetlistError("no complete .subckt ... .ends")

    total = sum(caps.values())

    # FLOATING NETS
    # Magic gives each rppd body a net that touches only wiring capacitors, since the kit's model
    # holds the body's own capacitance. Eliminating such a node (C_i C_j / sum C between each pair
    # of its neighbours) is exact for its neighbours, and drops its 1 POhm tie to ground.
    ports_and_transistors = set(header.split()[2:])
    for key in order:
        ports_and_transistors.update(key[1:5])
    touched = ports_and_transistors.union(*(nets_of(line) for line in others))
    floating = sorted({net for pair in caps for net in pair} - touched)
    for line in ties:
        if line.split()[1] not in floating:
            raise NetlistError(f"a tie to ground on a net that does not float: {line}")
    adjacent = {}
    for (a, b), c in caps.items():
        if a != b:
            add_capacitance(adjacent, a, b, c)
    for net in floating:
        links = adjacent.pop(net, {})
        for other in links:
            del adjacent[other][net]
        whole = sum(links.values())
        nets = sorted(links)
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                add_capacitance(adjacent, a, b, links[a] * links[b] / whole)
    # SERIES PIECES
    # A long rppd is drawn as straight pieces joined on Metal1. Two pieces of one width, joined at
    # a net that nothing else touches, are one resistor of their summed length; the joint's
    # capacitance moves to the two ends in proportion to its place along them. The contact
    # resistance of each joint is left out.
    merged_series = 0
    if merge_series:
        def resistor(line):
            words = line.split()
            if len(words) < 5 or words[4] not in RESISTOR_MODELS:
                return None
            p = params(words[5:], line)
            if p.get("b", "0") != "0":
                return None
            return {"name": words[0], "ends": words[1:3], "bulk": words[3], "model": words[4],
                    "l": value(p["l"]), "rest": tuple(sorted((k, v) for k, v in p.items() if k != "l"))}

        pieces = {}
        kept_lines = []
        for line in others:
            piece = resistor(line)
            if piece is None:
                kept_lines.append(line)
            else:
                pieces[piece["name"]] = piece
        fixed = ports_and_transistors.union(*(nets_of(line) for line in kept_lines),
                                            (piece["bulk"] for piece in pieces.values()))
        while True:
            ends = {}
            for name in sorted(pieces):
                for net in pieces[name]["ends"]:
                    ends.setdefault(net, []).append(name)
            joint = next((net for net in sorted(ends) if net not in fixed and len(ends[net]) == 2
                          and len({(pieces[n]["model"], pieces[n]["bulk"], pieces[n]["rest"])
                                   for n in ends[net]}) == 1
                          and ends[net][0] != ends[net][1]), None)
            if joint is None:
                break
            first, second = (pieces[n] for n in ends[joint])
            near = [e for e in first["ends"] if e != joint][0]
            far = [e for e in second["ends"] if e != joint][0]
            share = first["l"] / (first["l"] + second["l"])  # the joint's place from near
            for other, c in adjacent.pop(joint, {}).items():
                del adjacent[other][joint]
                for end, part in ((near, (1 - share) * c), (far, share * c)):
                    if end != other:
                        add_capacitance(adjacent, end, other, part)
            first["ends"], first["l"] = [near, far], first["l"] + second["l"]
            del pieces[second["name"]]
            merged_series += 1
        others = kept_lines + [
            f"{p['name']} {p['ends'][0]} {p['ends'][1]} {p['bulk']} {p['model']} l={p['l'] * 1e6:.6g}u "
            + " ".join(f"{k}={v}" for k, v in p["rest"]) for p in pieces.values()]

    # Pairs in the order first met, then those that the elimination made
    pairs = [p for p in cap_order if p[0] in adjacent and p[1] in adjacent.get(p[0], {})]
    known = set(pairs)
    pairs += sorted((a, b) for a in adjacent for b in adjacent[a] if a < b and (a, b) not in known)
    kept = [((a, b), adjacent[a][b]) for a, b in pairs if adjacent[a][b] >= min_cap]
    kept_sum = sum(c for _, c in kept)
    summary = {
        "transistors_in": mos_in, "dummies": dummies, "transistors_out": len(order),
        "floating_nets": len(floating), "series_joints": merged_series,
        "capacitors_in": len(caps), "capacitors_out": len(kept),
        "capacitance_f": total, "capacitance_kept_f": kept_sum,
    }
    # NAMES
    reference = schematic_devices(schematic, header.split()[1]) if schematic is not None else []
    schematic_nets = {net for dev in reference for net in dev[2:6]}
    rename = {}      # an extracted net that the match left unnamed -> the schematic's net
    used = set()
    devices = []     # (name, model, d, g, s, b, {w, ng, ad, as, pd, ps}, rest)

    def group_of(key, wild):
        """Unused schematic devices that are this merged device: the same model, gate, bulk,
        drain and source (a net of the layout with no schematic name may stand for any net
        not yet taken) and length, with widths that add up to its width."""
        model, d, g, s, b, rest = key
        l = value(dict(rest)["l"])

        def net_fits(ext, sch):
            if ext in rename:
                return rename[ext] == sch
            if ext in schematic_nets:
                return ext == sch
            return wild and sch not in rename.values() and sch not in extracted_nets

        groups = {}
        for dev in reference:
            if dev[0].lower() in used or dev[1] != model or abs(dev[7] - l) > 1e-3 * l:
                continue
            for dd, ss in ((d, s), (s, d)):
                if all(net_fits(e, x) for e, x in ((dd, dev[2]), (g, dev[3]), (ss, dev[4]), (b, dev[5]))):
                    groups.setdefault((dev[2], dev[3], dev[4], dev[5]), []).append(dev)
                    break
        fits = sorted((group for group in groups.values()
                       if abs(sum(dev[6] for dev in group) - mos[key]["w"]) <= 0.01 * mos[key]["w"]),
                      key=lambda group: group[0][0])
        # Two places that only an unnamed net tells apart are alike (LVS matched the two
        # netlists), so the first in name order takes it, and the net's name follows.
        if len(fits) == 1 or (wild and fits):
            return fits[0]
        return None

    extracted_nets = {net for key in order for net in key[1:5]}
    waiting = list(order)
    for wild in (False, True):
        left = []
        for key in waiting:
            group = group_of(key, wild)
            if group is None:
                left.append(key)
                continue
            model, d, g, s, b, rest = key
            for ext, sch in zip((d, g, s, b), group[0][2:6]):
                if ext not in schematic_nets and ext not in rename:
                    rename[ext] = sch
            sizes = mos[key]
            for dev in group:
                share = dev[6] / sizes["w"]
                fingers = sizes["ng"] * share
                if abs(fingers - round(fingers)) > 1e-6:
                    raise NetlistError(f"{dev[0]} would take {fingers:.3g} of {sizes['ng']} fingers")
                part = {k: sizes[k] * share for k in SUMMED}
                part["ng"] = round(fingers)
                if (rename.get(s, s), rename.get(d, d)) == (dev[2], dev[4]):  # the schematic's drain first
                    part["ad"], part["as"], part["pd"], part["ps"] = part["as"], part["ad"], part["ps"], part["pd"]
                devices.append((dev[0], model, dev[2], dev[3], dev[4], dev[5], part, rest))
                used.add(dev[0].lower())
        waiting = left
    for n, key in enumerate(waiting):
        model, d, g, s, b, rest = key
        devices.append((f"xunnamed{n}", model, d, g, s, b, dict(mos[key]), rest))
    summary["unnamed"] = len(waiting)
    taken = [dev[0].lower() for dev in devices] + [line.split()[0].lower() for line in others]
    if len(set(taken)) != len(taken):
        raise NetlistError("two devices would have one name")

    def net(name):
        return rename.get(name, name)

    out = [header]
    for name, model, d, g, s, b, dev, rest in devices:
        fields = [f"w={dev['w'] * 1e6:.6g}u", f"l={dict(rest)['l']}", f"ng={dev['ng']}",
                  f"ad={dev['ad'] * 1e12:.6g}p", f"as={dev['as'] * 1e12:.6g}p",
                  f"pd={dev['pd'] * 1e6:.6g}u", f"ps={dev['ps'] * 1e6:.6g}u"]
        fields += [f"{k}={v}" for k, v in rest if k != "l"]
        out.append(f"{name} {net(d)} {net(g)} {net(s)} {net(b)} {model} " + " ".join(fields))
    for line in others:
        out.append(" ".join(net(w) if "=" not in w and i > 0 else w for i, w in enumerate(line.split())))
    for n, (pair, c) in enumerate(kept):
        out.append(f"Cw{n} {net(pair[0])} {net(pair[1])} {c:.6g}")
    out.append(".ends")
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("out")
    parser.add_argument("--min-cap", type=float, default=1e-16)
    parser.add_argument("--merge-series", action="store_true")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as f, open(args.schematic) as g:
            text, summary = reduce(f.read(), args.min_cap, g.read(), args.merge_series)
    except (OSError, NetlistError) as err:
        print(f"reduce_extracted: {err}", file=sys.stderr)
        return 1
    share = summary["capacitance_kept_f"] / summary["capacitance_f"] if summary["capacitance_f"] else 1.0
    note = (f"* Generated by layout/reduce_extracted.py from {args.extracted}: "
            f"{summary['transistors_in']} transistors ({summary['dummies']} shorted dummies left out) "
            f"merged into {summary['transistors_out']} ({summary['unnamed']} not named from "
            f"{args.schematic}); {summary['floating_nets']} floating nets "
            f"eliminated; {summary['series_joints']} joints of series resistor pieces merged; "
            f"{summary['capacitors_out']} of "
            f"{summary['capacitors_in']} wiring capacitors, {100 * share:.2f}% of "
            f"{summary['capacitance_f'] * 1e12:.4g} pF\n")
    with open(args.out, "w") as f:
        f.write(note + text)
    print(note.strip("* \n"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
