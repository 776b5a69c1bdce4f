# ----------------------------------------------------------------------------
# test_kit.py   kit lookups and device size limits
# ----------------------------------------------------------------------------

import pytest

from tafloc import kit


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("2u", 2.0), ("0.13u", 0.13), ("10m", 10000.0), ("680.0n", 0.68), ("0.005", 0.005)])
def test_microns(text, value):
    assert kit.microns(text) == pytest.approx(value)


# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
def test_known_layer_and_rule():
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.rule("nmos_minW") == pytest.approx(0.15)


def test_unknown_layer():
    with pytest.raises(kit.KitError, match="no layer 'Activ.nothing'"):
        kit.layer("Activ.nothing")


def test_unknown_rule():
    with pytest.raises(kit.KitError, match="no rule value 'nmos_minWidth'"):
        kit.rule("nmos_minWidth")


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.root("nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.check_device("lv_nmos", 1.0, 0.13, 1, "nokit")


# ----------------------------------------------------------------------------
# Device limits
# ----------------------------------------------------------------------------
def test_signed_off_sizes_pass():
    kit.check_device("lv_nmos", 1.0, 0.13)
    kit.check_device("lv_pmos", 2.0, 10.0, 4)
    kit.check_device("hv_nmos", 0.3, 0.45, 2)


@pytest.mark.parametrize("key, w, l, message", [
    ("lv_nmos", 0.1,  0.13, r"lv_nmos: w = 0.1 um per finger is outside the kit's 0.15 to 10.0 um"),
    ("lv_pmos", 1.0,  0.12, r"lv_pmos: l = 0.12 um per finger is outside the kit's 0.13 to 10.0 um"),
    ("hv_nmos", 1.0,  0.4,  r"hv_nmos: l = 0.4 um per finger is outside the kit's 0.45 to 10.0 um"),
])
def test_size_under_minimum(key, w, l, message):
    with pytest.raises(kit.SizeError, match=message):
        kit.check_device(key, w, l)


def test_size_off_grid():
    with pytest.raises(kit.SizeError, match="off the 0.005 um grid"):
        kit.check_device("lv_nmos", 1.002, 0.13)


def test_wrong_fingers():
    with pytest.raises(kit.SizeError, match="fingers must be a whole number"):
        kit.check_device("lv_nmos", 1.0, 0.13, 0)


def test_wrong_flavour():
    with pytest.raises(kit.SizeError, match="unknown device flavour 'lv_npn'"):
        kit.check_device("lv_npn", 1.0, 0.13)


# ----------------------------------------------------------------------------
# One grid step either side of each limit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("key, w, l, fingers", [
    ("lv_nmos", 0.15,  0.13,  1),
    ("lv_pmos", 10.0,  10.0,  1),
    ("hv_pmos", 0.3,   0.4,   1),
    ("lv_nmos", 1.0,   0.13,  100),
])
def test_size_at_limit_passes(key, w, l, fingers):
    kit.check_device(key, w, l, fingers)


@pytest.mark.parametrize("key, w, l, fingers, message", [
    ("lv_nmos", 0.145,  0.13,   1,   r"w = 0.145 um per finger is outside"),
    ("lv_pmos", 10.005, 1.0,    1,   r"w = 10.005 um per finger is outside"),
    ("lv_nmos", 1.0,    0.125,  1,   r"l = 0.125 um per finger is outside"),
    ("lv_pmos", 1.0,    10.005, 1,   r"l = 10.005 um per finger is outside"),
    ("hv_pmos", 0.3,    0.395,  1,   r"l = 0.395 um per finger is outside"),
    ("lv_nmos", 1.0,    0.13,   101, r"fingers must be a whole number from 1 to 100, not 101"),
])
def test_size_just_past_limit_fails(key, w, l, fingers, message):
    with pytest.raises(kit.SizeError, match=message):
        kit.check_device(key, w, l, fingers)


@pytest.mark.parametrize("key, rail", [("lv_nmos", "VSS"), ("hv_nmos", "VSS"), ("lv_pmos", "VDD"), ("hv_pmos", "VDD")])
def test_rail_of_flavour(key, rail):
    assert kit.rail(key) == rail


def test_rail_of_unknown_flavour_fails():
    with pytest.raises(kit.SizeError, match="unknown device flavour 'lv_pnp'"):
        kit.rail("lv_pnp")


def test_polarity_required():
    kit.require_polarity("hv_pmos", "p", "mp")
    with pytest.raises(kit.SizeError, match="mp: flavour 'hv_nmos' is not pmos"):
        kit.require_polarity("hv_nmos", "p", "mp")


# ----------------------------------------------------------------------------
# Capacitor plates
# ----------------------------------------------------------------------------
# Sides from 2.4 um, where the PCell's TopMetal1 plate first meets the kit's
# 1.64 um, to 1 mm, and an area up to 5625 um2. Beside a side at its limit
# the other is chosen to keep the area inside.
@pytest.mark.parametrize("w, l", [
    (2.4,    2.4),
    (1000.0, 2.4),
    (2.4,    1000.0),
    (75.0,   75.0),
    (1000.0, 5.625),
])
def test_capacitor_at_limit_passes(w, l):
    kit.check_capacitor(w, l)


@pytest.mark.parametrize("w, l, message", [
    (1.135,    5.0,      r"cap_cmim: w = 1.135 um is outside the kit's 1.14 to 1000.0 um"),
    (5.0,      1.135,    r"cap_cmim: l = 1.135 um is outside the kit's 1.14 to 1000.0 um"),
    (1000.005, 1.14,     r"cap_cmim: w = 1000.005 um is outside"),
    (1.14,     1000.005, r"cap_cmim: l = 1000.005 um is outside"),
    (5.002,    5.0,      r"cap_cmim: w = 5.002 um is off the 0.005 um grid"),
    (5.0,      5.002,    r"cap_cmim: l = 5.002 um is off the 0.005 um grid"),
    (1.14,     1.14,     r"cap_cmim: 1.2996 um2 is outside the kit's MIM area of 1.3 to 5625.0 um2"),
    (75.0,     75.005,   r"cap_cmim: 5625.38 um2 is outside the kit's MIM area"),
    (1000.0,   5.63,     r"cap_cmim: 5630 um2 is outside the kit's MIM area"),
    (2.395,    5.0,      r"cap_cmim: w = 2.395 um gets a TopMetal1 plate of 1.26 um, under the kit's 1.64 um"),
    (5.0,      2.395,    r"cap_cmim: l = 2.395 um gets a TopMetal1 plate of 1.26 um"),
])
def test_capacitor_just_past_limit_fails(w, l, message):
    with pytest.raises(kit.SizeError, match=message):
        kit.check_capacitor(w, l)


# A 10 um plate was drawn from the PCell with a TopMetal1 plate from -0.04
# to 10.04 um, 10.08 um wide, eight via columns.
@pytest.mark.parametrize("side, plate", [(10.0, 10.08), (2.4, 2.52), (2.395, 1.26), (14.1, 13.86)])
def test_top_plate_as_the_pcell_draws_it(side, plate):
    assert kit.cmim_top_plate(side) == pytest.approx(plate, abs=1e-9)


def test_capacitor_of_unknown_kit():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.check_capacitor(5.0, 5.0, "nokit")
