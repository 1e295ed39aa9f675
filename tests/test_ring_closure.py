import json
import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from elmpac.checks.ring_closure import RingError, check

TAP = [65, 44]
CELL = "prim_ring_substrate"
WIDTH = 300
OUTER = (0, 0, 20000, 10000)
NESTED = (2000, 2000, 18000, 8000)


def sides(left=0, bottom=0, right=20000, top=10000):
    """The four sides of a ring as the generator draws them, overlapping at the corners."""
    return [db.Box(left, bottom, right, bottom + WIDTH), db.Box(left, top - WIDTH, right, top),
            db.Box(left, bottom, left + WIDTH, top), db.Box(right - WIDTH, bottom, right, top)]


# gaps of one grid step, one in each side of the default ring
GAPS = {"bottom": db.Box(12345, 0, 12350, WIDTH), "top": db.Box(7000, 10000 - WIDTH, 7005, 10000),
        "left": db.Box(0, 6200, WIDTH, 6205), "right": db.Box(20000 - WIDTH, 3100, 20000, 3105)}


def gds(tmp_path, shapes, layer=TAP, name="ring.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    path = tmp_path / name
    layout.write(str(path))
    return path


def cut(shapes, *gaps):
    """The shapes, each kept apart as drawn, less the gaps."""
    return [db.Region(shape) - db.Region(list(gaps)) for shape in shapes]


def ring(name="substrate", inside=(10, 5), outer=OUTER):
    """An entry of the rings list for a ring of WIDTH drawn with the given outer edge in nm."""
    left, bottom, right, top = outer
    return {"name": name, "layer": TAP, "inside": list(inside),
            "inner": [(left + WIDTH) / 1000, (bottom + WIDTH) / 1000, (right - WIDTH) / 1000, (top - WIDTH) / 1000],
            "outer": [left / 1000, bottom / 1000, right / 1000, top / 1000]}


def place(message):
    found = re.search(r"is open at \((-?[\d.]+), (-?[\d.]+)\)$", message)
    return db.DPoint(float(found.group(1)), float(found.group(2)))


def within(gap, message):
    return gap.to_dtype(0.001).enlarged(0.001, 0.001).contains(place(message))


def command(*args):
    return subprocess.run([sys.executable, "-m", "elmpac.checks.ring_closure", *map(str, args)],
                          capture_output=True, text=True)


def test_closed_ring_passes(tmp_path):
    closed = db.Polygon(db.Box(0, 0, 20000, 10000))
    closed.insert_hole(db.Box(WIDTH, WIDTH, 20000 - WIDTH, 10000 - WIDTH))
    assert check(gds(tmp_path, [closed]), [ring()]) == []


def test_overlapping_sides_pass(tmp_path):
    assert check(gds(tmp_path, sides()), [ring()]) == []


@pytest.mark.parametrize("side", GAPS)
def test_gap_of_one_step_is_placed(tmp_path, side):
    path = gds(tmp_path, cut(sides(), GAPS[side]))
    [message] = check(path, [ring()])
    assert message.startswith(f"guard ring substrate of {CELL} is open at (")
    assert within(GAPS[side], message), message


@pytest.mark.parametrize("larger", ["left", "right"])
def test_larger_of_two_gaps_is_placed(tmp_path, larger):
    lengths = {"left": 5, "right": 5, larger: 40}
    gaps = {"left": db.Box(0, 3000, WIDTH, 3000 + lengths["left"]),
            "right": db.Box(20000 - WIDTH, 7000, 20000, 7000 + lengths["right"])}
    shapes = cut(sides(), gaps["left"], gaps["right"])
    [message] = check(gds(tmp_path, shapes), [ring()])
    assert within(gaps[larger], message), message


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_open_ring_is_reported(tmp_path, order):
    shapes = sides() + cut(sides(30000, 0, 50000, 10000), db.Box(40000, 0, 40005, WIDTH))
    rings = [ring("substrate"), ring("deep", (40, 5), (30000, 0, 50000, 10000))][::order]
    [message] = check(gds(tmp_path, shapes), rings)
    assert f"guard ring deep of {CELL} is open" in message
    assert 40.0 <= place(message).x <= 40.005


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("broken", ["inner", "outer"])
def test_open_ring_nested_in_a_closed_ring_is_reported(tmp_path, broken, order):
    gap = db.Box(9000, 2000, 9005, 2000 + WIDTH) if broken == "inner" else db.Box(9000, 0, 9005, WIDTH)
    outer, inner = sides(*OUTER), sides(*NESTED)
    if broken == "inner":
        inner = cut(inner, gap)
    else:
        outer = cut(outer, gap)
    rings = [ring("outer"), ring("inner", outer=NESTED)][::order]
    [message] = check(gds(tmp_path, outer + inner), rings)
    assert message.startswith(f"guard ring {broken} of {CELL} is open at ("), message
    assert within(gap, message), message


@pytest.mark.parametrize("order", [1, -1])
def test_closed_nested_rings_pass(tmp_path, order):
    path = gds(tmp_path, sides(*OUTER) + sides(*NESTED))
    rings = [ring("substrate"), ring("well", outer=NESTED)][::order]
    assert check(path, rings) == []
    path.with_suffix(".rings.json").write_text(json.dumps(rings))
    result = command(path)
    assert result.returncode == 0 and result.stdout == f"ring closure: 2 rings closed in {CELL}\n"


@pytest.mark.parametrize("shapes, layer", [(sides(), [65, 20]), ([db.Box(-5000, 0, -4000, 10000)], TAP)])
def test_ring_without_shapes_is_missing(tmp_path, shapes, layer):
    assert check(gds(tmp_path, shapes, layer), [ring()]) == [f"guard ring substrate of {CELL} is missing"]


@pytest.mark.parametrize("elsewhere", [(30000, 0, 50000, 10000), (-2000, -2000, 22000, 12000), NESTED])
def test_ring_with_an_empty_frame_is_missing_beside_a_closed_ring(tmp_path, elsewhere):
    [message] = check(gds(tmp_path, sides(*elsewhere)), [ring("substrate", outer=(0, 0, 20000, 10000))])
    assert message == f"guard ring substrate of {CELL} is missing"


@pytest.mark.parametrize("contents", [db.Box(9000, 4000, 11000, 6000), db.Box(10000, 4000, 12000, 6000),
                                      db.Box(0, 4000, 5000, 6000), db.Box(-3000, 4000, 100, 6000)])
def test_contents_on_the_ring_layer(tmp_path, contents):
    assert check(gds(tmp_path, sides() + [contents]), [ring()]) == []
    [message] = check(gds(tmp_path, cut(sides(), GAPS["bottom"]) + [contents]), [ring()])
    assert within(GAPS["bottom"], message), message


def test_unlisted_loop_inside_does_not_close_the_ring(tmp_path):
    shapes = cut(sides(), GAPS["bottom"]) + sides(*NESTED)
    [message] = check(gds(tmp_path, shapes), [ring()])
    assert within(GAPS["bottom"], message), message


def test_bridge_outside_the_frame_does_not_close_the_ring(tmp_path):
    bridge = db.Box(12000, -500, 12700, 0)
    [message] = check(gds(tmp_path, cut(sides(), GAPS["bottom"]) + [bridge]), [ring()])
    assert within(GAPS["bottom"], message), message


def test_command_passes_and_fails(tmp_path):
    path = gds(tmp_path, sides())
    path.with_suffix(".rings.json").write_text(json.dumps([ring()]))
    passed = command(path)
    assert passed.returncode == 0 and passed.stdout == f"ring closure: 1 rings closed in {CELL}\n"
    open_path = gds(tmp_path, cut(sides(), GAPS["top"]), name="open.gds")
    failed = command(open_path, "--rings", path.with_suffix(".rings.json"))
    assert failed.returncode == 1 and "guard ring substrate of prim_ring_substrate is open at (7.00" in failed.stdout
    assert "closed" not in failed.stdout


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return path


def test_unreadable_gds_cannot_be_judged(tmp_path):
    for path in [tmp_path / "absent.gds", garbled(tmp_path)]:
        with pytest.raises(RingError, match=path.name):
            check(path, [ring()])
        result = command(path, "--rings", tmp_path / "rings.json")
        assert result.returncode == 2 and "closed" not in result.stdout and path.name in result.stderr


def test_truncated_gds_cannot_be_judged(tmp_path):
    path = gds(tmp_path, sides())
    path.write_bytes(path.read_bytes()[:100])
    with pytest.raises(RingError, match="cannot read the GDS"):
        check(path, [ring()])


@pytest.mark.parametrize("text", [None, "[{name: ", "\x00\xff", "{}"])
def test_bad_rings_file_cannot_be_judged(tmp_path, text):
    path = tmp_path / "ring.rings.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RingError, match="ring.rings.json"):
        check(gds(tmp_path, sides()), path)


@pytest.mark.parametrize("key", ["name", "layer", "inside", "inner", "outer"])
def test_entry_lacking_a_key_cannot_be_judged(tmp_path, key):
    entry = ring()
    del entry[key]
    with pytest.raises(RingError, match=f"has no {key}"):
        check(gds(tmp_path, sides()), [entry])


GARBLED = [("layer", [65]), ("layer", [65, 44, 0]), ("layer", "65/44"), ("layer", [True, 44]), ("layer", [65, -1]),
           ("layer", [65.0, 44]), ("layer", [65, "44"]), ("layer", None), ("layer", [2**40, 44]),
           ("inside", [10]), ("inside", [10, 5, 0]), ("inside", "10, 5"), ("inside", [True, 5]),
           ("inside", [math.nan, 5]), ("inside", [10, math.inf]), ("inside", [-math.inf, 5]), ("inside", [10, "5"]),
           ("inside", [1e12, 5])]


@pytest.mark.parametrize("key, value", GARBLED)
def test_garbled_layer_or_inside_cannot_be_judged(tmp_path, key, value):
    entry = ring()
    entry[key] = value
    with pytest.raises(RingError, match=f"ring substrate: {key} "):
        check(gds(tmp_path, sides()), [entry])


BOXES = [[0, 0, 20], [0, 0, 20, 10, 0], "0 0 20 10", [0, 0, True, 10], [0, 0, math.nan, 10], [0, -math.inf, 20, 10],
         [20, 0, 0, 10], [0, 10, 20, 0], [5, 0, 5, 10], [0, 0, "20", 10], None]


@pytest.mark.parametrize("value", BOXES)
@pytest.mark.parametrize("key", ["inner", "outer"])
def test_garbled_frame_cannot_be_judged(tmp_path, key, value):
    entry = ring()
    entry[key] = value
    with pytest.raises(RingError, match=f"ring substrate: {key} "):
        check(gds(tmp_path, sides()), [entry])


@pytest.mark.parametrize("outer", [[0.3, 0, 20, 10], [0, 0, 19.7, 10], [0, 0.3, 20, 10], [0, 0, 20, 9.7],
                                   [0.5, 0.5, 19.5, 9.5], [-5, 0, 15, 10], [0, 0, 20, 9]])
def test_outer_that_does_not_hold_inner_cannot_be_judged(tmp_path, outer):
    entry = ring()
    entry["outer"] = outer
    with pytest.raises(RingError, match="ring substrate: outer .* does not hold inner"):
        check(gds(tmp_path, sides()), [entry])


@pytest.mark.parametrize("inside", [(25, 5), (10, -3), (0.3, 5), (10, 9.7), (0.1, 0.1)])
def test_inside_point_off_the_inner_box_cannot_be_judged(tmp_path, inside):
    with pytest.raises(RingError, match="ring substrate: inside .* is not strictly inside inner"):
        check(gds(tmp_path, sides()), [ring(inside=inside)])


def test_command_refuses_a_garbled_entry(tmp_path):
    path = gds(tmp_path, sides())
    entry = ring()
    entry["inside"] = [math.nan, 5]
    path.with_suffix(".rings.json").write_text(json.dumps([entry]))
    result = command(path)
    assert result.returncode == 2 and "closed" not in result.stdout
    [line] = result.stderr.splitlines()
    assert "ring.rings.json" in line and "ring substrate" in line


def test_repeated_name_cannot_be_judged(tmp_path):
    path = gds(tmp_path, sides(*OUTER) + sides(*NESTED))
    with pytest.raises(RingError, match="substrate"):
        check(path, [ring(), ring(outer=NESTED)])


def test_empty_list_cannot_be_judged(tmp_path):
    path = gds(tmp_path, sides())
    with pytest.raises(RingError, match="empty"):
        check(path, [])
    path.with_suffix(".rings.json").write_text("[]")
    result = command(path)
    assert result.returncode == 2 and "closed" not in result.stdout


def test_cell_must_be_known_and_single(tmp_path):
    path = gds(tmp_path, sides())
    with pytest.raises(RingError, match="has no cell prim_other"):
        check(path, [ring()], cell="prim_other")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("prim_other")
    layout.write(str(path))
    with pytest.raises(RingError, match="2 top cells"):
        check(path, [ring()])
    assert check(path, [ring()], cell=CELL) == []
