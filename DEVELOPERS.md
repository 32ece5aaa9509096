# Dilaro: how the work is done

The rules below are the specification's own text for this project (its section "For the lead"),
copied here unchanged but for the sentences that asked for the copy. The project's known tool traps
are in the shared folder's known-traps page; the specification itself is in the shared folder too.

## The field's way of working

This project designs PLLs, DLLs and clocking IP at transistor level on open PDKs; judge it as a PLL designer would at a design review. Its worth is a loop that locks over corners, calibrates itself and meets its jitter, range and power, so the compass counts blocks built, rows met and margins. Performance and ecosystem count as the field counts them: more margin, modes, drawn blocks and views, and no framework, speed kernel, server or browser report. Write as the field does: one block a file, as a hand-written SPICE subcircuit or xschem schematic whose comments give its topology and the reasons for its sizes; plain ngspice decks as benches; synthesisable SystemVerilog; a Makefile; a model that reads like its equations. It is product IP, with no labs or exercises. Developers design their own circuits, on a kit under PDK_ROOT. Commit sources, a datasheet and a few small PNG plots (tuning curves, lock transient, phase noise by source, layout), never GDS, waveforms or extraction output. Keep each design failure in a short note, with its cause and fix.

## Sign-off

The machine has a tested sign-off command, `signoff`. Read `signoff help` before you plan. It is the project's sign-off: neither you nor the developers write, wrap, copy, audit or test checks that it makes, so the work goes into circuits, benches, logic, the model and layout. The README names it as a tool that the project needs, and says what its last line says: only SIGNOFF PASS is signed off. Where the command itself is wrong or can't serve the design, the item stays open in a pending row whose reason starts with 'tool:', the smallest own check stands in, and work goes on; the command is never edited or worked round by weakening the design.

## Rules of the work

Everything in the project is in English (code, comments, names, docs and commit messages), whatever the language of the reference documents; cite a foreign title in translation. Ask a registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site. Don't compile with -march=native: gcc 12.2 miscompiles under it on some hosts. read_slang is built in (no -m slang); $PYTHON_EXE has the klayout module; the flow's make lvs fails as installed. A figure not yet met stays in one list that CI prints, signoff/pending; nothing else may be skipped. Name no process or kit that isn't on this machine, in tests either: a test of a wrong kit name passes the made-up name nokit. .ci/run installs all that it uses, apt packages too, and passes with an empty HOME (Rust: RUSTUP_HOME=/root/.rustup). A design is never made weaker so that a fault gets caught. The printed list of unmet figures also holds every row, cell and fault of the brief that isn't built yet (cells and faults under keys with no colon). A figure in the docs names the run that made it. No limit of the brief's table is eased, whatever the brief allows: restore any that was. A row that analysis and three recorded attempts show out of reach stays printed as unmet, with the best figure, and only such a row may stand at a release. A new gate or planted case comes with the part it guards, not before. No gate is eased. Seeds copied into shared/ get readable names, and project files cite a document by title and section, never by file name or number. Whatever the brief says, a bug planted in the project's code is a patch that the test applies to a copy, never a switch in the product; move any such switch out. Each such patch says in its first lines that it is a deliberate test bug, and its comments claim nothing false. Project files speak in the project's own terms: a limit is the specification's, not the brief's, the lead's or a helper's. A check that is skipped, waived or unmet is always written down plainly, with its reason. Whatever the brief says, a test case that fails stays in, as a listed miss that doesn't fail CI, and is never swapped for one that passes; issues set no 100% bar on self-made cases; a helper's find in a file that it can't touch goes on the list. Issues and files never say that a person did what was done here: write 'labelled by reading each record', not 'a person labelled'. Nothing that gates CI is chosen by the commit's hash or count. A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash, a time-out or an undecided proof is never a pass, a zero or a silent skip. Reports, comments and docs say what was run or read and what wasn't: 'reviewed', 'verified', 'held out', 'never tuned on' or 'covered by another test' stand only where it was done in full. Generated files are committed with their generator and say so.

## Project practice

- Block files live in circuits/, one subcircuit a file, listed as [[cell]] in signoff/dilaro.toml (leaf
  blocks only; the top deck circuits/dilaro_pll.sp is included by the loop bench).
- A bench is run by hand with `python3 -m dilaro.spice DECK --corner tt`, which lays out the same run
  folder (header.spice, cells.spice, .spiceinit with num_threads=1) that signoff's command benches use.
- While working, run one bench at one corner; the whole of CI (`bash .ci/run`) once, at the end.
- Design failures: docs/notes/, one short note each (what was seen, cause, fix).
- The loop bench (benches/loop.py) closes the whole transistor loop around the logic itself: dilaro_ctrl
  under Icarus in ngspice's d_cosim (benches/cosim/ctrl.inc, built by `make build`), with a register
  driver in the Icarus top standing for the host. The model's parameters come from block runs at the
  same corner (dilaro.blocks), made by each bench for itself: benches share no results.
- The band search rule lives twice, in rtl/dilaro_band_search.sv and in dilaro/bandsearch.py (for the
  benches that search over oscillator runs or tables); the lock and gear rule likewise in
  rtl/dilaro_lock.sv + dilaro_gear.sv and in dilaro.model.GearLogic. A change to one is made to both.
