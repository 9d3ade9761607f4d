import re

from .kit import spice_number


class NetlistError(ValueError):
    pass


# Magic's resistance extraction names a net's nodes NET.tN (device terminals) and NET.nN (inner nodes)
NODE_SUFFIX = re.compile(r"^(?P<stem>.+?)\.[tn]\d+$")


class Resistor:
    def __init__(self, name, first, second, ohms, line):
        self.name = name
        self.first = first
        self.second = second
        self.ohms = ohms
        self.line = line   # 1-based line of the netlist


def element_lines(text):
    """(line number, words) of each line that is not a comment, continuations joined."""
    lines = []
    number = 0
    for line in text.splitlines():
        number += 1
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + line[1:].split())
            continue
        lines.append((number, line.split()))
    return [(number, words) for number, words in lines if words and not words[0].startswith("*")]


def device_terminals(words):
    """Drain, gate, source and body of a transistor line, or None for other lines."""
    if words[0][0].lower() in "xm" and len(words) > 5 and re.search(r"[np]fet", words[5]):
        return words[1:5]
    return None


class Nets:
    """Nets of an extracted cell: the nodes joined by resistors form one net.

    A net takes the name of its member without a Magic suffix (a port such as Z), or else the stem of
    its members with Magic's '#' (a_204_47.t3 is on a_204_47#). A netlist without resistors has a net
    for each node.
    """

    def __init__(self, text, source="netlist"):
        self.source = source
        self.ports = []
        self.resistors = []
        self.terminals = set()
        other = set()
        for number, words in element_lines(text):
            head = words[0].lower()
            if head == ".subckt":
                self.ports = words[2:]
            elif head[0] == "r":
                if len(words) < 4:
                    raise NetlistError(f"{source}:{number}: resistor line without a value: {' '.join(words)}")
                try:
                    ohms = spice_number(words[3])
                except ValueError:
                    raise NetlistError(f"{source}:{number}: unreadable resistance {words[3]!r} of {words[0]}") from None
                if ohms < 0:
                    raise NetlistError(f"{source}:{number}: negative resistance {words[3]} of {words[0]}")
                self.resistors.append(Resistor(words[0], words[1], words[2], ohms, number))
            elif device_terminals(words):
                self.terminals.update(device_terminals(words))
            elif head[0] == "c" and len(words) >= 3:
                other.update(words[1:3])
        self._check_resistor_nodes(other)
        self.net_of = self._group(other)

    def _check_resistor_nodes(self, other):
        """A resistor node must be a port, a device terminal, a capacitor node or on a second resistor."""
        count = {}
        for resistor in self.resistors:
            for node in (resistor.first, resistor.second):
                count[node] = count.get(node, 0) + 1
        known = set(self.ports) | self.terminals | other
        for resistor in self.resistors:
            for node in (resistor.first, resistor.second):
                if node not in known and count[node] < 2:
                    raise NetlistError(f"{self.source}:{resistor.line}: {resistor.name} connects the unknown node {node}")

    def _group(self, other):
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for node in set(self.ports) | self.terminals | other:
            root(node)
        for resistor in self.resistors:
            first, second = root(resistor.first), root(resistor.second)
            if first != second:
                parent[max(first, second)] = min(first, second)
        members = {}
        for node in parent:
            members.setdefault(root(node), []).append(node)
        net_of = {}
        for group in members.values():
            name = self._name(group)
            for node in group:
                net_of[node] = name
        return net_of

    def _name(self, group):
        plain = sorted(node for node in group if not NODE_SUFFIX.match(node))
        if len(plain) > 1:
            raise NetlistError(f"{self.source}: resistors join {', '.join(plain)} into one net")
        if plain:
            return plain[0]
        stems = sorted({NODE_SUFFIX.match(node).group("stem") for node in group})
        if len(stems) > 1:
            raise NetlistError(f"{self.source}: resistors join the nodes of {', '.join(stems)} into one net")
        return stems[0] + "#"

    def net(self, node):
        """The net of a node or of a net's own name; a name the netlist does not hold is an error."""
        if node in self.net_of:
            return self.net_of[node]
        if node in self.net_of.values():
            return node
        raise NetlistError(f"{self.source}: no node or net {node}")

    def names(self):
        return sorted(set(self.net_of.values()))

    def members(self, net):
        return sorted(node for node, name in self.net_of.items() if name == net)
