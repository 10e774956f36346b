"""Layout matching check"""

import re
import shutil
import subprocess
import sys
from math import sqrt

import klayout.db as db
import pytest

from cases.matching_layouts import CONTACT, MIRROR, OTHER, PAIR, PITCH, TRIO, draw, ring_without_licon
from conftest import CASES
from gosmatch.check.matching import RING_REACH_NM, MatchError, check_matching, main

ABBA = "- A B B A -"
SIDES = ("bottom", "top", "left", "right")


def pair(tmp_path, rows=(ABBA,), **options):
    return draw(tmp_path / "pair.gds", list(rows), PAIR, **options)


def run(capsys, gds, schematic="matching_pair.spice", *options):
    """Run the command line on one layout and return its exit status, lines and errors."""
    status = main([str(gds), str(CASES / schematic), *options])
    out, err = capsys.readouterr()
    print(f"check {gds.name} against {schematic}: exit status {status}")
    print(out + err, end="")
    return status, out.splitlines(), err


def failures(lines):
    return [line for line in lines if line.startswith("FAIL")]


def assert_error(capsys, gds, schematic, phrase, *options):
    status, lines, err = run(capsys, gds, schematic, *options)
    assert status == 1
    assert not lines
    assert err.startswith("matching: error: ")
    assert phrase in err
    with pytest.raises(MatchError, match=re.escape(phrase)):
        check_matching(gds, CASES / schematic, *options[1:])


# clean layouts

def test_clean_pair_passes(tmp_path, capsys):
    status, lines, _ = run(capsys, pair(tmp_path))
    assert status == 0
    assert lines == [
        "pair members: DA 2 fingers, DB 2 fingers, W 1.000 um, L 0.500 um",
        "pair centroid: DA (3.5000, 0.0000) um, DB (3.5000, 0.0000) um, offset 0.0 nm (limit 5 nm)",
        "pair dummies: 1 row, a dummy at both ends of every row",
        "pair ring: closed tap ring on VSS around 6 diffusions, 44 licons to li1 within 1.000 um of every point",
        "matching: PASS gm_pair_nfet",
    ]


def test_clean_mirror_passes(tmp_path, capsys):
    gds = draw(tmp_path / "mirror.gds", ["- O O D O O -"], MIRROR, cell="gm_mirror_pfet",
               ring="VDD", kind="ntap")
    status, lines, _ = run(capsys, gds, "matching_mirror.spice")
    assert status == 0
    assert lines[0] == "mirror members: IN 1 finger, OUT 4 fingers, W 1.000 um, L 0.500 um"
    assert any(line.startswith("mirror ring: closed tap ring on VDD around 7 diffusions,") for line in lines)
    assert lines[-1] == "matching: PASS gm_mirror_pfet"


def test_clean_cross_quad_passes(tmp_path, capsys):
    gds = draw(tmp_path / "quad.gds", ["- A B -", "- B A -"], PAIR, cell="gm_quad_nfet")
    status, lines, _ = run(capsys, gds, "matching_quad.spice")
    assert status == 0
    assert "pair dummies: 2 rows, a dummy at both ends of every row" in lines
    assert any(line.startswith("pair ring: closed tap ring on VSS around 8 diffusions,") for line in lines)
    assert lines[-1] == "matching: PASS gm_quad_nfet"


def test_rotated_pair_is_checked_along_y(tmp_path, capsys):
    status, lines, _ = run(capsys, pair(tmp_path, rotate=True))
    assert status == 0
    assert lines[-1] == "matching: PASS gm_pair_nfet"
    status, lines, _ = run(capsys, pair(tmp_path, rows=[". A B B A -"], rotate=True))
    assert failures(lines) == ["FAIL pair dummies: row 1 has no dummy at the bottom end"]


# centroid

@pytest.mark.parametrize("move, offset, passed", [(10, "5.0", True), (11, "5.5", False), (20, "10.0", False)])
def test_centroid_limit(tmp_path, capsys, move, offset, passed):
    # moving one of the two A fingers moves the A centroid by half as much
    status, lines, _ = run(capsys, pair(tmp_path, moves={(0, 4): (move, 0)}))
    assert status == (0 if passed else 1)
    if passed:
        assert f"offset {offset} nm (limit 5 nm)" in lines[1]
    else:
        assert failures(lines) == [line for line in lines if line.startswith(
            f"FAIL pair centroid: offset {offset} nm between DA and DB, limit 5 nm")]
        assert len(failures(lines)) == 1
        assert lines[-1] == "matching: FAIL gm_pair_nfet (1 problem)"


@pytest.mark.parametrize("slot, member", [(1, "A"), (2, "B")])
def test_member_off_centre_fails(tmp_path, capsys, slot, member):
    status, lines, _ = run(capsys, pair(tmp_path, moves={(0, slot): (-200, 0)}))
    assert status == 1
    [line] = failures(lines)
    assert line.startswith("FAIL pair centroid: offset 100.0 nm between DA and DB, limit 5 nm")
    low = "(3.4000, 0.0000) um"
    assert f"D{member} {low}" in line


@pytest.mark.parametrize("moves, worst", [
    ({(0, 1): (-40, 0), (0, 3): (-20, 0)}, "between DA and DB"),
    ({(0, 3): (-40, 0), (0, 1): (-20, 0)}, "between DB and DC"),
])
def test_centroid_reports_the_farthest_pair(tmp_path, capsys, moves, worst):
    gds = draw(tmp_path / "trio.gds", ["- A B C C B A -"], TRIO, cell="gm_trio_nfet", moves=moves)
    status, lines, _ = run(capsys, gds, "matching_trio.spice")
    assert status == 1
    [line] = failures(lines)
    assert line.startswith(f"FAIL trio centroid: offset 20.0 nm {worst}, limit 5 nm")


def test_mirror_with_the_diode_at_one_end_fails(tmp_path, capsys):
    gds = draw(tmp_path / "mirror.gds", ["- D O O O O -"], MIRROR, cell="gm_mirror_pfet",
               ring="VDD", kind="ntap")
    status, lines, _ = run(capsys, gds, "matching_mirror.spice")
    assert status == 1
    [line] = failures(lines)
    assert line.startswith("FAIL mirror centroid: offset 3500.0 nm between IN and OUT, limit 5 nm")


def test_centroid_figures_match_a_hand_calculation(tmp_path, capsys):
    # Move the second A finger 8 nm right and the second B finger 6 nm up.
    # Every gate is W x L = 1000 x 500 nm, so each weighs 500000 nm2.
    # A: x = (500000 * 1400 + 500000 * (4 * 1400 + 8)) / 1000000 = 3504 nm, y = 0 nm
    # B: x = (500000 * 2800 + 500000 * 4200) / 1000000 = 3500 nm,
    #    y = (500000 * 0 + 500000 * 6) / 1000000 = 3 nm
    # offset = sqrt((3504 - 3500) ** 2 + (0 - 3) ** 2) = sqrt(16 + 9) = 5 nm, which is the limit
    area = 1000 * 500
    a = ((area * PITCH + area * (4 * PITCH + 8)) / (2 * area), 0.0)
    b = ((area * 2 * PITCH + area * 3 * PITCH) / (2 * area), (area * 0 + area * 6) / (2 * area))
    offset = sqrt((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2)
    assert (a, b, offset) == ((3504.0, 0.0), (3500.0, 3.0), 5.0)

    status, lines, _ = run(capsys, pair(tmp_path, moves={(0, 4): (8, 0), (0, 3): (0, 6)}))
    assert status == 0
    number = r"(-?[0-9.]+)"
    found = re.fullmatch(rf"pair centroid: DA \({number}, {number}\) um, DB \({number}, {number}\) um, "
                         rf"offset {number} nm \(limit 5 nm\)", lines[1])
    assert found, lines[1]
    printed = [float(value) for value in found.groups()]
    print(f"hand: DA {a} nm, DB {b} nm, offset {offset} nm; printed {printed}")
    for value, expected in zip(printed[:4], (*a, *b)):
        assert abs(value * 1000 - expected) <= 0.1
    assert abs(printed[4] - offset) <= 0.1


# dummies

@pytest.mark.parametrize("rows, end", [([". A B B A -"], "left"), (["- A B B A ."], "right")])
def test_missing_dummy_fails(tmp_path, capsys, rows, end):
    status, lines, _ = run(capsys, pair(tmp_path, rows=rows))
    assert status == 1
    assert failures(lines) == [f"FAIL pair dummies: row 1 has no dummy at the {end} end"]


def test_missing_dummy_in_the_second_row_fails(tmp_path, capsys):
    gds = draw(tmp_path / "quad.gds", ["- A B -", "- B A ."], PAIR, cell="gm_quad_nfet")
    status, lines, _ = run(capsys, gds, "matching_quad.spice")
    assert failures(lines) == ["FAIL pair dummies: row 2 has no dummy at the right end"]


@pytest.mark.parametrize("slot, end", [(0, "left"), (5, "right")])
def test_dummy_of_another_length_fails(tmp_path, capsys, slot, end):
    status, lines, _ = run(capsys, pair(tmp_path, sizes={(0, slot): (1000, 600)}))
    assert status == 1
    [line] = failures(lines)
    assert line.startswith(f"FAIL pair dummies: row 1 has no dummy at the {end} end")
    assert "L 0.600 um" in line


def test_gate_on_another_net_is_no_dummy(tmp_path, capsys):
    gds = draw(tmp_path / "pair.gds", ["E A B B A -"], PAIR | OTHER)
    status, lines, _ = run(capsys, gds)
    assert status == 1
    assert failures(lines) == ["FAIL pair dummies: row 1 has no dummy at the left end "
                       "(the nearest gate, at (0.0000, 0.0000) um, is on GE)"]


@pytest.mark.parametrize("slot, sign", [(0, -1), (5, 1)])
@pytest.mark.parametrize("move, passed", [(5, True), (6, False)])
def test_dummy_distance_limit(tmp_path, capsys, slot, sign, move, passed):
    status, lines, _ = run(capsys, pair(tmp_path, moves={(0, slot): (sign * move, 0)}))
    assert status == (0 if passed else 1)
    if not passed:
        end = "left" if sign < 0 else "right"
        [line] = failures(lines)
        assert line.startswith(f"FAIL pair dummies: row 1 has no dummy at the {end} end")
        assert "lies 1.4060 um from its member, more than 1.4050 um" in line


@pytest.mark.parametrize("move, passed", [(45, True), (46, False)])
def test_dummy_limit_uses_the_largest_spacing(tmp_path, capsys, move, passed):
    # spread the B fingers apart, so the spacings are 1380, 1440 and 1380 nm
    moves = {(0, 2): (-20, 0), (0, 3): (20, 0), (0, 0): (-move, 0)}
    status, lines, _ = run(capsys, pair(tmp_path, moves=moves))
    assert status == (0 if passed else 1)
    if not passed:
        [line] = failures(lines)
        assert "lies 1.4460 um from its member, more than 1.4450 um" in line


# ring

@pytest.mark.parametrize("side", SIDES)
def test_gap_in_the_tap_ring_fails(tmp_path, capsys, side):
    status, lines, _ = run(capsys, pair(tmp_path, tap_gap=side))
    assert status == 1
    assert failures(lines) == ["FAIL pair ring: no closed tap ring around the group"]


@pytest.mark.parametrize("side", SIDES)
def test_gap_in_the_li1_loop_alone_fails(tmp_path, capsys, side):
    status, lines, _ = run(capsys, pair(tmp_path, li1_gap=side))
    assert status == 1
    assert failures(lines) == ["FAIL pair ring: li1 over the tap ring is not a closed loop"]


def test_ring_without_licon_fails(tmp_path, capsys):
    status, lines, _ = run(capsys, ring_without_licon(tmp_path / "pair.gds"))
    assert status == 1
    assert failures(lines) == ["FAIL pair ring: no licon joins the tap ring to li1",
                               "FAIL pair ring: ring net is unlabelled, body net is VSS"]


def test_ring_joined_at_one_licon_fails(tmp_path, capsys):
    # one licon labels the tap, so only the reach rule can see the bare loop
    status, lines, _ = run(capsys, pair(tmp_path, licons="one"))
    assert status == 1
    [line] = failures(lines)
    assert line == ("FAIL pair ring: the tap ring lies more than 1.000 um in x or y from every licon to li1 "
                    "in the box (-1.3100, -1.4300) to (8.3100, 2.0000) um")


@pytest.mark.parametrize("extra, passed", [(0, True), (5, False)])
def test_licon_reach_limit(tmp_path, capsys, extra, passed):
    # five licons across the bottom side, their edges 2 x reach apart plus extra
    pitch = CONTACT + 2 * RING_REACH_NM + extra
    offsets = [k * pitch for k in range(-2, 3)]
    status, lines, _ = run(capsys, pair(tmp_path, bottom_licons=offsets))
    assert status == (0 if passed else 1)
    if not passed:
        [line] = failures(lines)
        assert line.startswith("FAIL pair ring: the tap ring lies more than 1.000 um in x or y")
        assert line.endswith("and in 3 more places")


def test_missing_ring_fails(tmp_path, capsys):
    status, lines, _ = run(capsys, pair(tmp_path, no_ring=True))
    assert failures(lines) == ["FAIL pair ring: no closed tap ring around the group"]


@pytest.mark.parametrize("net, shown", [("VDD", "VDD"), (None, "unlabelled")])
def test_ring_on_another_net_fails(tmp_path, capsys, net, shown):
    status, lines, _ = run(capsys, pair(tmp_path, ring=net))
    assert status == 1
    assert failures(lines) == [f"FAIL pair ring: ring net is {shown}, body net is VSS"]


# fingers

def test_finger_count_differs_from_the_schematic(tmp_path, capsys):
    status, lines, _ = run(capsys, pair(tmp_path), "matching_pair_three_a.spice")
    assert status == 1
    assert "FAIL pair members: DA has 2 fingers in the layout and 3 in the schematic" in lines


# inputs that stop the check

def test_garbled_gds_is_an_error(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled_device.bin", gds)
    assert_error(capsys, gds, "matching_pair.spice", "is unreadable")


def test_missing_gds_is_an_error(tmp_path, capsys):
    assert_error(capsys, tmp_path / "absent.gds", "matching_pair.spice", "is missing")


def test_missing_cell_is_an_error(tmp_path, capsys):
    assert_error(capsys, pair(tmp_path), "matching_pair.spice", "has no cell gm_absent", "--cell", "gm_absent")


def test_two_top_cells_need_a_cell_name(tmp_path, capsys):
    gds = pair(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("gm_other")
    layout.write(str(gds))
    assert_error(capsys, gds, "matching_pair.spice", "holds 2 top cells")
    status, lines, _ = run(capsys, gds, "matching_pair.spice", "--cell", "gm_pair_nfet")
    assert status == 0


@pytest.mark.parametrize("key, phrase", [("left", "source/drain piece"), ("gate", "poly of the gate")])
def test_missing_label_is_an_error(tmp_path, capsys, key, phrase):
    gds = pair(tmp_path, dropped=[(0, 2, key)])
    assert_error(capsys, gds, "matching_pair.spice", phrase)


def test_net_with_two_labels_is_an_error(tmp_path, capsys):
    gds = pair(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.shapes(layout.layer(67, 5)).insert(db.Text("DB", db.Trans(PITCH - 380, 0)))
    layout.write(str(gds))
    assert_error(capsys, gds, "matching_pair.spice", "one net carries two different labels (DA at")


def test_missing_schematic_is_an_error(tmp_path, capsys):
    assert_error(capsys, pair(tmp_path), "absent.spice", "is missing")


@pytest.mark.parametrize("schematic, phrase", [
    ("matching_pair_no_match.spice", "has no gosmatch match line in gm_pair_nfet"),
    ("matching_mirror.spice", "has no subcircuit gm_pair_nfet"),
    ("matching_pair_unknown.spice", "names XA_2, which is not an instance of gm_pair_nfet"),
])
def test_unusable_schematic_is_an_error(tmp_path, capsys, schematic, phrase):
    assert_error(capsys, pair(tmp_path), schematic, phrase)


def test_module_runs_from_the_command_line(tmp_path):
    clean = pair(tmp_path)
    shifted = draw(tmp_path / "shifted.gds", [ABBA], PAIR, moves={(0, 4): (20, 0)})
    for gds, status in ((clean, 0), (shifted, 1)):
        command = [sys.executable, "-m", "gosmatch.check.matching", str(gds), str(CASES / "matching_pair.spice")]
        print("run", " ".join(command))
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        print(result.stdout + result.stderr, end="")
        assert result.returncode == status
        verdict = "PASS gm_pair_nfet" if status == 0 else "FAIL gm_pair_nfet (1 problem)"
        assert result.stdout.splitlines()[-1] == f"matching: {verdict}"
