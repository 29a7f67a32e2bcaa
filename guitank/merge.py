"""Identical transistors in parallel merged into one instance with m, for runs without mismatch.

The extracted cells hold each finger as a device of its own (the pair's 40
steering fingers, the bank's 62 switch fingers), and the hand-written bias
holds each mirror unit as a switch and a long device in series.  Without
mismatch these copies carry the same current at every instant, so one
instance with m = N gives the same circuit with fewer model evaluations:

* parallel: the same model, gate, bulk, parameters, and drain and source
  on the same two nets (in either order).  The junction areas and
  perimeters are averaged, which keeps their sums: BSIM4's junction charge
  and current are linear in area and in perimeter less the gate edge
  (weffcj * nf, about w), as long as no perimeter is shorter than that
  edge, so a group whose geometry differs is merged only where every
  perimeter is at least w.
* shorted: a transistor with all four terminals on one net carries no
  current and holds no charge, and is dropped.
* series: two transistors that alone share a net that is not a port and
  that no other element touches, repeated with the same nets at both ends;
  all such chains but one are dropped and the one left takes their m.

With mismatch each copy draws its own offsets, and one instance with m
would share one draw, so a sample's netlist is kept as it is.
"""

import re
from collections import defaultdict
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet\w*", re.IGNORECASE)
GEOMETRY = ("ad", "as", "pd", "ps")
MISMATCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
GROUND = {"0", "gnd"}


class MergeError(ValueError):
    pass


def mismatch(header_text):
    """Whether the corner header switches the kit's mismatch on."""
    found = MISMATCH.findall(header_text)
    if len(found) != 1:
        raise MergeError(f"the header sets MC_MM_SWITCH {len(found)} times, not once")
    try:
        return float(found[0]) != 0.0
    except ValueError as error:
        raise MergeError(f"MC_MM_SWITCH = {found[0]} is not a number") from error


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


class Transistor:
    """One instance of a kit transistor; drain and source in a fixed order, m its multiplicity."""

    def __init__(self, tokens):
        self.name = tokens[0]
        self.drain, self.gate, self.source, self.bulk = (token.lower() for token in tokens[1:5])
        self.model = tokens[5].lower()
        parameters = {}
        for token in tokens[6:]:
            key, separator, value = token.partition("=")
            if not separator or not key or not value:
                raise MergeError(f"{self.name}: cannot read the parameter {token!r}")
            parameters[key.lower()] = value
        self.m = 1.0
        if "m" in parameters:
            self.m = _number(parameters.pop("m"))
        self.geometry = {key: _number(parameters.pop(key, "0")) for key in GEOMETRY}
        self.parameters = tuple(sorted(parameters.items()))
        self.readable = self.m is not None and None not in self.geometry.values()
        if self.drain > self.source:
            self.flip()

    def flip(self):
        self.drain, self.source = self.source, self.drain
        g = self.geometry
        self.geometry = {"ad": g["as"], "as": g["ad"], "pd": g["ps"], "ps": g["pd"]}

    def edge(self):
        """The most that BSIM4 takes off a perimeter for the gate edge, w (weffcj * nf), or None."""
        return _number(dict(self.parameters).get("w", ""))

    def line(self):
        geometry = " ".join(f"{key}={self.geometry[key]:.9g}" for key in GEOMETRY)
        rest = " ".join(f"{key}={value}" for key, value in self.parameters)
        multiple = f" m={self.m:.9g}" if self.m != 1 else ""
        nets = f"{self.drain} {self.gate} {self.source} {self.bulk}"
        return f"{self.name} {nets} {self.model} {geometry} {rest}{multiple}"


def _strip(line):
    """A line without its trailing $ comment."""
    return line.split("$", 1)[0].rstrip()


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = _strip(lines[-1]) + " " + line[1:]
        else:
            lines.append(line)
    return lines


def _is_transistor(tokens):
    return len(tokens) >= 6 and tokens[0][:1] in "xX" and TRANSISTOR.fullmatch(tokens[5]) is not None


def _merge_parallel(transistors):
    groups = defaultdict(list)
    for transistor in transistors:
        key = (transistor.model, transistor.gate, transistor.bulk, transistor.drain, transistor.source,
               transistor.parameters)
        groups[key].append(transistor)
    kept = []
    for members in groups.values():
        shapes = {tuple(member.geometry.values()) for member in members}
        edges = [member.edge() for member in members]
        linear = all(edge is not None and member.geometry["pd"] >= edge and member.geometry["ps"] >= edge
                     for member, edge in zip(members, edges))
        if len(shapes) > 1 and not linear:
            # merge only the copies of one geometry
            by_shape = defaultdict(list)
            for member in members:
                by_shape[tuple(member.geometry.values())].append(member)
            subgroups = list(by_shape.values())
        else:
            subgroups = [members]
        for subgroup in subgroups:
            first = subgroup[0]
            total = sum(member.m for member in subgroup)
            first.geometry = {key: sum(member.geometry[key] * member.m for member in subgroup) / total
                              for key in GEOMETRY}
            first.m = total
            kept.append(first)
    return kept


def _merge_series(transistors, ports, others):
    """Drop repeated two-transistor chains, keeping one with their m."""
    touched = defaultdict(list)
    for transistor in transistors:
        if transistor.drain == transistor.source:
            continue
        for node in (transistor.drain, transistor.source):
            touched[node].append(transistor)
    # a net that drives a gate or a bulk, or that a shorted transistor sits on, is not private
    controls = {node for transistor in transistors for node in (transistor.gate, transistor.bulk)}
    controls |= {transistor.drain for transistor in transistors if transistor.drain == transistor.source}
    chains = []
    for node, members in touched.items():
        if node in ports or node in GROUND or node in others or node in controls or len(members) != 2:
            continue
        first, second = members
        chains.append((node, first, second))
    # a transistor in two chains is part of a longer stack, which is left alone
    uses = defaultdict(int)
    for _, first, second in chains:
        uses[id(first)] += 1
        uses[id(second)] += 1
    groups = defaultdict(list)
    for node, first, second in chains:
        if uses[id(first)] != 1 or uses[id(second)] != 1:
            continue

        def signature(transistor):
            outer = transistor.source if transistor.drain == node else transistor.drain
            inner_key, outer_key = ("d", "s") if transistor.drain == node else ("s", "d")
            g = transistor.geometry
            return (transistor.model, transistor.gate, transistor.bulk, outer, transistor.parameters,
                    g[f"a{inner_key}"], g[f"p{inner_key}"], g[f"a{outer_key}"], g[f"p{outer_key}"], transistor.m)

        pair = sorted([(signature(first), first), (signature(second), second)], key=lambda item: repr(item[0]))
        groups[(pair[0][0], pair[1][0])].append((pair[0][1], pair[1][1]))
    dropped = set()
    for members in groups.values():
        if len(members) < 2:
            continue
        (first, second), rest = members[0], members[1:]
        first.m *= len(members)
        second.m *= len(members)
        dropped.update(id(transistor) for chain in rest for transistor in chain)
    return [transistor for transistor in transistors if id(transistor) not in dropped]


def merge(text):
    """The netlist with merged copies, and the number of transistors before and after."""
    out, before, after = [], 0, 0
    body = None
    for line in _joined(text):
        tokens = _strip(line).split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            body = {"ports": {token.lower() for token in tokens[2:] if "=" not in token}, "lines": []}
            out.append(line)
            continue
        if body is None:
            out.append(line)
            continue
        if head.startswith(".ends"):
            transistors = [item for item in body["lines"] if isinstance(item, Transistor)]
            before += len(transistors)
            unreadable = [transistor.name for transistor in transistors if not transistor.readable]
            if unreadable:
                raise MergeError("cannot read the geometry of " + ", ".join(unreadable))
            # every token of any other line may name a net, so such a net is never taken as private
            others = {word.lower() for item in body["lines"] if isinstance(item, str)
                      for word in re.split(r"[\s=(),{}]+", _strip(item)) if word}
            live = [transistor for transistor in transistors
                    if len({transistor.drain, transistor.gate, transistor.source, transistor.bulk}) > 1]
            merged = _merge_series(_merge_parallel(live), body["ports"], others)
            after += len(merged)
            kept = {id(transistor) for transistor in merged}
            for item in body["lines"]:
                if isinstance(item, Transistor):
                    if id(item) in kept:
                        out.append(item.line())
                else:
                    out.append(item)
            out.append(line)
            body = None
            continue
        body["lines"].append(Transistor(tokens) if _is_transistor(tokens) else line)
    if body is not None:
        raise MergeError("a .subckt has no .ends")
    return "\n".join(out) + "\n", before, after


def netlist_for_run(header, netlist, directory):
    """The netlist that a run of this corner simulates: merged without mismatch, as given with it."""
    if mismatch(Path(header).read_text()):
        return Path(netlist), None
    text, before, after = merge(Path(netlist).read_text())
    path = Path(directory) / "cells_merged.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* written by guitank/merge.py from " + str(netlist) + "; identical parallel transistors merged\n"
                    + text)
    return path, (before, after)
