# Tafloc

Tafloc is a Python library of layout primitives for the IHP SG13G2 process and a
resistor-based thermal sensor assembled from them. The sensor is an RC poly-phase
filter read by a zero-crossing detector in a frequency-locked loop, small enough to
sit beside every HBT power stage of a transceiver tile. The primitives are drawn from
the kit's SG13_dev PCells, netlisted through Hdl21 and signed off in DRC, LVS,
extraction and Monte Carlo benches.

## Usage

After a clone, two commands are needed.

| command | what it does |
|---|---|
| `make` | writes every netlist into `cells/`, draws every layout into `build/gds/`, runs the named-part check, the resistor segment check and the body tie-back step, then `signoff run` on every configuration, and prints each verdict and `signoff/pending` |
| `make test` | creates the Python 3.11 venv `.venv` when it is missing, runs the same netlists, layouts, checks and tie-back step, then pytest and the same sign-off |

CI runs `.ci/run`, which installs the missing Debian packages and calls `make test`
with an empty `HOME`. Every make target sets `PDK=ihp-sg13g2`, whatever
the shell has, and the layout target gives KLayout the kit's folder in
`KLAYOUT_PATH` and a temporary folder of its own. The kit's PCell library
writes its preprocessed modules under fixed names in the temporary folder,
so KLayout runs side by side must not share one.

## Netlists

`make netlists` writes `cells/NAME.spice` for every cell and variant of
`tafloc/sizing.py` through Hdl21 and ihp-hdl21, and the committed `cells/` are
that output. The writer `tafloc.netlist.plain` gives the same circuits from the
standard library alone, for use where Hdl21 cannot be installed. It is
selected with

```sh
make NETLIST=plain
make NETLIST=plain test
```

With `NETLIST=plain` the venv gets only `requirements.txt`, never
`requirements-hdl21.txt`, and pytest leaves out the tests marked `hdl21` (the
Hdl21 writer and its comparison with the plain writer). Without make or the
venv, `python3 -m tafloc.netlist --plain` run from the root of the clone writes
the same files. The first line of every netlist names its writer, and
`tests/test_netlist.py` requires `cells/` to match that writer.
`tests/test_plain_path.py` runs the plain path from the netlists to the
named-part check, and then every test not marked `hdl21`, in a venv that holds
no Hdl21.
`tests/test_plain.py` compares both writers cell by cell in Netgen with the
kit's LVS setup, which holds w and l to 1 % and ignores ng, so the test compares
the finger counts itself.

## Tests

`make test` runs pytest with pytest-xdist, one worker a core (`make test JOBS=N`
sets another count), and prints the 20 slowest tests. Each worker keeps its
bench runs in `build/runs/pytest/WORKER/` and its scratch files in a temporary
folder of its own, and every ngspice run holds one thread. Tests marked `long`
are handed out first. The longest is the plain-path test, which runs its own
selection of the suite on every core in a venv without Hdl21.

On 8 cores, make test took 1618 s in `.ci/run` on a clean clone of main at
6ed7066 (pytest 199 s, sign-off of primitives 58 s and of thermal_sensor
1313 s). At c06140c, with pytest in one process, it took 1801 s (pytest 319 s).
Much of the processor time of pytest goes to starting KLayout, which took
about 4 s of processor time for one refused draw of a mirror, run alone.

## Sign-off

`signoff` is a tool the project needs and does not carry. It judges the built views
against the locked limits in `signoff/NAME.limits.toml` and prints one verdict as its
last line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every item
that failed is listed in `signoff/pending`, which holds every row, cell and fault of
the specification not met or not built yet.

The sign-off LVS compares each resistor's w and l to 1 % after merging its
segments in series, but it never compares a resistor's bulk terminal. With the
bulk of resistor A's segments on WA moved to VSS in the schematic, every
resistor pair still matches (probe patches in `tests/cases/lvs_probes/`).
`make check-resistors` therefore compares each resistor's segments in Magic's
netlist (w, l and bulk, in order from the input end) with the schematic, which
also covers the segment order that series merging hides. A netlist that holds
any element other than resistor segments, capacitors and Magic's ties of
floating nets stops the check, on either side. The `lvs_bulk` rows of
`signoff/pending` keep the fault of the tool open.

Magic extracts every rsil and rppd body a second time as a floating net, so the
capacitance between neighbouring bodies (about 0.22 pF between the two
resistors of the filter and 0.34 pF within each) would load nothing in the simulated netlist. Every
cell that holds resistor bodies is therefore signed off on a netlist of the
project's own, named in its configuration as `extracted = "$tied_CELL"`.
`make magic` writes Magic's own netlists into `build/magic/` with
`signoff extract -D tied_CELL=`, and `make bodies` (`tafloc.netlist.tie_back`)
splits each segment into two halves, ties its body to the middle node and
writes `build/bodies/CELL.spice`. Each body is placed by its position in the
box that the layout generator wrote beside the GDS (`build/gds/CELL.bodies.json`),
and a body that lies in no box or in two, a segment without a body or a netlist
line the step cannot read stops it. Transistors, diodes and resistors that are
no body ties pass through unchanged, so that the sign-off LVS compares them,
and an element that Magic never writes (a D, M, Q, L, V or I line) stops the
step too. The step keeps the capacitance between
bodies and from a body to other signal nets and drops a body's capacitance to
VSS and to its own bulk, which the kit's model carries already. signoff checks
that this netlist matches the schematic and holds at least half of Magic's
capacitance. The `pex_coupling` row of `signoff/pending` keeps the fault of the
tool open.

`signoff/primitives.toml` lists every primitive cell and every generator variant of
`tafloc/sizing.py`, and `signoff/thermal_sensor.toml` the sensor's cells as they
are built, among them the lv logic cells (`LOGIC` in `tafloc/sizing.py`) and their
variants. Each layout that a test uses to show a generator clean is
one of them, drawn by `make layouts` from the entry that also gives its netlist,
so that signoff runs DRC, LVS and extraction on it. The project runs no rule
deck of its own.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with numpy, pytest, pytest-xdist, klayout (`requirements.txt`) and hdl21, ihp-hdl21 (`requirements-hdl21.txt`) | netlists (the plain writer needs only the standard library), checks, tests |
| KLayout 0.30 with the SG13_dev PCell library of the kit | layouts (`klayout -zz -r layout/build.py`) |
| ngspice 45 | benches |
| Magic and Netgen | extraction and LVS inside `signoff`, and Netgen compares the two netlist writers in `tests/test_plain.py` |
| signoff | sign-off of every configuration |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | models, PCells, rule decks |

The packages named in the plan (hdl21 and ihp-hdl21, both 7.0.0) are served by PyPI
and are used as named.

## Drawing a primitive

The generators run inside KLayout, because only its interpreter registers the
SG13_dev PCells. The script `examples/sink_mirror.py` draws an NMOS 1:2 mirror
`sink_mirror` in a ptap ring with `current_mirror.draw` and writes it to
`build/examples/sink_mirror.gds`. Run it from the root of the clone:

```sh
PDK=ihp-sg13g2 KLAYOUT_PATH=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout TMPDIR=$(mktemp -d) klayout -zz -r examples/sink_mirror.py
```

`-rd out=PATH` writes the GDS elsewhere, and `make example` runs the same script
in a temporary folder that it removes afterwards.

The matching netlist comes from `tafloc.netlist.hdl.current_mirror` with the same
parameters.

Every generator takes its sizes as arguments, so a primitive can be drawn with
other parameters than its signed-off cell. The script `examples/filter_caps.py`
draws a capacitor array of four 10 um plates per capacitor, with full-size end
dummies and a Metal1 shield, by this call:

```python
capacitor_array.draw(layout, "filter_caps", w=10.0, l=10.0, units=4, pattern="common_centroid", dummies="unit", shield=True)
```

It runs like the mirror example:

```sh
PDK=ihp-sg13g2 KLAYOUT_PATH=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout TMPDIR=$(mktemp -d) klayout -zz -r examples/filter_caps.py
```

The lv logic cells come from `tafloc.layout.logic`.
`logic.inverter(layout, name, nmos, pmos, wn, wp, l, strength)` draws an
inverter of `strength` fingers per device into the cell `name` and returns the
cell and the metal and box of each pin (A on Metal1, Y on Metal2, VDD and VSS on
the Metal1 rails), and `logic.transmission_gate` takes the same arguments.
Cells of one finger width have the same height, rails and well whatever their
strength, so that they abut side by side.

The drivers of the filter come from `tafloc.layout.drivers`.
`drivers.q_path_replica(layout, name, nmos, pmos, wn, wp, l, stages, load)`
draws a row of abutting inverters of the strengths in `stages` from Q to QD and
a cap_cmim of `load` (`{"w": ..., "l": ...}` in um, or `None`) right of it, its
bottom plate (Metal5) on QD and its top plate (TopMetal1) on VSS.
`drivers.drive_chain` takes the same devices and stages and draws the chains P
to DP and PB to DN as two rows, the upper one mirrored onto the lower one's VDD
rail. In `tafloc/sizing.py` (`DRIVERS`) each entry names the `LOGIC` inverter
whose devices it takes and lists one to six stage strengths, first to last.
Their sizes and figures are in the datasheet `doc/drive_chain.rst`.

Such a layout is not signed off until it is an entry of `tafloc/sizing.py` and a
cell of a configuration. The generators, their parameters and the figures of
release 1 are in the datasheet `doc/primitives.rst`.
