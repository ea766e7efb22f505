import math


class CentroidError(Exception):
    pass


def centre(points):
    if not points:
        raise CentroidError("no placed units")
    try:
        xs = [float(x) for x, _ in points]
        ys = [float(y) for _, y in points]
    except (TypeError, ValueError):
        raise CentroidError(f"not a list of points: {points!r}")
    if not all(math.isfinite(v) for v in xs + ys):
        raise CentroidError(f"not a finite point: {points!r}")
    return sum(xs) / len(xs), sum(ys) / len(ys)


def distance(first, second):
    (x1, y1), (x2, y2) = centre(first), centre(second)
    return math.hypot(x1 - x2, y1 - y2)


def measure(placed, checks):
    rows = []
    for group, one, other, limit in checks:
        members = placed.get(group)
        if members is None:
            raise CentroidError(f"group {group} was never placed")
        for name in (one, other):
            if name not in members:
                raise CentroidError(f"group {group} has no member {name}")
        rows.append((group, f"{one}-{other}", distance(members[one], members[other]), limit))
    return rows


def over(rows):
    return [row for row in rows if row[3] is not None and row[2] > row[3]]


def report(rows):
    lines = ["%-14s %-12s %12s %9s" % ("group", "pair", "distance_um", "limit_um")]
    for group, pair, value, limit in rows:
        lines.append("%-14s %-12s %12.2f %9s" % (group, pair, value, "-" if limit is None else "%g" % limit))
    return lines
