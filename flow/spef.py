#!/usr/bin/env python3
"""Connectivity of an extracted SPEF: the pins of every net joined by its resistors."""

import re
import sys
from dataclasses import dataclass, field

# the pin directions that drive a net, by *CONN entry
DRIVING = {"*I": ("O", "B"), "*P": ("I", "B")}

# nets named in a failure, the rest counted
SHOWN = 10

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
MAPPED = re.compile(r"^\*\d+$")


class SpefError(RuntimeError):
    pass


@dataclass
class Net:
    name: str
    total_pf: float
    pins: list = field(default_factory=list)
    drivers: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    nodes: set = field(default_factory=set)


@dataclass
class Split:
    net: str
    pieces: int
    source: str
    cut: list

    def __str__(self):
        if self.source is None:
            return f"{self.net} has no driver in *CONN"
        cut = ", ".join(self.cut[:4]) + (f" and {len(self.cut) - 4} more" if len(self.cut) > 4 else "")
        if not cut:
            cut = "a piece of wire"
        return f"{self.net} is in {self.pieces} pieces, {cut} without a resistor path to {self.source}"


class Reader:
    """SPEF lines to nets, with names taken through the name map."""

    def __init__(self):
        self.delimiter = ":"
        self.names = {}
        self.section = None
        self.net = None
        self.seen = set()
        self.started = False

    def fail(self, number, message):
        raise SpefError(f"line {number}: {message}")

    def name(self, number, token):
        if MAPPED.match(token):
            if token not in self.names:
                self.fail(number, f"{token} is not in the name map")
            return self.names[token]
        return token

    def node(self, number, token):
        """A node as 'owner<delimiter>suffix' or a port's bare name, its owner through the map."""
        at = -1
        for index in range(len(token) - 1, 0, -1):
            if token[index] == self.delimiter and token[index - 1] != "\\":
                at = index
                break
        if at < 0:
            return self.name(number, token)
        owner, suffix = token[:at], token[at + 1:]
        if not suffix:
            self.fail(number, f"node {token!r} has no pin or index")
        return f"{self.name(number, owner)}{self.delimiter}{suffix}"

    def own_node(self, number, token, net):
        node = self.node(number, token)
        if node in net.pins:
            return node
        prefix = net.name + self.delimiter
        if node.startswith(prefix) and node[len(prefix):].isdigit():
            return node
        self.fail(number, f"{node} is neither a pin nor a node of {net.name}")

    def header(self, number, words):
        keyword = words[0]
        if keyword == "*DELIMITER":
            if len(words) != 2 or len(words[1]) != 1:
                self.fail(number, "unreadable *DELIMITER")
            self.delimiter = words[1]
        elif keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE"):
            self.section = keyword
        elif MAPPED.match(keyword) or not keyword.startswith("*"):
            if self.section == "*NAME_MAP":
                if len(words) != 2 or not MAPPED.match(keyword):
                    self.fail(number, "unreadable name map entry")
                self.names[keyword] = words[1]
            elif self.section is None:
                self.fail(number, f"unexpected {keyword!r} in the header")

    def start(self, number, words):
        if len(words) != 3 or not NUMBER.match(words[2]):
            self.fail(number, "unreadable *D_NET line")
        name = self.name(number, words[1])
        if name in self.seen:
            self.fail(number, f"net {name} given twice")
        self.seen.add(name)
        self.net = Net(name, float(words[2]))
        self.section = None

    def entry(self, number, words):
        net = self.net
        if self.section == "*CONN":
            kind = words[0]
            if kind == "*N":
                return
            if kind not in DRIVING or len(words) < 3 or words[2] not in ("I", "O", "B"):
                self.fail(number, f"unreadable *CONN entry in {net.name}")
            pin = self.node(number, words[1])
            if pin in net.pins:
                self.fail(number, f"pin {pin} of {net.name} given twice")
            net.pins.append(pin)
            net.nodes.add(pin)
            if words[2] in DRIVING[kind]:
                net.drivers.append(pin)
        elif self.section == "*CAP":
            if len(words) not in (3, 4) or not words[0].isdigit() or not NUMBER.match(words[-1]):
                self.fail(number, f"unreadable capacitor in {net.name}")
            # a coupling capacitor's far node belongs to another net
            if len(words) == 3:
                net.nodes.add(self.own_node(number, words[1], net))
        elif self.section == "*RES":
            if len(words) != 4 or not words[0].isdigit() or not NUMBER.match(words[3]):
                self.fail(number, f"unreadable resistor in {net.name}")
            ends = (self.own_node(number, words[1], net), self.own_node(number, words[2], net))
            net.resistors.append((*ends, float(words[3])))
            net.nodes.update(ends)
        else:
            self.fail(number, f"{words[0]!r} outside a section of {net.name}")

    def lines(self, lines):
        """Every *D_NET of LINES as a Net, once its *END is read."""
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0].startswith("//"):
                continue
            keyword = words[0]
            if not self.started:
                if keyword != "*SPEF":
                    self.fail(number, "not a SPEF file")
                self.started = True
            elif self.net is None:
                if keyword == "*D_NET":
                    self.start(number, words)
                elif keyword == "*R_NET":
                    self.fail(number, "a reduced net has no resistors to follow")
                else:
                    self.header(number, words)
            elif keyword in ("*CONN", "*CAP", "*RES"):
                self.section = keyword
            elif keyword == "*END":
                yield self.net
                self.net = None
                self.section = None
            elif keyword in ("*D_NET", "*R_NET"):
                self.fail(number, f"{self.net.name} has no *END")
            else:
                self.entry(number, words)
        if not self.started:
            raise SpefError("the file is empty")
        if self.net is not None:
            raise SpefError(f"{self.net.name} has no *END")


def pieces(net):
    """The nodes of NET grouped by resistor paths."""
    parent = {node: node for node in net.nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in net.resistors:
        parent[root(first)] = root(second)
    groups = {}
    for node in net.nodes:
        groups.setdefault(root(node), set()).add(node)
    return list(groups.values())


def split_of(net):
    """A Split when NET's pins and wire are not one piece led by a driver, else None."""
    if not net.pins:
        raise SpefError(f"{net.name} has no pins in *CONN")
    # A lone pin needs no driver, because no path runs through it.
    if len(net.pins) > 1 and not net.drivers:
        return Split(net.name, 0, None, list(net.pins))
    groups = pieces(net)
    if len(groups) == 1:
        return None
    source = net.drivers[0] if net.drivers else net.pins[0]
    leading = next(group for group in groups if source in group)
    cut = [pin for pin in net.pins if pin not in leading]
    return Split(net.name, len(groups), source, cut)


def splits(lines):
    """Every split net of a SPEF and the number of nets read."""
    found = []
    count = 0
    for net in Reader().lines(lines):
        count += 1
        split = split_of(net)
        if split:
            found.append(split)
    if count == 0:
        raise SpefError("no *D_NET in the file")
    return found, count


def check(lines):
    """Number of nets read; SpefError naming the split nets when there are any."""
    found, count = splits(lines)
    if found:
        shown = "; ".join(str(split) for split in found[:SHOWN])
        more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
        raise SpefError(f"{len(found)} of {count} nets are not whole: {shown}{more}")
    return count


def check_file(path):
    try:
        with open(path, errors="replace") as spef:
            return check(spef)
    except OSError as missing:
        raise SpefError(f"cannot read {path}: {missing.strerror}") from missing


def main(arguments):
    if len(arguments) != 1:
        print("usage: spef.py FILE", file=sys.stderr)
        return 2
    try:
        count = check_file(arguments[0])
    except SpefError as failed:
        print(f"{arguments[0]}: {failed}", file=sys.stderr)
        return 1
    print(f"whole_nets = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
