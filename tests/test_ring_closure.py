import json
import re
import subprocess
import sys

import klayout.db as db
import pytest

from elmpac.checks.ring_closure import RingError, check

TAP = [65, 44]
CELL = "prim_ring_substrate"
WIDTH = 300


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


def cut(shapes, gap):
    """The shapes, each kept apart as drawn, less the gap."""
    return [db.Region(shape) - db.Region(gap) for shape in shapes]


def ring(name="substrate", inside=(10, 5)):
    return {"name": name, "layer": TAP, "inside": list(inside)}


def place(message):
    found = re.search(r"is open at \((-?[\d.]+), (-?[\d.]+)\)$", message)
    return db.DPoint(float(found.group(1)), float(found.group(2)))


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
    gap = GAPS[side].to_dtype(0.001).enlarged(0.001, 0.001)
    assert gap.contains(place(message)), message


@pytest.mark.parametrize("order", [1, -1])
def test_only_the_open_ring_is_reported(tmp_path, order):
    shapes = sides() + cut(sides(30000, 0, 50000, 10000), db.Box(40000, 0, 40005, WIDTH))
    rings = [ring("substrate"), ring("deep", (40, 5))][::order]
    [message] = check(gds(tmp_path, shapes), rings)
    assert f"guard ring deep of {CELL} is open" in message
    assert 40.0 <= place(message).x <= 40.005


@pytest.mark.parametrize("shapes, layer", [(sides(), [65, 20]), ([db.Box(-5000, 0, -4000, 10000)], TAP)])
def test_ring_without_shapes_is_missing(tmp_path, shapes, layer):
    assert check(gds(tmp_path, shapes, layer), [ring()]) == [f"guard ring substrate of {CELL} is missing"]


@pytest.mark.parametrize("contents", [db.Box(9000, 4000, 11000, 6000), db.Box(10000, 4000, 12000, 6000)])
def test_contents_on_the_ring_layer(tmp_path, contents):
    assert check(gds(tmp_path, sides() + [contents]), [ring()]) == []
    [message] = check(gds(tmp_path, cut(sides() + [contents], GAPS["bottom"])), [ring()])
    assert GAPS["bottom"].to_dtype(0.001).enlarged(0.001, 0.001).contains(place(message)), message


def test_command_passes_and_fails(tmp_path):
    path = gds(tmp_path, sides())
    path.with_suffix(".rings.json").write_text(json.dumps([ring()]))
    passed = command(path)
    assert passed.returncode == 0 and passed.stdout == f"ring closure: 1 rings closed in {CELL}\n"
    open_path = gds(tmp_path, cut(sides(), GAPS["top"]), name="open.gds")
    failed = command(open_path, "--rings", path.with_suffix(".rings.json"))
    assert failed.returncode == 1 and "is open at (7.00" in failed.stdout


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


@pytest.mark.parametrize("key", ["name", "layer", "inside"])
def test_entry_lacking_a_key_cannot_be_judged(tmp_path, key):
    entry = ring()
    del entry[key]
    with pytest.raises(RingError, match=f"has no {key}"):
        check(gds(tmp_path, sides()), [entry])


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
