"""Our own checks on drawn shapes, in nm."""

import math


def _distance(x, y, box):
    dx = max(box[0] - x, 0, x - box[2])
    dy = max(box[1] - y, 0, y - box[3])
    return math.hypot(dx, dy)


def _samples(low, high, step):
    count = max(1, math.ceil((high - low) / step))
    return [low + (high - low) * k / count for k in range(count + 1)]


def farthest_from_ties(areas, ties, step=250):
    """The point of areas farthest from every tie, and that distance: ((x, y), distance).

    Each box is sampled on a grid no coarser than step, corners and edges included, so the true
    farthest point is at most step / sqrt(2) farther than the sampled one.
    """
    if not areas:
        raise ValueError("there is no area to measure")
    if not ties:
        raise ValueError("there is no tie to measure from")
    worst = (None, -1.0)
    for area in areas:
        if area[2] <= area[0] or area[3] <= area[1]:
            raise ValueError(f"empty area {area}")
        for x in _samples(area[0], area[2], step):
            for y in _samples(area[1], area[3], step):
                distance = min(_distance(x, y, tie) for tie in ties)
                if distance > worst[1]:
                    worst = ((x, y), distance)
    return worst


def check_tie_distance(areas, ties, limit, rule="LU.b", step=250):
    """Raise ValueError when some part of areas lies farther than limit from every tie.

    The sampling error is added to each distance, so a pass holds for the whole area.
    """
    if not areas:
        raise ValueError(f"{rule}: there is no area to check")
    point, distance = farthest_from_ties(areas, ties, step)
    bound = distance + step / math.sqrt(2)
    if bound > limit:
        raise ValueError(f"{rule}: the point ({point[0] / 1000:g}, {point[1] / 1000:g}) um lies "
                         f"{distance / 1000:.2f} um from the nearest tie (limit {limit / 1000:g} um, "
                         f"sampling {step / 1000:g} um)")
    return distance
