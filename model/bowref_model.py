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
        t, li, c = np.broadcast_arrays(np.asarray(temp_c, dtype=float), np.log(current), np.asarray(cm, dtype=float))
        return self.table(np.stack([t, li, c], axis=-1).reshape(-1, 3)).reshape(t.shape)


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
        code = np.asarray(code)
        return with_tc(self.rtap27[code], self.rtap_tc[code, 0], self.rtap_tc[code, 1], temp_c)

    def r2(self, temp_c):
        return with_tc(self.r2_27, *self.r2_tc, temp_c)

    def current(self, code, temp_c, draw=None):
        """Stack B's mirror current I where the loop balances (Newton, one a draw)."""
        d = draw or {}
        rtap = self.rtap(code, temp_c) * d.get("rtap_scale", 1.0)

        def balance(i):
            rho = self.rho(temp_c, i) * d.get("rho_scale", 1.0)
            dv = stack_difference(self.pnp, i, temp_c, rho, d.get("xti_a"), d.get("xti_b"))
            topa = stack_sum(self.pnp, CURRENT_RATIO * i, UNITS_A, temp_c)
            return i * rtap - dv - self.vos(temp_c, i, topa) - d.get("vos", 0.0)

        i = np.broadcast_to(0.33 / rtap, np.shape(balance(0.33 / rtap))).astype(float)
        for _ in range(40):
            f = balance(i)
            slope = (balance(i * (1 + 1e-6)) - f) / (i * 1e-6)
            step = f / slope
            i = np.clip(i - step, 0.2 * i, 5 * i)
            if np.max(np.abs(step / i)) < 1e-11:
                return i
        raise ModelError("the loop's current did not converge")

    def vref(self, code, temp_c, draw=None):
        d = draw or {}
        i = self.current(code, temp_c, d)
        i_out = self.k_out(temp_c, i) * d.get("k_scale", 1.0) * i
        q = self.pnp if "xti_qc" not in d else dict(self.pnp, xti=self.pnp["xti"] + d["xti_qc"])
        veb_qc, _ = pnp_veb(q, i_out / UNITS_QC, temp_c)
        v = veb_qc + d.get("veb_qc", 0.0) + i_out * self.r2(temp_c) * d.get("r2_scale", 1.0)
        return float(v) if np.ndim(v) == 0 else v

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


#---- noise ---------------------------------------------------------------------------

Q = 1.602176634e-19
K_B = 1.380649e-23


class Density:
    """A noise density from its bench against bias and frequency, read in log-log."""

    def __init__(self, bias, freq, psd):
        bias, freq, psd = (np.asarray(x, dtype=float) for x in (bias, freq, psd))
        self.biases = np.unique(bias)
        self.freq = np.unique(freq)
        if np.any(psd <= 0) or len(psd) != len(self.biases) * len(self.freq) or len(self.biases) < 2:
            raise ModelError("a noise bench's grid is incomplete or holds a density that is not positive")
        order = np.lexsort((freq, bias))
        self.log_psd = np.log(psd[order]).reshape(len(self.biases), len(self.freq))

    def __call__(self, current):
        """The density over the bench's frequencies at this bias (linear in log bias)."""
        x = np.log(current)
        lb = np.log(self.biases)
        k = int(np.clip(np.searchsorted(lb, x) - 1, 0, len(lb) - 2))
        w = (x - lb[k]) / (lb[k + 1] - lb[k])
        return np.exp((1 - w) * self.log_psd[k] + w * self.log_psd[k + 1])


def vref_noise(ref, code, temp_c, unit40, unit80, amp, pnp):
    """VREF noise density over the benches' frequencies, and each source's share.

    The loop holds I Rtap = TOPA - TOPB + Vos, so every voltage in that sum reaches
    VREF through gain = k (R2 + rQC) / Rtap; R2, QC and MOUT reach it directly. The
    B4 branch's noise is cancelled in the ladder by G, which moves MOUT k times as far.
    A stack's bottom junction gives its whole VEB noise (the pnp bench's); in the
    junctions above it the base flicker current returns through the emitter below,
    whose VEB moves the other way, so only their collector shot noise remains."""
    i = float(ref.current(code, temp_c))
    k = float(ref.k_out(temp_c, i))
    vt = float(thermal_voltage(temp_c))
    four_kt = 4 * K_B * (temp_c + KELVIN)
    r_qc = ref.pnp["nf"] * vt / (k * i)
    out = float(ref.r2(temp_c)) + r_qc
    gain = k * out / float(ref.rtap(code, temp_c))
    flat = np.ones_like(amp.freq)
    shot = 2 * Q * vt * vt
    sources = {
        "amplifier": gain ** 2 * amp(i),
        "Rtap": gain ** 2 * four_kt * float(ref.rtap(code, temp_c)) * flat,
        "stack A junctions": gain ** 2 * (pnp(CURRENT_RATIO * i / UNITS_A) / UNITS_A
                                          + (LEVELS - 1) * shot / (CURRENT_RATIO * i)),
        "stack B junctions": gain ** 2 * (pnp(i / UNITS_B) / UNITS_B + (LEVELS - 1) * shot / i),
        "stack A branches": gain ** 2 * LEVELS * CURRENT_RATIO * unit40(i) * (vt / (CURRENT_RATIO * i)) ** 2,
        "stack B branches": gain ** 2 * (LEVELS - 1) * unit40(i) * (vt / i) ** 2,
        "B4 branch": (k * out) ** 2 * unit80(i),
        "MOUT": out ** 2 * CURRENT_RATIO * unit80(i),
        "R2": four_kt * float(ref.r2(temp_c)) * flat,
        "QC junctions": pnp(k * i / UNITS_QC) / UNITS_QC,
    }
    return amp.freq, sources


def integrated_uv(freq, psd):
    """rms over the frequencies given, integrated on a log grid."""
    return float(np.sqrt(np.trapezoid(psd * freq, np.log(freq))) * 1e6)


#---- mismatch ------------------------------------------------------------------------

# XTI sigma a unit: the reference card's documented draw, and the combined card's, whose
# XTI is 5 (1 + mm_is) with mm_is of sigma 0.13 x 1.662e-2
XTI_SIGMA_UNIT = 0.3
XTI_SIGMA_KIT = 5 * 0.13 * 1.662e-2
GROUPS = ("stack A", "stack B", "QC", "blocks")


def draw_mismatch(rng, n, sigma, groups=GROUPS, xti_sigma=XTI_SIGMA_UNIT):
    """n mismatch draws: the block benches' sigmas, and each junction's XTI with xti_sigma
    a unit (parallel units average their draws)."""
    zero = np.zeros(n)
    blocks = "blocks" in groups
    return {
        "rho_scale": np.exp(rng.normal(0, sigma["ln_rho"], n)) if blocks else zero + 1,
        "k_scale": 1 + rng.normal(0, sigma["k_rel"], n) if blocks else zero + 1,
        "r2_scale": 1 + rng.normal(0, sigma["r2_rtap_rel"], n) if blocks else zero + 1,
        "vos": rng.normal(0, sigma["vos_v"], n) if blocks else zero,
        "veb_qc": rng.normal(0, sigma["veb_qc_v"], n) if blocks else zero,
        "xti_a": rng.normal(0, xti_sigma / math.sqrt(UNITS_A), (LEVELS, n)) * ("stack A" in groups),
        "xti_b": rng.normal(0, xti_sigma / math.sqrt(UNITS_B), (LEVELS, n)) * ("stack B" in groups),
        "xti_qc": rng.normal(0, xti_sigma / math.sqrt(UNITS_QC), n) * ("QC" in groups),
    }


def search_codes(ref, draw, step_v):
    """Each draw's code nearest 1.200 V at 27 C: a jump from code 16 by the nominal step,
    then the better of the code and its two neighbours."""
    v16 = ref.vref(np.full(len(draw["vos"]), 16), TRIM_TEMP, draw)
    guess = np.clip(16 + np.rint((VREF_TARGET - v16) / step_v), 0, 31).astype(int)
    candidates = [np.clip(guess + k, 0, 31) for k in (-1, 0, 1)]
    values = np.array([ref.vref(c, TRIM_TEMP, draw) for c in candidates])
    best = np.argmin(np.abs(values - VREF_TARGET), axis=0)
    pick = np.arange(len(v16))
    return np.array(candidates)[best, pick], values[best, pick], v16


def monte_carlo(ref, rng, n, sigma, groups=GROUPS, xti_sigma=XTI_SIGMA_UNIT):
    """Untrimmed error, trim code, trimmed error and box tempco of n draws."""
    draw = draw_mismatch(rng, n, sigma, groups, xti_sigma)
    _, nominal = ref.trim()
    step = float(nominal[17] - nominal[16])
    codes, trimmed, untrimmed = search_codes(ref, draw, step)
    sweep = np.array([ref.vref(codes, t, draw) for t in TEMPS])
    at_trim = sweep[np.searchsorted(TEMPS, TRIM_TEMP)]
    tempco = (sweep.max(axis=0) - sweep.min(axis=0)) / (at_trim * (TEMPS[-1] - TEMPS[0])) * 1e6
    return {"untrimmed_mv": (untrimmed - VREF_TARGET) * 1e3, "code": codes,
            "trimmed_mv": (trimmed - VREF_TARGET) * 1e3, "tempco_ppm": tempco}


#---- tester procedure ----------------------------------------------------------------

def tester_code(vref_v, temp_c, code_in_use, step_v, slope_v_per_c):
    """Trim code from VREF measured on its pin at temp_c with code_in_use applied:
    the reading is taken to 27 C along the nominal slope, then moved by whole steps."""
    at_trim = vref_v - slope_v_per_c * (temp_c - TRIM_TEMP)
    if not (math.isfinite(at_trim) and step_v > 0):
        raise ModelError("the tester's reading or the step is not usable")
    code = code_in_use + int(round((VREF_TARGET - at_trim) / step_v))
    if not 0 <= code <= 31:
        raise ModelError(f"VREF {vref_v * 1e3:.2f} mV needs code {code}, outside 0 to 31")
    return code
