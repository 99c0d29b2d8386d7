#-------------------------------------------------------------------------------
# bowref_model.py  behavioural model of the bowref reference
#-------------------------------------------------------------------------------
import math

import numpy as np
from scipy import interpolate, optimize

K_Q = 1.380649e-23 / 1.602176634e-19
T_REF = 303.15
KELVIN = 273.15

UNITS_A = 2
UNITS_B = 16
UNITS_QC = 4
CURRENT_RATIO = 3
LEVELS = 4
STACK_RATIO = CURRENT_RATIO * UNITS_B / UNITS_A
VREF_TARGET = 1.2
TRIM_TEMP = 27.0
CODES = np.arange(32)
TEMPS = np.array([-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125], dtype=float)


class ModelError(ValueError):
    pass


def thermal_voltage(temp_c):
    return K_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


#---- pnp unit: Gummel-Poon in forward active, VBC = 0 ----------------------------

PNP_NAMES = ("log_is", "eg", "xti", "nf", "tnf", "var", "log_bf", "xtb", "log_ise", "ne", "log_ikf", "tikf", "re")


def pnp_currents(p, veb, temp_c):
    """Emitter and base current of one unit at the pin voltage VEB (no ohmic drop)."""
    vt = thermal_voltage(temp_c)
    ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / T_REF
    nf = p["nf"] * (1 + p["tnf"] * (ratio - 1) * T_REF)
    is_t = math.exp(p["log_is"]) * ratio ** (p["xti"] / p["nf"]) * np.exp(p["eg"] / (p["nf"] * vt) * (ratio - 1))
    ise_t = (math.exp(p["log_ise"]) * ratio ** (p["xti"] / p["ne"] - p["xtb"])
             * np.exp(p["eg"] / (p["ne"] * vt) * (ratio - 1)))
    bf_t = math.exp(p["log_bf"]) * ratio ** p["xtb"]
    forward = is_t * np.expm1(veb / (nf * vt))
    ikf = math.exp(p["log_ikf"]) * (1 + p["tikf"] * (ratio - 1) * T_REF)
    q1 = 1 / (1 - veb / p["var"])
    qb = 0.5 * q1 * (1 + np.sqrt(1 + 4 * forward / ikf))
    ic = forward / qb
    ib = forward / bf_t + ise_t * np.expm1(veb / (p["ne"] * vt))
    return ic + ib, ib


def pnp_veb(p, ie, temp_c):
    """VEB of one unit carrying ie, and its base current (Newton on ln IE)."""
    ie = np.asarray(ie, dtype=float)
    vt = thermal_voltage(temp_c)
    veb = np.full(np.broadcast(ie, vt).shape, 0.65)
    for _ in range(60):
        ie_m, ib = pnp_currents(p, veb, temp_c)
        step = vt * np.log(ie / ie_m) * p["nf"] * 0.9
        veb = veb + np.clip(step, -0.1, 0.1)
        if np.max(np.abs(step)) < 1e-9:
            break
    else:
        raise ModelError("pnp VEB did not converge")
    ie_m, ib = pnp_currents(p, veb, temp_c)
    return veb + ie * p["re"], ib


def fit_pnp(temp_c, ie, veb, ib):
    """Gummel-Poon parameters of the unit from its bench: VEB and IB against IE and T."""
    temp_c, ie, veb, ib = (np.asarray(x, dtype=float) for x in (temp_c, ie, veb, ib))
    if len(ie) < len(PNP_NAMES) or np.any(ie <= 0) or np.any(ib <= 0):
        raise ModelError("pnp bench: too few points or a current that is not positive")

    def unpack(x):
        return dict(zip(PNP_NAMES, x))

    def residual(x):
        p = unpack(x)
        ie_m, ib_m = pnp_currents(p, veb - ie * p["re"], temp_c)
        return np.concatenate([np.log(ie_m / ie), 0.5 * np.log(ib_m / ib)])

    start = [math.log(7e-18), 1.12, 5.0, 1.0, 0.0, 4.0, math.log(18.0), 1.7, math.log(7.7e-16), 1.6, math.log(4e-4), -2e-3, 5.0]
    low = [math.log(1e-20), 0.9, 0.0, 0.9, -1e-3, 1.0, math.log(1.0), -1.0, math.log(1e-19), 1.0, math.log(1e-6), -5e-3, 0.0]
    high = [math.log(1e-14), 1.4, 8.0, 1.2, 1e-3, 100.0, math.log(500.0), 4.0, math.log(1e-12), 3.0, math.log(1.0), 5e-3, 500.0]
    sol = optimize.least_squares(residual, start, bounds=(low, high), x_scale="jac", xtol=1e-14, ftol=1e-14)
    p = unpack(sol.x)
    veb_m, _ = pnp_veb(p, ie, temp_c)
    p["rms_veb_uv"] = float(np.sqrt(np.mean((veb_m - veb) ** 2)) * 1e6)
    p["max_veb_uv"] = float(np.max(np.abs(veb_m - veb)) * 1e6)
    return p


#---- stacks ----------------------------------------------------------------------

def stack_sum(p, level_current, units, temp_c, xti_shift=None):
    """Sum of the four VEBs of an emitter-follower stack fed level_current a level.

    Each level carries its own mirror current plus the base current of the level
    above, which leaves through its emitter node."""
    total = 0.0
    from_above = 0.0
    for level in reversed(range(LEVELS)):
        ie = level_current + from_above
        q = p if xti_shift is None else dict(p, xti=p["xti"] + xti_shift[level])
        veb, ib = pnp_veb(q, ie / units, temp_c)
        total = total + veb
        from_above = ib * units
    return total


def stack_difference(p, current, temp_c, rho=STACK_RATIO, xti_a=None, xti_b=None):
    """TOPA - TOPB with stack B's mirror current, the ratio rho folded in as a log term."""
    ideal = (stack_sum(p, CURRENT_RATIO * current, UNITS_A, temp_c, xti_a)
             - stack_sum(p, current, UNITS_B, temp_c, xti_b))
    return ideal + LEVELS * thermal_voltage(temp_c) * np.log(rho / STACK_RATIO)


def stack_ratio_points(p, temp_c, dv, current):
    """Stack ratio that makes the model's difference equal the core bench's, each point."""
    temp_c, dv, current = (np.asarray(x, dtype=float) for x in (temp_c, dv, current))
    ideal = stack_difference(p, current, temp_c)
    return STACK_RATIO * np.exp((dv - ideal) / (LEVELS * thermal_voltage(temp_c)))


#---- bench figures against temperature and current ------------------------------------

I_REF = 5e-6


class Drift:
    """x(T, I) = x0 exp(a ln(I/5 uA) + b (T - 27) + c (T - 27) ln(I/5 uA)), by least squares."""

    def __init__(self, temp_c, current, value):
        temp_c, current, value = (np.asarray(x, dtype=float) for x in (temp_c, current, value))
        if np.any(value <= 0):
            raise ModelError("a drift fit needs positive values")
        basis = self._basis(temp_c, current)
        self.coef, *_ = np.linalg.lstsq(basis, np.log(value), rcond=None)
        self.x0 = float(np.exp(self.coef[0]))
        self.max_error = float(np.max(np.abs(self(temp_c, current) / value - 1)))

    @staticmethod
    def _basis(temp_c, current):
        dt = np.asarray(temp_c, dtype=float) - TRIM_TEMP
        li = np.log(np.asarray(current, dtype=float) / I_REF)
        dt, li = np.broadcast_arrays(dt, li)
        return np.stack([np.ones_like(dt), li, dt, dt * li], axis=-1)

    def __call__(self, temp_c, current):
        return np.exp(self._basis(temp_c, current) @ self.coef)


#---- resistors -------------------------------------------------------------------

def fit_tc(temp_c, r):
    """R(T) = R(27) (1 + tc1 (T - 27) + tc2 (T - 27)^2) by least squares."""
    dt = np.asarray(temp_c, dtype=float) - TRIM_TEMP
    a = np.vstack([np.ones_like(dt), dt, dt * dt]).T
    c, *_ = np.linalg.lstsq(a, np.asarray(r, dtype=float), rcond=None)
    return c[0], c[1] / c[0], c[2] / c[0]


def with_tc(r27, tc1, tc2, temp_c):
    dt = np.asarray(temp_c, dtype=float) - TRIM_TEMP
    return r27 * (1 + tc1 * dt + tc2 * dt * dt)


#---- the reference -----------------------------------------------------------------

class Offset:
    """Amplifier input offset V(INP) - V(INN) from its bench's grid of T, I and common mode."""

    def __init__(self, temp_c, current, cm, vos):
        temp_c, current, cm, vos = (np.asarray(x, dtype=float) for x in (temp_c, current, cm, vos))
        axes = [np.unique(temp_c), np.unique(np.log(current)), np.unique(cm)]
        shape = tuple(len(a) for a in axes)
        if len(vos) != np.prod(shape):
            raise ModelError("the amplifier bench's grid is not complete")
        grid = np.full(shape, np.nan)
        for t, i, c, v in zip(temp_c, current, cm, vos):
            grid[np.searchsorted(axes[0], t), np.searchsorted(axes[1], np.log(i)), np.searchsorted(axes[2], c)] = v
        if np.any(np.isnan(grid)):
            raise ModelError("the amplifier bench's grid has a hole")
        self.table = interpolate.RegularGridInterpolator(axes, grid, bounds_error=False, fill_value=None)

    def __call__(self, temp_c, current, cm):
        return float(self.table([[temp_c, math.log(current), cm]])[0])


class Reference:
    """VREF = VEB(QC) + k I R2, where I Rtap(code) = TOPA - TOPB + Vos.

    pnp: the unit's fitted parameters; rtap27, rtap_tc (one pair a code), r2_27, r2_tc:
    the ladder bench; rho and k_out (Drift): the core bench; vos (Offset): the amplifier
    bench. A draw (mismatch) scales or shifts them: rtap_scale, r2_scale, rho_scale,
    k_scale, vos, veb_qc, and XTI shifts of stack A and B levels (xti_a, xti_b) and QC."""

    def __init__(self, pnp, rtap27, rtap_tc, r2_27, r2_tc, rho, k_out, vos):
        self.pnp = pnp
        self.rtap27 = np.asarray(rtap27, dtype=float)
        self.rtap_tc = np.asarray(rtap_tc, dtype=float)
        self.r2_27 = r2_27
        self.r2_tc = r2_tc
        self.rho = rho
        self.k_out = k_out
        self.vos = vos

    def rtap(self, code, temp_c):
        return with_tc(self.rtap27[code], *self.rtap_tc[code], temp_c)

    def r2(self, temp_c):
        return with_tc(self.r2_27, *self.r2_tc, temp_c)

    def current(self, code, temp_c, draw=None):
        """Stack B's mirror current I where the loop balances."""
        d = draw or {}
        rtap = self.rtap(code, temp_c) * d.get("rtap_scale", 1.0)

        def balance(i):
            rho = self.rho(temp_c, i) * d.get("rho_scale", 1.0)
            dv = stack_difference(self.pnp, i, temp_c, rho, d.get("xti_a"), d.get("xti_b"))
            topa = stack_sum(self.pnp, CURRENT_RATIO * i, UNITS_A, temp_c)
            return i * rtap - dv - self.vos(temp_c, i, topa) - d.get("vos", 0.0)

        return optimize.brentq(balance, 0.5e-6, 30e-6, xtol=1e-15)

    def vref(self, code, temp_c, draw=None):
        d = draw or {}
        i = self.current(code, temp_c, d)
        i_out = self.k_out(temp_c, i) * d.get("k_scale", 1.0) * i
        q = self.pnp if "xti_qc" not in d else dict(self.pnp, xti=self.pnp["xti"] + d["xti_qc"])
        veb_qc, _ = pnp_veb(q, i_out / UNITS_QC, temp_c)
        return float(veb_qc + d.get("veb_qc", 0.0) + i_out * self.r2(temp_c) * d.get("r2_scale", 1.0))

    def trim(self, draw=None, temp_c=TRIM_TEMP):
        """Code whose VREF is nearest 1.200 V at the trim temperature, and every code's VREF."""
        values = np.array([self.vref(c, temp_c, draw) for c in CODES])
        return nearest_code(values), values


#---- codes ---------------------------------------------------------------------------

def nearest_code(values, target=VREF_TARGET):
    """The code whose value is nearest the target; values must rise with the code."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) != len(CODES) or not np.all(np.isfinite(values)):
        raise ModelError("a VREF for each of the 32 codes is needed")
    if np.any(np.diff(values) <= 0):
        raise ModelError("VREF does not rise with the code")
    return int(np.argmin(np.abs(values - target)))


def box_tempco_ppm(temps, values):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    at_trim = values[np.argmin(np.abs(temps - TRIM_TEMP))]
    return (values.max() - values.min()) / (at_trim * (temps.max() - temps.min())) * 1e6
