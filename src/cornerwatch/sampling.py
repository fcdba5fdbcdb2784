# Sample designs
import hashlib
import math
import warnings

import numpy as np
from scipy.stats import qmc

from .config import Domain
from .errors import CornerwatchError
from .surface import scale_points

MIN_DISTANCE = 0.25


def design_seed(*names):
    """Stable seed from the first 8 bytes of SHA-256 of the names joined by '|'."""
    digest = hashlib.sha256("|".join(str(name) for name in names).encode("utf-8")).digest()
    return int.from_bytes(digest[:8], "big")


def sobol(count, seed):
    if count < 1:
        raise CornerwatchError(f"a design needs at least one point, got {count}")
    engine = qmc.Sobol(d=4, scramble=True, seed=seed)
    if count & (count - 1) == 0:
        return engine.random_base2(int(math.log2(count)))

    # Silence the balance warning; designs of other sizes are asked for on purpose
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        return engine.random(count)


def map_to_box(unit, domain):
    """V and T linear, slew and load logarithmic over the domain."""
    points = np.empty_like(unit)
    points[:, 0] = domain.v_min + unit[:, 0] * (domain.v_max - domain.v_min)
    points[:, 1] = domain.t_min + unit[:, 1] * (domain.t_max - domain.t_min)
    points[:, 2] = domain.slew_min * (domain.slew_max / domain.slew_min) ** unit[:, 2]
    points[:, 3] = domain.load_min * (domain.load_max / domain.load_min) ** unit[:, 3]
    return points


def first_design(domain, count, seed):
    """Sobol points with T on the ladder, each rung taking an equal share.

    The T coordinate picks a rung by equal bins rather than by the nearest
    rung, which would give the two end rungs half as many points.
    """
    if not domain.ladder:
        raise CornerwatchError("domain has no temperature ladder to snap the first design to")
    unit = sobol(count, seed)
    points = map_to_box(unit, domain)
    rungs = np.asarray(domain.ladder, dtype=float)
    points[:, 1] = rungs[np.minimum((unit[:, 1] * rungs.size).astype(int), rungs.size - 1)]
    return points


def corner_points(domain, inset=0.01):
    """16 points near the corners of the box, on the end rungs of the ladder.

    V, slew and load sit at 1 % and 99 % of their mapped ranges, so no point lies on a
    domain corner, which playback keeps for itself. At 3 % the slow-input, light-load
    corners at 0.40 V were reached by extrapolation alone, and INVx1 L missed there.
    """
    unit = np.array([[v, t, s, c] for v in (inset, 1 - inset) for t in (0.0, 1.0)
                     for s in (inset, 1 - inset) for c in (inset, 1 - inset)])
    points = map_to_box(unit, domain)
    if domain.ladder:
        points[:, 1] = np.where(unit[:, 1] < 0.5, min(domain.ladder), max(domain.ladder))
    return points


def candidates(domain, count=4096, seed=0):
    """Sobol points with continuous T, for spread screening.

    The second half is pressed toward the faces of the box by (1 - cos(pi u)) / 2
    on V, slew and load, so that rounds can reach the corners, where a surface
    extrapolates. No candidate lands exactly on a corner.
    """
    unit = sobol(count, seed)
    half = count // 2
    unit[half:, [0, 2, 3]] = 0.5 * (1.0 - np.cos(np.pi * unit[half:, [0, 2, 3]]))
    return map_to_box(unit, domain)


def playback_points(domain, count, seed):
    """Sobol points with continuous T, then the 16 domain corners."""
    return np.vstack([map_to_box(sobol(count, seed), domain), np.array(domain.corners(), dtype=float)])


def bounding_domain(*arrays):
    rows = np.vstack(arrays)
    low, high = rows.min(axis=0), rows.max(axis=0)
    high = np.where(high > low, high, low + 1.0)
    return Domain(low[0], high[0], low[1], high[1], low[2], high[2], low[3], high[3])


def place_temperature(point, rungs, spread_at):
    """Snap T to a rung, or to a midpoint beside it when the spread there is larger."""
    index = int(np.argmin(np.abs(rungs - point[1])))
    options = [rungs[index]]
    if index > 0:
        options.append(0.5 * (rungs[index - 1] + rungs[index]))
    if index < rungs.size - 1:
        options.append(0.5 * (rungs[index] + rungs[index + 1]))
    if spread_at is None or len(options) == 1:
        return rungs[index]

    trial = np.repeat(point[None, :], len(options), axis=0)
    trial[:, 1] = options
    spread = np.asarray(spread_at(trial), dtype=float)
    return options[int(np.argmax(spread))]


def next_batch(points, spread, candidate_points, batch, temperatures, spread_at=None, domain=None,
               min_distance=MIN_DISTANCE):
    """Pick `batch` new points from the candidates with the largest spread.

    Candidates are taken in descending spread. Each one has T placed by
    place_temperature and is kept only if it lies at least `min_distance`
    (Euclidean, in the [-1, 1] scaled box) from every point already kept
    in this batch. If too few pass, the rest are filled by spread alone.
    `spread_at(points)` gives the spread at arbitrary points; without it T
    is snapped to the nearest rung and no rung is added. The box is the
    domain when given, else the bounding box of points and candidates.
    Returns (new points, sorted temperature list).
    """
    candidate_points = np.asarray(candidate_points, dtype=float)
    spread = np.asarray(spread, dtype=float)
    if spread.shape != (candidate_points.shape[0],):
        raise CornerwatchError(f"{spread.size} spread values for {candidate_points.shape[0]} candidates")
    if batch < 1 or batch > candidate_points.shape[0]:
        raise CornerwatchError(f"cannot pick {batch} points from {candidate_points.shape[0]} candidates")
    if not len(temperatures):
        raise CornerwatchError("next_batch needs at least one temperature rung")
    points = np.asarray(points, dtype=float).reshape(-1, 4)
    box = domain or bounding_domain(points, candidate_points)
    rungs = np.unique(np.asarray(temperatures, dtype=float))

    # Rank candidates, treating a non-finite spread as the lowest
    order = np.argsort(-np.where(np.isfinite(spread), spread, -np.inf), kind="stable")

    # Pick greedily with the distance rule
    chosen, positions, skipped = [], [], []
    for index in order:
        if len(chosen) == batch:
            break
        point = candidate_points[index].copy()
        point[1] = place_temperature(point, rungs, spread_at)
        position = scale_points(point[None, :], box)[0]
        if positions and np.min(np.linalg.norm(np.array(positions) - position, axis=1)) < min_distance:
            skipped.append(point)
            continue
        chosen.append(point)
        positions.append(position)
        if point[1] not in rungs:
            rungs = np.sort(np.append(rungs, point[1]))

    # Fill from the skipped ones in spread order
    for point in skipped[:batch - len(chosen)]:
        chosen.append(point)
        if point[1] not in rungs:
            rungs = np.sort(np.append(rungs, point[1]))
    return np.array(chosen), [float(t) for t in rungs]
