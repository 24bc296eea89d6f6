import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import osc_core  # noqa: E402

GDS = ROOT / "build" / "layout" / "osc_core.gds"
DBU = 0.001
SLICES = 400


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: not a GDS ({error})") from None
    if layout.top_cells() == [] or layout.top_cell() is None:
        raise ValueError(f"{path}: no single top cell")
    cell = layout.top_cell()
    regions = {}
    for name in ("met3", "met4", "met5", "via3", "via4"):
        index = layout.find_layer(*osc_core.LAYERS[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        # a copy of the cuts, which would otherwise vanish with the layout
        regions[name] = region.merged() if name.startswith("met") else db.Region(list(region.each()))
    if regions["met5"].is_empty():
        raise ValueError(f"{path}: no met5 drawn")
    return regions


def drawn_squares(region, box, axis):
    """Squares of the drawn metal inside box, current along axis, summed over thin slices across it."""
    x0, y0, x1, y1 = box
    length = (x1 - x0) if axis == "x" else (y1 - y0)
    inside = region & db.Region(db.DBox(x0, y0, x1, y1).to_itype(DBU))
    total = 0.0
    # slices no thinner than 20 grid steps, so that each keeps its own area
    count = max(1, min(SLICES, int(length / (20 * DBU))))
    step = length / count
    for index in range(count):
        if axis == "x":
            cut = db.DBox(x0 + index * step, y0, x0 + (index + 1) * step, y1)
        else:
            cut = db.DBox(x0, y0 + index * step, x1, y0 + (index + 1) * step)
        area = (inside & db.Region(cut.to_itype(DBU))).area() * DBU * DBU
        if area <= 0.0:
            raise ValueError(f"{box}: no metal drawn across it at slice {index}")
        total += step * step / area
    return total


def drawn_cuts(region, box):
    x0, y0, x1, y1 = box
    return (region & db.Region(db.DBox(x0 - 1e-3, y0 - 1e-3, x1 + 1e-3, y1 + 1e-3).to_itype(DBU))).count()


# the route again, with every leg's squares and every cut count read from the drawing
def drawn_ohms(steps, regions, kit):
    total = 0.0
    for step in steps:
        if step[0] == "leg":
            total += kit[step[1]] * drawn_squares(regions[step[1]], step[2], step[3])
        elif step[0] == "cuts":
            count = drawn_cuts(regions[step[1]], step[2])
            if count < 1:
                raise ValueError(f"no {step[1]} drawn in {step[2]}")
            total += kit[step[1]] / count
        else:
            total += 1.0 / sum(1.0 / drawn_ohms(branch, regions, kit) for branch in step[1])
    return total


def coil_paths(text):
    found = dict(re.findall(r"^(rpath[pn])\s+\S+\s+\S+\s+coil_metal\s+(\S+)\s*$", text, re.M))
    if set(found) != {"rpathp", "rpathn"}:
        raise ValueError(f"the coil has tank paths {sorted(found)}, not rpathp and rpathn")
    return {"TP": float(found["rpathp"]), "TN": float(found["rpathn"])}


@pytest.fixture(scope="module")
def drawn():
    kit = osc_core.kit_resistance()
    sheet = osc_core.Sheet("osc_core")
    osc_core.bank(sheet)
    osc_core.sections(sheet)
    _, _, plates = osc_core.pair(sheet)
    osc_core.tail(sheet, plates)
    row, _ = osc_core.amp(sheet)
    osc_core.straps(sheet, row.track["VDD", "above"])
    osc_core.support(sheet)
    return kit, osc_core.tank_routes(sheet, kit)


def box_region(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.DBox(*box).to_itype(DBU))
    return region.merged()


def test_squares_of_a_known_shape():
    strap = box_region((0.0, 0.0, 10.0, 100.0))
    assert drawn_squares(strap, (0.0, 0.0, 10.0, 100.0), "y") == pytest.approx(10.0, rel=1e-3)
    assert drawn_squares(strap, (0.0, 0.0, 10.0, 100.0), "x") == pytest.approx(0.1, rel=1e-3)
    # half its length at half the width counts twice the squares of that half
    necked = box_region((0.0, 0.0, 10.0, 50.0), (0.0, 50.0, 5.0, 100.0))
    assert drawn_squares(necked, (0.0, 0.0, 10.0, 100.0), "y") == pytest.approx(15.0, rel=1e-2)
    assert osc_core.squares((0.0, 0.0, 10.0, 100.0), "y") == pytest.approx(10.0)
    assert osc_core.squares((0.0, 0.0, 10.0, 100.0), "x") == pytest.approx(0.1)


def test_a_gap_in_the_metal_fails():
    broken = box_region((0.0, 0.0, 10.0, 40.0), (0.0, 41.0, 10.0, 100.0))
    with pytest.raises(ValueError):
        drawn_squares(broken, (0.0, 0.0, 10.0, 100.0), "y")


@pytest.mark.parametrize("box, axis", [((0.0, 0.0, 0.0, 10.0), "y"), ((0.0, 10.0, 5.0, 0.0), "y"), ((0.0, 0.0, 5.0, 10.0), "z")])
def test_no_leg_raises(box, axis):
    with pytest.raises(ValueError):
        osc_core.squares(box, axis)


def test_route_ohms_of_a_known_route():
    kit = {"met5": 0.03, "via4": 0.4}
    route = [("leg", "met5", (0.0, 0.0, 10.0, 100.0), "y"), ("cuts", "via4", (0.0, 0.0, 1.0, 1.0), 4)]
    assert osc_core.route_ohms(route, kit) == pytest.approx(0.3 + 0.1)
    split = [("parallel", [[("cuts", "via4", (0.0, 0.0, 1.0, 1.0), 1)], [("cuts", "via4", (0.0, 0.0, 1.0, 1.0), 3)]])]
    assert osc_core.route_ohms(split, kit) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        osc_core.route_ohms([("cuts", "via4", (0.0, 0.0, 1.0, 1.0), 0)], kit)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_a_bit_takes_its_worst_unit(order):
    class Feeds:
        feeds = {("TN", "bank1", index): (100.0, [("cuts", "via4", (0.0, 0.0, 1.0, 1.0), count)]) for index, count in enumerate(order)}

    kit = {"met5": 0.03, "via4": 0.4}
    routes = osc_core.tank_routes(Feeds, kit)
    single = osc_core.sheet_legs(1, 100.0) + [("cuts", "via4", (0.0, 0.0, 1.0, 1.0), 1)]
    assert osc_core.route_ohms(routes["TN", "bank1"], kit) == pytest.approx(osc_core.route_ohms(single, kit))
    assert osc_core.route_ohms(single, kit) > 0.4


def test_kit_values_from_the_tech_file():
    kit = osc_core.kit_resistance()
    assert kit["met5"] == pytest.approx(0.029)
    assert kit["met4"] == pytest.approx(0.047)
    assert kit["via4"] == pytest.approx(0.38)
    assert kit["via3"] == pytest.approx(3.41)


def test_a_tech_file_without_the_values_fails(tmp_path):
    with pytest.raises(ValueError):
        osc_core.kit_resistance(CASES / "tech_no_contacts.tech")
    with pytest.raises(FileNotFoundError):
        osc_core.kit_resistance(tmp_path / "none.tech")


def test_drawn_squares_match_the_script(drawn):
    kit, routes = drawn
    regions = read_gds(GDS)
    for key, steps in routes.items():
        assert drawn_ohms(steps, regions, kit) == pytest.approx(osc_core.route_ohms(steps, kit), rel=0.03), key


def test_every_element_has_a_path(drawn):
    _, routes = drawn
    assert sorted(routes) == sorted((net, element) for net in ("TP", "TN") for element in osc_core.ELEMENTS)


def test_a_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_gds(tmp_path / "none.gds")
    with pytest.raises(ValueError):
        read_gds(CASES / "garbled.gds")


def test_coil_carries_the_worst_path(drawn):
    kit, routes = drawn
    paths = coil_paths((ROOT / "spice" / "coil.sp").read_text())
    for net in ("TP", "TN"):
        worst = max(osc_core.route_ohms(steps, kit) for (side, _), steps in routes.items() if side == net)
        assert paths[net] == pytest.approx(worst, abs=5e-5)
        assert 0.05 < paths[net] < 0.5


def test_a_coil_without_paths_fails():
    with pytest.raises(ValueError):
        coil_paths("rp xp CT coil_metal 1.371\nrpathp TP tp_coil coil_metal 0.07\n")
