# Surface fits
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import cho_solve, cholesky, solve_triangular
from scipy.linalg.lapack import dpotri as potri
from scipy.optimize import minimize

from .config import Domain
from .errors import CornerwatchError

MIN_POINTS = 10
TARGET_SCALE = 40.0
RELATIVE_BOUND = 0.05
FLOOR_PS = 2.0
SUPPLY_OFFSET = 0.15
FILE_VERSION = 3
BOX_FIELDS = ("v_min", "v_max", "t_min", "t_max", "slew_min", "slew_max", "load_min", "load_max")
SURFACE_FIELDS = ("name", "domain", "amplitude", "length_scales", "noise", "offset", "spread",
                  "inputs", "weights", "cv_worst", "samples")

# Kernel search box in scaled units, and the optimiser's restarts
LENGTH_BOUNDS = (1e-2, 1e2)
AMPLITUDE_BOUNDS = (1e-3, 1e4)
NOISE_BOUNDS = (1e-10, 1e-3)
RESTARTS = 1
# Added to the covariance's diagonal in the search, as scikit-learn's regressor adds its alpha
JITTER = 1e-10
SQRT5 = math.sqrt(5.0)


def bound_units(fit, ref):
    fit = np.asarray(fit, dtype=float)
    ref = np.asarray(ref, dtype=float)
    return np.abs(fit - ref) / np.maximum(RELATIVE_BOUND * np.abs(ref), FLOOR_PS)


def to_target(values_ps):
    return np.arcsinh(np.asarray(values_ps, dtype=float) / TARGET_SCALE)


def from_target(target):
    return TARGET_SCALE * np.sinh(target)


def target_slope(target):
    """d(ps)/d(target), to turn a spread of the target into ps."""
    return TARGET_SCALE * np.cosh(target)


def scale_points(points, domain):
    """Map (V, T, slew, load) rows onto [-1, 1] in each transformed input."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 4:
        raise CornerwatchError(f"points must have shape (n, 4), got {points.shape}")

    # Set the box ends of each transformed input
    low = np.array([
        math.log(domain.v_min - SUPPLY_OFFSET), domain.t_min,
        math.log(domain.slew_min), math.log(domain.load_min),
    ])
    high = np.array([
        math.log(domain.v_max - SUPPLY_OFFSET), domain.t_max,
        math.log(domain.slew_max), math.log(domain.load_max),
    ])

    # Take supply as ln(V - 0.15 V), in which the log of an alpha-power delay is nearly straight
    inputs = np.empty_like(points)
    inputs[:, 0] = np.log(points[:, 0] - SUPPLY_OFFSET)
    inputs[:, 1] = points[:, 1]
    inputs[:, 2] = np.log(points[:, 2])
    inputs[:, 3] = np.log(points[:, 3])
    return 2.0 * (inputs - low) / (high - low) - 1.0


def check_domain(domain):
    box = [getattr(domain, field) for field in BOX_FIELDS]
    if not all(math.isfinite(value) for value in box):
        raise CornerwatchError(f"domain box has a non-finite edge: {box}")
    for low, high in zip(box[0::2], box[1::2]):
        if not low < high:
            raise CornerwatchError(f"domain box has an empty range: {box}")
    if domain.v_min <= SUPPLY_OFFSET or domain.slew_min <= 0 or domain.load_min <= 0:
        raise CornerwatchError(f"domain box must have V above {SUPPLY_OFFSET} V and positive slew and load: {box}")


def matern(first, second, length_scales):
    """Matern 5/2 correlation between two sets of scaled points."""
    a = np.asarray(first, dtype=float) / length_scales
    b = np.asarray(second, dtype=float) / length_scales
    squared = np.maximum((a * a).sum(1)[:, None] + (b * b).sum(1)[None, :] - 2.0 * a @ b.T, 0.0)
    r = SQRT5 * np.sqrt(squared)
    return (1.0 + r + r * r / 3.0) * np.exp(-r)


@dataclass
class Surface:
    """Gaussian-process surface of asinh(q / 40 ps) over the scaled box.

    The target is normalised by offset and spread; weights are the dual
    coefficients, so a prediction is offset + spread * k(x, inputs) @ weights.
    targets keeps the fitted target itself, from which a baseline solves the
    weights again.
    """
    name: str
    domain: Domain
    amplitude: float
    length_scales: np.ndarray
    noise: float
    offset: float
    spread: float
    inputs: np.ndarray
    weights: np.ndarray
    cv_worst: float
    samples: int
    targets: np.ndarray = None         # asinh(q / 40 ps) at the inputs, as fitted

    def target(self, points):
        scaled = scale_points(points, self.domain)
        return self.offset + self.spread * self.amplitude * (matern(scaled, self.inputs, self.length_scales) @ self.weights)

    def evaluate(self, points):
        """Quantity in ps at (n, 4) points."""
        return from_target(self.target(points))

    def factor(self):
        """Cholesky factor of the training covariance, kept for spread queries."""
        if getattr(self, "_factor", None) is None:
            covariance = self.amplitude * matern(self.inputs, self.inputs, self.length_scales)
            covariance[np.diag_indices_from(covariance)] += self.noise
            self._factor = np.linalg.cholesky(covariance)
        return self._factor

    def uncertainty(self, points):
        """Posterior standard deviation in bound units at (n, 4) points."""
        scaled = scale_points(np.asarray(points, dtype=float).reshape(-1, 4), self.domain)
        cross = self.amplitude * matern(scaled, self.inputs, self.length_scales)
        solved = solve_triangular(self.factor(), cross.T, lower=True)
        variance = np.maximum(self.amplitude - (solved * solved).sum(0), 0.0)
        target = self.offset + self.spread * (cross @ self.weights)
        deviation = self.spread * np.sqrt(variance) * target_slope(target)
        return deviation / np.maximum(RELATIVE_BOUND * np.abs(from_target(target)), FLOOR_PS)

    def understatement(self, points, neighbours):
        """How far the posterior spread understates the errors near each of (n, 4) points.

        It is the root mean square of the leave-one-out residual over its own posterior
        spread at the nearest fitted points, and at least 1. A stationary kernel fitted to a
        surface with a sharp bend in one corner spreads its long length scales over that
        corner too, so its spread there is too small, and the leave-one-out residuals show it.
        """
        from scipy.spatial import cKDTree

        if getattr(self, "_ratios", None) is None:
            inverse = np.linalg.inv(self.factor())
            self._ratios = np.abs(self.weights) / np.sqrt((inverse * inverse).sum(axis=0))
            self._tree = cKDTree(self.inputs)
        scaled = scale_points(np.asarray(points, dtype=float).reshape(-1, 4), self.domain)
        _, nearest = self._tree.query(scaled, k=min(neighbours, self.samples))
        ratios = self._ratios[nearest.reshape(len(scaled), -1)]
        return np.maximum(1.0, np.sqrt((ratios * ratios).mean(axis=1)))

    def to_dict(self):
        document = {
            "name": self.name,
            "domain": {field: float(getattr(self.domain, field)) for field in BOX_FIELDS},
            "amplitude": float(self.amplitude),
            "length_scales": [float(value) for value in self.length_scales],
            "noise": float(self.noise),
            "offset": float(self.offset),
            "spread": float(self.spread),
            "inputs": [[float(value) for value in row] for row in self.inputs],
            "weights": [float(value) for value in self.weights],
            "cv_worst": float(self.cv_worst),
            "samples": int(self.samples),
        }
        if self.targets is not None:
            document["targets"] = [float(value) for value in self.targets]
        return document

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise CornerwatchError(f"surface entry is a {type(data).__name__}, not a mapping")
        label = data.get("name", "?")
        for field in SURFACE_FIELDS:
            if field not in data:
                raise CornerwatchError(f"surface {label}: missing field '{field}'")

        # Read the scalar fields
        name = data["name"]
        if not isinstance(name, str) or not name:
            raise CornerwatchError(f"surface {label}: bad field 'name': {name!r}")
        scalars = {field: read_number(data, field, name) for field in ("amplitude", "noise", "offset", "spread", "cv_worst")}
        for field in ("amplitude", "spread"):
            if scalars[field] <= 0:
                raise CornerwatchError(f"surface {name}: bad field '{field}': {scalars[field]!r} is not positive")
        samples = data["samples"]
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < MIN_POINTS:
            raise CornerwatchError(f"surface {name}: bad field 'samples': {samples!r}")

        # Read the domain box
        box = data["domain"]
        if not isinstance(box, dict):
            raise CornerwatchError(f"surface {name}: bad field 'domain': not a mapping")
        for field in BOX_FIELDS:
            if field not in box:
                raise CornerwatchError(f"surface {name}: missing field 'domain.{field}'")
        domain = Domain(**{field: read_number(box, field, name, prefix="domain.") for field in BOX_FIELDS})
        try:
            check_domain(domain)
        except CornerwatchError as error:
            raise CornerwatchError(f"surface {name}: bad field 'domain': {error}") from None

        # Read the arrays
        length_scales = read_array(data, "length_scales", name, (4,))
        if np.any(length_scales <= 0):
            raise CornerwatchError(f"surface {name}: bad field 'length_scales': not all positive")
        inputs = read_array(data, "inputs", name, (samples, 4))
        weights = read_array(data, "weights", name, (samples,))
        targets = read_array(data, "targets", name, (samples,)) if "targets" in data else None
        return cls(name, domain, scalars["amplitude"], length_scales, scalars["noise"], scalars["offset"],
                   scalars["spread"], inputs, weights, scalars["cv_worst"], samples, targets)


def read_array(data, field, name, shape):
    try:
        values = np.array(data[field], dtype=float)
    except (TypeError, ValueError):
        raise CornerwatchError(f"surface {name}: bad field '{field}': non-numeric or ragged entry") from None
    if values.shape != shape or not np.all(np.isfinite(values)):
        raise CornerwatchError(f"surface {name}: bad field '{field}': shape {values.shape}, expected {shape}, "
                               "or a non-finite entry")
    return values


def read_number(data, field, name, prefix=""):
    value = data[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerwatchError(f"surface {name}: bad field '{prefix}{field}': {value!r}")
    return float(value)


def single_thread():
    """Limit BLAS to one thread.

    The fits are small, and a threaded BLAS on a host busy with simulations
    runs them several times slower than a single thread.
    """
    from threadpoolctl import threadpool_limits

    return threadpool_limits(limits=1, user_api="blas")


def check_samples(points, values_ps):
    points = np.asarray(points, dtype=float)
    values = np.asarray(values_ps, dtype=float)
    if points.ndim != 2 or points.shape[1] != 4:
        raise CornerwatchError(f"points must have shape (n, 4), got {points.shape}")
    if values.shape != (points.shape[0],):
        raise CornerwatchError(f"{values.shape[0] if values.ndim else 0} values for {points.shape[0]} points")
    bad = ~np.isfinite(values) | ~np.all(np.isfinite(points), axis=1)
    if bad.any():
        raise CornerwatchError(
            f"{int(bad.sum())} non-finite samples, first at row {int(np.argmax(bad))}; drop them before fitting")
    if points.shape[0] < MIN_POINTS:
        raise CornerwatchError(f"{points.shape[0]} samples; a surface needs at least {MIN_POINTS}")
    return points, values


def fit_surface(points, values_ps, domain, name, seed=0, start=None, search=True):
    """Fit a quantity over the domain; the kernel comes from the marginal likelihood.

    cv_worst is the exact leave-one-out worst error in bound units. start is a
    previous surface whose kernel seeds a second search beside the one from the
    default kernel, the likelier of the two being kept, or is taken as it is when
    search is False.
    """
    # Keep BLAS on one thread, because fits run one a core beside each other
    with single_thread():
        return _fit(points, values_ps, domain, name, seed, start, search)


def _fit(points, values_ps, domain, name, seed, start, search):
    points, values = check_samples(points, values_ps)
    check_domain(domain)
    scaled = scale_points(points, domain)
    target = to_target(values)
    offset, spread = float(target.mean()), float(target.std()) or 1.0
    normal = (target - offset) / spread

    # Search the kernel from the last kernel where there is one, and from the default start
    if start is not None and not search:
        amplitude, lengths, noise = start.amplitude, np.asarray(start.length_scales, dtype=float), start.noise
    else:
        starts = [(1.0, np.ones(4), 1e-6, RESTARTS)]
        if start is not None:
            starts.insert(0, (start.amplitude, np.clip(start.length_scales, *LENGTH_BOUNDS),
                              np.clip(start.noise, *NOISE_BOUNDS), 0))
        amplitude, lengths, noise = search_kernel(scaled, normal, starts, seed)

    # Solve for the weights and the leave-one-out residuals
    covariance = amplitude * matern(scaled, scaled, lengths)
    covariance[np.diag_indices_from(covariance)] += noise
    factor = np.linalg.cholesky(covariance)
    dual = cho_solve((factor, True), normal)

    # Take the inverse only for its diagonal, which the triangular solve does not give
    inverse = np.linalg.inv(factor)
    held_out = normal - dual / (inverse * inverse).sum(axis=0)
    cv_worst = float(bound_units(from_target(offset + spread * held_out), values).max())
    return Surface(name, domain, amplitude, lengths, noise, offset, spread, scaled, dual,
                   cv_worst, int(values.size), target)


def log_bounds():
    return np.log(np.array([AMPLITUDE_BOUNDS, *[LENGTH_BOUNDS] * 4, NOISE_BOUNDS], dtype=float))


def squared_differences(scaled):
    """Squared differences of the scaled points along each axis, shape (4, n, n)."""
    return np.stack([(column[:, None] - column[None, :]) ** 2 for column in np.asarray(scaled, dtype=float).T])


def negative_log_likelihood(theta, squared, normal):
    """Negative log marginal likelihood of the normalised target, and its gradient, at theta = the logs of
    (amplitude, four length scales, noise).

    It is that of an amplitude times a Matern 5/2 kernel plus white noise, with JITTER on the diagonal as
    scikit-learn's regressor adds it, but the gradient is taken as sums over n x n matrices instead of
    from an n x n x 6 stack of kernel derivatives, which is where scikit-learn spent most of a search.
    """
    amplitude, lengths, noise = math.exp(theta[0]), np.exp(theta[1:5]), math.exp(theta[5])
    count = len(normal)
    inverse_squares = 1.0 / lengths ** 2
    r = SQRT5 * np.sqrt(np.tensordot(inverse_squares, squared, axes=1))
    decay = np.exp(-r)
    signal = amplitude * (1.0 + r + r * r / 3.0) * decay
    covariance = signal.copy()
    covariance[np.diag_indices(count)] += noise + JITTER
    try:
        factor = cholesky(covariance, lower=True, check_finite=False)
    except np.linalg.LinAlgError:
        return np.inf, np.zeros_like(theta)
    dual = cho_solve((factor, True), normal, check_finite=False)
    likelihood = -0.5 * normal @ dual - np.log(np.diag(factor)).sum() - count / 2 * math.log(2 * math.pi)

    # Invert the covariance from its factor, which LAPACK gives as the lower triangle only
    inverse, status = potri(factor, lower=1)
    if status:
        return np.inf, np.zeros_like(theta)
    inverse = np.tril(inverse) + np.tril(inverse, -1).T

    # Take each derivative's trace against (dual dual^T - K^-1) / 2
    inner = np.outer(dual, dual) - inverse
    gradient = np.empty(6)
    gradient[0] = 0.5 * np.vdot(inner, signal)
    weighted = inner * (amplitude * 5.0 / 3.0 * (1.0 + r) * decay)
    gradient[1:5] = 0.5 * inverse_squares * (squared.reshape(4, -1) @ weighted.ravel())
    gradient[5] = 0.5 * noise * np.trace(inner)
    return -likelihood, -gradient


def search_kernel(scaled, normal, starts, seed):
    """Kernel of the largest marginal likelihood: amplitude, length scales and noise.

    Each start is (amplitude, length scales, noise, restarts). L-BFGS-B climbs from the start in log
    space within the search box, then from that many points drawn log-uniformly in the box by a
    generator seeded with seed, as scikit-learn's regressor does; the likeliest end of every climb wins.
    """
    squared = squared_differences(scaled)
    bounds = log_bounds()
    best, best_value = None, np.inf
    for amplitude, lengths, noise, restarts in starts:
        generator = np.random.RandomState(seed % (2 ** 32))
        origins = [np.log(np.concatenate([[amplitude], lengths, [noise]]))]
        origins += [generator.uniform(bounds[:, 0], bounds[:, 1]) for _ in range(restarts)]
        for origin in origins:
            result = minimize(negative_log_likelihood, origin, args=(squared, normal), method="L-BFGS-B", jac=True,
                              bounds=bounds)
            if result.fun < best_value:
                best, best_value = result.x, result.fun
    if best is None:
        raise CornerwatchError("kernel search: no start gave a kernel whose covariance has a Cholesky factor")
    theta = np.exp(best)
    return float(theta[0]), theta[1:5], float(theta[5])


def save_surfaces(path, surfaces, metadata=None):
    """Write named surfaces and a metadata mapping to one JSON file."""
    path = Path(path)
    document = {
        "version": FILE_VERSION,
        "metadata": dict(metadata or {}),
        "surfaces": {key: surface.to_dict() for key, surface in surfaces.items()},
    }
    try:
        text = json.dumps(document, indent=1, allow_nan=False)
    except (TypeError, ValueError) as error:
        raise CornerwatchError(f"{path}: cannot write surfaces: {error}") from None
    path.write_text(text + "\n")


def load_surfaces(path):
    """Read a surface file; returns (surfaces by name, metadata)."""
    path = Path(path)
    if not path.is_file():
        raise CornerwatchError(f"{path}: file not found")
    try:
        document = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CornerwatchError(f"{path}: not a surface file: {error}") from None
    if not isinstance(document, dict):
        raise CornerwatchError(f"{path}: not a surface file: top level is not a mapping")
    if document.get("version") != FILE_VERSION:
        raise CornerwatchError(f"{path}: unknown surface file version {document.get('version')!r}")
    entries = document.get("surfaces")
    metadata = document.get("metadata", {})
    if not isinstance(entries, dict) or not isinstance(metadata, dict):
        raise CornerwatchError(f"{path}: 'surfaces' and 'metadata' must be mappings")

    # Rebuild each surface
    surfaces = {}
    for key, entry in entries.items():
        try:
            surfaces[key] = Surface.from_dict(entry)
        except CornerwatchError as error:
            raise CornerwatchError(f"{path}: entry {key}: {error}") from None
    return surfaces, metadata
