# ----------------------------------------------------------------------------
# test_ppf_hand.py   hand value of the filter's RC against ppf_model
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from bench_runs import run_folder
from tafloc import kit
from tafloc.netlist import statements
from test_capacitor_bench import card as capacitor_card, unit_ff
from test_ppf_bench import bench, header
from test_resistor_bench import CELL as PAIR_CELL, bulk_ff, card as resistor_card, micrometres, resistance_ohm, segments

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "magic" / "polyphase_filter.spice"
TIED = ROOT / "build" / "bodies" / "polyphase_filter.spice"
RUNS = run_folder("ppf_hand")

V_A          = 1.2                      # V
TEMPS        = (27, -40)                # C, tt corner
WORKERS      = 2
BAND         = 0.03                     # hand RC against rc_ns, relative
RATIO_BAND   = 1e-3                     # RC at -40 C over 27 C, relative
DRAWN_BAND   = 5e-3                     # hand R and C against the drawn figures, relative
SCAN         = np.logspace(4, 10, 601)  # Hz

# AC drive of the bench, DP and DN in anti-phase
LEVELS = {"DP": 0.5, "DN": -0.5, "VSS": 0.0}

# rsil card values that the hand model uses
RSIL_NAMES    = ("rsh", "widening_um", "xw", "rzspec", "lhead", "cax", "cpx", "tc1", "tc2", "tc1rc", "tc2rc", "tnom")
RSIL_POSITIVE = ("rsh", "rzspec", "lhead", "cax", "cpx")


# ----------------------------------------------------------------------------
# Kit cards
# ----------------------------------------------------------------------------
def kit_cards():
    """rsil and cmim values of the typical corner, every one a plain finite number"""
    try:
        resistor = resistor_card()
    except ValueError as problem:
        raise AssertionError(f"rsil card of res_typ: {problem}") from None
    for name in RSIL_NAMES:
        assert name in resistor, f"the rsil card gives no plain number for {name}"
        assert math.isfinite(resistor[name]), f"rsil {name} = {resistor[name]}"
    for name in RSIL_POSITIVE:
        assert resistor[name] > 0, f"rsil {name} = {resistor[name]} is not above zero"

    capacitor = capacitor_card()
    assert capacitor["cj"] > 0 and capacitor["cjsw"] >= 0, f"cmim_core CJ {capacitor['cj']}, CJSW {capacitor['cjsw']}"
    return resistor, capacitor


# ----------------------------------------------------------------------------
# Magic's netlist
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Half:
    """Resistor A of half P as drawn from DP to OP, with its capacitor and the wiring on its joints"""
    segments: list      # (bulk net, w, l) in um, from DP to OP
    plates: list        # (w, l) in m of every cap_cmim from OP to DN
    wiring: list        # (kind, joint, other, farad)
    chain_b: list       # (bulk net, w, l) of resistor B, from DN to ON
    plates_b: list      # (w, l) in m of every cap_cmim from ON to DP


def walk(devices, start, end):
    """Joints, bulk nets and sizes of the rsil chain from START to END"""
    joints, bulks, sizes = [start], [], []
    left = list(devices)
    while joints[-1] != end:
        touching = [device for device in left if joints[-1] in device[0][:2] and device[0][0] != device[0][1]]
        assert len(touching) == 1, f"{len(touching)} rsil segments continue the chain from {joints[-1]} towards {end}"
        nodes, size = touching[0]
        left.remove(touching[0])
        joints.append(nodes[1] if nodes[0] == joints[-1] else nodes[0])
        bulks.append(nodes[2])
        sizes.append((micrometres(size["w"]), micrometres(size["l"])))
    return joints, bulks, sizes


def read_half(text):
    resistors, plates, plates_b, wiring_lines, device_nets = [], [], [], [], set()
    for line in statements(text):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0] in "Xx":
            sizes = dict(re.findall(r"\b(\w+)='?([^'\s]+)'?", " ".join(fields)))
            *nodes, model = [field for field in fields[1:] if "=" not in field]
            assert model.lower() in ("rsil", "cap_cmim"), f"unexpected device in {NETLIST.name}: {line}"
            device_nets.update(nodes)
            if model.lower() == "rsil":
                resistors.append((nodes, sizes))
            elif nodes == ["OP", "DN"]:
                plates.append((micrometres(sizes["w"]) * 1e-6, micrometres(sizes["l"]) * 1e-6))
            elif nodes == ["ON", "DP"]:
                plates_b.append((micrometres(sizes["w"]) * 1e-6, micrometres(sizes["l"]) * 1e-6))
        elif fields[0][0] in "Cc":
            wiring_lines.append((fields[1], fields[2], float(fields[3])))

    joints_a, bulks_a, sizes_a = walk(resistors, "DP", "OP")
    joints_b, bulks_b, sizes_b = walk(resistors, "DN", "ON")
    index_a = {joint: index for index, joint in enumerate(joints_a)}
    index_b = {joint: index for index, joint in enumerate(joints_b)}

    # Bodies are nets of no device, so they float and load nothing
    wiring = []
    for first, second, farad in wiring_lines:
        for near, far in ((first, second), (second, first)):
            if near not in index_a or near in LEVELS:
                continue
            if far in LEVELS:
                wiring.append(("level", index_a[near], LEVELS[far], farad))
            elif far in index_a:
                if index_a[near] < index_a[far]:
                    wiring.append(("joint", index_a[near], index_a[far], farad))
            elif far in index_b:
                wiring.append(("mirror", index_a[near], index_b[far], farad))
            else:
                assert far not in device_nets, f"{near} couples to {far}, which is no port, joint or floating body"

    return Half(
        segments=[(bulk, *size) for bulk, size in zip(bulks_a, sizes_a)],
        plates=plates,
        wiring=wiring,
        chain_b=[(bulk, *size) for bulk, size in zip(bulks_b, sizes_b)],
        plates_b=plates_b,
    )


@lru_cache(maxsize=None)
def drawn():
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing: run make magic"
    return read_half(NETLIST.read_text())


# ----------------------------------------------------------------------------
# Hand model
# ----------------------------------------------------------------------------
# Each segment is a pi section, its resistance between two joints and half
# of its bulk capacitance at each joint, which is how r3_cmc places it. With
# both halves alike and DP, DN in anti-phase, every node of half N sits at
# minus its mirror in half P, so half P alone gives (OP - ON)/(DP - DN) as
# 2 V(OP). A coupling to half N is therefore taken to minus the mirror joint.
@dataclasses.dataclass
class Model:
    ohms: np.ndarray        # per segment
    farads: np.ndarray      # bulk capacitance per segment
    levels: np.ndarray      # AC level of each segment's bulk
    capacitor: float        # OP to DN
    wiring: list


def hand_model(resistor, capacitor, half, temp=27):
    return Model(
        ohms=np.array([resistance_ohm(resistor, [segment], temp) for segment in half.segments]),
        farads=np.array([bulk_ff(resistor, [segment]) * 1e-15 for segment in half.segments]),
        levels=np.array([LEVELS[bulk] for bulk, _, _ in half.segments]),
        capacitor=sum(unit_ff(capacitor, width, length) for width, length in half.plates) * 1e-15,
        wiring=half.wiring,
    )


def matrices(model):
    """Conductance and capacitance matrices of joints 1 to OP, and their drive from fixed nodes"""
    count = len(model.ohms)
    conductance, capacitance = np.zeros((count, count)), np.zeros((count, count))
    conductance_drive, capacitance_drive = np.zeros(count), np.zeros(count)

    def to_level(matrix, drive, joint, value, level):
        if joint > 0:
            matrix[joint - 1, joint - 1] += value
            drive[joint - 1] += value * level

    def between(matrix, drive, first, second, value):
        for near, far in ((first, second), (second, first)):
            if near > 0:
                matrix[near - 1, near - 1] += value
                if far > 0:
                    matrix[near - 1, far - 1] -= value
                else:
                    drive[near - 1] += value * LEVELS["DP"]

    # pi sections
    for segment in range(count):
        between(conductance, conductance_drive, segment, segment + 1, 1 / model.ohms[segment])
        for joint in (segment, segment + 1):
            to_level(capacitance, capacitance_drive, joint, model.farads[segment] / 2, model.levels[segment])

    # filter capacitor
    to_level(capacitance, capacitance_drive, count, model.capacitor, LEVELS["DN"])

    # extracted wiring
    for kind, joint, other, farad in model.wiring:
        if kind == "level":
            to_level(capacitance, capacitance_drive, joint, farad, other)
        elif kind == "joint":
            between(capacitance, capacitance_drive, joint, other, farad)
        else:
            capacitance[joint - 1, joint - 1] += farad
            capacitance[joint - 1, other - 1] += farad
    return conductance, capacitance, conductance_drive, capacitance_drive


def responses(model, frequencies):
    conductance, capacitance, conductance_drive, capacitance_drive = matrices(model)
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)[:, None]
    systems = conductance[None] + s[:, :, None] * capacitance[None]
    drives = conductance_drive[None] + s * capacitance_drive[None]
    return 2 * np.linalg.solve(systems, drives[:, :, None])[:, -1, 0] / (LEVELS["DP"] - LEVELS["DN"])


def hand_rc(model):
    """RC from the lowest frequency at which the phase falls through -90 degrees"""
    phases = np.unwrap(np.angle(responses(model, SCAN)))
    below = np.flatnonzero(phases <= -math.pi / 2)
    assert below.size and below[0] > 0, "the hand model's phase does not fall through -90 degrees in the scan"
    low, high = SCAN[below[0] - 1], SCAN[below[0]]

    # the real part changes sign exactly at -90 degrees
    for _ in range(60):
        middle = math.sqrt(low * high)
        if responses(model, [middle])[0].real > 0:
            low = middle
        else:
            high = middle
    return 1 / (2 * math.pi * math.sqrt(low * high))


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
def corner_header(temp):
    lines = header().splitlines()
    for old, new in (("* tt temp=27", f"* tt temp={temp}"), (".temp 27", f".temp {temp}")):
        assert lines.count(old) == 1, f"the ppf_model test header holds '{old}' {lines.count(old)} times"
        lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"


def bench_rc(netlist, temp, folder):
    """rc_ns of ppf_model's AC analysis on NETLIST at tt and TEMP, in s"""
    assert Path(netlist).is_file(), f"{Path(netlist)} is missing: run make magic"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corner_header(temp))
    shutil.copy(netlist, folder / "cells.spice")
    simulator = bench.Simulator(folder, folder / "header.spice", folder / "cells.spice")
    return bench.time_constant(simulator, V_A)


@lru_cache(maxsize=None)
def bench_values():
    def run(temp):
        return bench_rc(NETLIST, temp, RUNS / f"tt_{temp}".replace("-", "m"))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(TEMPS, pool.map(run, TEMPS)))


def compared(hand, simulated):
    return f"hand {hand * 1e9:.3f} ns, bench {simulated * 1e9:.3f} ns, {100 * (hand / simulated - 1):+.2f} %"


# ----------------------------------------------------------------------------
# Drawn filter
# ----------------------------------------------------------------------------
def test_drawn_chain_matches_schematic():
    half = drawn()
    schematic = segments(PAIR_CELL.read_text(), "a")
    assert [(width, length) for _, width, length in half.segments] == [(width, length) for _, width, length in schematic]
    assert [bulk == "VSS" for bulk, _, _ in half.segments] == [bulk == "VSS" for bulk, _, _ in schematic]

    # wells of A on DN at the output end, of B on DP
    assert {bulk for bulk, _, _ in half.segments} == {"VSS", "DN"}
    assert half.segments[-1][0] == "DN" and half.segments[0][0] == "VSS"
    assert [bulk for bulk, _, _ in half.chain_b] == [{"VSS": "VSS", "DN": "DP"}[bulk] for bulk, _, _ in half.segments]
    assert len(half.plates) == len(half.plates_b) == 2


def test_solver_gives_plain_product():
    resistor, capacitor = kit_cards()
    model = hand_model(resistor, capacitor, drawn())
    plain = dataclasses.replace(model, farads=np.zeros_like(model.farads), wiring=[])
    assert hand_rc(plain) == pytest.approx(model.ohms.sum() * model.capacitor, rel=1e-9)


# ----------------------------------------------------------------------------
# Hand value against the bench
# ----------------------------------------------------------------------------
def doubled_sheet(resistor, capacitor, half, temp):
    return hand_model(dict(resistor, rsh=2 * resistor["rsh"]), capacitor, half, temp)


def well_at_input(resistor, capacitor, half, temp):
    model = hand_model(resistor, capacitor, half, temp)
    return dataclasses.replace(model, levels=model.levels[::-1].copy())


def bulk_on_vss(resistor, capacitor, half, temp):
    model = hand_model(resistor, capacitor, half, temp)
    return dataclasses.replace(model, levels=np.zeros_like(model.levels))


# Without the wiring the hand value came out 9.7 % below the bench at 27 C
# on the guarded layout (4.0 % on the first), outside the band, so the
# extracted capacitors on A's joints are a part of the model.
@pytest.mark.long
@pytest.mark.parametrize("temp", TEMPS)
def test_hand_rc_matches_bench(temp):
    resistor, capacitor = kit_cards()
    hand = hand_rc(hand_model(resistor, capacitor, drawn(), temp))
    simulated = bench_values()[temp]
    assert abs(hand / simulated - 1) < BAND, f"at {temp} C: {compared(hand, simulated)}"

    # planted mistakes
    for mistake in (doubled_sheet, well_at_input, bulk_on_vss):
        wrong = hand_rc(mistake(resistor, capacitor, drawn(), temp))
        assert abs(wrong / simulated - 1) > BAND, f"{mistake.__name__} at {temp} C stays in the band: {compared(wrong, simulated)}"


def test_temperature_ratio_matches_bench():
    resistor, capacitor = kit_cards()
    cold, warm = TEMPS[1], TEMPS[0]
    simulated = bench_values()[cold] / bench_values()[warm]

    def ratio(values):
        return hand_rc(hand_model(values, capacitor, drawn(), cold)) / hand_rc(hand_model(values, capacitor, drawn(), warm))

    # cmim_core's TC1 of 3.6 ppm/K is left out, it moves the ratio by 0.02 %
    hand = ratio(resistor)
    assert abs(hand / simulated - 1) < RATIO_BAND, f"RC at {cold} C over {warm} C: hand {hand:.5f}, bench {simulated:.5f}"

    # TC2 alone moves the ratio by about 0.17 %
    for name, wrong in (("doubled TC1", dict(resistor, tc1=2 * resistor["tc1"], tc1rc=2 * resistor["tc1rc"])),
                        ("no TC2", dict(resistor, tc2=0.0, tc2rc=0.0))):
        assert abs(ratio(wrong) / simulated - 1) > RATIO_BAND, f"{name} stays in the band: {ratio(wrong):.5f}"


# ----------------------------------------------------------------------------
# Drawn parts against the bench
# ----------------------------------------------------------------------------
def hand_parts(resistor, capacitor, half):
    """DC resistance and cap_cmim capacitance of A and B at 27 C, in ohm and F"""
    ohms = {"a": resistance_ohm(resistor, half.segments, 27), "b": resistance_ohm(resistor, half.chain_b, 27)}
    farads = {name: sum(unit_ff(capacitor, width, length) for width, length in plates) * 1e-15 for name, plates in (("a", half.plates), ("b", half.plates_b))}
    return ohms, farads


def bench_parts(netlist, folder):
    """ppf_model's drawn R and C of NETLIST at tt, 27 C"""
    assert Path(netlist).is_file(), f"{Path(netlist)} is missing: run make magic and make bodies"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corner_header(27))
    shutil.copy(netlist, folder / "cells.spice")
    simulator = bench.Simulator(folder, folder / "header.spice", folder / "cells.spice")
    return bench.resistances(simulator, V_A), bench.capacitances(simulator, folder / "cells.spice")


def no_contacts(resistor, capacitor, half):
    return hand_parts(dict(resistor, rzspec=0.0), capacitor, half)


def wiring_to_far_plate(resistor, capacitor, half):
    # OP's extracted capacitance to DN, which the drawn C leaves out
    ohms, farads = hand_parts(resistor, capacitor, half)
    wiring = sum(farad for kind, joint, level, farad in half.wiring if kind == "level" and joint == len(half.segments) and level == LEVELS["DN"])
    return ohms, {name: value + wiring for name, value in farads.items()}


def one_plate(resistor, capacitor, half):
    ohms, farads = hand_parts(resistor, capacitor, half)
    return ohms, {name: value / 2 for name, value in farads.items()}


# Magic's netlist and the tied-back one that signoff simulates hold the same
# drawn parts, as tie_back halves the contacts and heads of each split segment.
@pytest.mark.parametrize("netlist", [NETLIST, TIED], ids=["magic", "tied"])
def test_drawn_parts_match_bench(netlist):
    resistor, capacitor = kit_cards()
    ohms, farads = bench_parts(netlist, RUNS / f"drawn_{netlist.parent.name}")
    hand_ohms, hand_farads = hand_parts(resistor, capacitor, drawn())
    for name in ("a", "b"):
        assert abs(ohms[name] / hand_ohms[name] - 1) < DRAWN_BAND, f"R of {name.upper()}: hand {hand_ohms[name]:.1f} ohm, bench {ohms[name]:.1f} ohm"
        assert abs(farads[name] / hand_farads[name] - 1) < DRAWN_BAND, f"C of {name.upper()}: hand {hand_farads[name] * 1e15:.2f} fF, bench {farads[name] * 1e15:.2f} fF"

    # planted mistakes
    for mistake in (no_contacts, wiring_to_far_plate, one_plate):
        wrong_ohms, wrong_farads = mistake(resistor, capacitor, drawn())
        errors = [abs(wrong_ohms[name] / ohms[name] - 1) for name in ohms] + [abs(wrong_farads[name] / farads[name] - 1) for name in farads]
        assert max(errors) > DRAWN_BAND, f"{mistake.__name__} stays in the band"


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="absent.spice is missing"):
        bench_rc(tmp_path / "absent.spice", 27, tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt polyphase_filter DP DN OP ON VSS\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="ngspice is not on PATH"):
        bench_rc(netlist, 27, tmp_path / "run")


GARBLES = {
    "no_tc1":           ("resistors_mod.lib", r"^\+tc1=.*\n", "", "no plain number for tc1"),
    "garbled_tc2":      ("resistors_mod.lib", r"^\+tc2=0\.3e-6", "+tc2=0.3e-6x", "no plain number for tc2"),
    "no_head":          ("resistors_mod.lib", r"^\+lhead=.*\n", "", "no plain number for lhead"),
    "garbled_area":     ("resistors_mod.lib", r"^\+cax=90e-18", "+cax=9O e-18", "no plain number for cax"),
    "negative_contact": ("resistors_mod.lib", r"^\+rzspec=4\.5e-6", "+rzspec=-4.5e-6", "rzspec .* not above zero"),
    "garbled_sheet":    ("cornerRES.lib", r"(?<=rsh_rsil  = )7\.0", "7.O", "rsil card of res_typ"),
    "garbled_cmim":     ("cornerCAP.lib", r"(?<=cap_carea = )1\.5E-15", "1.5E-1S", "cap_carea to no plain number"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_card_fails(garble, tmp_path, monkeypatch):
    library, pattern, replacement, message = GARBLES[garble]
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("resistors_mod.lib", "cornerRES.lib", "capacitors_mod.lib", "cornerCAP.lib"):
        shutil.copy(kit.path("models") / name, models / name)

    text, count = re.subn(pattern, replacement, (models / library).read_text(), count=1, flags=re.MULTILINE)
    assert count == 1, f"'{pattern}' is not in {library}"
    (models / library).write_text(text)

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AssertionError, match=message):
        kit_cards()
