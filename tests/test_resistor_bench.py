# ----------------------------------------------------------------------------
# test_resistor_bench.py   value, bulk and ratio bench of the resistor pair
# ----------------------------------------------------------------------------

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bench_runs import BenchError, dropped, read_figures, replaced, run_bench
from tafloc import kit, sizing
from tafloc.layout import arrangement
from tafloc.netlist import statements

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "resistors.sp"
CELL = ROOT / "cells" / "resistor_pair.spice"
PAIR = sizing.entry("resistor_pair")

FIGURES = ("ra_kohm", "rb_kohm", "mismatch_pct", "ca_ff", "cb_ff", "ca_well_ff", "cb_well_ff", "cab_ff", "cba_ff")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.MULTILINE)

# relative, except where marked
VALUE_TOLERANCE  = 0.003
TEMPCO_TOLERANCE = 0.001
BULK_TOLERANCE   = 0.05
PLANT_PCT        = 0.40
PLANT_TOLERANCE  = 0.01     # % of mismatch_pct, absolute
SPREAD_TOLERANCE = 0.25
SEEDS            = range(1, 201)


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
def simulate(folder, cell, library="res_typ", temp=None, seed=None, deck=None):
    # signoff gives the bench its models, cell, temperature and seed
    head = [f".lib cornerRES.lib {library}", ".include cell.spice"]
    if temp is not None:
        head.append(f".temp {temp}")
    if seed is not None:
        head.append(f".option seed={seed}")
    return run_bench(folder, deck or BENCH.read_text(), cell, head, timeout=120)


def figures(returncode, output):
    return read_figures(returncode, output, FIGURES)


def temperatures(output):
    return {float(value) for value in TEMPERATURE.findall(output)}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("nominal"), CELL.read_text(), temp=27)


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------
def card(library="resistors_mod.lib", corner="res_typ"):
    text = (kit.path("models") / library).read_text()
    found = re.search(r"^\.subckt rsil\b(.*?)^\.ends rsil\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert found, f"no subckt rsil in {library}"
    body = found.group(1)

    # plain numbers only, expressions such as a0 or nsmm_rsh are left out
    pairs = re.findall(r"\b(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(?=[\s;]|$)", body, re.IGNORECASE)
    values = {name.lower(): float(value) for name, value in pairs}
    widening = re.search(r"\bweff\s*=\s*w\s*\+\s*([\d.]+(?:e[-+]?\d+)?)", body, re.IGNORECASE)
    assert widening, f"rsil in {library} does not widen w into weff"
    values["widening_um"] = float(widening.group(1)) * 1e6

    # the card sets no tnom, so r3_cmc's default holds
    values.setdefault("tnom", 27.0)

    corners = (kit.path("models") / "cornerRES.lib").read_text()
    section = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL {corner}\b", corners, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, f"no corner {corner} in cornerRES.lib"
    sheet = re.search(r"^\s*\.param\s+rsh_rsil\s*=\s*(\S+)", section.group(1), re.MULTILINE | re.IGNORECASE)
    assert sheet, f"corner {corner} sets no rsh_rsil"
    values["rsh"] = float(sheet.group(1))
    return values


# ----------------------------------------------------------------------------
# Cell netlist
# ----------------------------------------------------------------------------
def micrometres(text):
    found = re.fullmatch(r"([\d.]+)u", text)
    assert found, f"'{text}' is not a length in um"
    return float(found.group(1))


def segments(text, resistor):
    """(bulk node, w, l) in um of every segment of resistor a or b"""
    found = []
    for line in statements(text):
        fields = line.split()
        if len(fields) < 5 or not re.fullmatch(rf"x{resistor}\d+", fields[0].lower()):
            continue
        assert fields[4] == "rsil", line
        sizes = dict(re.findall(r"\b(\w+)='?([^'\s]+)'?", line))
        assert sizes.get("m", "1") == "1", line
        found.append((fields[3], micrometres(sizes["w"]), micrometres(sizes["l"])))
    assert found, f"no segments of resistor {resistor.upper()} in the cell"
    return found


@pytest.mark.parametrize("resistor", ["a", "b"])
def test_segments_in_both_formats(resistor):
    cases = ROOT / "tests" / "cases" / "resistors"
    hdl_format = segments((cases / "pair_hdl.spice").read_text(), resistor)
    plain_format = segments((cases / "pair_plain.spice").read_text(), resistor)
    assert hdl_format == plain_format == [("VSS", 0.5, 8.0), ("VSS", 0.5, 8.0), (f"W{resistor.upper()}", 0.5, 8.0), (f"W{resistor.upper()}", 0.5, 8.0)]


def lengthened(segment, length_um):
    lines = statements(CELL.read_text())
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [segment]]
    assert len(found) == 1, f"{CELL.name} does not hold segment {segment} once"
    stretched, count = re.subn(r"\bl='?[^'\s]+'?", f"l='{length_um:.6f}u'", lines[found[0]])
    assert count == 1, lines[found[0]]
    lines[found[0]] = stretched
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
def split_ohm(values, width, length):
    """body and both heads of one segment, in Ohm"""
    body = values["rsh"] * length / (width + values["widening_um"] + values["xw"])
    heads = 2 * values["rzspec"] / (width * 1e-6)
    return body, heads


def resistance_ohm(values, parts, temp=None):
    temp = values["tnom"] if temp is None else temp
    delta = temp - values["tnom"]
    body_scale = 1 + values["tc1"] * delta + values["tc2"] * delta**2
    head_scale = 1 + values["tc1rc"] * delta + values["tc2rc"] * delta**2
    total = 0.0
    for _, width, length in parts:
        body, heads = split_ohm(values, width, length)
        total += body * body_scale + heads * head_scale
    return total


def bulk_ff(values, parts):
    total = 0.0
    for _, width, length in parts:
        outline = length + values["lhead"] * 1e6
        area = 0.5 * outline * width
        perimeter = outline + width
        total += 2 * (values["cax"] * area + values["cpx"] * perimeter)
    return total * 1e15


def relative_sigma(values, width, length):
    """r3_cmc local variation of one segment body, W being the weff it is given"""
    given = width + values["widening_um"]
    sheet = values["smm_rsh"] / 100 / math.sqrt(length * given)
    narrow = values["smm_w"] / math.sqrt(length) / (given + values["xw"])
    short = values["smm_l"] / math.sqrt(given) / length
    return math.sqrt(sheet**2 + narrow**2 + short**2)


def ratio_sigma_pct(values, a_parts, b_parts):
    variance = 0.0
    for parts in (a_parts, b_parts):
        total = resistance_ohm(values, parts)
        for _, width, length in parts:
            body, _ = split_ohm(values, width, length)
            variance += (body * relative_sigma(values, width, length) / total) ** 2
    return 100 * math.sqrt(variance)


def shifted_ohm(values, parts):
    """resistance with every draw at +1 sigma, the mean of gauss(1, 1, 1)"""
    total = 0.0
    for _, width, length in parts:
        given = width + values["widening_um"]
        sheet = values["rsh"] * math.exp(0.01 * values["smm_rsh"] / math.sqrt(length * given))
        longer = length + values["smm_l"] / math.sqrt(given)
        wider = given + values["xw"] + values["smm_w"] / math.sqrt(length)
        total += sheet * longer / wider + split_ohm(values, width, length)[1]
    return total


def planted(pct):
    # one segment of the longer resistor is stretched by the card's sheet resistance
    values = card()
    a_parts, b_parts = segments(CELL.read_text(), "a"), segments(CELL.read_text(), "b")
    ra, rb = resistance_ohm(values, a_parts), resistance_ohm(values, b_parts)
    if pct > 0:
        segment, parts, extra = "xa1", a_parts, (1 + pct / 100) * rb - ra
    else:
        segment, parts, extra = "xb1", b_parts, ra / (1 + pct / 100) - rb
    _, width, length = parts[0]
    per_um = split_ohm(values, width, 1.0)[0]
    return lengthened(segment, length + extra / per_um)


# ----------------------------------------------------------------------------
# Bench setup
# ----------------------------------------------------------------------------
def test_bench_leaves_models_to_signoff():
    text = BENCH.read_text()
    assert "set num_threads=1" in text
    assert not re.search(r"^\s*\.(lib|include|inc|temp)\b", text, re.IGNORECASE | re.MULTILINE)


def test_cell_matches_sizing():
    text = CELL.read_text()
    for resistor, well in (("a", "WA"), ("b", "WB")):
        parts = segments(text, resistor)
        assert len(parts) == PAIR["segments"]
        assert {(width, length) for _, width, length in parts} == {(PAIR["w"], PAIR["l"])}
        assert {bulk for bulk, _, _ in parts} == {well, "VSS"}


# ----------------------------------------------------------------------------
# Value and temperature
# ----------------------------------------------------------------------------
def test_value_matches_card(nominal):
    found = figures(*nominal)
    assert temperatures(nominal[1]) == {27.0}

    values = card()
    for resistor in ("a", "b"):
        parts = segments(CELL.read_text(), resistor)
        hand = resistance_ohm(values, parts) / 1e3
        simulated = found[f"r{resistor}_kohm"]
        assert simulated == pytest.approx(hand, rel=VALUE_TOLERANCE), f"R({resistor.upper()}) {simulated} kOhm, hand value {hand:.3f} kOhm"

        # the band resolves the heads and the model's own xw
        headless = sum(split_ohm(values, width, length)[0] for _, width, length in parts) / 1e3
        narrower = resistance_ohm(dict(values, xw=0.0), parts) / 1e3
        for wrong in (headless, narrower):
            assert simulated != pytest.approx(wrong, rel=VALUE_TOLERANCE)


@pytest.mark.parametrize("temp", [-40, 85])
def test_temperature_ratio(temp, nominal, tmp_path):
    returncode, output = simulate(tmp_path, CELL.read_text(), temp=temp)
    assert temperatures(output) == {float(temp)}, output
    found, reference = figures(returncode, output), figures(*nominal)

    values = card()
    parts = segments(CELL.read_text(), "a")
    hand = resistance_ohm(values, parts, temp) / resistance_ohm(values, parts)
    for name in ("ra_kohm", "rb_kohm"):
        ratio = found[name] / reference[name]
        assert ratio == pytest.approx(hand, rel=TEMPCO_TOLERANCE), f"{name} at {temp} C over 27 C is {ratio:.5f}, hand value {hand:.5f}"

    # a doubled or reversed TC1 lies far outside the band
    delta = temp - values["tnom"]
    for tc1 in (2 * values["tc1"], -values["tc1"]):
        wrong = 1 + tc1 * delta + values["tc2"] * delta**2
        assert found["ra_kohm"] / reference["ra_kohm"] != pytest.approx(wrong, rel=TEMPCO_TOLERANCE)


# ----------------------------------------------------------------------------
# Bulk capacitance
# ----------------------------------------------------------------------------
def bulk_errors(found):
    values = card()
    errors = []
    for resistor, well in (("a", "WA"), ("b", "WB")):
        parts = segments(CELL.read_text(), resistor)
        over_well = [part for part in parts if part[0] == well]
        hands = {f"c{resistor}_ff": bulk_ff(values, parts), f"c{resistor}_well_ff": bulk_ff(values, over_well)}
        for name, hand in hands.items():
            if not found[name] > 0 or abs(found[name] / hand - 1) > BULK_TOLERANCE:
                errors.append(f"{name} {found[name]:.2f} fF, hand value {hand:.2f} fF")
    return errors


def test_bulk_matches_card(nominal):
    assert bulk_errors(figures(*nominal)) == []


# The extracted cell, with its bodies tied back as signoff simulates it, adds
# the capacitance of heads, bends and jumpers to the model's own, so its bulk
# figures may lie above the hand values, never below.
EXTRACTED = ROOT / "build" / "bodies" / "resistor_pair.spice"
WIRING_ALLOWANCE = 0.10


def test_extracted_cell_against_card(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing: run make bodies"
    found = figures(*simulate(tmp_path, EXTRACTED.read_text()))
    values = card()
    for resistor, well in (("a", "WA"), ("b", "WB")):
        parts = segments(CELL.read_text(), resistor)
        hand = resistance_ohm(values, parts) / 1e3
        assert found[f"r{resistor}_kohm"] == pytest.approx(hand, rel=VALUE_TOLERANCE)
        other = "b" if resistor == "a" else "a"
        found[f"c{resistor}_ff"] -= found[f"c{resistor}{other}_ff"]
        hands = {f"c{resistor}_ff": bulk_ff(values, parts), f"c{resistor}_well_ff": bulk_ff(values, [part for part in parts if part[0] == well])}
        for name, hand in hands.items():
            assert hand <= found[name] <= hand * (1 + WIRING_ALLOWANCE), f"{name} {found[name]:.2f} fF, hand value {hand:.2f} fF"

    # the faces between A and B (33 in the grouped order), 6.30 fF each in
    # Magic's extraction for 86 um bodies and in proportion to the length,
    # and a little wiring between their terminals
    order = arrangement.resistor_units(PAIR["segments"], PAIR["pattern"], PAIR["dummies"])
    faces = 6.30 * PAIR["l"] / 86.0 * sum(left != right for left, right in zip(order, order[1:]))
    for name in ("cab_ff", "cba_ff"):
        assert faces * 0.99 <= found[name] <= faces * 1.05, f"{name} {found[name]:.2f} fF"


# Each fault is applied to a copy of the bench, to show that bulk_errors
# catches it.
FAULTS = {
    "one_end": ("ca_ff", "voa  oa  0 dc 0    ac 1", "voa  oa  0 dc 0"),
    "total_sign": ("cb_ff", "let cb_ff = -imag(", "let cb_ff = imag("),
    "well_sign": ("ca_well_ff", "let ca_well_ff = imag(", "let ca_well_ff = -imag("),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bulk_fault_is_caught(fault, tmp_path):
    name, old, new = FAULTS[fault]
    text = BENCH.read_text()
    assert text.count(old) == 1, f"'{old}' is not in {BENCH.name} once"

    found = figures(*simulate(tmp_path, CELL.read_text(), deck=text.replace(old, new)))
    errors = bulk_errors(found)
    assert any(error.startswith(f"{name} ") for error in errors), found


# ----------------------------------------------------------------------------
# Sign and scale against a planted ratio
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pct", [PLANT_PCT, -PLANT_PCT, 0.0])
def test_planted_ratio(pct, tmp_path):
    cell = planted(pct) if pct else CELL.read_text()
    found = figures(*simulate(tmp_path, cell))
    assert found["mismatch_pct"] == pytest.approx(pct, abs=PLANT_TOLERANCE)


# ----------------------------------------------------------------------------
# Spread against the kit's mismatch
# ----------------------------------------------------------------------------
@pytest.mark.long
def test_spread_matches_kit(tmp_path):
    cell = CELL.read_text()

    def run(seed):
        return figures(*simulate(tmp_path / f"seed_{seed}", cell, "res_typ_mismatch", seed=seed))

    with ThreadPoolExecutor(max_workers=4) as pool:
        samples = list(pool.map(run, SEEDS))
    ratios = [sample["mismatch_pct"] for sample in samples]
    middles = [(sample["ra_kohm"] + sample["rb_kohm"]) / 2 for sample in samples]

    # 200 seeds put the relative standard error of the sampled sigma at 5 %,
    # so the band lies five errors out and still rejects a lost sqrt(2).
    values = card("resistors_mod_mismatch.lib")
    a_parts, b_parts = segments(cell, "a"), segments(cell, "b")
    hand = 3 * ratio_sigma_pct(values, a_parts, b_parts)
    three_sigma = 3 * statistics.stdev(ratios)
    assert abs(three_sigma / hand - 1) < SPREAD_TOLERANCE, f"3 sigma {three_sigma:.4f} %, hand value {hand:.4f} %"
    for wrong in (hand * math.sqrt(2), hand / math.sqrt(2)):
        assert abs(three_sigma / wrong - 1) > SPREAD_TOLERANCE

    # Every draw is gauss(1, 1, 1), so each segment sits +1 sigma off on
    # average. A and B move alike, which leaves the ratio centred and both
    # values about 0.01 % low, some five standard errors of the mean.
    shifted = (shifted_ohm(values, a_parts) + shifted_ohm(values, b_parts)) / 2e3
    error = statistics.stdev(middles) / math.sqrt(len(SEEDS))
    mean = statistics.mean(middles)
    assert abs(mean - shifted) < 4 * error, f"mean R {mean:.5f} kOhm, hand value {shifted:.5f} kOhm"
    assert mean < resistance_ohm(values, a_parts) / 1e3
    assert abs(statistics.mean(ratios)) < 4 * statistics.stdev(ratios) / math.sqrt(len(SEEDS))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def unknown_model():
    """The cell with its resistor model misspelt, in either writer's format."""
    text, count = re.subn(r"(?<=\s)rsil(?=\s)", "rsilx", CELL.read_text())
    assert count > 0, f"no rsil device in {CELL.name}"
    return text


def test_unknown_model_changes_every_segment():
    assert len(re.findall(r"(?<=\s)rsilx(?=\s)", unknown_model())) == len(segments(CELL.read_text(), "a")) + len(segments(CELL.read_text(), "b"))


@pytest.mark.parametrize("cell", [None, unknown_model()], ids=["missing", "unknown_model"])
def test_bad_cell_fails(cell, tmp_path):
    returncode, output = simulate(tmp_path, cell)
    assert returncode != 0 or not re.search(r"^ra_kohm\s*=", output, re.MULTILINE), output
    with pytest.raises(BenchError):
        figures(returncode, output)


GARBLES = {
    "missing": lambda output: dropped(output, "ra_kohm"),
    "missing_well": lambda output: dropped(output, "cb_well_ff"),
    "nan": lambda output: replaced(output, "mismatch_pct", "nan"),
    "inf": lambda output: replaced(output, "ca_ff", "inf"),
    "empty": lambda output: replaced(output, "rb_kohm", ""),
    "letter": lambda output: replaced(output, "ra_kohm", "7.99470O9e+01"),
    "complex": lambda output: replaced(output, "ca_ff", "5.628e+02,1.0e+00"),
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
