"""Drain-current model of Eq. 38, its fit, and the device figures that the equations use.

Equation numbers are those of "Analytical Expression Based Design of a Low-Voltage FD-SOI CMOS
Low-Noise Amplifier" (IEICE Trans. Fundamentals, 2007), Sections 4.3 and 5.
"""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq, least_squares

from .characterise import grid_arrays

BOLTZMANN = 1.380649e-23

# FIT RANGE
# Overdrives (from the model's threshold at the table's bias) and drain voltages that the first
# cut uses: M1 and M2 from 0.2 V of overdrive at tt to 0.35 V at ff_hot with the drain at the
# supply, and the mirror diodes at Vds = Vgs, down to 0.58 V at ff_hot. Below 0.12 V of overdrive
# the device is in moderate inversion, which Eq. 38 does not describe.
VOD_MIN = 0.12
VOD_MAX = 0.40
VDS_MIN = 0.55
SATURATION_MARGIN = 0.10  # Vds at least Vod plus this
RESIDUAL_LIMIT = 0.03     # rms of the relative error of the fitted current
PARAMETERS = ("mu0cox", "theta", "lam", "vth")
BOUND_TOLERANCE = 1e-6    # of a parameter's range
MIN_POINTS = 20


class FitError(Exception):
    pass


@dataclass
class Fit:
    mu0cox: float    # A/V2
    theta: float     # 1/V
    lam: float       # 1/V
    vth: float       # V, fitted with the others
    residual: float  # rms relative error over the fitted points
    points: int
    width_um: float
    length_um: float
    at_bound: tuple = ()  # parameters that end at a bound of their range: an undecided fit

    def as_dict(self):
        return asdict(self)


# EQ. 38 AND EQ. 48

def drain_current(vgs, vds, width_um, length_um, mu0cox, theta, lam, vth):
    """Eq. 38; zero at and below threshold."""
    vod = np.maximum(np.asarray(vgs, dtype=float) - vth, 0.0)
    return 0.5 * mu0cox * (width_um / length_um) * vod ** 2 / (1 + theta * vod) / (1 - lam * np.asarray(vds))


def transconductance(vgs, vds, width_um, length_um, mu0cox, theta, lam, vth):
    """Eq. 48, the derivative of Eq. 38 in Vod."""
    vod = np.maximum(np.asarray(vgs, dtype=float) - vth, 0.0)
    return (0.5 * mu0cox * (width_um / length_um) * vod * (2 + theta * vod) / (1 + theta * vod) ** 2
            / (1 - lam * np.asarray(vds)))


def model(fit, width_um=None):
    width = fit.width_um if width_um is None else width_um
    parameters = (width, fit.length_um, fit.mu0cox, fit.theta, fit.lam, fit.vth)
    return (lambda vgs, vds: drain_current(vgs, vds, *parameters),
            lambda vgs, vds: transconductance(vgs, vds, *parameters))


# FIT

def select(vgs, vds, current, vth):
    vod = vgs - vth
    keep = (vod >= VOD_MIN) & (vod <= VOD_MAX) & (vds >= VDS_MIN) & (vds >= vod + SATURATION_MARGIN)
    return vgs[keep], vds[keep], current[keep]


def fit(vgs, vds, current, width_um, length_um, vth_start, residual_limit=RESIDUAL_LIMIT):
    """Least-squares fit of mu0Cox, Theta, lambda and Vth of Eq. 38 to Id(Vgs, Vds).

    The points are those of the fit range around vth_start. A fit whose rms relative error
    exceeds residual_limit, or that has too few points, raises FitError.
    """
    arrays = [np.asarray(values, dtype=float) for values in (vgs, vds, current)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise FitError("Vgs, Vds and Id must be columns of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a sweep value is not a finite number")
    vgs, vds, current = select(*arrays, vth_start)
    if len(current) < MIN_POINTS:
        raise FitError(f"{len(current)} points in the fit range, at least {MIN_POINTS} needed")
    if np.any(current <= 0):
        raise FitError("a drain current in the fit range is not positive")

    def error(parameters):
        mu0cox, theta, lam, vth = parameters
        return drain_current(vgs, vds, width_um, length_um, mu0cox, theta, lam, vth) / current - 1

    # Starting point: square law at the middle of the range, no mobility or length terms.
    middle = np.argmin(abs(vgs - vth_start - 0.2))
    start_mu = 2 * current[middle] * length_um / width_um / (vgs[middle] - vth_start) ** 2
    lower, upper = [1e-7, 0.0, -1.0, vth_start - 0.3], [1e-1, 20.0, 0.7, vth_start + 0.3]
    solution = least_squares(error, x0=[start_mu, 0.5, 0.05, vth_start], bounds=(lower, upper),
                             x_scale=[start_mu, 1.0, 0.1, 0.1], max_nfev=2000)
    if not solution.success:
        raise FitError(f"least squares did not converge: {solution.message}")
    residual = float(np.sqrt(np.mean(solution.fun ** 2)))
    mu0cox, theta, lam, vth = (float(value) for value in solution.x)
    at_bound = tuple(name for name, value, low, high in zip(PARAMETERS, solution.x, lower, upper)
                     if min(value - low, high - value) <= BOUND_TOLERANCE * (high - low))
    result = Fit(mu0cox, theta, lam, vth, residual, len(current), width_um, length_um, at_bound)
    if residual > residual_limit:
        raise FitError(f"rms error {residual:.2%} exceeds {residual_limit:.2%}")
    return result


def fit_corner(result, residual_limit=RESIDUAL_LIMIT):
    vgs, vds, current = grid_arrays(result)
    return fit(vgs, vds, current, result["finger_width_um"], result["finger_length_um"],
               result["operating_point"]["vth"], residual_limit)


# OPERATING POINT AND NOISE

def noise_factor(drain_noise, gm, temp_c):
    """gamma/alpha = Sid / (4 k T gm)."""
    if gm <= 0:
        raise ValueError("gm must be positive")
    return drain_noise / (4 * BOLTZMANN * (temp_c + 273.15) * gm)


def operating_point(result):
    """Figures of one finger at the bias of the table. The .noise figure has the thermal noise of
    the model's gate resistance taken out (4 k T rg gm^2), which is not drain noise."""
    point = result["operating_point"]
    temp = result["temp"]
    gate_noise = 4 * BOLTZMANN * (temp + 273.15) * point["rg"] * point["gm"] ** 2
    return dict(
        vgs=point["vgs"], vds=point["vds"], ids=point["ids"],
        cgs=point["cgs"] + point["cgsol"], cgd=point["cgd"] + point["cgdol"],
        gm=point["gm"], gmb=point["gmb"], gds=point["gds"], rg=point["rg"],
        gamma_alpha=noise_factor(result["sid_noise"] - gate_noise, point["gm"], temp),
        gamma_alpha_model=noise_factor(point["sid"], point["gm"], temp),
    )


def small_signal_table(result):
    """gm, gmb, gds and the capacitances with their overlaps of one finger over Vgs at the corner's supply."""
    table = result["table"]
    vgs = np.asarray(table["vgs"], dtype=float)
    columns = dict(
        gm=np.asarray(table["gm"]), gmb=np.asarray(table["gmb"]), gds=np.asarray(table["gds"]),
        cgs=np.asarray(table["cgs"]) + np.asarray(table["cgsol"]),
        cgd=np.asarray(table["cgd"]) + np.asarray(table["cgdol"]),
    )
    if np.any(np.diff(vgs) <= 0) or not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise FitError("the small-signal table is not a rising, finite sweep")
    return vgs, columns


def plane_spline(vgs, vds, current):
    """A fifth-order spline of one Id grid over Vgs and Vds, and its axes."""
    vgs, vds, current = (np.asarray(values, dtype=float) for values in (vgs, vds, current))
    axes = np.unique(vgs), np.unique(vds)
    if len(axes[0]) * len(axes[1]) != len(current) or len(axes[0]) < 6 or len(axes[1]) < 6:
        raise FitError("the Id grid is not a full rectangle of at least 6 by 6 points")
    order = np.lexsort((vgs, vds))
    table = current[order].reshape(len(axes[1]), len(axes[0])).T
    if not np.allclose(vgs[order].reshape(len(axes[1]), len(axes[0])).T[:, 0], axes[0]):
        raise FitError("the Id grid is not ordered by Vds and Vgs")
    return axes, RectBivariateSpline(*axes, table, kx=5, ky=5, s=0)


class DrainSurface:
    """The kit model's drain current of one finger over the Id grids of the characterisation: a
    fifth-order spline in Vgs and Vds on each plane of Vbs, and across the planes a polynomial
    through all of them. Derivatives in (Vgs, Vds, Vbs) to third order."""

    def __init__(self, result):
        (self.vgs, self.vds), spline = plane_spline(*grid_arrays(result))
        planes = {0.0: spline}
        for plane in result.get("body_grids", []):
            axes, spline = plane_spline(plane["vgs"], plane["vds"], plane["id"])
            if not (np.array_equal(axes[0], self.vgs) and np.array_equal(axes[1], self.vds)):
                raise FitError(f"the Id grid at Vbs = {plane['vbs']:g} V has other axes")
            planes[float(plane["vbs"])] = spline
        if len(planes) < 5:
            raise FitError(f"{len(planes)} planes of Vbs, at least 5 needed for third derivatives in Vbs")
        self.vbs = np.array(sorted(planes))
        self.planes = [planes[value] for value in self.vbs]
        self.inverse = np.linalg.inv(np.vander(self.vbs, increasing=True))
        self.known = {}  # taylor() by its bias: the network asks it three times for each prediction

    @property
    def range(self):
        """Vgs from the lowest to the highest of the grid."""
        return float(self.vgs[0]), float(self.vgs[-1])

    def inside(self, vgs, vds, vbs):
        if not (self.vgs[0] <= vgs <= self.vgs[-1] and self.vds[0] <= vds <= self.vds[-1]
                and self.vbs[0] <= vbs <= self.vbs[-1]):
            raise FitError(f"Vgs = {vgs:.3f} V, Vds = {vds:.3f} V, Vbs = {vbs:.3f} V lies outside the characterised grid")

    def derivative(self, vgs, vds, vbs, in_gate, in_drain, in_bulk):
        values = np.array([float(spline.ev(vgs, vds, dx=in_gate, dy=in_drain)) for spline in self.planes])
        # the polynomial through every plane, differentiated in_bulk times at vbs
        powers = np.arange(len(self.vbs))
        factors = np.array([math.perm(power, in_bulk) for power in powers], dtype=float)
        row = factors * np.where(powers >= in_bulk, float(vbs) ** np.maximum(powers - in_bulk, 0), 0.0)
        return float(row @ self.inverse @ values)

    def current(self, vgs, vds, vbs=0.0):
        self.inside(vgs, vds, vbs)
        return float(self.planes[list(self.vbs).index(0.0)].ev(vgs, vds)) if vbs == 0 else \
            self.derivative(vgs, vds, vbs, 0, 0, 0)

    def taylor(self, vgs, vds, vbs=0.0):
        """First, second and third derivatives in (Vgs, Vds, Vbs) as a vector, a matrix and an array."""
        self.inside(vgs, vds, vbs)
        key = (float(vgs), float(vds), float(vbs))
        if key in self.known:
            return self.known[key]
        found = {}

        def part(index):
            counts = tuple(index.count(axis) for axis in range(3))
            if counts not in found:
                found[counts] = self.derivative(vgs, vds, vbs, *counts)
            return found[counts]

        first = np.array([part((axis,)) for axis in range(3)])
        second = np.array([[part((a, b)) for b in range(3)] for a in range(3)])
        third = np.array([[[part((a, b, c)) for c in range(3)] for b in range(3)] for a in range(3)])
        self.known[key] = (first, second, third)
        return self.known[key]


def gate_voltage(fit, current, vds, width_um):
    """Vgs at which Eq. 38 gives current; vds may be a function of Vgs (a diode)."""
    drain, _ = model(fit, width_um)
    voltage = vds if callable(vds) else (lambda vgs: vds)

    def gap(vgs):
        return float(drain(vgs, voltage(vgs))) - current

    high = fit.vth + 1.5
    if gap(high) < 0:
        raise ValueError(f"{current:g} A is out of reach below Vgs = {high:.2f} V")
    return brentq(gap, fit.vth + 1e-6, high, xtol=1e-9)


def mirror_copy(fit, reference_current, diode_width_um, copy_width_um, copy_vds):
    """Drain current of a copy whose diode carries reference_current (Eq. 38 on both)."""
    vgs = gate_voltage(fit, reference_current, lambda value: value, diode_width_um)
    drain, _ = model(fit, copy_width_um)
    return float(drain(vgs, copy_vds)), vgs


def finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)
