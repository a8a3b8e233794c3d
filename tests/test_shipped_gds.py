import importlib.util
import tomllib
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("family", ROOT / "design" / "family.py")
family = importlib.util.module_from_spec(spec)
spec.loader.exec_module(family)

# Every poly resistor of the design is a res_high_po, so every poly resistor body must lie under rpm.
# Without it, Magic and the kit read the body as res_generic_po.
BODY = (66, 13)
RPM = (86, 20)


def judged_files():
    """The GDS of every cell that a configuration of kind analog judges, by cell name."""
    files = {}
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        data = tomllib.loads(config.read_text())
        if data.get("kind") != "analog":
            continue
        library = data["library"]
        for cell in library["cells"]:
            files[cell] = library["layout"].format(cell=cell)
    return files


JUDGED = judged_files()


def read(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make layout")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        pytest.fail(f"{path.relative_to(ROOT)} has {len(tops)} top cells")
    return layout


def uncovered_body_um2(layout):
    """Area of resistor body that no rpm covers, over the whole hierarchy."""
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*BODY)))
    rpm = db.Region(top.begin_shapes_rec(layout.layer(*RPM)))
    return (body - rpm).area() * layout.dbu ** 2


def cell_contents(layout):
    """Each cell's own shapes and placements, in um, as a sorted tuple of lines."""
    contents = {}
    for cell in layout.each_cell():
        lines = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                item = shape.dtext if shape.is_text() else shape.dpolygon
                lines.append(f"{info.layer}/{info.datatype} {item}")
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index).name
            lines.append(f"{child} {instance.dcplx_trans} {instance.da} {instance.db} {instance.na} {instance.nb}")
        contents[cell.name] = tuple(sorted(lines))
    return contents


def clashes(layouts):
    """Cell names that stand for more than one content across the files, with the files of each."""
    seen = defaultdict(lambda: defaultdict(list))
    for name, layout in layouts.items():
        for cell, content in cell_contents(layout).items():
            seen[cell][content].append(name)
    return {cell: sorted(versions.values()) for cell, versions in seen.items() if len(versions) > 1}


# SHIPPED FILES
def test_configurations_judge_the_shipped_gds():
    for name in family.MACROS:
        assert JUDGED.get(name) == f"build/gds/{name}.gds"
    for cell, path in JUDGED.items():
        if cell not in family.MACROS:
            assert path == f"build/layout/{cell}.gds"


@pytest.mark.parametrize("cell", sorted(JUDGED))
def test_rpm_covers_every_resistor_body(cell):
    area = uncovered_body_um2(read(ROOT / JUDGED[cell]))
    assert area == 0, f"{JUDGED[cell]}: {area:.1f} um2 of poly resistor body has no rpm"


def test_cell_names_have_one_content_across_files():
    layouts = {path: read(ROOT / path) for path in JUDGED.values()}
    found = clashes(layouts)
    assert not found, "cells drawn differently in different files: " + "; ".join(
        f"{cell} in {' / '.join(', '.join(files) for files in versions)}" for cell, versions in sorted(found.items()))


# THE CHECKS ON SMALL LAYOUTS
def resistor(rpm):
    layout = db.Layout()
    top = layout.create_cell("top")
    device = layout.create_cell("unit")
    device.shapes(layout.layer(*BODY)).insert(db.Box(0, 0, 2850, 170000))
    if rpm:
        device.shapes(layout.layer(*RPM)).insert(db.Box(-200, -200, 3050, 170200))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(5000, 0))))
    return layout


def test_uncovered_body_is_measured():
    assert uncovered_body_um2(resistor(rpm=True)) == 0
    assert uncovered_body_um2(resistor(rpm=False)) == pytest.approx(2.85 * 170)


def test_clash_is_found():
    assert clashes({"a": resistor(rpm=True), "b": resistor(rpm=True)}) == {}
    found = clashes({"a": resistor(rpm=True), "b": resistor(rpm=False)})
    assert found == {"unit": [["a"], ["b"]]}
