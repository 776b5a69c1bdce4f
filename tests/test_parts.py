# ----------------------------------------------------------------------------
# test_parts.py   named-part check on small generated layouts
# ----------------------------------------------------------------------------
import random
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

from tafloc import sizing
from tafloc.checks import parts
from tafloc.layout import arrangement

REPOSITORY = Path(__file__).resolve().parents[1]

MIRROR_PARTS = ["current_mirror_guard_ring", "current_mirror_dummy_left", "current_mirror_dummy_right"]
PAIR_PARTS   = ["differential_pair_guard_ring", "differential_pair_dummy_left", "differential_pair_dummy_right"]
CAPACITOR_PARTS = [f"capacitor_array_{part}" for part in sizing.entry("capacitor_array")["parts"]]
BUILT = REPOSITORY / "build" / "gds"


# ----------------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------------
def draw_cell(path, top_name, children, empty=(), nested=(), extra_tops=(), fmt="gds"):
    """Write a layout with top cell TOP_NAME and one square per child cell.

    Children in EMPTY get no shapes. Children in NESTED are placed inside an
    intermediate cell instead of directly in the top cell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(8, 0)

    top = layout.create_cell(top_name)
    top.shapes(metal).insert(db.Box(0, 0, 4000, 4000))

    holder = None
    if nested:
        holder = layout.create_cell(f"{top_name}_core")
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))

    for offset, child_name in enumerate(children):
        child = layout.create_cell(child_name)
        if child_name not in empty:
            child.shapes(metal).insert(db.Box(0, 0, 500, 500))
        parent = holder if child_name in nested else top
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans(offset * 1000, 5000)))

    for name in extra_tops:
        layout.create_cell(name).shapes(metal).insert(db.Box(0, 0, 100, 100))

    options = db.SaveLayoutOptions()
    options.format = "OASIS" if fmt == "oasis" else "GDS2"
    layout.write(str(path), options)
    return path


@pytest.fixture
def mirror(tmp_path):
    return draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS)


def run_command(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "tafloc.checks.parts", *map(str, arguments)],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=120,
    )


# ----------------------------------------------------------------------------
# Complete and incomplete layouts
# ----------------------------------------------------------------------------
def test_every_part_present_passes(mirror):
    assert parts.missing_parts(mirror) == []
    assert parts.main([str(mirror)]) == parts.EXIT_PASS


def test_missing_ring_is_named(tmp_path, capsys):
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS[1:])
    assert parts.missing_parts(path) == ["current_mirror_guard_ring"]
    assert parts.main([str(path)]) == parts.EXIT_FAIL
    assert capsys.readouterr().out.strip() == "current_mirror: missing part current_mirror_guard_ring"


def test_missing_dummy_is_named(tmp_path, capsys):
    children = [name for name in MIRROR_PARTS if name != "current_mirror_dummy_right"]
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", children)
    assert parts.missing_parts(path) == ["current_mirror_dummy_right"]
    assert parts.main([str(path)]) == parts.EXIT_FAIL
    assert "current_mirror_dummy_right" in capsys.readouterr().out


def test_dummy_under_other_name_fails(tmp_path):
    children = ["current_mirror_guard_ring", "current_mirror_dummy_l", "current_mirror_dummy_right"]
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", children)
    assert parts.missing_parts(path) == ["current_mirror_dummy_left"]


def test_part_below_top_cell_fails(tmp_path):
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS,
                     nested=["current_mirror_guard_ring"])
    assert parts.part_states(path)["current_mirror_guard_ring"] == "nested"
    assert parts.missing_parts(path) == ["current_mirror_guard_ring"]


def test_empty_part_fails(tmp_path, capsys):
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS,
                     empty=["current_mirror_dummy_left"])
    assert parts.missing_parts(path) == ["current_mirror_dummy_left"]
    assert parts.main([str(path)]) == parts.EXIT_FAIL
    assert "current_mirror_dummy_left (empty)" in capsys.readouterr().out


def test_label_only_part_counts_as_empty(tmp_path):
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS,
                     empty=["current_mirror_guard_ring"])
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("current_mirror_guard_ring").shapes(layout.layer(8, 25)).insert(db.Text("VDD", 0, 0))
    layout.write(str(path))
    assert parts.missing_parts(path) == ["current_mirror_guard_ring"]


def test_shapes_below_part_count(tmp_path):
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS,
                     empty=["current_mirror_guard_ring"])
    layout = db.Layout()
    layout.read(str(path))
    segment = layout.create_cell("ring_segment")
    segment.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    ring = layout.cell("current_mirror_guard_ring")
    ring.insert(db.CellInstArray(segment.cell_index(), db.Trans()))
    layout.write(str(path))
    assert parts.missing_parts(path) == []


def test_guard_rings_cell(tmp_path):
    path = draw_cell(tmp_path / "guard_rings.gds", "guard_rings",
                     ["guard_rings_ptap_ring", "guard_rings_ntap_ring"])
    assert parts.missing_parts(path) == []

    path = draw_cell(tmp_path / "guard_rings.gds", "guard_rings", ["guard_rings_ptap_ring"])
    assert parts.missing_parts(path) == ["guard_rings_ntap_ring"]


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------
def test_pair_parts_present_pass(tmp_path, capsys):
    path = draw_cell(tmp_path / "differential_pair.gds", "differential_pair", PAIR_PARTS)
    assert parts.main([str(path)]) == parts.EXIT_PASS
    assert capsys.readouterr().out.strip() == "differential_pair: parts ok (guard_ring, dummy_left, dummy_right)"


def test_pair_missing_dummy_is_named(tmp_path, capsys):
    path = draw_cell(tmp_path / "differential_pair.gds", "differential_pair", [PAIR_PARTS[0], PAIR_PARTS[2]])
    assert parts.main([str(path)]) == parts.EXIT_FAIL
    assert capsys.readouterr().out.strip() == "differential_pair: missing part differential_pair_dummy_left"


@pytest.mark.parametrize("stand_in", ["differential_pair_dummy_l", "differential_pair_left_dummy", "pair_dummy_left"])
def test_pair_dummy_under_other_name_fails(tmp_path, capsys, stand_in):
    path = draw_cell(tmp_path / "differential_pair.gds", "differential_pair", [PAIR_PARTS[0], stand_in, PAIR_PARTS[2]])
    assert parts.missing_parts(path) == ["differential_pair_dummy_left"]
    assert parts.main([str(path)]) == parts.EXIT_FAIL
    assert "missing part differential_pair_dummy_left" in capsys.readouterr().out


def test_pair_without_dummies_promises_ring_only(tmp_path, capsys):
    name = "pair_lv_pmos_no_dummies"
    assert sizing.entry(name)["parts"] == ["guard_ring"]
    path = draw_cell(tmp_path / f"{name}.gds", name, [f"{name}_guard_ring"])
    assert parts.main([str(path)]) == parts.EXIT_PASS
    assert capsys.readouterr().out.strip() == f"{name}: parts ok (guard_ring)"

    path = draw_cell(tmp_path / f"{name}.gds", name, [f"{name}_dummy_left", f"{name}_dummy_right"])
    assert parts.missing_parts(path) == [f"{name}_guard_ring"]


@pytest.mark.parametrize("name", [name for name, entry in sizing.ALL.items() if "dummies" in entry])
def test_promised_dummies_follow_sizes(name):
    # a count for transistors and resistors, a kind for capacitor arrays
    entry = sizing.entry(name)
    dummies = {"dummy_left", "dummy_right"} & set(entry["parts"])
    drawn = entry["dummies"] not in (0, "none")
    assert dummies == ({"dummy_left", "dummy_right"} if drawn else set())
    assert "guard_ring" in entry["parts"]


# ----------------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------------
def test_capacitor_parts_present_pass(tmp_path, capsys):
    path = draw_cell(tmp_path / "capacitor_array.gds", "capacitor_array", CAPACITOR_PARTS)
    assert parts.main([str(path)]) == parts.EXIT_PASS
    listed = ", ".join(sizing.entry("capacitor_array")["parts"])
    assert capsys.readouterr().out.strip() == f"capacitor_array: parts ok ({listed})"


@pytest.mark.parametrize("missing", CAPACITOR_PARTS)
def test_capacitor_missing_part_is_named(tmp_path, capsys, missing):
    children = [name for name in CAPACITOR_PARTS if name != missing]
    path = draw_cell(tmp_path / "capacitor_array.gds", "capacitor_array", children)
    assert parts.main([str(path)]) == parts.EXIT_FAIL
    assert capsys.readouterr().out.strip() == f"capacitor_array: missing part {missing}"


def test_capacitor_dummy_under_cell_name_of_pcell_fails(tmp_path):
    # the dummy plates are cmim PCells, which must not stand in for the part
    children = [name for name in CAPACITOR_PARTS if name != "capacitor_array_dummy_right"] + ["cmim"]
    path = draw_cell(tmp_path / "capacitor_array.gds", "capacitor_array", children)
    assert parts.missing_parts(path) == ["capacitor_array_dummy_right"]


def test_shielded_capacitors_need_shield(tmp_path, capsys):
    name = "caps_shielded_four_units"
    assert "shield" in sizing.entry(name)["parts"] and sizing.entry(name)["shield"]
    promised = [f"{name}_{part}" for part in sizing.entry(name)["parts"]]
    path = draw_cell(tmp_path / f"{name}.gds", name, promised)
    assert parts.main([str(path)]) == parts.EXIT_PASS
    assert capsys.readouterr().out.strip() == f"{name}: parts ok (guard_ring, dummy_left, dummy_right, shield)"

    unshielded = [part for part in promised if part != f"{name}_shield"]
    path = draw_cell(tmp_path / f"{name}.gds", name, unshielded)
    assert parts.missing_parts(path) == [f"{name}_shield"]

    path = draw_cell(tmp_path / f"{name}.gds", name, promised, empty=[f"{name}_shield"])
    assert parts.main([str(path)]) == parts.EXIT_FAIL
    assert capsys.readouterr().out.strip() == f"{name}: missing part {name}_shield (empty)"


@pytest.mark.parametrize("name", [name for name, entry in sizing.ALL.items() if entry["primitive"] == "capacitor_array"])
def test_shield_promised_where_drawn(name):
    entry = sizing.entry(name)
    assert ("shield" in entry["parts"]) == entry["shield"]


@pytest.mark.parametrize("name", ["caps_no_dummies", "caps_simple_pair"])
def test_capacitors_without_dummies_promise_ring_only(tmp_path, capsys, name):
    assert sizing.entry(name)["dummies"] == "none"
    assert sizing.entry(name)["parts"] == ["guard_ring"]
    path = draw_cell(tmp_path / f"{name}.gds", name, [f"{name}_guard_ring"])
    assert parts.main([str(path)]) == parts.EXIT_PASS
    assert capsys.readouterr().out.strip() == f"{name}: parts ok (guard_ring)"

    path = draw_cell(tmp_path / f"{name}.gds", name, [f"{name}_dummy_left", f"{name}_dummy_right", f"{name}_shield"])
    assert parts.missing_parts(path) == [f"{name}_guard_ring"]


@pytest.mark.parametrize("part", [part for part in sizing.entry("capacitor_array")["parts"] if part != "guard_ring"])
def test_built_capacitor_array_without_dummy(tmp_path, part):
    built, layout = built_cell("capacitor_array")
    assert parts.missing_parts(built) == []
    path = without_part(layout, "capacitor_array", f"capacitor_array_{part}", tmp_path)
    assert parts.missing_parts(path) == [f"capacitor_array_{part}"]


@pytest.mark.parametrize("name", [name for name, entry in sizing.ALL.items() if entry["primitive"] == "capacitor_array"])
def test_guarded_arrays_promise_every_strip(name):
    # the end dummies and the strips where A and B meet, in the order drawn
    entry = sizing.entry(name)
    drawn = arrangement.guarded_parts(entry["units"], entry["pattern"], entry["dummies"]) if entry["guarded"] else (
        ["dummy_left", "dummy_right"] if entry["dummies"] != "none" else []
    )
    assert entry["parts"] == ["guard_ring", *drawn, *(["shield"] if entry["shield"] else [])]


def test_separators_of_the_orders():
    assert [part for part, _, _ in arrangement.separators(list("ABBA")) if part] == [
        "separator_1_a", "separator_1_b", "separator_2_b", "separator_3_b", "separator_3_a",
    ]
    assert [kind for _, _, kind in arrangement.separators(list("AB"))] == ["plate", "strip", "strip", "plate"]
    assert [part for part, _, _ in arrangement.separators(list("AABB"))] == [
        None, "separator_1_a", None, "separator_2_a", "separator_2_b", None, "separator_3_b", None,
    ]
    assert [device for _, device, _ in arrangement.separators(list("BA"))] == ["B", "B", "A", "A"]
    assert arrangement.separators(list("AA")) == [(None, "A", "plate"), ("separator_1_a", "A", "strip"), (None, "A", "plate")]
    assert arrangement.separators(list("A")) == [(None, "A", "plate")]


def built_cell(name):
    built = BUILT / f"{name}.gds"
    assert built.is_file(), f"{built} is missing: run make layouts"
    layout = db.Layout()
    layout.read(str(built))
    return built, layout


def without_part(layout, name, part, folder):
    """A copy of the built cell NAME with its one instance of PART removed."""
    top = layout.cell(name)
    child = layout.cell(part)
    placed = [instance for instance in top.each_inst() if instance.cell_index == child.cell_index()]
    assert len(placed) == 1
    placed[0].delete()
    child.prune_cell()
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------------
# Cells without promised parts
# ----------------------------------------------------------------------------
def test_cell_promising_no_parts_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sizing.ALL, "bare_cell", {"parts": []})
    path = draw_cell(tmp_path / "bare_cell.gds", "bare_cell", [])
    assert parts.missing_parts(path) == []
    assert parts.main([str(path)]) == parts.EXIT_PASS
    assert capsys.readouterr().out.strip() == "bare_cell: parts ok (promises none)"


def test_fixture_table_is_used(tmp_path):
    table = {"current_mirror": {"parts": ["guard_ring"]}}
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", ["current_mirror_guard_ring"])
    assert parts.missing_parts(path, cells=table) == []
    assert parts.missing_parts(path) == MIRROR_PARTS[1:]


def test_entry_without_parts_list_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setitem(sizing.ALL, "bare_cell", {"primitive": "bare_cell"})
    path = draw_cell(tmp_path / "bare_cell.gds", "bare_cell", [])
    with pytest.raises(parts.PartCheckError, match="has no parts entry"):
        parts.missing_parts(path)
    assert parts.main([str(path)]) == parts.EXIT_ERROR


def test_variant_parts_come_from_sizing(tmp_path):
    name = next(iter(sizing.VARIANTS))
    promised = [f"{name}_{part}" for part in sizing.VARIANTS[name]["parts"]]
    path = draw_cell(tmp_path / f"{name}.gds", name, promised)
    assert parts.missing_parts(path) == []

    path = draw_cell(tmp_path / f"{name}.gds", name, promised[1:])
    assert parts.missing_parts(path) == promised[:1]


def test_cell_not_in_sizing_is_an_error(tmp_path, capsys):
    path = draw_cell(tmp_path / "nokit_cell.gds", "nokit_cell", [])
    with pytest.raises(parts.PartCheckError, match="not in sizing.ALL"):
        parts.missing_parts(path)
    assert parts.main([str(path)]) == parts.EXIT_ERROR
    assert "nokit_cell: error: cell nokit_cell is not in sizing.ALL" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Unreadable files and wrong top cells
# ----------------------------------------------------------------------------
def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(parts.PartCheckError, match="not found"):
        parts.missing_parts(tmp_path / "current_mirror.gds")


def test_random_bytes_are_an_error(tmp_path):
    path = tmp_path / "current_mirror.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    with pytest.raises(parts.PartCheckError, match="not a GDS file"):
        parts.missing_parts(path)


def test_random_bytes_after_header_are_an_error(tmp_path):
    path = tmp_path / "current_mirror.gds"
    path.write_bytes(parts.GDS_HEADER + random.Random(13).randbytes(4096))
    with pytest.raises(parts.PartCheckError, match="not a readable GDS file"):
        parts.missing_parts(path)


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_gds_is_an_error(mirror, keep):
    data = mirror.read_bytes()
    mirror.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(parts.PartCheckError, match="not a readable GDS file"):
        parts.missing_parts(mirror)


def test_gds_without_endlib_is_an_error(mirror):
    mirror.write_bytes(mirror.read_bytes()[:-4])
    with pytest.raises(parts.PartCheckError, match="not a readable GDS file"):
        parts.missing_parts(mirror)


def test_empty_file_is_an_error(tmp_path):
    path = tmp_path / "current_mirror.gds"
    path.write_bytes(b"")
    with pytest.raises(parts.PartCheckError, match="not a GDS file"):
        parts.missing_parts(path)


def test_oasis_under_gds_name_is_an_error(tmp_path):
    # KLayout would read this file by content and find every part.
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS, fmt="oasis")
    with pytest.raises(parts.PartCheckError, match="not a GDS file"):
        parts.missing_parts(path)


def test_directory_is_an_error(tmp_path):
    folder = tmp_path / "current_mirror.gds"
    folder.mkdir()
    with pytest.raises(parts.PartCheckError, match="not a regular file"):
        parts.missing_parts(folder)


def test_wrong_top_cell_is_an_error(tmp_path):
    path = draw_cell(tmp_path / "current_mirror.gds", "TOP", MIRROR_PARTS)
    with pytest.raises(parts.PartCheckError, match="top cell is TOP, expected current_mirror"):
        parts.missing_parts(path)


def test_second_top_cell_is_an_error(tmp_path):
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS,
                     extra_tops=["current_mirror_dummy_spare"])
    with pytest.raises(parts.PartCheckError, match="top cell is not unique"):
        parts.missing_parts(path)


def test_unplaced_part_is_an_error(tmp_path):
    # A part cell that exists but is placed nowhere becomes a second top cell.
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS[1:],
                     extra_tops=["current_mirror_guard_ring"])
    with pytest.raises(parts.PartCheckError, match="top cell is not unique"):
        parts.missing_parts(path)


def test_cell_option_overrides_stem(tmp_path):
    path = draw_cell(tmp_path / "mirror_build.gds", "current_mirror", MIRROR_PARTS)
    assert parts.main([str(path)]) == parts.EXIT_ERROR
    assert parts.main(["--cell", "current_mirror", str(path)]) == parts.EXIT_PASS


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_passes(mirror):
    result = run_command(mirror)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "current_mirror: parts ok (guard_ring, dummy_left, dummy_right)"


def test_command_names_missing_ring(tmp_path):
    path = draw_cell(tmp_path / "current_mirror.gds", "current_mirror", MIRROR_PARTS[1:])
    result = run_command(path)
    assert result.returncode == 1
    assert result.stdout.strip() == "current_mirror: missing part current_mirror_guard_ring"


def test_command_fails_on_missing_file(tmp_path):
    result = run_command(tmp_path / "current_mirror.gds")
    assert result.returncode == 2
    assert "not found" in result.stdout


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "current_mirror.gds"
    path.write_bytes(random.Random(7).randbytes(1024))
    result = run_command(path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stdout


def test_command_fails_on_wrong_top_cell(tmp_path):
    path = draw_cell(tmp_path / "current_mirror.gds", "TOP", MIRROR_PARTS)
    result = run_command(path)
    assert result.returncode == 2
    assert "top cell is TOP" in result.stdout


def test_command_reports_every_file(tmp_path, mirror):
    folder = tmp_path / "rings"
    folder.mkdir()
    rings = draw_cell(folder / "guard_rings.gds", "guard_rings", ["guard_rings_ptap_ring"])
    result = run_command(mirror, rings, tmp_path / "nokit_cell.gds")
    assert result.returncode == 2
    lines = result.stdout.splitlines()
    assert lines[0] == "current_mirror: parts ok (guard_ring, dummy_left, dummy_right)"
    assert lines[1] == "guard_rings: missing part guard_rings_ntap_ring"
    assert lines[2].startswith("nokit_cell: error:")


def test_command_without_arguments_fails():
    assert run_command().returncode != 0


# ----------------------------------------------------------------------------
# Sensor cells
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sizing.SENSOR)
def test_sensor_promises_every_placed_primitive(name):
    entry = sizing.entry(name)
    assert entry["parts"] == [role for role in ("resistors", "capacitors") if role in entry]


def test_built_filter_parts_pass(capsys):
    built, _ = built_cell("polyphase_filter")
    assert parts.main([str(built)]) == parts.EXIT_PASS
    assert capsys.readouterr().out.strip() == "polyphase_filter: parts ok (resistors, capacitors)"


@pytest.mark.parametrize("part", ["resistors", "capacitors"])
def test_built_filter_without_part(tmp_path, part):
    _, layout = built_cell("polyphase_filter")
    path = without_part(layout, "polyphase_filter", f"polyphase_filter_{part}", tmp_path)
    assert parts.missing_parts(path) == [f"polyphase_filter_{part}"]


def test_filter_part_under_a_wrapper_is_nested(tmp_path):
    path = draw_cell(tmp_path / "polyphase_filter.gds", "polyphase_filter",
                     ["polyphase_filter_resistors", "polyphase_filter_capacitors"], nested=["polyphase_filter_capacitors"])
    assert parts.part_states(path)["polyphase_filter_capacitors"] == "nested"
