CAPACITORS = ("c1", "c2", "c3", "c4")
DUMMY = "dummy"

# The vertical mirror of the array takes each capacitor of one side to its twin on the other.
MIRROR = {"c1": "c3", "c2": "c4", "c3": "c1", "c4": "c2", DUMMY: DUMMY}


class PatternError(Exception):
    pass


def core_side(count):
    """Units along one side of the square core that holds count sub-units of each capacitor.

    The core is 2m by 2m with m even. Its lower left quadrant is a checkerboard of the four
    capacitors, and the other quadrants are its mirror images, so every capacitor has m * m
    units whose centroid is the core's centre. With m odd a capacitor's m * m units can't
    average to the half-grid centre at all.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PatternError(f"a capacitor needs a whole number of sub-units, not {count!r}")
    root = round(count ** 0.5)
    if root * root != count or root % 2:
        holdable = ", ".join(str((2 * k) ** 2) for k in range(1, 4))
        raise PatternError(f"The sub-units of a capacitor of {count} can't share the centre of a square common-centroid core. "
                           f"The array holds {holdable} a capacitor, and so on")
    return 2 * root


def arrangement(counts):
    """Rows of the array from the bottom up, each a list of capacitor names and DUMMY.

    counts maps c1 to c4 to their sub-units, which must be equal. The core sits in a ring of
    dummies. Column j and column N - 1 - j hold twins, so the two sides are mirror images.
    """
    if set(counts) != set(CAPACITORS):
        raise PatternError(f"the array wants sub-unit counts of {', '.join(CAPACITORS)}, not {', '.join(sorted(counts))}")
    if len(set(counts.values())) != 1:
        given = ", ".join(f"{name} = {counts[name]}" for name in CAPACITORS)
        raise PatternError(f"unequal sub-unit counts ({given}) can't share one centre")
    side = core_side(counts["c1"])
    half = side // 2
    core = [[None] * side for _ in range(side)]
    for row in range(half):
        for column in range(half):
            name = (("c1", "c2"), ("c3", "c4"))[row % 2][column % 2]
            core[row][column] = name
            core[row][side - 1 - column] = MIRROR[name]
            core[side - 1 - row][column] = MIRROR[name]
            core[side - 1 - row][side - 1 - column] = name
    ring = [DUMMY] * (side + 2)
    return [ring] + [[DUMMY] + line + [DUMMY] for line in core] + [list(ring)]


def dummies(counts):
    return sum(line.count(DUMMY) for line in arrangement(counts))


def centroid(rows, name):
    """Mean (column, row) of name's units, in unit pitches from the lower left unit."""
    places = [(column, row) for row, line in enumerate(rows) for column, item in enumerate(line) if item == name]
    if not places:
        raise PatternError(f"the array holds no unit of {name}")
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
