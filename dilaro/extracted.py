"""The drawn pump's extraction with its parallel fingers joined (what the loop's benches simulate).

Magic's extraction of a drawn block lists every finger as its own MOSFET: the pump's 117 schematic
devices are 695 there, and ngspice's time grows with them. merge_parallel(text) joins the MOSFETs of
one subcircuit that are the same device in parallel: the same kit model, the same gate and bulk net,
the same drain and source nets (in either order: a finger turned round, with its drain and source
areas and perimeters exchanged with them, is the same device), and every other parameter equal. Each
group becomes its first finger's line with m = N (ngspice's instance multiplier) and mult = N (which
the kit's MOSFET subcircuit reads only as the mismatch area factor: one draw of 1/sqrt(N) times a
finger's sigma, the spread of N fingers' mean). Nothing else is changed: the capacitors, the MIM and
resistor cells, the ports and every other line stay as they are, in their order. This is exact for
the nominal circuit (N equal devices on the same four nets carry N times one's current and charge).

A line that is not understood inside the subcircuit (a MOSFET line without its four nets and model,
a parameter that is not key=value, a finger that already carries m or mult), a subcircuit without
.ends, or a text with no subcircuit raises ExtractionError; nothing is guessed.

    python3 -m dilaro.extracted IN.spice OUT.spice
"""
import sys
from pathlib import Path

MOSFET_PREFIX = "sky130_fd_pr__"
MOSFET_KINDS = ("nfet_", "pfet_")


class ExtractionError(ValueError):
    """The extracted netlist can't be read as this module reads it."""


def _names_mosfet(tokens):
    return any(t.lower().startswith(MOSFET_PREFIX + k) for t in tokens[1:] for k in MOSFET_KINDS)


def _is_mosfet(tokens):
    return len(tokens) >= 6 and tokens[5].lower().startswith(tuple(MOSFET_PREFIX + k for k in MOSFET_KINDS))


def _params(tokens, line):
    params = {}
    for item in tokens:
        if "=" not in item or item.startswith("=") or item.endswith("="):
            raise ExtractionError(f"not key=value: {item!r} in {line.strip()!r}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if "m" in params or "mult" in params:
        raise ExtractionError(f"a finger that already carries m or mult: {line.strip()!r}")
    return params


def _key(tokens, line):
    """What makes two fingers the same device: model, gate, bulk, and (drain, source, parameters) taken
    in the order that sorts first of the finger as written and the finger turned round."""
    d, g, s, b, model = tokens[1:6]
    params = _params(tokens[6:], line)
    turned = dict(params)
    for x, y in (("ad", "as"), ("pd", "ps")):
        if x in params or y in params:
            turned[x], turned[y] = params.get(y), params.get(x)
            if turned[x] is None:
                del turned[x]
            if turned[y] is None:
                del turned[y]
    one = (d.lower(), s.lower(), tuple(sorted(params.items())))
    other = (s.lower(), d.lower(), tuple(sorted(turned.items())))
    return (model.lower(), g.lower(), b.lower()) + min(one, other)


def merge_parallel(text):
    """The netlist text with each subcircuit's parallel MOSFET fingers joined (m = mult = N)."""
    entries, first, count = [], {}, {}
    inside, seen = None, False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt":
            if inside is not None:
                raise ExtractionError(f"line {number}: .subckt inside {inside}")
            if len(tokens) < 2:
                raise ExtractionError(f"line {number}: a .subckt without a name")
            inside, seen = tokens[1], True
        elif word == ".ends":
            if inside is None:
                raise ExtractionError(f"line {number}: .ends outside a subcircuit")
            inside = None
        elif inside is not None and word.startswith("+"):
            raise ExtractionError(f"line {number}: a continuation line, which this reading does not join")
        elif inside is not None and word.startswith("x") and _names_mosfet(tokens):
            if not _is_mosfet(tokens):
                raise ExtractionError(f"line {number}: a MOSFET without four nets before its model: {line.strip()!r}")
            key = (inside,) + _key(tokens, line)
            if key not in count:
                count[key], first[key] = 0, tokens
                entries.append(("mos", key))
            count[key] += 1
            continue
        entries.append(("line", line))
    if inside is not None:
        raise ExtractionError(f"subcircuit {inside} has no .ends")
    if not seen:
        raise ExtractionError("no subcircuit in the text")
    out = []
    for kind, item in entries:
        if kind == "line":
            out.append(item)
        else:
            n = count[item]
            out.append(" ".join(first[item]) + (f" m={n} mult={n}" if n > 1 else ""))
    return "\n".join(out) + "\n"


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m dilaro.extracted IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(args[0]), Path(args[1])
    try:
        merged = merge_parallel(source.read_text())
    except (OSError, ExtractionError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* generated by python3 -m dilaro.extracted from {source}: parallel MOSFET fingers joined\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
