"""Channel routing between device rows"""

from collections import defaultdict

from .layout import CONTACT, MET3_ENCLOSURE, VIA, VIA2, VIA2_END, VIA_ENCLOSURE, LayoutError, box, centred

# routing geometry (nm)
STUB = VIA + 2 * VIA_ENCLOSURE   # met1 stub, as wide as the via pad that it lands on
TRACK = 320                      # met2 track height
GATE_MET1 = (290, 230)           # met1 over a gate mcon, long across the stub
TAP_MET1 = 290                   # met1 pad over a tap's mcon
MET2_SPACING = 140
RISER = VIA2 + 2 * MET3_ENCLOSURE
RISER_PITCH = 630
RISER_END = VIA2 // 2 + VIA2_END
RISER_REACH = VIA2 // 2 + MET3_ENCLOSURE   # met3 beyond the via2 at each end of a riser


class RouteError(LayoutError):
    """Wiring that the channels cannot carry."""


class Channels:
    """Horizontal met2 tracks in channels between device rows, met1 stubs down or up to them,
    and met3 risers that join the tracks of one net in several channels.

    A track is drawn over the span of what lands on it, so tracks of different nets may share a
    height where their spans stay apart.
    """

    def __init__(self, cell):
        self.cell = cell
        self.heights = {}                   # (channel, net): y
        self.landings = defaultdict(list)   # (channel, net): x of each via
        self.ends = defaultdict(list)       # (channel, net): x the track must reach without a via
        self.fixed = set()                  # tracks drawn by a subcell
        self.risers = {}                    # x: net

    def track(self, channel, net, y, fixed=False):
        key = (channel, net)
        if key in self.heights:
            raise RouteError(f"net {net} has two tracks in channel {channel}")
        self.heights[key] = y
        if fixed:
            self.fixed.add(key)

    def y(self, channel, net):
        try:
            return self.heights[(channel, net)]
        except KeyError:
            raise RouteError(f"net {net} has no track in channel {channel}") from None

    def column(self, channel, net, column, side):
        """A met1 stub from a source/drain column's end (side up or down) to the net's track."""
        x = column.center().x
        end = column.top if side == "up" else column.bottom
        self._stub(channel, net, x, end)

    def gate(self, channel, net, pad):
        """An mcon on a gate's li1 pad and a met1 stub from it to the net's track."""
        centre = pad.center()
        self.cell.rect("mcon", centred(centre.x, centre.y, CONTACT, CONTACT))
        self.cell.rect("met1", centred(centre.x, centre.y, *GATE_MET1))
        self._stub(channel, net, centre.x, centre.y)

    def point(self, channel, net, x, y):
        """A met1 stub from any met1 shape at (x, y) to the net's track."""
        self._stub(channel, net, x, y)

    def tap(self, channel, net, x, y, kind):
        """A substrate or well tap at (x, y) with a met1 pad over its mcon, stubbed to the net's track."""
        self.cell.tap(x, y, kind)
        self.cell.rect("met1", centred(x, y, TAP_MET1, TAP_MET1))
        self._stub(channel, net, x, y)

    def _stub(self, channel, net, x, start):
        y = self.y(channel, net)
        self.cell.rect("met1", box(x - STUB // 2, start, x + STUB // 2, y))
        self.landings[(channel, net)].append(x)

    def reach(self, channel, net, x):
        """Extend a track to x, for a label or a parent's connection."""
        self.y(channel, net)
        self.ends[(channel, net)].append(x)

    def riser(self, net, x, channels):
        """A met3 line at x joining the net's tracks in the given channels."""
        for other in self.risers:
            if abs(other - x) < RISER_PITCH:
                raise RouteError(f"riser of {net} at x = {x} nm is closer than {RISER_PITCH} nm to "
                                 f"the riser of {self.risers[other]}")
        self.risers[x] = net
        ys = [self.y(channel, net) for channel in channels]
        if len(ys) < 2:
            raise RouteError(f"riser of {net} joins {len(ys)} track, and needs two or more")
        self.cell.rect("met3", box(x - RISER // 2, min(ys) - RISER_REACH, x + RISER - RISER // 2,
                                   max(ys) + RISER_REACH))
        for channel in channels:
            self.cell.via2(x, self.y(channel, net))
            self.ends[(channel, net)].append(x)

    def spans(self):
        """Each track's x span, checked against the other tracks at its height."""
        found = {}
        for key, y in self.heights.items():
            xs = self.landings[key] + self.ends[key]
            if not xs or key in self.fixed:
                continue
            found[key] = (min(xs) - RISER_END, max(xs) + RISER_END)
        for (channel, net), (left, right) in found.items():
            for (other_channel, other), (other_left, other_right) in found.items():
                if other == net or self.heights[(other_channel, other)] != self.heights[(channel, net)]:
                    continue
                if left < other_right + MET2_SPACING and other_left < right + MET2_SPACING:
                    raise RouteError(f"tracks of {net} and {other} overlap at y = {self.heights[(channel, net)]} nm")
        return found

    def draw(self):
        """Draw every track and the via under each stub."""
        spans = self.spans()
        for key, y in self.heights.items():
            for x in self.landings[key]:
                self.cell.via(x, y, horizontal=False)
            if key in spans:
                left, right = spans[key]
                self.cell.rect("met2", box(left, y - TRACK // 2, right, y + TRACK // 2))
        return spans

    def shape(self, channel, net):
        """The met2 box of a drawn track."""
        left, right = self.spans()[(channel, net)]
        y = self.y(channel, net)
        return box(left, y - TRACK // 2, right, y + TRACK // 2)
