"""Channel routing"""

import klayout.db as db
import pytest

from gosmatch.channels import RISER_PITCH, RouteError, Channels, TRACK
from gosmatch.layout import CellLayout


def shapes(cell, layer):
    return sorted((p.bbox() for p in db.Region(cell.top.shapes(cell.layers[layer])).merged().each()),
                  key=lambda b: (b.bottom, b.left))


def column(x, bottom, top):
    return db.Box(x - 115, bottom, x + 115, top)


def test_track_spans_its_landings_and_risers():
    cell = CellLayout("gm_test_channels")
    routes = Channels(cell)
    routes.track(0, "A", 1000)
    routes.track(1, "A", 3000)
    routes.column(0, "A", column(0, 1500, 2500), "down")
    routes.riser("A", 2000, [0, 1])
    spans = routes.draw()
    print(spans)
    assert spans[(0, "A")] == (0 - 185, 2000 + 185)
    assert spans[(1, "A")] == (2000 - 185, 2000 + 185)
    met2 = shapes(cell, "met2")
    assert [b.height() for b in met2] == [TRACK, TRACK]
    assert len(shapes(cell, "via2")) == 2 and len(shapes(cell, "via")) == 1
    riser = shapes(cell, "met3")[0]
    assert riser.bottom < 1000 - 100 and riser.top > 3000 + 100


@pytest.mark.parametrize("gap, refused", [(140, False), (139, True)])
def test_tracks_at_one_height_stay_apart(gap, refused):
    cell = CellLayout("gm_test_channels")
    routes = Channels(cell)
    routes.track(0, "A", 1000)
    routes.track(0, "B", 1000)
    routes.point(0, "A", 0, 1500)
    right_end_a = 185
    routes.point(0, "B", right_end_a + gap + 185, 1500)
    if refused:
        with pytest.raises(RouteError, match="overlap"):
            routes.draw()
    else:
        routes.draw()
        assert len(shapes(cell, "met2")) == 2


@pytest.mark.parametrize("offset, refused", [(RISER_PITCH, False), (RISER_PITCH - 1, True)])
def test_risers_keep_their_pitch(offset, refused):
    routes = Channels(CellLayout("gm_test_channels"))
    for net in ("A", "B"):
        routes.track(0, net, 0)
        routes.track(1, net, 2000)
    routes.riser("A", 0, [0, 1])
    if refused:
        with pytest.raises(RouteError, match="closer than"):
            routes.riser("B", offset, [0, 1])
    else:
        routes.riser("B", offset, [0, 1])


def test_unknown_track_is_an_error():
    routes = Channels(CellLayout("gm_test_channels"))
    routes.track(0, "A", 0)
    with pytest.raises(RouteError, match="net B has no track in channel 0"):
        routes.point(0, "B", 0, 500)


def test_second_track_of_a_net_in_one_channel_is_refused():
    routes = Channels(CellLayout("gm_test_channels"))
    routes.track(0, "A", 0)
    with pytest.raises(RouteError, match="two tracks"):
        routes.track(0, "A", 640)


def test_riser_needs_two_tracks():
    routes = Channels(CellLayout("gm_test_channels"))
    routes.track(0, "A", 0)
    with pytest.raises(RouteError, match="needs two or more"):
        routes.riser("A", 0, [0])


def test_gate_stub_gets_its_contact():
    cell = CellLayout("gm_test_channels")
    routes = Channels(cell)
    routes.track(1, "G", 3000)
    routes.gate(1, "G", db.Box(-165, 2000, 165, 2170))
    routes.draw()
    mcon = shapes(cell, "mcon")
    assert len(mcon) == 1 and mcon[0].center() == db.Point(0, 2085)
    assert len(shapes(cell, "via")) == 1


def test_tap_lands_on_its_track():
    cell = CellLayout("gm_test_channels")
    routes = Channels(cell)
    routes.track(2, "VDD", 3000)
    routes.tap(2, "VDD", 500, 1000, "ntap")
    routes.draw()
    met1 = shapes(cell, "met1")
    print("met1", met1)
    assert len(met1) == 1
    assert met1[0].bottom == 1000 - 145 and met1[0].top >= 3000 - TRACK // 2
    assert len(shapes(cell, "tap")) == 1 and len(shapes(cell, "nwell")) == 1
    assert len(shapes(cell, "via")) == 1
