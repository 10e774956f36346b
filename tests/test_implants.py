"""Implant rule check: cases just past each limit, butting edges, bad input and the built library"""

import klayout.db as db
import pytest

from gosmatch.check.implants import ImplantError, check, main, read_layout
from gosmatch.layout import LAYERS


def write(tmp_path, shapes, name="case", extra_top=False):
    """A GDS of one top cell holding (layer, x1, y1, x2, y2) rectangles in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *corners in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*corners))
    if extra_top:
        layout.create_cell("other").shapes(layout.layer(*LAYERS["diff"])).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def findings(tmp_path, shapes):
    layout, cell = read_layout(write(tmp_path, shapes))
    found = {finding.rule: finding for finding in check(layout, cell)}
    print({rule: (finding.text, finding.places) for rule, finding in found.items()})
    return found


def pdiff(left=125, right=125, bottom=125, top=125):
    """A 1.0 x 0.5 um diff in psdm, enclosed by the given distances (nm)."""
    return [("diff", 0, 0, 1000, 500), ("psdm", -left, -bottom, 1000 + right, 500 + top)]


def test_enclosure_at_the_limit_passes(tmp_path):
    assert findings(tmp_path, pdiff()) == {}


@pytest.mark.parametrize("side, place", [("left", (0, 0.25)), ("right", (1, 0.25)),
                                         ("bottom", (0.5, 0)), ("top", (0.5, 0.5))])
def test_diff_enclosed_by_one_nm_less_on_one_side_fails_there(tmp_path, side, place):
    found = findings(tmp_path, pdiff(**{side: 124}))
    assert set(found) == {"psd.5a"}
    # the middle of the one short edge, worked out from the rectangle above
    assert found["psd.5a"].places == (place,)
    assert found["psd.5a"].text == "min. enclosure of diff by psdm: 0.125 um"


def test_tap_flush_with_its_implant_at_both_ends_fails_at_each_end(tmp_path):
    # a substrate tap strip that runs to the ends of its psdm, as the row template's did
    found = findings(tmp_path, [("tap", 0, -205, 2000, 205), ("psdm", 0, -330, 2000, 330)])
    assert set(found) == {"psd.5b"}
    assert found["psd.5b"].places == ((0, 0), (2, 0))
    assert found["psd.5b"].line("case") == ("case/psd.5b: 2 of 'min. enclosure of tap by psdm: 0.125 um' "
                                            "at (0, 0), (2, 0)")


def test_tap_inset_by_the_limit_passes_and_one_nm_less_fails(tmp_path):
    assert findings(tmp_path, [("tap", 125, -205, 1875, 205), ("psdm", 0, -330, 2000, 330)]) == {}
    found = findings(tmp_path, [("tap", 124, -205, 1875, 205), ("psdm", 0, -330, 2000, 330)])
    assert set(found) == {"psd.5b"} and found["psd.5b"].places == ((0.124, 0),)


def test_ntap_in_nsdm_is_checked_by_nsd_5b(tmp_path):
    found = findings(tmp_path, [("tap", 0, 0, 1000, 410), ("nsdm", -125, -125, 1000, 535)])
    assert set(found) == {"nsd.5b"} and found["nsd.5b"].places == ((1, 0.205),)


def test_butting_edge_needs_no_enclosure(tmp_path):
    # p+ diff butting an n+ tap, each implant ending on the butting edge
    shapes = [("diff", 0, 0, 1000, 500), ("psdm", -125, -125, 1000, 625),
              ("tap", 1000, 0, 1500, 500), ("nsdm", 1000, -125, 1625, 625)]
    assert findings(tmp_path, shapes) == {}


@pytest.mark.parametrize("gap, fails", [(130, False), (129, True)])
def test_opposite_implant_near_a_diff_edge(tmp_path, gap, fails):
    # psdm encloses its diff by 125 on the right, and nsdm begins `gap` from the diff's right edge
    shapes = pdiff(right=125) + [("nsdm", 1000 + gap, -500, 2000, 1000), ("tap", 1500, 0, 1800, 500)]
    found = findings(tmp_path, shapes)
    assert set(found) == ({"nsd.7"} if fails else set())
    if fails:
        assert found["nsd.7"].places == ((1, 0.25),)
        assert found["nsd.7"].text == "min. spacing of nsdm to diff or tap of psdm: 0.13 um"


@pytest.mark.parametrize("height, fails", [(510, False), (508, True)])
def test_psdm_area(tmp_path, height, fails):
    # 0.5 um wide: 0.255 um2 at 510 nm, 0.254 um2 at 508 nm
    found = findings(tmp_path, pdiff() + [("psdm", 3000, 0, 3500, height)])
    assert set(found) == ({"psd.10b"} if fails else set())


@pytest.mark.parametrize("height, fails", [(530, False), (528, True)])
def test_nsdm_area(tmp_path, height, fails):
    # 0.5 um wide: 0.265 um2 at 530 nm, 0.264 um2 at 528 nm
    found = findings(tmp_path, pdiff() + [("nsdm", 3000, 0, 3500, height)])
    assert set(found) == ({"nsd.10a"} if fails else set())


@pytest.mark.parametrize("height, fails", [(530, False), (528, True)])
def test_implant_hole_area(tmp_path, height, fails):
    # a psdm frame around a 0.5 um wide hole
    frame = [("psdm", 3000, 0, 5000, 500), ("psdm", 3000, 500 + height, 5000, 1500 + height),
             ("psdm", 3000, 500, 3750, 500 + height), ("psdm", 4250, 500, 5000, 500 + height)]
    found = findings(tmp_path, pdiff() + frame)
    assert set(found) == ({"psd.11"} if fails else set())


def test_diff_outside_every_implant_fails(tmp_path):
    found = findings(tmp_path, pdiff() + [("diff", 3000, 0, 3500, 500)])
    assert set(found) == {"npsd.9"} and found["npsd.9"].places == ((3.25, 0.25),)


def test_places_are_sorted_whatever_the_drawing_order(tmp_path):
    a = [("tap", 0, 0, 1000, 410), ("psdm", 0, -125, 1125, 535)]
    b = [("tap", 0, 2000, 1000, 2410), ("psdm", -125, 1875, 1000, 2535)]
    first = findings(tmp_path, a + b)["psd.5b"].places
    second = findings(tmp_path, b + a)["psd.5b"].places
    assert first == second == ((0, 0.205), (1, 2.205))


def test_long_lists_are_cut_after_three_places(tmp_path):
    shapes = [("tap", 0, 1000 * i, 500, 1000 * i + 410) for i in range(5)] + [("psdm", 0, -125, 500, 4535)]
    line = findings(tmp_path, shapes)["psd.5b"].line("case")
    assert line.startswith("case/psd.5b: 10 of ") and line.endswith("and 7 more")


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nothing.gds")]) == 2
    assert "is missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    assert main([str(path)]) == 2
    assert "unreadable" in capsys.readouterr().err


def test_two_top_cells_fail(tmp_path, capsys):
    assert main([str(write(tmp_path, pdiff(), extra_top=True))]) == 2
    assert "2 top cells" in capsys.readouterr().err


def test_cell_without_diff_or_tap_fails(tmp_path, capsys):
    assert main([str(write(tmp_path, [("met1", 0, 0, 500, 500)]))]) == 2
    assert "nothing to check" in capsys.readouterr().err


def test_one_bad_cell_fails_the_run_and_the_others_are_still_checked(tmp_path, capsys):
    good = write(tmp_path, pdiff(), name="good")
    bad = write(tmp_path, pdiff(left=100), name="bad")
    assert main([str(bad), str(good)]) == 1
    out = capsys.readouterr().out
    assert "FAIL  bad/psd.5a: 1 of" in out and "pass  good:" in out


def test_every_built_cell_passes(built):
    root, gds = built
    failing = {}
    for name, path in sorted(gds.items()):
        layout, cell = read_layout(path)
        found = check(layout, cell)
        if found:
            failing[name] = [finding.line(name) for finding in found]
    print(failing)
    assert failing == {}
