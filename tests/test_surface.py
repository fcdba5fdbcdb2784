# Surface fit tests
import json
import math
import time
import warnings
from pathlib import Path

import numpy as np
import pytest
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel

from cornerwatch.config import Domain
from cornerwatch.errors import CornerwatchError
from cornerwatch.sampling import first_design, playback_points
from cornerwatch.surface import (
    Surface, bound_units, fit_surface, from_target, load_surfaces, matern, save_surfaces,
    scale_points, single_thread, to_target,
)

CASES = Path(__file__).parent / "cases"
LADDER = (-40.0, -15.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
DOMAIN = Domain(0.40, 0.90, -40.0, 125.0, 5.0, 320.0, 0.72, 46.08, LADDER)
NAME = "A->Y/cell_rise"


def smooth_delay(points):
    v, t, slew, load = np.asarray(points, dtype=float).T
    return 30.0 * (0.55 / (v - 0.15)) ** 1.5 * (1 + 0.002 * (t - 25)) * (1 + slew / 200) * (1 + load / 10)


def fixed_kernel(surface):
    return (ConstantKernel(surface.amplitude, "fixed") * Matern(surface.length_scales, "fixed", nu=2.5)
            + WhiteKernel(surface.noise, "fixed"))


def normal_target(surface, values):
    return (to_target(values) - surface.offset) / surface.spread


@pytest.fixture(scope="module", autouse=True)
def one_thread():
    # Keep BLAS on one thread; the host may be busy with simulations
    with single_thread():
        yield


@pytest.fixture(scope="module")
def fitted():
    points = first_design(DOMAIN, 150, 11)
    started = time.perf_counter()
    surface = fit_surface(points, smooth_delay(points), DOMAIN, NAME)
    print(f"fit of 150 points in {time.perf_counter() - started:.2f} s")
    return surface, points


@pytest.fixture(scope="module")
def fresh():
    # Sobol points of another seed, without the 16 corners
    return playback_points(DOMAIN, 50, 23)[:50]


# Bound units

def test_bound_units_just_past_each_limit():
    print("bound units just past the 5 percent side and the 2 ps floor")
    assert bound_units(42.01, 40.0) > 1.0
    assert bound_units(41.99, 40.0) < 1.0
    assert bound_units(105.01, 100.0) > 1.0
    assert bound_units(104.99, 100.0) < 1.0
    assert bound_units(41.01, 39.0) > 1.0
    assert bound_units(40.99, 39.0) < 1.0
    assert bound_units(42.0, 40.0) == pytest.approx(1.0)
    assert bound_units(105.0, 100.0) == pytest.approx(1.0)
    assert bound_units(41.0, 39.0) == pytest.approx(1.0)


def test_bound_units_negative_reference():
    print("bound units with a negative reference")
    assert bound_units(-32.01, -30.0) > 1.0
    assert bound_units(-31.99, -30.0) < 1.0
    assert bound_units(-94.99, -100.0) > 1.0
    assert bound_units(-95.01, -100.0) < 1.0
    assert np.allclose(bound_units(np.array([1.0, 210.0, -210.0]), np.array([0.0, 200.0, -200.0])), [0.5, 1.0, 1.0])


# Scaling

def test_scaling_maps_box_onto_unit_cube():
    print("input scaling at the corners")
    scaled = scale_points(np.array(DOMAIN.corners()), DOMAIN)
    assert np.allclose(np.abs(scaled), 1.0)
    assert scaled[0, 0] == pytest.approx(-1.0)
    assert scaled[-1, 0] == pytest.approx(1.0)

    # Supply goes as ln(V - 0.15 V): 0.55 V sits where ln(0.4) falls between ln(0.25) and ln(0.75)
    middle = scale_points(np.array([[0.55, 42.5, 40.0, 5.76]]), DOMAIN)[0]
    assert middle[0] == pytest.approx(2 * math.log(0.4 / 0.25) / math.log(0.75 / 0.25) - 1)
    assert middle[1] == pytest.approx(0.0)


# Fit quality

def test_smooth_function_recovered(fitted, fresh):
    surface, _ = fitted
    error = bound_units(surface.evaluate(fresh), smooth_delay(fresh))
    print(f"smooth function: cv worst {surface.cv_worst:.3f}, fresh worst {error.max():.3f} bound units")
    assert surface.samples == 150
    assert surface.name == NAME
    assert error.max() <= 0.3


def test_agrees_with_sklearn(fitted, fresh):
    surface, points = fitted
    print("prediction against scikit-learn with the stored kernel")

    # Refit with the kernel fixed; the white kernel carries all the noise
    model = GaussianProcessRegressor(fixed_kernel(surface), optimizer=None, alpha=0.0, normalize_y=False)
    model.fit(scale_points(points, DOMAIN), normal_target(surface, smooth_delay(points)))
    reference = surface.offset + surface.spread * model.predict(scale_points(fresh, DOMAIN))
    target = surface.target(fresh)
    worst = np.max(np.abs(target - reference) / np.abs(reference))
    print(f"worst relative difference in the target {worst:.2e}")
    assert worst <= 1e-6
    assert np.allclose(surface.evaluate(fresh), from_target(reference), rtol=1e-6, atol=0.0)


def test_uncertainty_small_at_data_large_far_away(fitted):
    surface, points = fitted
    at_data = surface.uncertainty(points[:20])

    # Take the box corner farthest from every training point
    corners = np.array(DOMAIN.corners())
    scaled = scale_points(points, DOMAIN)
    gaps = np.linalg.norm(scale_points(corners, DOMAIN)[:, None, :] - scaled[None, :, :], axis=2).min(axis=1)
    far = corners[np.argmax(gaps)]
    far_spread = surface.uncertainty(far)[0]
    print(f"uncertainty: {at_data.max():.2e} at data, {far_spread:.3f} at corner {tuple(float(x) for x in far)}")
    assert at_data.shape == (20,)
    assert np.all(at_data >= 0)
    assert at_data.max() < 0.01
    assert far_spread > 0.1
    assert far_spread > 100 * at_data.max()

    # Check the far value against the scikit-learn deviation
    model = GaussianProcessRegressor(fixed_kernel(surface), optimizer=None, alpha=0.0, normalize_y=False)
    model.fit(scaled, normal_target(surface, smooth_delay(points)))
    mean, deviation = model.predict(scale_points(far[None, :], DOMAIN), return_std=True)
    target = surface.offset + surface.spread * mean[0]
    expected = surface.spread * deviation[0] * 40.0 * np.cosh(target) / max(0.05 * abs(from_target(target)), 2.0)
    assert far_spread == pytest.approx(expected, rel=1e-3)


def test_cv_worst_is_leave_one_out(fitted):
    surface, points = fitted
    values = smooth_delay(points)
    scaled = scale_points(points, DOMAIN)
    normal = normal_target(surface, values)
    covariance = surface.amplitude * matern(scaled, scaled, surface.length_scales)
    covariance[np.diag_indices_from(covariance)] += surface.noise

    # Refit without each point in turn, the kernel fixed
    held_out = np.empty(len(points))
    for i in range(len(points)):
        keep = np.arange(len(points)) != i
        weights = np.linalg.solve(covariance[np.ix_(keep, keep)], normal[keep])
        held_out[i] = covariance[i, keep] @ weights
    errors = bound_units(from_target(surface.offset + surface.spread * held_out), values)
    print(f"leave-one-out: brute force worst {errors.max():.6f}, cv_worst {surface.cv_worst:.6f}")
    assert surface.cv_worst == pytest.approx(errors.max(), abs=1e-6)

    # Repeat the three worst points with scikit-learn
    for i in np.argsort(-errors)[:3]:
        keep = np.arange(len(points)) != i
        model = GaussianProcessRegressor(fixed_kernel(surface), optimizer=None, alpha=0.0, normalize_y=False)
        model.fit(scaled[keep], normal[keep])
        prediction = surface.offset + surface.spread * model.predict(scaled[i:i + 1])[0]
        error = bound_units(from_target(prediction), values[i])
        print(f"  point {i}: scikit-learn {error:.6f}, brute force {errors[i]:.6f}")
        assert error == pytest.approx(errors[i], abs=1e-6)


# Storage

def test_dict_round_trip(fitted, fresh):
    surface, _ = fitted
    copy = Surface.from_dict(json.loads(json.dumps(surface.to_dict())))
    worst = np.max(np.abs(copy.evaluate(fresh) / surface.evaluate(fresh) - 1))
    print(f"dict round trip: worst relative change {worst:.2e}")
    assert copy.samples == surface.samples and copy.name == surface.name
    assert copy.cv_worst == surface.cv_worst
    assert worst <= 1e-9


def test_surface_file_round_trip(fitted, fresh, tmp_path):
    surface, _ = fitted
    path = tmp_path / "surfaces.json"
    save_surfaces(path, {NAME: surface}, {"cell": "BUFx2_ASAP7_75t_R"})
    surfaces, metadata = load_surfaces(path)
    worst = np.max(np.abs(surfaces[NAME].evaluate(fresh) / surface.evaluate(fresh) - 1))
    print(f"surface file round trip: worst relative change {worst:.2e}")
    assert metadata == {"cell": "BUFx2_ASAP7_75t_R"}
    assert list(surfaces) == [NAME]
    assert worst <= 1e-9


def test_from_dict_missing_field(fitted):
    print("missing fields")
    data = fitted[0].to_dict()
    del data["weights"]
    with pytest.raises(CornerwatchError, match="'weights'"):
        Surface.from_dict(data)
    data = fitted[0].to_dict()
    del data["domain"]["load_max"]
    with pytest.raises(CornerwatchError, match="domain.load_max"):
        Surface.from_dict(data)


def test_from_dict_wrong_shape_inputs(fitted):
    print("inputs of the wrong shape")
    data = fitted[0].to_dict()
    data["inputs"] = data["inputs"][:-1]
    with pytest.raises(CornerwatchError, match="'inputs'"):
        Surface.from_dict(data)
    data = fitted[0].to_dict()
    data["inputs"] = [row[:3] for row in data["inputs"]]
    with pytest.raises(CornerwatchError, match="'inputs'"):
        Surface.from_dict(data)


def test_from_dict_amplitude_must_be_positive(fitted):
    print("amplitude zero, negative and just above zero")
    for amplitude in (0.0, -1.0):
        data = fitted[0].to_dict()
        data["amplitude"] = amplitude
        with pytest.raises(CornerwatchError, match="'amplitude'"):
            Surface.from_dict(data)
    data = fitted[0].to_dict()
    data["amplitude"] = 1e-300
    assert Surface.from_dict(data).amplitude == 1e-300


def test_garbled_file_names_the_file():
    path = CASES / "surface_garbled.json"
    with pytest.raises(CornerwatchError, match="surface_garbled.json") as caught:
        load_surfaces(path)
    print(f"garbled file stops: {caught.value}")


def test_broken_entry_names_file_and_field(fitted, tmp_path):
    print("broken entry inside a well-formed file")
    path = tmp_path / "short.json"
    document = {"version": 3, "metadata": {}, "surfaces": {NAME: fitted[0].to_dict()}}
    document["surfaces"][NAME]["weights"].append(0.0)
    path.write_text(json.dumps(document))
    with pytest.raises(CornerwatchError, match="short.json.*weights"):
        load_surfaces(path)

    # Refuse an older file version, whose supply input was 1 / (V - 0.15 V)
    document = {"version": 2, "metadata": {}, "surfaces": {NAME: fitted[0].to_dict()}}
    path.write_text(json.dumps(document))
    with pytest.raises(CornerwatchError, match="short.json.*version"):
        load_surfaces(path)


# Fit inputs

def test_fit_rejects_nan():
    print("NaN in values and in points")
    points = first_design(DOMAIN, 32, 2)
    values = smooth_delay(points)
    values[4] = np.nan
    with pytest.raises(CornerwatchError, match="non-finite.*row 4"):
        fit_surface(points, values, DOMAIN, NAME)
    bad_points = points.copy()
    bad_points[7, 2] = np.nan
    with pytest.raises(CornerwatchError, match="non-finite.*row 7"):
        fit_surface(bad_points, smooth_delay(points), DOMAIN, NAME)


def test_fit_needs_ten_points():
    print("9 points refused, 10 fitted")
    points = first_design(DOMAIN, 32, 2)
    with pytest.raises(CornerwatchError, match="at least 10"):
        fit_surface(points[:9], smooth_delay(points[:9]), DOMAIN, NAME)
    surface = fit_surface(points[:10], smooth_delay(points[:10]), DOMAIN, NAME)
    assert surface.samples == 10
    assert np.all(np.isfinite(surface.evaluate(points[10:])))


def test_fit_without_search_keeps_the_kernel(fitted):
    print("a fit without search keeps the last kernel and still interpolates its points")
    surface, points = fitted
    more = first_design(DOMAIN, 200, 11)
    kept = fit_surface(more, smooth_delay(more), DOMAIN, NAME, start=surface, search=False)
    assert kept.amplitude == surface.amplitude and kept.noise == surface.noise
    assert np.array_equal(kept.length_scales, surface.length_scales)
    assert kept.samples == 200
    assert np.max(bound_units(kept.evaluate(more), smooth_delay(more))) < 0.01
    searched = fit_surface(more, smooth_delay(more), DOMAIN, NAME, start=surface, search=True)
    assert not np.array_equal(searched.length_scales, surface.length_scales)


# Speed

def test_table_evaluation_speed(fitted):
    surface, _ = fitted
    table = np.array([[0.7, 25.0, s, c] for s in np.geomspace(5, 320, 7) for c in np.geomspace(0.72, 46.08, 7)])
    surface.evaluate(table)

    # Time the best of several batches
    timings = []
    for _ in range(5):
        start = time.perf_counter()
        for _ in range(50):
            surface.evaluate(table)
        timings.append((time.perf_counter() - start) / 50 * 1e3)
    print(f"evaluate a 7x7 table on 150 samples: {min(timings):.3f} ms")
    assert min(timings) < 1.0


# Kernel search from a long starting kernel

def ripple(points, k=5.0):
    """A delay with a ripple in slew whose length scale is short in the scaled box."""
    z = scale_points(points, DOMAIN)
    return 60.0 * (1 + 0.4 * z[:, 0]) * (1 + 0.25 * np.sin(k * z[:, 2]))


def test_search_from_a_long_kernel_finds_the_short_one(fresh):
    print("surface: a search seeded with length scales of 20 half-widths still finds the short slew scale")
    points = first_design(DOMAIN, 96, 3)
    values = ripple(points)
    seed = fit_surface(points, values, DOMAIN, NAME)
    long = Surface(NAME, DOMAIN, 50.0, np.full(4, 20.0), 1e-6, seed.offset, seed.spread, seed.inputs, seed.weights,
                   seed.cv_worst, seed.samples)

    # Search from the long kernel alone, as the fit did before it searched from the default too
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        alone = GaussianProcessRegressor(
            ConstantKernel(50.0, (1e-3, 1e4)) * Matern(np.full(4, 20.0), (1e-2, 1e2), nu=2.5)
            + WhiteKernel(1e-6, (1e-10, 1e-3)), n_restarts_optimizer=0).fit(scale_points(points, DOMAIN),
                                                                           normal_target(seed, values))
    alone_worst = bound_units(from_target(seed.offset + seed.spread * alone.predict(scale_points(fresh, DOMAIN))),
                              ripple(fresh)).max()

    surface = fit_surface(points, values, DOMAIN, NAME, start=long, search=True)
    worst = bound_units(surface.evaluate(fresh), ripple(fresh)).max()
    print(f"surface: from the long kernel alone: length scales {np.round(alone.kernel_.k1.k2.length_scale, 2)}, "
          f"log likelihood {alone.log_marginal_likelihood_value_:.1f}, worst {alone_worst:.3f} bound units; "
          f"now: length scales {np.round(surface.length_scales, 2)}, worst {worst:.3f}")
    assert surface.length_scales[2] < 3.0
    assert worst < 0.2
    assert worst < alone_worst


# Understated spread

def test_leave_one_out_ratio_against_a_refit(fitted):
    print("surface: the leave-one-out residual over its spread at a fitted point, against a fit without that point")
    surface, points = fitted
    values = smooth_delay(points)
    for i in (0, 77):
        keep = np.arange(len(points)) != i
        without = GaussianProcessRegressor(fixed_kernel(surface), optimizer=None, alpha=1e-15).fit(
            surface.inputs[keep], normal_target(surface, values[keep]))
        mean, deviation = without.predict(surface.inputs[i:i + 1], return_std=True)
        by_refit = abs(normal_target(surface, values[i:i + 1])[0] - mean[0]) / deviation[0]
        ratio = surface.understatement(points[i:i + 1], 1)[0]
        print(f"surface: point {i}: ratio by refit {by_refit:.4f}, understatement {ratio:.4f}")
        # The kernel matrix is near singular (noise 1e-10), so the two solves agree to about 1e-4 only
        assert ratio == pytest.approx(max(1.0, by_refit), rel=1e-2)
        assert surface._ratios[i] == pytest.approx(by_refit, rel=1e-2)


def test_understatement_is_the_mean_square_of_the_nearest_ratios(fitted):
    print("surface: the understatement near a point is the root mean square of its neighbours' ratios, at least 1")
    surface, points = fitted
    surface.understatement(points[:1], 1)
    ratios = surface._ratios
    for big in (3, 90):
        saved = ratios.copy()
        ratios[:] = 0.5
        ratios[big] = 4.0
        near = surface.understatement(points[big:big + 1], 2)[0]
        alone = surface.understatement(points[big:big + 1], 1)[0]
        others = surface.understatement(points[[i for i in range(len(points)) if i != big][:5]], 1)
        ratios[:] = saved
        assert alone == pytest.approx(4.0)
        assert near == pytest.approx(math.sqrt((16.0 + 0.25) / 2))
        assert np.all(others == 1.0)


# The kernel search's likelihood against scikit-learn's

def test_the_likelihood_and_its_gradient_match_scikit_learn(fitted):
    from cornerwatch.surface import negative_log_likelihood, squared_differences
    print("surface: negative log likelihood and gradient against scikit-learn's regressor at three kernels")
    surface, points = fitted
    normal = normal_target(surface, smooth_delay(points))
    kernel = (ConstantKernel(1.0, (1e-3, 1e4)) * Matern(np.ones(4), (1e-2, 1e2), nu=2.5)
              + WhiteKernel(1e-6, (1e-10, 1e-3)))
    reference = GaussianProcessRegressor(kernel, optimizer=None).fit(surface.inputs, normal)
    squared = squared_differences(surface.inputs)
    for values in ([1.0, 1.0, 1.0, 1.0, 1.0, 1e-6], [0.7, 0.5, 1.3, 2.0, 0.9, 1e-7], [40.0, 3.0, 9.0, 2.0, 5.0, 1e-4]):
        theta = np.log(values)
        expected, expected_gradient = reference.log_marginal_likelihood(theta, eval_gradient=True)
        value, gradient = negative_log_likelihood(theta, squared, normal)
        print(f"surface: at {values}: {-value:.6f} against {expected:.6f}, gradient {np.round(-gradient, 4)}")
        assert -value == pytest.approx(expected, rel=1e-9)
        assert -gradient == pytest.approx(expected_gradient, rel=1e-6, abs=1e-6)


def test_the_search_finds_the_kernel_that_scikit_learn_finds(fitted):
    from cornerwatch.surface import AMPLITUDE_BOUNDS, LENGTH_BOUNDS, NOISE_BOUNDS, RESTARTS, search_kernel
    print("surface: the kernel search and scikit-learn's regressor from the same start and seeded restart")
    surface, points = fitted
    normal = normal_target(surface, smooth_delay(points))
    amplitude, lengths, noise = search_kernel(surface.inputs, normal, [(1.0, np.ones(4), 1e-6, RESTARTS)], 11)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        model = GaussianProcessRegressor(
            ConstantKernel(1.0, AMPLITUDE_BOUNDS) * Matern(np.ones(4), LENGTH_BOUNDS, nu=2.5)
            + WhiteKernel(1e-6, NOISE_BOUNDS), n_restarts_optimizer=RESTARTS, random_state=11).fit(surface.inputs, normal)
    found = model.log_marginal_likelihood(np.log([amplitude, *lengths, noise]))
    print(f"surface: search {amplitude:.4g}, {np.round(lengths, 4)}, {noise:.3g}, log likelihood {found:.6f}; "
          f"scikit-learn {np.round(np.exp(model.kernel_.theta), 4)}, {model.log_marginal_likelihood_value_:.6f}")
    assert found == pytest.approx(model.log_marginal_likelihood_value_, abs=1e-4)
    assert lengths == pytest.approx(model.kernel_.k1.k2.length_scale, rel=0.02)


def test_a_search_with_no_start_that_factors_stops():
    from cornerwatch.surface import search_kernel
    print("surface: a kernel search whose every start fails to factor stops with a message")
    scaled = np.zeros((12, 4))
    scaled[3, 1] = np.nan
    with pytest.raises(CornerwatchError, match="no start gave a kernel"):
        search_kernel(scaled, np.linspace(-1, 1, 12), [(1.0, np.ones(4), 1e-10, 0)], 1)
