# ----------------------------------------------------------------------------
# test_capacitor_bench.py   value, bottom-plate and ratio bench of the capacitor array
# ----------------------------------------------------------------------------

import math
import os
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bench_runs import BenchError, dropped, read_figures, replaced, run_bench
from tafloc import kit
from tafloc.netlist import statements

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "capacitors.sp"
CASES = ROOT / "tests" / "cases" / "capacitors"
SCHEMATIC = CASES / "array_schematic.spice"
BOTTOM = CASES / "array_bottom.spice"
PLANTS = {0.40: CASES / "array_plus.spice", -0.40: CASES / "array_minus.spice"}

FIGURES = ("ca_ff", "cb_ff", "mismatch_pct", "ca_bottom_ff", "cb_bottom_ff")
PLATES = {"a": ("TA", "BA"), "b": ("TB", "BB")}

# relative, except where marked
VALUE_TOLERANCE  = 0.005
PLANT_TOLERANCE  = 0.01     # % of mismatch_pct, absolute
SPREAD_TOLERANCE = 0.25
BOTTOM_TOLERANCE = 0.01
BOTTOM_ZERO_FF   = 0.01     # fF, absolute
BOTTOM_SHARE     = 0.20     # of C(A)
SEEDS            = range(1, 201)
WORKERS          = min(8, os.cpu_count() or 1)


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
def simulate(folder, cell, library="cap_typ", seed=None, deck=None):
    # signoff gives the bench its models, cell and seed
    head = [f".lib cornerCAP.lib {library}", ".include cell.spice"]
    if seed is not None:
        head.append(f".option seed={seed}")
    return run_bench(folder, deck or BENCH.read_text(), cell, head, timeout=60)


def figures(returncode, output, names=FIGURES):
    return read_figures(returncode, output, names)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("nominal"), SCHEMATIC.read_text())


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------
def models(library):
    return (kit.path("models") / library).read_text()


def subcircuit(text, name, library):
    found = re.search(rf"^\.subckt {name}\b(.*?)^\.ends {name}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert found, f"no subckt {name} in {library}"
    return found.group(1)


def card(corner="cap_typ"):
    corners = models("cornerCAP.lib")
    section = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL {corner}\b", corners, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, f"no corner {corner} in cornerCAP.lib"
    area = re.search(r"^\s*\.param\s+cap_carea\s*=\s*([\d.]+e[-+]?\d+)\s*$", section.group(1), re.MULTILINE | re.IGNORECASE)
    assert area, f"corner {corner} sets cap_carea to no plain number"

    text = models("capacitors_mod.lib")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", text, re.MULTILINE | re.IGNORECASE)
    assert model, "no model cmim_core in capacitors_mod.lib"
    assert re.search(r"\bCJ\s*=\s*cap_carea\b", model.group(1), re.IGNORECASE), model.group(0)
    sidewall = re.search(r"\bCJSW\s*=\s*([\d.]+e[-+]?\d+)", model.group(1), re.IGNORECASE)
    assert sidewall, f"cmim_core sets no plain CJSW: {model.group(0)}"

    # cap_cmim hands the model l and w divided by sf, so CJ is per um^2
    body = subcircuit(text, "cap_cmim", "capacitors_mod.lib")
    unit = re.search(r"^\s*\.param\s+sf\s*=\s*(\S+)", body, re.MULTILINE | re.IGNORECASE)
    assert unit, "cap_cmim sets no sf"
    assert re.search(r"\bcmim_core\s+l=l/sf\s+w=w/sf\s+scale=1\b", body, re.IGNORECASE), "cap_cmim does not scale l and w by sf"
    assert not re.search(r"\b(narrow|short)\s*=", model.group(1), re.IGNORECASE), model.group(0)
    return {"cj": float(area.group(1)), "cjsw": float(sidewall.group(1)), "sf": float(unit.group(1))}


def mismatch_card():
    body = subcircuit(models("capacitors_mod_mismatch.lib"), "cap_cmim", "capacitors_mod_mismatch.lib")
    assert re.search(r"^\s*\.param\s+mm_ok\s*=\s*1\s*$", body, re.MULTILINE | re.IGNORECASE), "cap_cmim does not switch mismatch on by default"
    draw = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([\d.]+)\s*,\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)\s*\)'", body, re.IGNORECASE)
    assert draw, "cap_cmim draws cap_carea_mm in an unknown form"
    form = r"scale\s*=\s*'\(\s*1\s*\+\s*\(\s*cap_carea_mm\s*-\s*1\s*\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*\)'"
    assert len(re.findall(form, body, re.IGNORECASE)) == 2, "cap_cmim scales its capacitance in an unknown form"
    return float(draw.group(1))


# ----------------------------------------------------------------------------
# Cell netlist
# ----------------------------------------------------------------------------
def metres(text):
    found = re.fullmatch(r"([\d.]+)u", text)
    assert found, f"'{text}' is not a length in um"
    return float(found.group(1)) * 1e-6


def units(text, capacitor):
    """(w, l, m) in metres of every cap_cmim between the plates of capacitor a or b"""
    top, bottom = PLATES[capacitor]
    found = []
    for line in statements(text):
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or fields[3].lower() != "cap_cmim":
            continue
        if [field.upper() for field in fields[1:3]] != [top, bottom]:
            continue
        sizes = {name.lower(): value for name, value in re.findall(r"\b(\w+)='?([^'\s]+)'?", " ".join(fields[4:]))}
        found.append((metres(sizes["w"]), metres(sizes["l"]), float(sizes.get("m", "1"))))
    assert found, f"no cap_cmim from {top} to {bottom} in the cell"
    return found


def resized(text, capacitor, factor, size="l"):
    top, bottom = PLATES[capacitor]
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 3 and [field.upper() for field in fields[1:3]] == [top, bottom]:
            line = re.sub(rf"\b{size}=([\d.]+)u", lambda found: f"{size}={float(found.group(1)) * factor:.6f}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def parasitics_ff(text, plate, top):
    """plain capacitors from PLATE to any net other than TOP, in fF"""
    total = 0.0
    for line in statements(text):
        fields = line.split()
        if len(fields) != 4 or not fields[0].lower().startswith("c"):
            continue
        nodes = [field.upper() for field in fields[1:3]]
        if plate in nodes and top not in nodes:
            value = re.fullmatch(r"([\d.]+)f", fields[3].lower())
            assert value, line
            total += float(value.group(1))
    return total


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
def unit_ff(values, width, length):
    width, length = width / values["sf"], length / values["sf"]
    return (values["cj"] * width * length + 2 * values["cjsw"] * (width + length)) * 1e15


def capacitance_ff(values, parts):
    return sum(multiplier * unit_ff(values, width, length) for width, length, multiplier in parts)


def ratio_sigma_pct(values, sigma, a_parts, b_parts):
    # Every instance is scaled by its own draw of 1 + (mm - 1)/sqrt(area in
    # um^2). An instance with m > 1 takes one draw for all its copies.
    variance = 0.0
    for parts in (a_parts, b_parts):
        total = capacitance_ff(values, parts)
        for width, length, multiplier in parts:
            share = multiplier * unit_ff(values, width, length) / total
            variance += (share * sigma / math.sqrt(width * length * 1e12)) ** 2
    return 100 * math.sqrt(variance)


def value_errors(found, cell):
    values = card()
    errors = []
    for capacitor in PLATES:
        hand = capacitance_ff(values, units(cell, capacitor))
        name = f"c{capacitor}_ff"
        if abs(found[name] / hand - 1) > VALUE_TOLERANCE:
            errors.append(f"{name} {found[name]:.3f} fF, hand value {hand:.3f} fF")
    return errors


# ----------------------------------------------------------------------------
# Bench setup
# ----------------------------------------------------------------------------
def test_bench_leaves_models_to_signoff():
    text = BENCH.read_text()
    assert "set num_threads=1" in text
    assert not re.search(r"^\s*\.(lib|include|inc|temp|option)\b", text, re.IGNORECASE | re.MULTILINE)


def test_bench_uses_one_instance_and_frequency():
    text = BENCH.read_text()
    instances = re.findall(r"^x\S*\s.*\bcapacitor_array[ \t]*$", text, re.MULTILINE | re.IGNORECASE)
    assert instances == ["xdut ta ba tb bb vss capacitor_array"]
    analyses = re.findall(r"^ac\s.*$", text, re.MULTILINE)
    assert len(analyses) == 4 and len(set(analyses)) == 1, analyses


def test_fixtures_hold_two_units_per_capacitor():
    for path in (SCHEMATIC, BOTTOM, *PLANTS.values()):
        text = path.read_text()
        assert re.match(r"\* capacitor_array test fixture\b", text), path.name
        assert [len(units(text, capacitor)) for capacitor in PLATES] == [2, 2], path.name


# ----------------------------------------------------------------------------
# Value against the card
# ----------------------------------------------------------------------------
def test_value_matches_card(nominal):
    found = figures(*nominal)
    assert value_errors(found, SCHEMATIC.read_text()) == []
    assert found["mismatch_pct"] == pytest.approx(0.0, abs=1e-6)


# Each fault is planted in a copy of the deck or of the schematic fixture, to
# show that value_errors catches it.
DECK_FAULTS = {
    "b_driven_first": ("ca_ff", "vta  ta  0 dc 0 ac 1\n", "vta  ta  0 dc 0 ac 0\n", "vtb  tb  0 dc 0 ac 0\n", "vtb  tb  0 dc 0 ac 1\n"),
    "bottom_driven": ("ca_ff", "vta  ta  0 dc 0 ac 1\n", "vta  ta  0 dc 0 ac 0\n", "vba  ba  0 dc 0 ac 0\n", "vba  ba  0 dc 0 ac 1\n"),
}
CELL_FAULTS = {
    "double_area": ("ca_ff", "a", 2.0),
    "past_tolerance": ("cb_ff", "b", 1 + 1.2 * VALUE_TOLERANCE),
}


@pytest.mark.parametrize("fault", DECK_FAULTS)
def test_deck_fault_is_caught(fault, tmp_path):
    name, *swaps = DECK_FAULTS[fault]
    text = BENCH.read_text()
    for old, new in zip(swaps[::2], swaps[1::2]):
        assert text.count(old) == 1, f"'{old.strip()}' is not in {BENCH.name} once"
        text = text.replace(old, new)
    cell = SCHEMATIC.read_text()
    errors = value_errors(figures(*simulate(tmp_path, cell, deck=text)), cell)
    assert any(error.startswith(f"{name} ") for error in errors), errors


@pytest.mark.parametrize("fault", CELL_FAULTS)
def test_cell_fault_is_caught(fault, tmp_path):
    name, capacitor, factor = CELL_FAULTS[fault]
    cell = SCHEMATIC.read_text()
    planted = resized(cell, capacitor, factor)
    assert planted != cell
    errors = value_errors(figures(*simulate(tmp_path, planted)), cell)
    assert any(error.startswith(f"{name} ") for error in errors), errors


def test_within_tolerance_passes(tmp_path):
    cell = SCHEMATIC.read_text()
    planted = resized(cell, "b", 1 + 0.8 * VALUE_TOLERANCE)
    assert value_errors(figures(*simulate(tmp_path, planted)), cell) == []


# ----------------------------------------------------------------------------
# Sign and scale against a planted ratio
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pct", PLANTS)
def test_planted_ratio(pct, tmp_path):
    cell = PLANTS[pct].read_text()
    values = card()
    hand = 100 * (capacitance_ff(values, units(cell, "a")) / capacitance_ff(values, units(cell, "b")) - 1)
    assert hand == pytest.approx(pct, abs=1e-4), f"{PLANTS[pct].name} plants {hand:.5f} % by the card"

    found = figures(*simulate(tmp_path, cell))
    assert found["mismatch_pct"] == pytest.approx(pct, abs=PLANT_TOLERANCE), f"mismatch_pct {found['mismatch_pct']:.5f} %, planted {pct} %"


# ----------------------------------------------------------------------------
# Bottom plate
# ----------------------------------------------------------------------------
def bottom_errors(found, cell):
    errors = []
    for capacitor, (top, bottom) in PLATES.items():
        name = f"c{capacitor}_bottom_ff"
        placed = parasitics_ff(cell, bottom, top)
        if placed == 0:
            wrong = abs(found[name]) >= BOTTOM_ZERO_FF
        else:
            wrong = not 0 < found[name] < BOTTOM_SHARE * found["ca_ff"] or abs(found[name] / placed - 1) > BOTTOM_TOLERANCE
        if wrong:
            errors.append(f"{name} {found[name]:.4f} fF, placed {placed:.4f} fF")
    return errors


def test_bottom_is_zero_on_schematic(nominal):
    assert bottom_errors(figures(*nominal), SCHEMATIC.read_text()) == []


def test_bottom_reads_parasitics(tmp_path):
    cell = BOTTOM.read_text()
    found = figures(*simulate(tmp_path, cell))
    assert value_errors(found, cell) == []
    assert bottom_errors(found, cell) == []


def test_bottom_leaves_out_own_top(tmp_path):
    # couplings to the other capacitor count, top plate to VSS does not
    cell = BOTTOM.read_text().replace(".ends", "cab BA TB 3f\ncta TA VSS 11f\n.ends")
    assert parasitics_ff(cell, "BA", "TA") == parasitics_ff(BOTTOM.read_text(), "BA", "TA") + 3
    assert bottom_errors(figures(*simulate(tmp_path, cell)), cell) == []


# Each copy places a little more than the fixture it is compared with.
BOTTOM_FAULTS = {
    "past_zero": ("cb_bottom_ff", SCHEMATIC, ".ends", "cbb BB VSS 0.011f\n.ends"),
    "past_tolerance": ("ca_bottom_ff", BOTTOM, "cba BA VSS 30f", "cba BA VSS 30.33f"),
}


@pytest.mark.parametrize("fault", BOTTOM_FAULTS)
def test_bottom_fault_is_caught(fault, tmp_path):
    name, fixture, old, new = BOTTOM_FAULTS[fault]
    text = fixture.read_text()
    assert text.count(old) == 1, f"'{old}' is not in {fixture.name} once"
    found = figures(*simulate(tmp_path, text.replace(old, new)))
    assert [error for error in bottom_errors(found, text) if error.startswith(f"{name} ")], found


# ----------------------------------------------------------------------------
# Mismatch sample
# ----------------------------------------------------------------------------
# ngspice draws agauss when it expands the netlist. The repeated analysis
# shows that alter and a further ac keep the sample of the first analysis.
REPEAT = """
alter @vta[acmag] = 1
alter @vba[acmag] = 0
alter @vtb[acmag] = 0
alter @vbb[acmag] = 0
alter @vvss[acmag] = 0
ac lin 1 10k 10k
let ca_again_ff = imag(i(vba)) * scale
print ca_again_ff
.endc
"""


def test_sample_kept_across_analyses(tmp_path):
    text = BENCH.read_text()
    assert text.count(".endc\n") == 1
    deck = text.replace(".endc\n", REPEAT.lstrip("\n"))
    cell = SCHEMATIC.read_text()
    hand = capacitance_ff(card(), units(cell, "a"))

    runs = [simulate(tmp_path / f"run_{index}", cell, "cap_typ_mismatch", seed=seed, deck=deck) for index, seed in enumerate((7, 7, 8))]
    first, again, other = (figures(*run, FIGURES + ("ca_again_ff",)) for run in runs)
    assert first["ca_ff"] != pytest.approx(hand, rel=1e-6), "no mismatch sample was drawn"
    assert first["ca_again_ff"] == first["ca_ff"]
    assert again == first
    assert other["ca_ff"] != first["ca_ff"]


# ----------------------------------------------------------------------------
# Spread against the kit's mismatch
# ----------------------------------------------------------------------------
def test_spread_matches_kit(tmp_path):
    cell = SCHEMATIC.read_text()

    def run(seed):
        return figures(*simulate(tmp_path / f"seed_{seed}", cell, "cap_typ_mismatch", seed=seed))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        samples = list(pool.map(run, SEEDS))
    ratios = [sample["mismatch_pct"] for sample in samples]
    assert len(set(ratios)) == len(SEEDS), "seeds repeat a sample"

    # 200 seeds put the relative standard error of the sampled sigma at 5 %,
    # so the band lies five errors out and still rejects a lost sqrt(2).
    values = card()
    a_parts, b_parts = units(cell, "a"), units(cell, "b")
    hand = 3 * ratio_sigma_pct(values, mismatch_card(), a_parts, b_parts)
    three_sigma = 3 * statistics.stdev(ratios)
    assert abs(three_sigma / hand - 1) < SPREAD_TOLERANCE, f"3 sigma {three_sigma:.4f} %, hand value {hand:.4f} %"
    for wrong in (hand * math.sqrt(2), hand / math.sqrt(2)):
        assert abs(three_sigma / wrong - 1) > SPREAD_TOLERANCE

    # the draws centre on 1, so ratio and values stay unbiased
    assert abs(statistics.mean(ratios)) < 4 * statistics.stdev(ratios) / math.sqrt(len(SEEDS))
    middles = [(sample["ca_ff"] + sample["cb_ff"]) / 2 for sample in samples]
    nominal_ff = capacitance_ff(values, a_parts)
    mean = statistics.mean(middles)
    assert abs(mean - nominal_ff) < 4 * statistics.stdev(middles) / math.sqrt(len(SEEDS)), f"mean C {mean:.4f} fF, hand value {nominal_ff:.4f} fF"


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
BAD_CELLS = {
    "missing": None,
    "other_name": SCHEMATIC.read_text().replace("capacitor_array", "capacitor_pair"),
    "unknown_model": SCHEMATIC.read_text().replace(" cap_cmim ", " cap_cmimx "),
}


@pytest.mark.parametrize("cell", BAD_CELLS)
def test_bad_cell_fails(cell, tmp_path):
    returncode, output = simulate(tmp_path, BAD_CELLS[cell])
    assert returncode != 0 or not re.search(r"^ca_ff\s*=", output, re.MULTILINE), output
    with pytest.raises(BenchError):
        figures(returncode, output)


def test_unmeasured_ratio_is_not_printed(tmp_path):
    # without B the ratio divides by zero, and the deck must print nothing for it
    cell = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("xb")) + "\n"
    returncode, output = simulate(tmp_path, cell)
    assert not re.search(r"^mismatch_pct\s*=", output, re.MULTILINE), output
    with pytest.raises(BenchError):
        figures(returncode, output)


GARBLES = {
    "missing": lambda output: dropped(output, "ca_ff"),
    "missing_bottom": lambda output: dropped(output, "cb_bottom_ff"),
    "nan": lambda output: replaced(output, "mismatch_pct", "nan"),
    "inf": lambda output: replaced(output, "cb_ff", "inf"),
    "empty": lambda output: replaced(output, "ca_bottom_ff", ""),
    "letter": lambda output: replaced(output, "ca_ff", "6.0O9420e+02"),
    "complex": lambda output: replaced(output, "cb_ff", "6.009420e+02,1.0e+00"),
    "overflow": lambda output: replaced(output, "mismatch_pct", "1e999"),
    "twice": lambda output: output + "mismatch_pct = 0.000000e+00\n",
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_output_raises(garble, nominal):
    returncode, output = nominal
    assert figures(returncode, output)
    with pytest.raises(BenchError):
        figures(returncode, GARBLES[garble](output))


def test_failed_run_raises(nominal):
    with pytest.raises(BenchError):
        figures(1, nominal[1])
