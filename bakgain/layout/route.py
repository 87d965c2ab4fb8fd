import math
from collections import defaultdict
from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as db

from bakgain.layout import tech
from bakgain.layout.cells import LayoutError
from bakgain.layout.tech import snap

# Pins and nets that mirror each other about x = 0 within this get mirror-image routes. It
# covers the half grid step by which a row's centre may miss x = 0.
MIRROR_TOLERANCE = 0.006


class RoomError(LayoutError):
    """A stub with no room on its pin. owners names its part first, then the parts in its way."""

    def __init__(self, message, owners):
        super().__init__(message)
        self.owners = owners


@dataclass
class Stub:
    net: str
    owner: str
    band: int
    pin: object
    channel: int
    x: float = None


@dataclass
class Channel:
    nets: dict = field(default_factory=lambda: defaultdict(list))
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    mates: dict = field(default_factory=dict)
    count: int = 0
    bottom: float = 0.0

    def height(self):
        return self.count * tech.WIRE_PITCH - (tech.WIRE_PITCH - tech.WIRE) + 2 * tech.CHANNEL_MARGIN

    def track_y(self, net):
        return snap(self.bottom + tech.CHANNEL_MARGIN + tech.WIRE / 2 + self.tracks[net] * tech.WIRE_PITCH)

    def reach_y(self, net, start):
        """Where a wire of net coming from y = start ends: its track, or past it to the track of
        its mate where the two halves of a pair lie on tracks of their own."""
        ys = [self.track_y(net)] + ([self.track_y(self.mates[net])] if net in self.mates else [])
        return max(ys) if start < min(ys) else min(ys)


@dataclass
class Plan:
    """Stubs with their x, channels with their tracks, and each trunk's x and (first, last) channel."""
    stubs: list
    channels: list
    trunks: dict
    reach: dict


def grid_above(x):
    return snap(math.ceil(round(x / tech.GRID, 6)) * tech.GRID)


def grid_below(x):
    return snap(math.floor(round(x / tech.GRID, 6)) * tech.GRID)


def free_point(low, high, prefer, blocked):
    """The grid point of [low, high] nearest prefer outside every blocked (centre, half width), or None."""
    points = {grid_above(low), grid_below(high), snap(min(max(prefer, low), high))}
    for centre, half in blocked:
        points |= {grid_below(centre - half), grid_above(centre + half)}
    feasible = [x for x in points if low - 1e-9 <= x <= high + 1e-9 and all(abs(x - c) >= h - 1e-9 for c, h in blocked)]
    return min(feasible, key=lambda x: (abs(x - prefer), x)) if feasible else None


def blocking(taken, pitch, mirrored):
    """Blocked spans around taken points. A mirrored placement also keeps x and -x apart."""
    blocked = [(x, pitch) for x in taken]
    if mirrored:
        blocked += [(-x, pitch) for x in taken] + [(0.0, pitch / 2)]
    return blocked


def close(a, b):
    return abs(a - b) <= MIRROR_TOLERANCE


def mirror_of(choices):
    return tuple(sorted((-b, -a) for a, b in choices))


def same_choices(first, second):
    return len(first) == len(second) and all(close(a, c) and close(b, d) for (a, b), (c, d) in zip(first, second))


def pair_up(stubs):
    """Stubs whose pins are mirror images about x = 0, in the same band at the same height."""
    mates, order = {}, sorted(stubs, key=lambda stub: (stub.channel, stub.band, stub.pin.y, stub.pin.choices, stub.owner, stub.pin.role))
    for stub in order:
        if id(stub) in mates:
            continue
        mirrored = mirror_of(stub.pin.choices)
        if same_choices(mirrored, stub.pin.choices):
            continue
        for other in order:
            if (other is not stub and id(other) not in mates and other.channel == stub.channel and other.band == stub.band
                    and close(other.pin.y, stub.pin.y) and same_choices(mirrored, other.pin.choices)):
                mates[id(stub)], mates[id(other)] = other, stub
                break
    return mates


def place_stubs(stubs):
    """Give each stub an x on its pin, at least one wire pitch from every other stub of its channel.

    Mirror-image pins get mirror-image stubs where there is room for both. A stub that finds
    no room moves one or two of the stubs in its way to other points on their pins.
    """
    taken = defaultdict(dict)
    mates = pair_up(stubs)

    def freedom(stub):
        return sum(b - a + tech.WIRE_PITCH for a, b in stub.pin.choices)

    def blocked(group):
        return blocking([stub.x for stub in taken[group[0].channel].values()], tech.WIRE_PITCH, len(group) == 2)

    def spots(group):
        """Free points on the first stub's pin, the middle of each choice first, then its ends."""
        points = []
        for low, high in group[0].pin.choices:
            for prefer in ((low + high) / 2, low, high):
                x = free_point(low, high, prefer, blocked(group))
                if x is not None and x not in points:
                    points.append(x)
        return points

    def best(group):
        found = None
        for low, high in group[0].pin.choices:
            prefer = (low + high) / 2
            x = free_point(low, high, prefer, blocked(group))
            if x is not None and (found is None or abs(x - prefer) < found[1]):
                found = (x, abs(x - prefer))
        return None if found is None else found[0]

    def put(group, x):
        for stub, at in zip(group, (x, snap(-x))):
            stub.x = at
            taken[stub.channel][id(stub)] = stub

    def lift(group):
        for stub in group:
            stub.x = None
            del taken[stub.channel][id(stub)]

    def settle(group):
        x = best(group)
        if x is not None:
            put(group, x)
        return x is not None

    def unit(stub):
        """A placed stub with its mate where the two were placed as mirror images, left one first."""
        mate = mates.get(id(stub))
        if mate is None or mate.x is None or not close(mate.x, -stub.x) or close(stub.x, 0.0):
            return (stub,)
        return (stub, mate) if stub.x < mate.x else (mate, stub)

    def in_way(group):
        windows = [(low - tech.WIRE_PITCH, high + tech.WIRE_PITCH) for stub in group for low, high in stub.pin.choices]
        found = []
        for stub in sorted(taken[group[0].channel].values(), key=lambda stub: (stub.x, stub.owner, stub.pin.role)):
            if any(low < stub.x < high for low, high in windows) and unit(stub) not in found:
                found.append(unit(stub))
        return found

    def refit(units):
        if not units:
            return True
        for x in spots(units[0]):
            put(units[0], x)
            if refit(units[1:]):
                return True
            lift(units[0])
        return False

    def make_room(group):
        """Lift one or two units in the way, settle group, then put the lifted ones back elsewhere."""
        for count in (1, 2):
            for chosen in combinations(in_way(group), count):
                before = [(item, item[0].x) for item in chosen]
                for item in chosen:
                    lift(item)
                for x in spots(group):
                    put(group, x)
                    if refit(list(chosen)):
                        return True
                    lift(group)
                for item, x in before:
                    put(item, x)
        return False

    def fail(stub):
        low, high = min(a for a, _ in stub.pin.choices), max(b for _, b in stub.pin.choices)
        near = sorted((other.owner, other.pin.role) for other in taken[stub.channel].values()
                      if low - tech.WIRE_PITCH < other.x < high + tech.WIRE_PITCH)
        owners = [stub.owner] + sorted({owner for owner, _ in near} - {stub.owner})
        raise RoomError(f"no room for a stub from {stub.owner} pin {stub.pin.role} ({stub.net}) into channel {stub.channel}. "
                        f"Stubs of {', '.join(f'{owner}.{role}' for owner, role in near)} are in the way", owners)

    def fixed(stub):
        return all(a == b for a, b in stub.pin.choices)

    # Fixed pins first, then mirror pairs, then the rest, least freedom first.
    order = sorted(stubs, key=lambda stub: (stub.channel, not fixed(stub), id(stub) not in mates, freedom(stub), stub.pin.choices[0][0],
                                             stub.owner, stub.pin.role))
    for stub in order:
        if stub.x is not None:
            continue
        mate = mates.get(id(stub))
        if mate is not None and (settle((stub, mate)) or make_room((stub, mate))):
            continue
        for single in (stub, mate) if mate is not None else (stub,):
            if not (settle((single,)) or make_room((single,))):
                fail(single)


def place_trunks(channels):
    """A Metal4 trunk for each net that more than one channel carries, as {net: x} and {net: (first, last)}.

    The two halves of a differential net get mirror-image trunks among their stubs. Any other
    trunk goes as near x = 0 as it can, where its symmetric tracks pass anyway and no pair's
    shared track reaches, so that it runs beside neither half of a pair.
    """
    reach = {}
    for index, channel in enumerate(channels):
        for net in channel.nets:
            first, last = reach.get(net, (index, index))
            reach[net] = (min(first, index), max(last, index))
    reach = {net: ends for net, ends in reach.items() if ends[0] != ends[1]}
    points = {net: sorted(x for index in range(first, last + 1) for x in channels[index].nets.get(net, ()))
              for net, (first, last) in reach.items()}
    trunks = {}

    def taken(net):
        first, last = reach[net]
        return [x for other, x in trunks.items() if reach[other][0] <= last and reach[other][1] >= first]

    for net in sorted(reach, key=lambda net: (reach[net][0] - reach[net][1], net)):
        if net in trunks:
            continue
        mate = differential(net, reach)
        if mate is not None and reach[mate] == reach[net]:
            xs = sorted(points[net] + [-x for x in points[mate]])
            prefer = xs[len(xs) // 2]
        else:
            mate, xs, prefer = None, sorted(points[net] + [0.0]), 0.0
        # A trunk with no room between its outermost stubs moves outwards.
        x = None
        for widen in (0.0, 5.0, 10.0, 20.0):
            x = free_point(xs[0] - widen, xs[-1] + widen, prefer, blocking(taken(net), tech.TRUNK_PITCH, mate is not None))
            if x is not None:
                break
        if x is None:
            raise LayoutError(f"no room for a trunk of {net}")
        trunks[net] = x
        if mate is not None:
            trunks[mate] = snap(-x)
    return trunks, reach


def differential(net, nets):
    """The other half of a differential net, whose name differs only in a last p or n."""
    if net[-1:] in ("p", "n"):
        other = net[:-1] + {"p": "n", "n": "p"}[net[-1]]
        if other in nets:
            return other
    return None


def assign_tracks(channel, extra, straps, rising):
    """Metal3 tracks of a channel, stacked so that the two halves of each differential net see the
    same wiring beside them.

    The halves of a pair whose spans stay apart share one track as mirror images. The halves of
    a pair that cross the centre line (the common-centroid input pair's nets) take a track each,
    nested about the middle of a block between two flanking tracks that run its whole width. The
    block lies next to the band that its pins come from, so that their stubs cross no other
    track. Every other net's track runs symmetric about x = 0. Nets share a track where their
    spans do not meet.

    rising maps a net to how many more of its stubs come up from the band below than come down
    from the band above. straps maps a supply net to its edge strap's x. A supply with no stub
    here fills in for a missing flank.
    """
    spans = {}
    for net, xs in channel.nets.items():
        points = list(xs) + extra.get(net, [])
        short = max(0.0, tech.SHORTEST_WIRE - (max(points) - min(points) + 2 * tech.LANDING)) / 2
        spans[net] = (min(points) - tech.LANDING - short, max(points) + tech.LANDING + short)
    gap = tech.WIRE_PITCH - tech.WIRE

    def symmetric(low, high):
        most = max(-low, high)
        return (-most, most)

    # Pairs
    # The two halves of a differential net get tracks of one length, each the mirror of the other.
    shared, crossing = [], []
    for net in sorted(spans):
        other = differential(net, spans)
        if other is None or not net.endswith("p"):
            continue
        low, high = min(spans[net][0], -spans[other][1]), max(spans[net][1], -spans[other][0])
        if high + gap / 2 <= 0 or low - gap / 2 >= 0:
            spans[net], spans[other] = (low, high), (-high, -low)
            shared.append((net, other))
        else:
            spans[net] = spans[other] = symmetric(low, high)
            crossing.append((net, other))
    paired = {net for pair in shared + crossing for net in pair}
    singles = sorted((net for net in spans if net not in paired), key=lambda net: (spans[net][0], net))
    for net in singles:
        spans[net] = symmetric(*spans[net])

    tracks = []

    def fits(index, span):
        return all(span[0] - high >= gap or low - span[1] >= gap for low, high in tracks[index])

    def put(index, *nets):
        while len(tracks) <= index:
            tracks.append([])
        for net in nets:
            tracks[index].append(spans[net])
            channel.tracks[net] = index

    # Crossing pairs
    # The flank between the block and its pins' band should have no stub from the far band, which
    # would run beside the block's stubs, and the other flank no stub from the near band.
    if crossing:
        crossing.sort(key=lambda pair: (spans[pair[0]][0], pair))
        side = 1 if sum(rising.get(net, 0) for pair in crossing for net in pair) >= 0 else -1
        near = [net for net in singles if side * rising.get(net, 0) == len(channel.nets[net])]
        far = [net for net in singles if -side * rising.get(net, 0) == len(channel.nets[net])]
        rest = [net for net in singles if net not in near + far]
        flanks = (near + rest + far)[:1]
        flanks += [net for net in far + rest + near if net not in flanks][:1]
        for net in sorted(straps):
            if len(flanks) < 2 and net not in spans:
                channel.nets[net] = []
                spans[net] = symmetric(straps[net] - tech.LANDING, straps[net] + tech.LANDING)
                flanks.append(net)
        if len(flanks) < 2:
            raise LayoutError(f"no net to flank the crossing pairs {', '.join(' and '.join(pair) for pair in crossing)}")
        singles = [net for net in singles if net not in flanks]
        widest = spans[crossing[0][0]]
        for net in flanks:
            spans[net] = (min(spans[net][0], widest[0]), max(spans[net][1], widest[1]))
        put(0, flanks[0])
        for index, (positive, negative) in enumerate(crossing, 1):
            put(index, positive)
            put(2 * len(crossing) + 1 - index, negative)
            channel.mates[positive], channel.mates[negative] = negative, positive
        put(2 * len(crossing) + 1, flanks[1])

    # Shared pairs and singles, widest first
    units = shared + [(net,) for net in singles]
    units.sort(key=lambda unit: (min(spans[net][0] for net in unit), unit))
    for unit in units:
        index = next((index for index in range(len(tracks)) if all(fits(index, spans[net]) for net in unit)), len(tracks))
        put(index, *unit)

    # The block goes next to the band that its pins come from.
    if crossing and side < 0:
        channel.tracks = {net: len(tracks) - 1 - index for net, index in channel.tracks.items()}
    channel.spans = spans
    channel.count = len(tracks)


def plan(bands, straps, wide=None):
    """Route every band pin into the channel it faces. Channel i lies between bands i and i + 1.

    straps maps a supply net to the x of its Metal2 edge strap, which that net's tracks reach.
    wide maps a net to a half width that each of its tracks spans at least.
    """
    stubs, channels = [], [Channel() for _ in range(len(bands) - 1)]
    for index, band in enumerate(bands):
        for item in band.pins:
            channel = index if item.facing == "up" else index - 1
            if not 0 <= channel < len(channels):
                raise LayoutError(f"{band.name}: {item.owner} pin {item.pin.role} faces no channel")
            stubs.append(Stub(item.net, item.owner, index, item.pin, channel))
    place_stubs(stubs)
    rising = [defaultdict(int) for _ in channels]
    for stub in stubs:
        channels[stub.channel].nets[stub.net].append(stub.x)
        rising[stub.channel][stub.net] += 1 if stub.band == stub.channel else -1
    trunks, reach = place_trunks(channels)
    for index, channel in enumerate(channels):
        extra = {net: [x] for net, x in trunks.items() if reach[net][0] <= index <= reach[net][1] and net in channel.nets}
        for net, x in straps.items():
            if net in channel.nets:
                extra.setdefault(net, []).append(x)
        for net, reach_x in (wide or {}).items():
            if net in channel.nets:
                extra.setdefault(net, []).extend((-reach_x, reach_x))
        assign_tracks(channel, extra, straps, rising[index])
    return Plan(stubs, channels, trunks, reach)


def draw(kit, cell, plan, band_y, straps, wiring=None):
    """Stubs, tracks and trunks into cell, once each band's y offset and each channel's bottom are known.

    wiring, where given, gathers each net's Metal2, Metal3 and Metal4 boxes.
    """
    half = tech.WIRE / 2

    def wire(net, layer, x0, y0, x1, y1):
        box = kit.box(cell, layer, x0, y0, x1, y1)
        if wiring is not None:
            wiring.setdefault(net, []).append((layer, box))

    for stub in plan.stubs:
        channel = plan.channels[stub.channel]
        y_pin = snap(band_y[stub.band] + stub.pin.y)
        y_track = channel.track_y(stub.net)
        if stub.pin.layer == "Metal1":
            kit.square(cell, "Via1", stub.x, y_pin, tech.VIA)
        elif stub.pin.layer != "Metal2":
            raise LayoutError(f"{stub.owner} pin {stub.pin.role} is on {stub.pin.layer}; stubs start on Metal1 or Metal2")
        y_end = channel.reach_y(stub.net, y_pin)
        low, high = min(y_pin, y_end) - tech.LANDING, max(y_pin, y_end) + tech.LANDING
        wire(stub.net, "Metal2", stub.x - half, low, stub.x + half, high)
        kit.square(cell, "Via2", stub.x, y_track, tech.VIA)

    for channel in plan.channels:
        for net in channel.nets:
            if net in straps:
                kit.square(cell, "Via2", straps[net], channel.track_y(net), tech.VIA)
            y = channel.track_y(net)
            low, high = channel.spans[net]
            wire(net, "Metal3", low, y - half, high, y + half)

    for net, x in plan.trunks.items():
        first, last = plan.reach[net]
        channels = [plan.channels[index] for index in range(first, last + 1) if net in plan.channels[index].nets]
        ys = [channel.track_y(net) for channel in channels]
        for y in ys:
            kit.square(cell, "Via3", x, y, tech.VIA)
        # A trunk runs on to its mate's track where the halves of a pair lie on tracks of their own.
        low, high = channels[0].reach_y(net, math.inf), channels[-1].reach_y(net, -math.inf)
        wire(net, "Metal4", x - tech.TRUNK / 2, low - tech.LANDING, x + tech.TRUNK / 2, high + tech.LANDING)


@dataclass
class Frame:
    """A stack of bands as drawn: its routing plan, each band's y offset, the supply straps'
    x at either side, the height, each rail as (net, y), and each net's wires as draw gathers them."""
    route: Plan
    offsets: list
    straps: dict
    height: float
    rails: list
    wiring: dict


def stack(kit, top, bands, supply="vdd", substrate="vss", wide=None):
    """Bands stacked from the bottom up with their channels between them, routed and fed.

    Each supply has a Metal2 strap at both sides, with the supply inside the substrate, and
    every rail reaches its own. wide is as for plan.
    """
    left = min(item.extent.left for item in bands)
    right = max(item.extent.right for item in bands)
    step = tech.EDGE_STRAP + tech.EDGE_STRAP_GAP
    straps = {net: (snap(left - steps * step + tech.EDGE_STRAP / 2), snap(right + steps * step - tech.EDGE_STRAP / 2))
              for net, steps in ((supply, 1), (substrate, 2))}
    reached = {net: xs[0] for net, xs in straps.items()}

    # Routing and stacking
    route = plan(bands, reached, wide)
    offsets, y = [], 0.0
    for index, item in enumerate(bands):
        offsets.append(snap(y - item.extent.bottom))
        y = offsets[-1] + item.extent.top
        if index < len(route.channels):
            route.channels[index].bottom = snap(y)
            y += route.channels[index].height()
    height = snap(y)
    for item, offset in zip(bands, offsets):
        top.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(db.DVector(0, offset))))
    wiring = {}
    draw(kit, top, route, offsets, reached, wiring)

    # Supplies
    pitch = tech.VIA + tech.VIA_SPACE
    for net, xs in straps.items():
        for x in xs:
            kit.box(top, "Metal2", x - tech.EDGE_STRAP / 2, 0.0, x + tech.EDGE_STRAP / 2, height)
    rails = []
    for item, offset in zip(bands, offsets):
        for net, rail_y in item.rails:
            y = offset + rail_y
            rails.append((net, y))
            xs = straps[net]
            kit.box(top, "Metal1", xs[0] - tech.EDGE_STRAP / 2, y - tech.RAIL / 2, xs[1] + tech.EDGE_STRAP / 2, y + tech.RAIL / 2)
            for x in xs:
                for dx in (-pitch / 2, pitch / 2):
                    for dy in (-pitch / 2, pitch / 2):
                        kit.square(top, "Via1", x + dx, y + dy, tech.VIA)
    return Frame(route, offsets, straps, height, rails, wiring)


def label_ports(kit, top, frame, ports):
    """Each port once: a supply on its left strap, any other net on its track."""
    for port in ports:
        if port in frame.straps:
            kit.label(top, "Metal2", port, frame.straps[port][0], frame.height / 2)
            continue
        channel = next((channel for channel in frame.route.channels if port in channel.nets), None)
        if channel is None:
            raise LayoutError(f"port {port} reaches no routing channel")
        low, high = channel.spans[port]
        kit.label(top, "Metal3", port, (low + high) / 2, channel.track_y(port))
