# ----------------------------------------------------------------------
# extracted.py   Fingers and nodes of an extracted cell netlist
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass

from .report import base_net

MOS = re.compile(r"^sg13_lv_(nmos|pmos)$")


class ExtractedError(ValueError):
    """The netlist cannot be read, or a device or net is not where it must be."""


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    drain: str
    gate: str
    source: str

    def nets(self):
        # Magic writes the labels of inner nets in lower case
        return tuple(base_net(node).upper() for node in (self.drain, self.gate, self.source))


# ---------------------------------------------------------------- reading

def subckt(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body, inside, ended = [], False, False
    for line in joined:
        words = line.split()
        if words[:2] == [".subckt", name]:
            if body:
                raise ExtractedError(f"subcircuit {name} is defined twice")
            inside, body = True, [line]
        elif inside:
            body.append(line)
            if words[:1] == [".ends"]:
                inside, ended = False, True
    if not ended:
        raise ExtractedError(f"no complete subcircuit {name}")
    return body


def mosfets(lines):
    """Every MOSFET instance of a subcircuit, in the order written."""
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next((word for word in words[1:] if MOS.match(word)), None)
        if model is None:
            continue
        position = words.index(model)
        if position != 5:
            raise ExtractedError(f"MOSFET line with {position - 1} nodes: {line.strip()}")
        found.append(Finger(words[0], MOS.match(model)[1], words[1], words[2], words[3]))
    return found


def nodes(lines):
    """Every node named on an element line of a subcircuit."""
    names = set(lines[0].split()[2:])
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] not in "xXrRcC":
            continue
        for word in words[1:]:
            if "=" in word or MOS.match(word):
                break
            names.add(word)
    return names


# ---------------------------------------------------------------- matching

def fingers_of(extracted, schematic, names):
    """Extracted fingers of each named schematic device, matched by kind and nets.

    Drain and source may be exchanged. A finger that fits two devices, or
    a device without a finger, is an error.
    """
    wanted = {}
    for device in schematic:
        if device.name in names:
            wanted[device.name] = device
    missing = [name for name in names if name not in wanted]
    if missing:
        raise ExtractedError(f"the schematic has no {', '.join(missing)}")

    found = {name: [] for name in names}
    for finger in extracted:
        drain, gate, source = finger.nets()
        fits = [name for name, device in wanted.items()
                if device.kind == finger.kind and device.gate == gate
                and {device.drain, device.source} == {drain, source}]
        if len(fits) > 1:
            raise ExtractedError(f"finger {finger.name} fits {' and '.join(fits)}")
        if fits:
            found[fits[0]].append(finger.name)
    empty = [name for name, members in found.items() if not members]
    if empty:
        raise ExtractedError(f"no extracted finger of {', '.join(empty)}")
    return found


def node_of(lines, net):
    """The node that stands for `net`: its own name, else its first piece."""
    names = nodes(lines)
    if net in names:
        return net
    pieces = sorted(name for name in names if base_net(name).upper() == net.upper())
    if not pieces:
        raise ExtractedError(f"no node of net {net}")
    return pieces[0]


def break_gates(lines, fingers, net, loose):
    """The subcircuit with the gates of `fingers` moved from `net` to `loose`.

    A 0 V source VLOOP from `loose` back to the net's node closes the loop,
    so that the loop-gain bench can inject at it.
    """
    chosen = set(fingers)
    moved, closing = [], None
    for line in lines:
        words = line.split()
        if words and words[0] in chosen:
            if base_net(words[2]).upper() != net.upper():
                raise ExtractedError(f"{words[0]} has its gate on {words[2]}, not on {net}")
            closing = closing or words[2]
            words[2] = loose
            line = " ".join(words)
            chosen.discard(words[0])
        moved.append(line)
    if chosen:
        raise ExtractedError(f"no finger {', '.join(sorted(chosen))} in the subcircuit")
    if loose in nodes(lines):
        raise ExtractedError(f"node {loose} is already in the subcircuit")
    return moved[:-1] + [f"VLOOP {loose} {closing} 0"] + moved[-1:]
