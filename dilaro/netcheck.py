"""The loop deck is all transistors: a reading of the netlist that the loop bench simulates.

signoff's kind "models" does not check that the blocks are transistors, so the loop bench reads
every subcircuit it simulates (the leaf blocks and the top) before it runs them, and fails on:
- an element that is not a subcircuit instance (X) or an estimated wire load (a capacitor named
  Cw_...): no B, E, F, G, H, V, I, S, W, A or bare R/C/L/M element inside or between blocks;
- an instance of anything but a kit device (sky130_fd_pr__*, sky130_fd_sc_hd__*) or another block
  (dilaro_*);
- a .model card inside a block.
The coil is the one exception the specification makes: a pi model of ideal L, R and C, kept outside
every drawn block (COIL below).
"""

import re

COIL = "dilaro_coil"
KIT = re.compile(r"(?i)^(sky130_fd_pr__\w+|sky130_fd_sc_hd__\w+|dilaro_\w+)$")


class NetlistError(ValueError):
    """The netlist holds something that is not a transistor-level block."""


def _logical_lines(text):
    """Join continuation lines, drop comments and blank lines; keep (line number, text)."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
        else:
            out.append((number, stripped))
    return out


def subcircuits(text):
    """Every .subckt in the text: name -> list of (line number, element line)."""
    found, current = {}, None
    for number, line in _logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1]
            if current in found:
                raise NetlistError(f"line {number}: subcircuit {current} is defined twice")
            found[current] = []
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends with no .subckt")
            current = None
        elif current is not None:
            found[current].append((number, line))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def check(text, top=None):
    """Raise NetlistError unless every subcircuit in text is transistor level; return the names read.

    With top, that subcircuit must be among them, and every block it instantiates must be defined.
    """
    subs = subcircuits(text)
    if not subs:
        raise NetlistError("no subcircuit found")
    problems = []
    for name, body in subs.items():
        for number, line in body:
            words = line.split()
            head = words[0]
            kind = head[0].lower()
            if head.startswith("."):
                if head.lower() in (".param",):
                    continue
                problems.append(f"line {number}: {name} holds a {head} card")
            elif kind == "x":
                master = [w for w in words[1:] if "=" not in w][-1]
                if not KIT.match(master):
                    problems.append(f"line {number}: {name} instantiates {master}, not a kit device or a block")
                elif master.lower().startswith("dilaro_") and master not in subs:
                    problems.append(f"line {number}: {name} instantiates {master}, which is not defined")
            elif kind == "c" and head.lower().startswith("cw_"):
                continue
            elif name == COIL and kind in "lrck":
                continue
            else:
                problems.append(f"line {number}: {name} holds the element {head}, which is not a transistor-level part")
    if top is not None and top not in subs:
        problems.append(f"the top {top} is not defined")
    if problems:
        raise NetlistError("; ".join(problems[:5]) + (f" (and {len(problems) - 5} more)" if len(problems) > 5 else ""))
    return sorted(subs)
