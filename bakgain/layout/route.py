import math
from collections import defaultdict
from dataclasses import dataclass, field
from itertools import combinations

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
    count: int = 0
    bottom: float = 0.0

    def height(self):
        return self.count * tech.WIRE_PITCH - (tech.WIRE_PITCH - tech.WIRE) + 2 * tech.CHANNEL_MARGIN

    def track_y(self, net):
        return snap(self.bottom + tech.CHANNEL_MARGIN + tech.WIRE / 2 + self.tracks[net] * tech.WIRE_PITCH)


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

    Two nets whose stubs mirror each other get mirror-image trunks.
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
        xs = points[net]
        mirrored = sorted(-x for x in xs)
        mate = next((other for other in sorted(reach) if other != net and other not in trunks and reach[other] == reach[net]
                     and len(points[other]) == len(xs) and all(close(a, b) for a, b in zip(points[other], mirrored))), None)
        # A trunk with no room between its outermost stubs moves outwards.
        x = None
        for widen in (0.0, 5.0, 10.0, 20.0):
            x = free_point(xs[0] - widen, xs[-1] + widen, xs[len(xs) // 2], blocking(taken(net), tech.TRUNK_PITCH, mate is not None))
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


def assign_tracks(channel, extra):
    """First-fit track assignment, where nets whose spans do not meet share a Metal3 track.

    A net and the net whose span mirrors it take the same track where they fit side by side.
    """
    spans = {}
    for net, xs in channel.nets.items():
        points = list(xs) + extra.get(net, [])
        short = max(0.0, tech.SHORTEST_WIRE - (max(points) - min(points) + 2 * tech.LANDING)) / 2
        spans[net] = (min(points) - tech.LANDING - short, max(points) + tech.LANDING + short)

    # The two halves of a differential net get tracks of one length, each the mirror of the other.
    for net in sorted(spans):
        other = differential(net, spans)
        if other is not None and net < other:
            low, high = min(spans[net][0], -spans[other][1]), max(spans[net][1], -spans[other][0])
            spans[net], spans[other] = (low, high), (-high, -low)
    channel.spans = spans
    gap = tech.WIRE_PITCH - tech.WIRE
    tracks = []

    def fits(index, span):
        return all(span[0] - high >= gap or low - span[1] >= gap for low, high in tracks[index])

    def first_fit(*nets):
        index = next((index for index in range(len(tracks)) if all(fits(index, spans[net]) for net in nets)), None)
        if index is None:
            index = len(tracks)
            tracks.append([])
        for net in nets:
            tracks[index].append(spans[net])
            channel.tracks[net] = index

    order = sorted(spans, key=lambda net: (spans[net][0], net))
    for net in order:
        if net in channel.tracks:
            continue
        low, high = spans[net]
        mate = next((other for other in order if other != net and other not in channel.tracks
                     and close(spans[other][0], -high) and close(spans[other][1], -low)), None)
        if mate is not None and (high + gap <= spans[mate][0] or spans[mate][1] + gap <= low):
            first_fit(net, mate)
        else:
            first_fit(net)
            if mate is not None:
                first_fit(mate)
    channel.count = len(tracks)


def plan(bands, straps):
    """Route every band pin into the channel it faces. Channel i lies between bands i and i + 1.

    straps maps a supply net to the x of its Metal2 edge strap, which that net's tracks reach.
    """
    stubs, channels = [], [Channel() for _ in range(len(bands) - 1)]
    for index, band in enumerate(bands):
        for item in band.pins:
            channel = index if item.facing == "up" else index - 1
            if not 0 <= channel < len(channels):
                raise LayoutError(f"{band.name}: {item.owner} pin {item.pin.role} faces no channel")
            stubs.append(Stub(item.net, item.owner, index, item.pin, channel))
    place_stubs(stubs)
    for stub in stubs:
        channels[stub.channel].nets[stub.net].append(stub.x)
    trunks, reach = place_trunks(channels)
    for index, channel in enumerate(channels):
        extra = {net: [x] for net, x in trunks.items() if reach[net][0] <= index <= reach[net][1] and net in channel.nets}
        for net, x in straps.items():
            if net in channel.nets:
                extra.setdefault(net, []).append(x)
        assign_tracks(channel, extra)
    return Plan(stubs, channels, trunks, reach)


def draw(kit, cell, plan, band_y, straps):
    """Stubs, tracks and trunks into cell, once each band's y offset and each channel's bottom are known."""
    half = tech.WIRE / 2
    for stub in plan.stubs:
        channel = plan.channels[stub.channel]
        y_pin = snap(band_y[stub.band] + stub.pin.y)
        y_track = channel.track_y(stub.net)
        if stub.pin.layer == "Metal1":
            kit.square(cell, "Via1", stub.x, y_pin, tech.VIA)
        elif stub.pin.layer != "Metal2":
            raise LayoutError(f"{stub.owner} pin {stub.pin.role} is on {stub.pin.layer}; stubs start on Metal1 or Metal2")
        low, high = min(y_pin, y_track) - tech.LANDING, max(y_pin, y_track) + tech.LANDING
        kit.box(cell, "Metal2", stub.x - half, low, stub.x + half, high)
        kit.square(cell, "Via2", stub.x, y_track, tech.VIA)

    for channel in plan.channels:
        for net in channel.nets:
            if net in straps:
                kit.square(cell, "Via2", straps[net], channel.track_y(net), tech.VIA)
            y = channel.track_y(net)
            low, high = channel.spans[net]
            kit.box(cell, "Metal3", low, y - half, high, y + half)

    for net, x in plan.trunks.items():
        first, last = plan.reach[net]
        ys = [plan.channels[index].track_y(net) for index in range(first, last + 1) if net in plan.channels[index].nets]
        for y in ys:
            kit.square(cell, "Via3", x, y, tech.VIA)
        kit.box(cell, "Metal4", x - tech.TRUNK / 2, min(ys) - tech.LANDING, x + tech.TRUNK / 2, max(ys) + tech.LANDING)
