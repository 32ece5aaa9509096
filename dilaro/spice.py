"""ngspice runs for Dilaro's benches.

A run is a folder holding the corner's model header (header.spice), the leaf blocks (cells.spice),
a .spiceinit and the deck. Under `signoff run` the header and the cells are the files that signoff
wrote ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); a bench started by hand builds both here, from the
corners of the locked limits file and the [[cell]] entries of signoff/dilaro.toml (a drawn block's
`extracted` netlist, which `make layout-cp extract-cp` builds, else its schematic), so that the two
ways of running simulate the same circuit with the same models.

A deck names its inputs as `.include header.spice` and `.include cells.spice`, and the project's
other files as $ROOT/...; it prints figures as "name = value" (meas, print, echo). run() reads every
deck with dilaro.netcheck.check_deck before ngspice starts, and refuses one that breaks the netlist
rule (NetlistError): no deck runs unchecked.
"""

import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
# ngspice's own progress, "Reference value : t" (the analysis's time reached, written to stdout with a
# carriage return), is left on: run() reads it while ngspice runs and strips it from what it returns
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=15\n"
REFVALUE = re.compile(r"[ \t]*Reference value\s*:\s*([^\s\r\n]*)[ \t]*\r?")
# a whole value: ended by its carriage return (a newline once the pipe's text mode has read it), so that
# one cut by the end of what has been read so far ("2.2" of "2.20015e-06") is not taken
WHOLE_REFVALUE = re.compile(r"Reference value[ \t]*:[ \t]*([^\s]+)[ \t]*[\r\n]")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimError(RuntimeError):
    """An ngspice run that failed, or printed an error: never a figure."""


def corners():
    """The corners of the locked limits file, by name: process, vdd, temp, res, cap."""
    table = tomllib.loads((ROOT / "signoff" / "dilaro.limits.toml").read_text())
    return {c["name"]: {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"]),
                        "res": c.get("res", "typ"), "cap": c.get("cap", "typ")} for c in table["corner"]}


def corner_from_env(default="tt"):
    """The corner this process runs at: signoff's SIGNOFF_CORNER, else the default."""
    name = os.environ.get("SIGNOFF_CORNER", default)
    table = corners()
    if name not in table:
        raise SimError(f"unknown corner {name!r}; the limits file has {', '.join(table)}")
    return name, table[name]


def header_text(corner):
    """The kit's model files for one corner, as signoff's header lists them, with its vdd and temperature."""
    p, res, cap = corner["process"], corner["res"], corner["cap"]
    rname = {"typ": "nom", "low": "low", "high": "high"}
    rcap = {"typ": "typical", "low": "low", "high": "high"}
    lines = [f"* Dilaro development header: {p}, {corner['vdd']} V, {corner['temp']} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{p}.spice",
             f".include {KIT}/continuous/parameters_res_{rname[res]}.spice",
             f".include {KIT}/continuous/parameters_cap_{rname[cap]}.spice"]
    lines += [f".include {KIT}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{p}.spice", f".include {KIT}/corners/{p}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rcap[res]}__cap_{rcap[cap]}.spice",
              f".include {KIT}/rescap/res_{rcap[res]}__cap_{rcap[cap]}__lin.spice",
              f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def seeded_header(corner, seed, mismatch=False):
    """header_text(corner) with ngspice's seed set (.option seed=N) and, when mismatch, the kit's mismatch
    switched on (MC_MM_SWITCH=1); raises SimError when the header does not set the switch to 0 once."""
    text = header_text(corner)
    if mismatch:
        if text.count(".param MC_MM_SWITCH=0") != 1:
            raise SimError("the corner's header does not set MC_MM_SWITCH=0 once: mismatch cannot be switched on")
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return text + f".option seed={int(seed)}\n"


def leaf_cells():
    """The [[cell]] entries of signoff/dilaro.toml: name -> the netlist simulated (a drawn block's
    extracted key, else its schematic)."""
    config = tomllib.loads((ROOT / "signoff" / "dilaro.toml").read_text())
    return {c["name"]: ROOT / c.get("extracted", c["schematic"]) for c in config.get("cell", [])}


def netlist_text(names=None):
    """The leaf blocks' schematics, one after another (all of them, or those named)."""
    cells = leaf_cells()
    chosen = cells if names is None else {n: cells[n] for n in names}
    missing = [str(p) for p in chosen.values() if not p.exists()]
    if missing:
        raise SimError(f"missing block files: {', '.join(missing)} (a drawn block's extraction: "
                       "make layout-cp extract-cp)")
    return "".join(f"* {n}\n{p.read_text()}\n" for n, p in chosen.items())


def prepare(folder, corner=None):
    """Lay out a run folder: .spiceinit, header.spice and cells.spice. Returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, env in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        target = folder / name
        given = os.environ.get(env)
        if given:
            source = Path(given).resolve()
            if not source.is_file():
                raise SimError(f"${env} names {given}, which is not a file")
            if target.exists() and target.resolve() == source:
                continue            # signoff's own file, in the folder it gave: keep it as it is
        if target.exists() or target.is_symlink():
            target.unlink()
        if given:
            target.symlink_to(source)
        elif name == "header.spice":
            target.write_text(header_text(corner if corner is not None else corner_from_env()[1]))
        else:
            target.write_text(netlist_text())
    return folder


HEADER_TEMP = re.compile(r"(?mi)^\.temp[ \t]+\S+[ \t]*$")
HEADER_VDD = re.compile(r"(?mi)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$")


def header_at(text, temp=None, vdd=None):
    """A corner's header text with its temperature and supply moved: its one .temp line set to temp (C) and
    its one '.param vdd=' line to vdd (V), where given; the kit's files, the process, res and cap stay.
    Raises SimError unless the header has exactly one of each line it is asked to move."""
    for value, pattern, card in ((temp, HEADER_TEMP, f".temp {temp:g}" if temp is not None else None),
                                 (vdd, HEADER_VDD, f".param vdd={vdd:g}" if vdd is not None else None)):
        if value is None:
            continue
        text, n = pattern.subn(card, text)
        if n != 1:
            raise SimError(f"the corner's header has {n} lines for {card.split()[0]} {card.split()[1].split('=')[0]}, not one")
    return text


def prepare_at(folder, corner=None, temp=None, vdd=None):
    """prepare(folder, corner), then its header.spice rewritten by header_at (signoff's own header, or the
    one prepare wrote, with its .temp and vdd moved): a run of the same corner's models at another
    temperature or supply end. The header is then the folder's own file, no longer a link."""
    folder = prepare(folder, corner)
    target = folder / "header.spice"
    text = header_at(target.read_text(), temp, vdd)
    target.unlink()
    target.write_text(text)
    return folder


def run(deck, folder, name="deck", tolerate=None, rule=None, tmax=None, bench=None):
    """Run one deck (text) in a prepared folder; return ngspice's output. Any error raises SimError.

    Before ngspice starts, the deck is read as ngspice reads it, with everything it includes and the
    folder's .spiceinit, and refused unless it obeys the netlist rule (dilaro.netcheck.check_deck:
    NetlistError, and ngspice is not started): no deck runs unchecked. rule: "loop" or "block", else
    chosen by the deck's content (the loop rule when it instantiates the top and the logic's boundary); tmax: the
    bench's own largest transient maximum step (s), else the loop rule's LOOP_TMAX or, for a block
    deck, the .tran lines of its bench file (bench, else benches/blocks/NAME.sp).

    No time-out: a run is bounded by what it simulates (a count of steps), and under signoff by the
    bench's own minutes; a guard by seconds would fail a run because the machine is busy.
    tolerate: for a caller that has its own test of the result, a compiled regex: an error line that it
    matches does not void the run (each such line only; the caller checks the result); none by default."""
    from dilaro import netcheck
    folder = Path(folder)
    netcheck.check_deck(deck, folder, rule=rule, tmax=tmax,
                        bench=Path(bench) if bench else ROOT / "benches" / "blocks" / f"{name}.sp")
    text = deck.replace("$ROOT", str(ROOT))
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    chunks = {"out": [], "err": []}
    readers = [threading.Thread(target=_drain, args=(stream, chunks[key]), daemon=True)
               for key, stream in (("out", proc.stdout), ("err", proc.stderr))]
    for reader in readers:
        reader.start()
    stop = tran_stop(text)
    started = time.time()
    while True:
        # a run longer than a minute says so once a minute on stderr, never on stdout: its time, and for a
        # transient the time it has simulated (ngspice's last reference value) against its stop time
        try:
            proc.wait(timeout=60)
            break
        except subprocess.TimeoutExpired:
            elapsed = time.time() - started
            at = last_reference("".join(chunks["out"][-8:]))
            where = "" if at is None else f", simulated {at * 1e9:.1f} ns" + ("" if stop is None else f" of {stop * 1e9:.1f}")
            print(f"spice: {path.name} in {folder} running for {elapsed / 60:.0f} min{where}", file=sys.stderr, flush=True)
    for reader in readers:
        reader.join()
    stdout = REFVALUE.sub("", "".join(chunks["out"]))
    stderr = REFVALUE.sub("", "".join(chunks["err"]))
    done = subprocess.CompletedProcess(proc.args, proc.returncode, stdout, stderr)
    out = done.stdout + done.stderr
    log.write_text(out)
    bad = [line for line in out.splitlines()
           if (re.match(r"\s*(error|fatal)", line, re.I) and not (tolerate and tolerate.search(line)))
           or "simulation(s) aborted" in line.lower()
           or re.search(r"(?i)\bmeas\w*\b.*\bfailed\b", line)]
    if done.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {path} (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + str(log)}")
    return out


COSH_OVERFLOW = re.compile(r"out of range for cosh")


def op_cosh_check(out, where):
    """For a run given tolerate=COSH_OVERFLOW: the varactor model's cosh may overflow in the failed
    intermediate Newton steps of the operating point's gmin stepping (docs/notes/loop-op-cosh-overflow.md).
    Such lines are accepted only when every one of them comes before a line in which ngspice says that a
    stepping completed (the operating point converged after them); one after it (in the transient) or
    with no completed stepping raises SimError. Returns the number of overflows."""
    lines = out.splitlines()
    hits = [i for i, line in enumerate(lines) if COSH_OVERFLOW.search(line)]
    if not hits:
        return 0
    done = [i for i, line in enumerate(lines) if re.search(r"(?i)stepping completed", line)]
    if not done or hits[-1] > done[-1]:
        raise SimError(f"{where}: {len(hits)} cosh overflows of the varactor model, the last one not followed by a "
                       "completed stepping of the operating point")
    return len(hits)


def _drain(stream, chunks):
    """Read a child's output stream to its end, in blocks, into chunks (a list)."""
    for block in iter(lambda: stream.read(4096), ""):
        chunks.append(block)
    stream.close()


def last_reference(text):
    """The last whole "Reference value : t" that ngspice printed in text (s): one not yet ended by its
    carriage return (cut by the end of what has been read) is not taken; None when there is none or the
    last whole one is not a number. For the progress line only, never a figure."""
    found = WHOLE_REFVALUE.findall(text)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def tran_stop(deck):
    """The stop time (s) of the deck's .tran line, or None when it has none (its second field, with
    ngspice's scale letters)."""
    from dilaro import netcheck
    m = re.search(r"(?im)^\s*\.tran\s+\S+\s+(\S+)", deck)
    return netcheck.spice_number(m.group(1)) if m else None


def values(text):
    """Every "name = number" that ngspice printed, the last one of each name."""
    found = {}
    for key, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})", text):
        found[key.lower()] = float(value)
    return found


def main(argv=None):
    """python3 -m dilaro.spice DECK [--corner tt] [--out DIR]: run one bench deck by hand, print its figures."""
    import argparse
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    name, corner = corner_from_env(args.corner or "tt") if args.corner is None else (args.corner, corners()[args.corner])
    deck = Path(args.deck)
    folder = Path(args.out or ROOT / "build" / "runs" / f"{deck.stem}-{name}")
    prepare(folder, corner)
    out = run(deck.read_text(), folder, deck.stem, bench=deck)
    for key, value in values(out).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
