"""Placement of the drawn replica against the drawn core, read from the written GDS alone.

A transistor is diffusion (65/20) crossed by poly (66/20). Its W and L come from the crossing,
its orientation from the side on which the diffusion runs on (source and drain), its kind from
the n-well (64/20) and lvtn (125/44) over it. Fingers that share one connected poly shape share
a gate: the input pair's two devices are the two poly shapes with several fingers, and a lone
finger at a row's end is a dummy.
"""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
DIFF, POLY, NWELL, LVTN = (65, 20), (66, 20), (64, 20), (125, 44)

# The layout grid is 5 nm. A mirror-symmetric row (AABBBBAA in two-finger units) puts both
# centroids on one point to within rounding of half-pitch positions onto that grid, so 10 nm
# (two grid steps) is the tolerance: about 1/230 of the input pair's 2.33 um finger pitch. One
# finger out of place moves a centroid by a quarter pitch, and AABB moves it by two pitches.
CENTROID_TOLERANCE_UM = 0.010

# copies of the core in cells/arclo_replica.spice: fingers of each
REPLICA_COPIES = {"tail": 28, "pair": 16, "quad": 16, "load": 4}
INPUT_L_UM = 2.0          # XA1 and XA2: NMOS, L 2 um, w 8.66 um each
INPUT_W_UM = 8.66


def read_cell(path, name):
    """The named cell of a GDS file; a missing file or cell is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise KeyError(f"{path} holds no cell {name} (cells: {sorted(cells)})")
    return cells[name]


def _shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _within(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def gates(cell):
    """Every transistor gate of a cell: centre, W, L, the axis of its channel length, kind and
    the index of the connected poly shape that it belongs to."""
    diff, poly = _shapes(cell, DIFF), _shapes(cell, POLY)
    if not diff or not poly:
        raise ValueError(f"cell {cell.name} has no diffusion or no poly")
    wells, lvtn = _shapes(cell, NWELL), _shapes(cell, LVTN)
    diff_boxes = [_box(p) for p in gdstk.boolean(diff, [], "or")]
    poly_shapes = gdstk.boolean(poly, [], "or")
    poly_boxes = [_box(p) for p in poly_shapes]
    found = []
    for piece in gdstk.boolean(diff, poly, "and"):
        box = _box(piece)
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        outer = [d for d in diff_boxes if _within(box, d)]
        if len(outer) != 1:
            raise ValueError(f"gate at {x:.3f}, {y:.3f} lies in {len(outer)} diffusion shapes")
        d = outer[0]
        if d[0] < box[0] and d[2] > box[2]:
            axis, length, width = "x", box[2] - box[0], box[3] - box[1]
        elif d[1] < box[1] and d[3] > box[3]:
            axis, length, width = "y", box[3] - box[1], box[2] - box[0]
        else:
            raise ValueError(f"gate at {x:.3f}, {y:.3f} has diffusion on no two opposite sides")
        group = [k for k, b in enumerate(poly_boxes)
                 if _within(box, b) and poly_shapes[k].contain((x, y))]
        if len(group) != 1:
            raise ValueError(f"gate at {x:.3f}, {y:.3f} lies in {len(group)} poly shapes")
        found.append({"x": x, "y": y, "w": round(width, 3), "l": round(length, 3), "axis": axis,
                      "pmos": bool(gdstk.inside([(x, y)], wells)[0]) if wells else False,
                      "lvt": bool(gdstk.inside([(x, y)], lvtn)[0]) if lvtn else False,
                      "group": group[0]})
    return found


def core_classes(core_gates):
    """The core's four finger kinds: tails (NMOS), pair and quad (LVT NMOS, the longer and the
    shorter L), loads (LVT PMOS); each with its one W, L and axis."""
    kinds = {}
    for g in core_gates:
        kinds.setdefault((g["pmos"], g["lvt"], g["l"]), set()).add((g["w"], g["axis"]))
    nmos_lvt = sorted(k for k in kinds if not k[0] and k[1])
    roles = {"tail": [k for k in kinds if not k[0] and not k[1]], "pair": nmos_lvt[-1:],
             "quad": nmos_lvt[:1], "load": [k for k in kinds if k[0] and k[1]]}
    if len(nmos_lvt) != 2 or any(len(v) != 1 for v in roles.values()):
        raise ValueError(f"the core's fingers are not four kinds of one length each: {sorted(kinds)}")
    classes = {}
    for role, (key,) in roles.items():
        if len(kinds[key]) != 1:
            raise ValueError(f"the core's {role} fingers differ in W or axis: {sorted(kinds[key])}")
        classes[role] = (key, next(iter(kinds[key])))
    return classes


def copy_errors(classes, replica_gates, counts):
    """Each replica gate of a core finger kind (same type and L) must have the core's W and axis,
    and each kind must have at least the schematic's count of fingers."""
    errors = []
    for role, ((pmos, lvt, length), (width, axis)) in classes.items():
        same = [g for g in replica_gates if (g["pmos"], g["lvt"], g["l"]) == (pmos, lvt, length)]
        for g in same:
            if (g["w"], g["axis"]) != (width, axis):
                errors.append(f"{role} finger at {g['x']:.3f}, {g['y']:.3f}: W {g['w']} L {length} "
                              f"axis {g['axis']}, the core's W {width} axis {axis}")
        if len(same) < counts[role]:
            errors.append(f"{role}: {len(same)} fingers of W {width} L {length}, at least "
                          f"{counts[role]} meant")
    return errors


def common_centroid(row_gates, total_w, tolerance):
    """Two devices (poly shapes of several fingers) of equal total W whose W-weighted centroids
    lie within tolerance of each other, and a lone dummy finger at each end of the row.
    Returns the two centroids; raises AssertionError otherwise."""
    groups = {}
    for g in row_gates:
        groups.setdefault(g["group"], []).append(g)
    devices = [v for v in groups.values() if len(v) > 1]
    assert len(devices) == 2, f"{len(devices)} devices of several fingers, two meant"
    centroids = []
    for fingers in devices:
        w = sum(g["w"] for g in fingers)
        assert abs(w - total_w) <= 0.01 * total_w, f"a device of {w:.3f} um, {total_w} meant"
        centroids.append((sum(g["w"] * g["x"] for g in fingers) / w,
                          sum(g["w"] * g["y"] for g in fingers) / w))
    (ax, ay), (bx, by) = centroids
    assert abs(ax - bx) <= tolerance and abs(ay - by) <= tolerance, (
        f"centroids {ax:.4f}, {ay:.4f} and {bx:.4f}, {by:.4f} differ by more than {tolerance} um")
    ends = sorted(row_gates, key=lambda g: g["x"])
    for end in (ends[0], ends[-1]):
        assert len(groups[end["group"]]) == 1, f"the finger at x {end['x']:.3f} ends the row: no dummy"
    return centroids


# ---- synthetic layouts with known answers

def synthetic(tmp_path, pattern, width=2.0, length=0.5, name="probe", pmos=False, widths=None):
    """One diffusion row; pattern letters A and B are fingers whose polys join a comb above (A)
    or below (B); D is a dummy with a poly of its own. Pitch 1.0 um, first finger at x 1.0;
    widths, if given, sets each finger's diffusion width."""
    cell = gdstk.Cell(name)
    n = len(pattern)
    widths = widths or [width] * n
    for x0, x1, w in [(0, 0.5, width), (n + 0.5, n + 1.0, width)] + [(k + 0.5, k + 1.5, widths[k])
                                                                      for k in range(n)]:
        cell.add(gdstk.rectangle((x0, 0), (x1, w), layer=DIFF[0], datatype=DIFF[1]))
    for k, kind in enumerate(pattern):
        x = 1.0 + k - length / 2
        low = -1.0 if kind == "B" else -0.3        # B's poly reaches the comb below
        high = width + 1.0 if kind == "A" else width + 0.3   # A's the comb above
        cell.add(gdstk.rectangle((x, low), (x + length, high), layer=POLY[0], datatype=POLY[1]))
    for kind, y in (("A", width + 0.7), ("B", -1.0)):
        xs = [1.0 + k for k, c in enumerate(pattern) if c == kind]
        if xs:
            cell.add(gdstk.rectangle((xs[0] - length / 2, y), (xs[-1] + length / 2, y + 0.3),
                                     layer=POLY[0], datatype=POLY[1]))
    if pmos:
        for layer in (NWELL, LVTN):
            cell.add(gdstk.rectangle((-1, -2), (n + 2, width + 2), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library("probe")
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def test_known_answer(tmp_path):
    found = gates(read_cell(synthetic(tmp_path, "DABBAD"), "probe"))
    assert len(found) == 6
    kinds = {(g["w"], g["l"], g["axis"], g["pmos"], g["lvt"]) for g in found}
    assert kinds == {(2.0, 0.5, "x", False, False)}
    (ax, ay), (bx, by) = common_centroid([g for g in found], 4.0, CENTROID_TOLERANCE_UM)
    assert ax == pytest.approx(3.5, abs=1e-6) and bx == pytest.approx(3.5, abs=1e-6)
    assert ay == pytest.approx(1.0, abs=1e-6) and by == pytest.approx(1.0, abs=1e-6)
    found = gates(read_cell(synthetic(tmp_path, "DAD", width=3.0, length=0.25, name="p", pmos=True), "p"))
    assert [(g["w"], g["l"], g["pmos"], g["lvt"]) for g in found] == [(3.0, 0.25, True, True)] * 3


def test_swapped_placement_fails(tmp_path):
    found = gates(read_cell(synthetic(tmp_path, "DAABBD"), "probe"))
    with pytest.raises(AssertionError, match="centroids"):
        common_centroid(found, 4.0, CENTROID_TOLERANCE_UM)


def test_missing_dummy_fails(tmp_path):
    found = gates(read_cell(synthetic(tmp_path, "ABBA"), "probe"))
    with pytest.raises(AssertionError, match="no dummy"):
        common_centroid(found, 4.0, CENTROID_TOLERANCE_UM)


@pytest.mark.parametrize("bad", [1, 4])
def test_copy_with_one_wrong_finger_fails(tmp_path, bad):
    """A finger of half the core's W, the first or the last of the row's fingers, is caught."""
    core = gates(read_cell(synthetic(tmp_path, "DAAAAD", width=2.0, name="core"), "core"))
    classes = {"tail": ((False, False, 0.5), (2.0, "x"))}
    good = gates(read_cell(synthetic(tmp_path, "DAAAAD", width=2.0, name="good"), "good"))
    assert copy_errors(classes, good, {"tail": 4}) == []
    widths = [2.0] * 6
    widths[bad] = 1.0
    odd = gates(read_cell(synthetic(tmp_path, "DAAAAD", width=2.0, name="odd", widths=widths), "odd"))
    errors = copy_errors(classes, odd, {"tail": 4})
    assert len(errors) == 1 and "W 1.0" in errors[0]
    assert {(g["w"], g["axis"]) for g in core} == {(2.0, "x")}


def test_copy_turned_or_short_fails(tmp_path):
    classes = {"tail": ((False, False, 0.5), (2.0, "y"))}
    found = gates(read_cell(synthetic(tmp_path, "DAAD"), "probe"))
    assert any("axis x" in e for e in copy_errors(classes, found, {"tail": 2}))
    classes = {"tail": ((False, False, 0.5), (2.0, "x"))}
    assert any("at least 8" in e for e in copy_errors(classes, found, {"tail": 8}))


def test_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cell(tmp_path / "nothing.gds", "arclo_replica")
    with pytest.raises(KeyError, match="no cell arclo_replica"):
        read_cell(synthetic(tmp_path, "DAD"), "arclo_replica")


# ---- the drawn blocks

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    cells = {}
    for block in ("arclo_core", "arclo_replica"):
        gds = folder / f"{block}.gds"
        subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(gds)],
                       check=True, capture_output=True, text=True, cwd=ROOT)
        cells[block] = gates(read_cell(gds, block))
    return cells


def test_replica_fingers_copy_the_core(drawn):
    classes = core_classes(drawn["arclo_core"])
    assert copy_errors(classes, drawn["arclo_replica"], REPLICA_COPIES) == []


def test_replica_input_pair_common_centroid(drawn):
    row = [g for g in drawn["arclo_replica"]
           if not g["pmos"] and not g["lvt"] and g["l"] == INPUT_L_UM]
    assert len(row) == 10, f"{len(row)} NMOS gates of L {INPUT_L_UM} um: 8 fingers and 2 dummies meant"
    common_centroid(row, INPUT_W_UM, CENTROID_TOLERANCE_UM)
