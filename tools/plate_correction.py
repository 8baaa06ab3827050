#!/usr/bin/env python3
"""Takes the plate terms of a lone extracted cap_cmim off the top-plate net of C."""

import argparse
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class CorrectionError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CorrectionError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


# NETLIST READING

def logical_lines(text):
    """Lines with continuations joined, each as (first physical index, last
    physical index, tokens); comments give no tokens."""
    physical = text.splitlines()
    result = []
    for index, line in enumerate(physical):
        stripped = line.strip()
        if stripped.startswith("+") and result:
            first, _, tokens = result[-1]
            result[-1] = (first, index, tokens + tokenize(stripped[1:]))
        else:
            result.append((index, index, tokenize(stripped)))
    return physical, result


def tokenize(line):
    if line.startswith("*"):
        return []
    line = line.split(";")[0]
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()


def subcircuit(lines, name):
    """The logical lines inside .subckt NAME, which must be there once."""
    found = []
    inside = None
    for entry in lines:
        tokens = entry[2]
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise CorrectionError(f"nested .subckt inside {name}")
            if len(tokens) > 1 and tokens[1].lower() == name.lower():
                inside = []
                found.append(inside)
        elif keyword == ".ends":
            inside = None
        elif inside is not None:
            inside.append(entry)
    if inside is not None:
        raise CorrectionError(f"subcircuit {name} has no .ends")
    if len(found) != 1:
        raise CorrectionError(f"subcircuit {name} found {len(found)} times, not once")
    return found[0]


def mim_capacitor(body, name):
    """Top net, bottom net, w and l of the one cap_cmim in the subcircuit."""
    found = []
    for _, _, tokens in body:
        if tokens[0][0].lower() != "x":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional or positional[-1].lower() != "cap_cmim":
            continue
        nodes = positional[:-1]
        if len(nodes) != 2:
            raise CorrectionError(f"{tokens[0]} in {name} has {len(nodes)} nodes, not 2")
        parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        try:
            size = (spice_number(parameters["w"]), spice_number(parameters["l"]))
        except KeyError as error:
            raise CorrectionError(f"{tokens[0]} in {name} has no {error.args[0]}") from None
        found.append((nodes[0].lower(), nodes[1].lower(), size))
    if len(found) != 1:
        raise CorrectionError(f"{name} has {len(found)} cap_cmim instances, not one")
    return found[0]


def capacitors(body, net):
    """(logical line, other net, farads) of every capacitor on the net."""
    result = []
    for entry in body:
        tokens = entry[2]
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise CorrectionError(f"capacitor line too short: {' '.join(tokens)}")
        ends = [tokens[1].lower(), tokens[2].lower()]
        if net not in ends:
            continue
        if ends[0] == ends[1]:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        result.append((entry, other, spice_number(tokens[3])))
    return result


# PROBE TERMS

def probe_terms(text, cell="cmim_probe"):
    """Top plate to substrate and top plate to bottom plate of the lone
    probe, in farads, and the probe's (w, l)."""
    _, lines = logical_lines(text)
    body = subcircuit(lines, cell)
    top, bottom, size = mim_capacitor(body, cell)
    plate = 0.0
    substrate = {}
    for _, other, value in capacitors(body, top):
        if other == bottom:
            plate += value
        else:
            substrate[other] = substrate.get(other, 0.0) + value
    if plate <= 0:
        raise CorrectionError(f"{cell}: no capacitance from {top} to the bottom plate {bottom}")
    if len(substrate) != 1:
        raise CorrectionError(f"{cell}: the top plate {top} couples to {len(substrate)} other nets "
                              f"({', '.join(sorted(substrate)) or 'none'}), not to the substrate alone")
    (value,) = substrate.values()
    if value <= 0:
        raise CorrectionError(f"{cell}: no capacitance from {top} to the substrate")
    return {"substrate": value, "plate": plate, "size": size}


# CORRECTION
# Magic gives the bare top plate capacitance to the substrate, though its own
# bottom plate shields it, and fringe to the bottom plate, which the kit's
# cap_cmim model already holds in its perimeter term. Both are taken off as the
# probe gives them, so the probe must be the same PCell at the same size.

def format_farads(value):
    return f"{value:.6g}"


def correct(text, terms, cell="bridge", substrate="AVSS"):
    """The netlist with both probe terms taken off the capacitance from the
    cap_cmim top plate of CELL: the plate term off the net of its bottom plate,
    the substrate term off SUBSTRATE. Returns the text and the figures."""
    physical, lines = logical_lines(text)
    body = subcircuit(lines, cell)
    top, bottom, size = mim_capacitor(body, cell)
    if not all(abs(a - b) <= 1e-3 * b for a, b in zip(size, terms["size"])):
        raise CorrectionError(f"{cell}: cap_cmim w, l = {size} differ from the probe's {terms['size']}")

    substrate = substrate.lower()
    take = {bottom: terms["plate"]}
    take[substrate] = take.get(substrate, 0.0) + terms["substrate"]
    found = capacitors(body, top)
    figures = {}
    edits = {}
    for net, amount in take.items():
        lines_on = [(entry, value) for entry, other, value in found if other == net]
        total = sum(value for _, value in lines_on)
        if not lines_on:
            raise CorrectionError(f"{cell}: no capacitor from {top} to {net}")
        if amount > total:
            raise CorrectionError(f"{cell}: the correction of {amount:.4g} F from {top} to {net} is larger "
                                  f"than the {total:.4g} F there")
        first = lines_on[0][0]
        tokens = list(first[2])
        tokens[3] = format_farads(total - amount)
        edits[first[0]] = (first[1], " ".join(tokens))
        for entry, _ in lines_on[1:]:
            edits[entry[0]] = (entry[1], f"* {entry[2][0]} joined into {first[2][0]}")
        figures[f"{net}_before"] = total
        figures[f"{net}_after"] = total - amount

    output = []
    index = 0
    while index < len(physical):
        if index in edits:
            last, line = edits[index]
            output.append(line)
            index = last + 1
        else:
            output.append(physical[index])
            index += 1
    return "\n".join(output) + "\n", {
        "top": top,
        "plate_substrate_ff": terms["substrate"] * 1e15,
        "plate_fringe_ff": terms["plate"] * 1e15,
        "top_to_avss_extracted_ff": figures.get(f"{substrate}_before", 0.0) * 1e15,
        "top_to_avss_corrected_ff": figures.get(f"{substrate}_after", 0.0) * 1e15,
    }


def correct_files(netlist, probe, output, cell="bridge", probe_cell="cmim_probe", substrate="AVSS"):
    with open(probe) as handle:
        terms = probe_terms(handle.read(), probe_cell)
    with open(netlist) as handle:
        text, figures = correct(handle.read(), terms, cell, substrate)
    with open(output, "w") as handle:
        handle.write(text)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist holding the cell")
    parser.add_argument("probe", help="extracted netlist of the lone cap_cmim")
    parser.add_argument("output", help="corrected copy of the netlist")
    parser.add_argument("--cell", default="bridge")
    parser.add_argument("--probe-cell", default="cmim_probe")
    parser.add_argument("--substrate", default="AVSS", help="net of the cell that is its substrate")
    args = parser.parse_args(argv)
    try:
        figures = correct_files(args.netlist, args.probe, args.output, args.cell, args.probe_cell,
                                args.substrate)
    except (CorrectionError, OSError) as error:
        print(f"plate_correction: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name != "top":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
