# ----------------------------------------------------------------------------
# test_sensing_resistor.py   rsil and rppd study against the model cards
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tafloc import kit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "studies" / "sensing_resistor.sp"

KINDS = ("rsil", "rppd")
CORNERS = ("typ", "bcs", "wcs")
BOLTZMANN = 1.380649e-23

# relative, each tight enough to reject a factor of 2 or a swapped sign
TOLERANCES = {
    "length_um":         1e-6,
    "r27_ohm":           0.01,
    "rm40_ohm":          0.01,
    "r85_ohm":           0.01,
    "tc1_ppm":           0.03,
    "tc2_ppm2":          0.03,
    "alpha_m40_ppm":     0.03,
    "alpha_85_ppm":      0.03,
    "head_ohm":          0.01,
    "cbulk_ff":          0.10,
    "cbulk_ff_per_kohm": 0.10,
    "eq13_mk":           0.03,
    **{f"rsh_{corner}_ohm_sq": 0.01 for corner in CORNERS},
    # 200 samples put the standard error of the sampled sigma near 5 %
    "mismatch_pct":      0.25,
}
FIGURES = [f"{kind}_{name}" for kind in KINDS for name in TOLERANCES]

FIGURE_START = re.compile(r"^\s*r(?:sil|ppd)_")
FIGURE_LINE = re.compile(r"^(r(?:sil|ppd)_[a-z0-9_]+) = (\S+)$")
PROBLEM = re.compile(r"^\s*(error|warning)\b", re.IGNORECASE)

SI = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------
def simulate(folder, text=None, spiceinit=True):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit:
        shutil.copy(kit.path("spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text(DECK.read_text() if text is None else text)

    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def figures(returncode, output):
    if returncode != 0:
        raise FigureError(f"ngspice returned {returncode}:\n{output}")

    found = {}
    for line in output.splitlines():
        if PROBLEM.match(line):
            raise FigureError(f"ngspice reported: {line}")
        if not FIGURE_START.match(line):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise FigureError(f"unparsed figure line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"unparsed value in {line!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite: {text}")
        if name not in FIGURES:
            raise FigureError(f"unknown figure {name}")
        if name in found:
            raise FigureError(f"{name} printed twice")
        found[name] = value

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FigureError(f"missing figures {', '.join(missing)}")
    return found


def check(name, value, expected):
    tolerance = TOLERANCES[name.split("_", 1)[1]]
    if abs(value / expected - 1) > tolerance:
        raise FigureError(f"{name} = {value:.6g}, hand value {expected:.6g}, allowed {tolerance:.0%}")


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------
def si(text):
    text = text.strip()
    if text[-1] in SI:
        return float(text[:-1]) * SI[text[-1]]
    return float(text)


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def pairs(statement):
    return dict(re.findall(r"(\w+)=(\S+)", statement))


def card(kind, library="resistors_mod.lib"):
    text = (kit.path("models") / library).read_text()
    found = re.search(rf"^\.subckt {kind} .*?^\.ends {kind}$", text, re.MULTILINE | re.DOTALL)
    assert found, f"no {kind} subckt in the kit's {library}"
    lines = statements(found.group(0))
    param = [line for line in lines if line.startswith(".param")]
    model = [line for line in lines if line.startswith(".model")]
    assert len(param) == 1 and len(model) == 1, f"{kind} card in {library} has not one .param and one .model"
    return pairs(param[0]), pairs(model[0])


def corner(name):
    text = (kit.path("models") / "cornerRES.lib").read_text()
    found = re.search(rf"^\.LIB res_{name}$(.*?)^\.ENDL res_{name}$", text, re.MULTILINE | re.DOTALL)
    assert found, f"no res_{name} section in the kit's cornerRES.lib"
    return {key: float(value) for key, value in re.findall(r"^\s*\.param (\w+)\s*=\s*(\S+)", found.group(1), re.MULTILINE)}


def widening(param, model):
    # the card passes W = w + offset and the model adds xw
    found = re.fullmatch(r"w\+(\S+)", param["weff"])
    assert found, f"unexpected weff = {param['weff']}"
    return float(found.group(1)) * 1e6, float(model["xw"])


def deck_params():
    found = re.findall(r"^\.param (\w+)\s*=\s*(\S+)\s*$", DECK.read_text(), re.MULTILINE)
    return {name: si(value) for name, value in found if not value.startswith("{")}


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
def hand():
    deck = deck_params()
    width = deck["w"] * 1e6
    expected = {}
    for kind in KINDS:
        param, model = card(kind)
        _, mismatch = card(kind, "resistors_mod_mismatch.lib")
        length = deck[f"l{kind[1:]}"] * 1e6

        # fixed capacitance of each terminal, F/um2 and F/um
        assert (model["ca"], model["cp"]) == ("cax", "cpx"), kind
        assert param["a0"].startswith("0.5*(leff+lhead)*w-"), param["a0"]
        assert param["p0"].startswith("leff+lhead+w-"), param["p0"]

        offset, xw = widening(param, model)
        drawn = width + offset
        effective = drawn + xw
        head = float(param["rzspec"]) / (width * 1e-6)
        tc1, tc2 = float(model["tc1"]), float(model["tc2"])
        tc1rc, tc2rc = float(model["tc1rc"]), float(model.get("tc2rc", 0.0))

        sheets = {name: corner(name)[model["rsh"]] for name in CORNERS}
        body = sheets["typ"] * length / effective

        def resistance(delta):
            return body * (1 + tc1 * delta + tc2 * delta**2) + 2 * head * (1 + tc1rc * delta + tc2rc * delta**2)

        def alpha(delta):
            slope = body * (tc1 + 2 * tc2 * delta) + 2 * head * (tc1rc + 2 * tc2rc * delta)
            return slope / resistance(delta)

        r27 = resistance(0)
        lhead = float(param["lhead"]) * 1e6
        area = 0.5 * (length + lhead) * width
        perimeter = length + lhead + width
        cbulk = 2 * (float(param["cax"]) * area + float(param["cpx"]) * perimeter)

        spread = math.hypot(
            0.01 * float(mismatch["smm_rsh"]) / math.sqrt(length * drawn),
            float(mismatch["smm_w"]) / math.sqrt(length) / effective,
            float(mismatch["smm_l"]) / math.sqrt(drawn) / length,
        )

        tc1_effective = alpha(0)
        values = {
            "length_um": length,
            "r27_ohm": r27,
            "rm40_ohm": resistance(-67),
            "r85_ohm": resistance(58),
            "tc1_ppm": tc1_effective * 1e6,
            "tc2_ppm2": (body * tc2 + 2 * head * tc2rc) / r27 * 1e6,
            "alpha_m40_ppm": alpha(-67) * 1e6,
            "alpha_85_ppm": alpha(58) * 1e6,
            "head_ohm": head,
            "cbulk_ff": cbulk * 1e15,
            "cbulk_ff_per_kohm": cbulk * 1e15 / (r27 * 1e-3),
            "eq13_mk": 2 / (tc1_effective * deck["drive"]) * math.sqrt(BOLTZMANN * 300.15 * r27 / deck["tconv"]) * 1e3,
            "mismatch_pct": math.sqrt(2) * spread * body / r27 * 100,
            **{f"rsh_{name}_ohm_sq": sheets[name] for name in CORNERS},
        }
        expected.update({f"{kind}_{name}": value for name, value in values.items()})
    return expected


def printout(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items()) + "\n"


# ----------------------------------------------------------------------------
# Deck setup
# ----------------------------------------------------------------------------
def test_deck_setup():
    text = DECK.read_text()
    assert "set num_threads=1" in text
    assert re.search(r"^setseed \d+$", text, re.MULTILINE)
    assert re.search(r"^\.lib cornerRES\.lib res_typ$", text, re.MULTILINE)
    assert set(hand()) == set(FIGURES)


@pytest.mark.parametrize("kind", KINDS)
def test_deck_widths_match_cards(kind):
    text = DECK.read_text()
    found = re.search(rf"^\.param w{kind[1:]}\s*=\s*\{{w \+ (\S+)\}}$", text, re.MULTILINE)
    assert found, f"no effective width for {kind} in the deck"
    offset, xw = widening(*card(kind))
    assert si(found.group(1)) * 1e6 == pytest.approx(offset + xw)


# ----------------------------------------------------------------------------
# Printed figures against the cards
# ----------------------------------------------------------------------------
# One run serves every figure, so they are checked in one test, which
# pytest-xdist cannot spread over workers that would each repeat the run.
@pytest.mark.long
def test_printed_figures(tmp_path):
    printed = figures(*simulate(tmp_path))
    wrong = []
    for name in FIGURES:
        try:
            check(name, printed[name], hand()[name])
        except FigureError as error:
            wrong.append(str(error))
    assert not wrong, "\n".join(wrong)

    assert printed["rsil_tc1_ppm"] / printed["rppd_tc1_ppm"] > 15
    assert printed["rppd_eq13_mk"] / printed["rsil_eq13_mk"] > 15
    assert printed["rsil_cbulk_ff_per_kohm"] / printed["rppd_cbulk_ff_per_kohm"] > 15


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", FIGURES)
def test_limits(name):
    expected = hand()[name]
    tolerance = TOLERANCES[name.split("_", 1)[1]]
    check(name, expected * (1 + 0.99 * tolerance), expected)
    check(name, expected * (1 - 0.99 * tolerance), expected)
    for wrong in (expected * (1 + 1.01 * tolerance), expected * (1 - 1.01 * tolerance), -expected, 2 * expected, expected / 2):
        with pytest.raises(FigureError, match=name):
            check(name, wrong, expected)


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------
def test_clean_printout_parses():
    values = hand()
    assert figures(0, printout(values)) == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("line, message", [
    ("rsil_tc1_ppm = 3.1e+0x", "unparsed value"),
    ("rsil_tc1_ppm =", "unparsed figure line"),
    ("rsil_tc1_ppm = nan", "not finite"),
    ("rsil_tc1_ppm 3.100000e+03", "unparsed figure line"),
    ("rsil_tc1_pmm = 3.100000e+03", "unknown figure"),
])
def test_garbled_figure(line, message):
    values = hand()
    del values["rsil_tc1_ppm"]
    with pytest.raises(FigureError, match=message):
        figures(0, printout(values) + line + "\n")


def test_missing_figure():
    values = hand()
    del values["rppd_cbulk_ff_per_kohm"]
    with pytest.raises(FigureError, match="missing figures rppd_cbulk_ff_per_kohm"):
        figures(0, printout(values))


def test_duplicate_figure():
    values = hand()
    with pytest.raises(FigureError, match="rsil_r27_ohm printed twice"):
        figures(0, printout(values) + "rsil_r27_ohm = 8.0e+04\n")


def test_failed_run():
    with pytest.raises(FigureError, match="ngspice returned 1"):
        figures(1, printout(hand()))
    with pytest.raises(FigureError, match="ngspice reported"):
        figures(0, "Error: RHS \"x\" invalid\n" + printout(hand()))
    with pytest.raises(FigureError, match="missing figures"):
        figures(0, "")


def test_unknown_corner(tmp_path):
    text = DECK.read_text().replace(".lib cornerRES.lib res_typ", ".lib cornerRES.lib res_nokit")
    with pytest.raises(FigureError):
        figures(*simulate(tmp_path, text))


def test_without_spiceinit(tmp_path):
    with pytest.raises(FigureError):
        figures(*simulate(tmp_path, spiceinit=False))


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="ngspice is not on PATH"):
        simulate(tmp_path / "run")
