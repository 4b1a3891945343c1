import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from wasrel import layout_rules

ROOT = Path(__file__).resolve().parents[1]
KIT_MAP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / layout_rules.KIT_LAYER_MAP


@pytest.fixture(scope="module")
def layer_map():
    return layout_rules.read_layer_map(KIT_MAP)


@pytest.fixture
def measure(tmp_path, layer_map, capsys):
    """Write shapes ({layer name: [(x1, y1, x2, y2) in um]}) to a GDS, run the module, return its figures."""
    def run(shapes):
        path = tmp_path / "rules.gds"
        write_gds(path, shapes, layer_map)
        assert layout_rules.main([str(path), "--layer-map", str(KIT_MAP)]) == 0
        figures = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return figures
    return run


def write_gds(path, shapes, layer_map, tops=("wasrel_core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for top in tops:
        cell = layout.create_cell(top)
        for name, boxes in shapes.items():
            index = layout.layer(*layer_map[name])
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))


def nplus(*boxes):
    return {"Activ.drawing": list(boxes)}


def merge(*groups):
    shapes = {}
    for group in groups:
        for name, boxes in group.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


def tie(*boxes):
    return {"Activ.drawing": list(boxes), "pSD.drawing": list(boxes)}


def lines(layer, *boxes):
    return {layer: list(boxes)}


# LU.B

def test_lu_b_clean(measure):
    figures = measure(merge(tie((0, 0, 2, 2)), nplus((10, 0, 12, 2))))
    assert figures["lu_b_max_um"] == pytest.approx(10.0, abs=0.005)
    assert figures["lu_b_nplus_count"] == 1
    assert figures["lu_b_tie_count"] == 1


def test_lu_b_breaks_at_25_um(measure):
    figures = measure(merge(tie((0, 0, 2, 2)), nplus((25, 0, 27, 2))))
    assert figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.01)
    assert figures["lu_b_max_um"] > 20.0


def test_lu_b_distance_is_euclidean(measure):
    # farthest corner (5, 6) from the tie's corner (1, 1)
    figures = measure(merge(tie((0, 0, 1, 1)), nplus((4, 5, 5, 6))))
    assert figures["lu_b_max_um"] == pytest.approx(41 ** 0.5, abs=0.005)


def test_lu_b_measures_every_part_of_a_long_area(measure):
    # N+ that touches the tie and runs 24 um away from it
    figures = measure(merge(tie((0, 0, 2, 2)), nplus((2, 0, 26, 2))))
    assert figures["lu_b_max_um"] == pytest.approx(24.0, abs=0.01)


@pytest.mark.parametrize("order", [(8, 15), (15, 8)])
def test_lu_b_takes_the_farthest_area(measure, order):
    areas = [nplus((2 + gap, 10 * index, 3 + gap, 10 * index + 1)) for index, gap in enumerate(order)]
    figures = measure(merge(tie((0, 0, 2, 11)), *areas))
    assert figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("near_first", [True, False])
def test_lu_b_uses_the_nearest_tie(measure, near_first):
    ties = [tie((8, 0, 9, 1)), tie((40, 0, 41, 1))]
    if not near_first:
        ties.reverse()
    figures = measure(merge(*ties, nplus((0, 0, 1, 1))))
    assert figures["lu_b_max_um"] == pytest.approx(8.0, abs=0.005)


def test_lu_b_guard_ring_around_the_area(measure):
    ring = tie((0, 0, 40, 2), (0, 38, 40, 40), (0, 2, 2, 38), (38, 2, 40, 38))
    figures = measure(merge(ring, nplus((19, 19, 21, 21))))
    assert figures["lu_b_max_um"] == pytest.approx(18.0, abs=0.01)


def test_lu_b_layers_follow_the_kit_deck(measure):
    # In the n-well, N+ is a well tie and P+ is no substrate tie. Counting either would give 25 or 10.
    well = {"NWell.drawing": [(20, -5, 30, 5)]}
    figures = measure(merge(tie((0, 0, 1, 1)), nplus((11, 0, 12, 1)),
                            well, tie((21, 0, 22, 1)), nplus((25, 0, 26, 1))))
    assert figures["lu_b_nplus_count"] == 1
    assert figures["lu_b_tie_count"] == 1
    assert figures["lu_b_max_um"] == pytest.approx(11.0, abs=0.005)


def test_lu_b_without_tie_prints_no_distance(measure):
    figures = measure(nplus((0, 0, 1, 1)))
    assert figures["lu_b_tie_count"] == 0
    assert "lu_b_max_um" not in figures


# WIDE-METAL SPACING

def test_m1_wide_clean(measure):
    figures = measure(lines("Metal1.drawing", (0, 0, 1, 5), (1.25, 0, 1.41, 5)))
    assert figures["m1_wide_count"] == 1
    assert figures["m1_wide_space_um"] == pytest.approx(0.25, abs=1e-4)


def test_m1_wide_breaks_at_0_2_um(measure):
    figures = measure(lines("Metal1.drawing", (0, 0, 1, 5), (1.2, 0, 1.36, 5)))
    assert figures["m1_wide_space_um"] == pytest.approx(0.2, abs=1e-4)


def test_m1_two_wide_lines_at_0_2_um(measure):
    figures = measure(lines("Metal1.drawing", (0, 0, 1, 5), (1.2, 0, 2.2, 5)))
    assert figures["m1_wide_count"] == 2
    assert figures["m1_wide_faced_count"] > 0
    assert figures["m1_wide_space_um"] == pytest.approx(0.2, abs=1e-4)


def test_m1_narrow_lines_are_no_class(measure):
    figures = measure(lines("Metal1.drawing", (0, 0, 0.3, 5), (0.5, 0, 0.8, 5)))
    assert figures["m1_wide_count"] == 0
    assert "m1_wide_space_um" not in figures


def test_m2_wide_breaks_at_0_22_um(measure):
    figures = measure(lines("Metal2.drawing", (0, 0, 0.5, 30), (0.72, 0, 0.92, 30)))
    assert figures["m2_wide_space_um"] == pytest.approx(0.22, abs=1e-4)


def test_m2_short_run_is_not_counted(measure):
    figures = measure(lines("Metal2.drawing", (0, 0, 0.5, 30), (0.72, 0, 0.92, 1.0)))
    assert figures["m2_wide_count"] == 1
    assert figures["m2_wide_faced_count"] == 0
    assert "m2_wide_space_um" not in figures


def test_m3_space_has_a_tight_value(measure):
    figures = measure(lines("Metal3.drawing", (0, 0, 0.4, 5), (0.635, 0, 0.835, 5)))
    assert figures["m3_wide_space_um"] == pytest.approx(0.235, abs=1e-6)


@pytest.mark.parametrize("flip", [False, True])
def test_m1_takes_the_narrowest_side(measure, flip):
    sides = [(1.25, 0, 1.41, 5), (-0.3 - 0.16, 0, -0.3, 5)]
    if flip:
        sides = [(1.3, 0, 1.46, 5), (-0.25 - 0.16, 0, -0.25, 5)]
    figures = measure(lines("Metal1.drawing", (0, 0, 1, 5), *sides))
    assert figures["m1_wide_space_um"] == pytest.approx(0.25, abs=1e-4)


def test_m3_exactly_10_um_wide_is_not_in_the_wide10_class(measure):
    # The kit deck checks lines wider than 10 um, so a 10 um line at 0.5 um meets Mn.e and has no Mn.f.
    figures = measure(lines("Metal3.drawing", (0, 0, 10, 12), (10.5, 0, 11, 12)))
    assert figures["m3_wide10_count"] == 0
    assert "m3_wide10_space_um" not in figures
    assert figures["m3_wide_space_um"] == pytest.approx(0.5, abs=1e-4)


def test_m3_wide10_breaks_at_0_5_um(measure):
    figures = measure(lines("Metal3.drawing", (0, 0, 10.2, 12), (10.7, 0, 11.2, 12)))
    assert figures["m3_wide10_count"] == 1
    assert figures["m3_wide10_space_um"] == pytest.approx(0.5, abs=1e-4)


def test_m5_wide10_clean_with_run_of_exactly_10_um(measure):
    figures = measure(lines("Metal5.drawing", (0, 0, 10.2, 12), (10.7, 0, 11.2, 10)))
    assert figures["m5_wide10_count"] == 1
    assert "m5_wide10_space_um" not in figures


def test_tm2_wide_breaks_at_4_um(measure):
    figures = measure(lines("TopMetal2.drawing", (0, 0, 6, 60), (10, 0, 12, 60)))
    assert figures["tm2_wide_space_um"] == pytest.approx(4.0, abs=1e-4)


def test_tm2_wide_clean(measure):
    figures = measure(lines("TopMetal2.drawing", (0, 0, 6, 60), (11.5, 0, 13.5, 60)))
    assert figures["tm2_wide_space_um"] == pytest.approx(5.5, abs=1e-4)


def test_tm2_inductor_is_no_wide_line(measure):
    figures = measure(merge(lines("TopMetal2.drawing", (0, 0, 6, 60), (10, 0, 12, 60)),
                            {"IND.drawing": [(-1, -1, 7, 61)]}))
    assert figures["tm2_wide_count"] == 0
    assert "tm2_wide_space_um" not in figures


def test_absent_classes_print_counts_only(measure):
    figures = measure(merge(tie((0, 0, 1, 1)), nplus((3, 0, 4, 1))))
    for prefix, _, _, _ in layout_rules.WIDE_CLASSES:
        assert figures[f"{prefix}_count"] == 0
        assert f"{prefix}_space_um" not in figures
        assert f"{prefix}_faced_count" not in figures


# ERRORS

def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "wasrel.layout_rules", str(tmp_path / "none.gds"),
                             "--layer-map", str(KIT_MAP)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert result.stdout == ""


def test_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert layout_rules.main([str(path), "--layer-map", str(KIT_MAP)]) != 0
    assert "unreadable layout" in capsys.readouterr().err


def test_missing_layer_map_fails(tmp_path, layer_map, capsys):
    path = tmp_path / "rules.gds"
    write_gds(path, tie((0, 0, 1, 1)), layer_map)
    assert layout_rules.main([str(path), "--layer-map", str(tmp_path / "nokit.lyp")]) != 0
    assert "no layer map" in capsys.readouterr().err


def test_layer_map_without_a_layer_fails(tmp_path, layer_map, capsys):
    path = tmp_path / "rules.gds"
    write_gds(path, tie((0, 0, 1, 1)), layer_map)
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                       "</properties></layer-properties>\n")
    assert layout_rules.main([str(path), "--layer-map", str(partial)]) != 0
    assert "no entry for" in capsys.readouterr().err


def test_two_top_cells_need_a_choice(tmp_path, layer_map, capsys):
    path = tmp_path / "rules.gds"
    write_gds(path, merge(tie((0, 0, 1, 1)), nplus((3, 0, 4, 1))), layer_map, tops=("one", "two"))
    assert layout_rules.main([str(path), "--layer-map", str(KIT_MAP)]) != 0
    assert "2 top cells" in capsys.readouterr().err
    assert layout_rules.main([str(path), "--layer-map", str(KIT_MAP), "--cell", "two"]) == 0
    assert "lu_b_max_um = 3.000" in capsys.readouterr().out


@pytest.mark.parametrize("netlist, passes", [("core_netlist.spice", True), ("other_netlist.spice", False)])
def test_netlist_must_define_the_cell(tmp_path, layer_map, capsys, cases, netlist, passes):
    path = tmp_path / "rules.gds"
    write_gds(path, merge(tie((0, 0, 1, 1)), nplus((3, 0, 4, 1))), layer_map)
    code = layout_rules.main([str(path), "--layer-map", str(KIT_MAP), "--netlist", str(cases / netlist)])
    assert (code == 0) == passes
    if not passes:
        assert "defines no subcircuit wasrel_core" in capsys.readouterr().err
