import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
WINDOW_CYCLES = 8192
CLOCK_HZ = 32e6
FRACTION_BITS = 14

# MOS reference window as fractions of vdd, 0.2 V wide at 3.3 V, as python3 -m jelcal.calibration_report run
# chooses it
WINDOW = (0.595, 0.595 + 0.2 / 3.3)


class CalibrationError(Exception):
    pass


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CalibrationError(f"{name} must be a positive number, not {value!r}")


def _delay(delay: float) -> None:
    if not (isinstance(delay, (int, float)) and math.isfinite(delay) and delay >= 0):
        raise CalibrationError(f"delay must be zero or positive, not {delay!r}")


# period T = 2 (C (V2 - V1) / I_B + 2 t_d), and each variable from the others

def period(cap: float, window: float, current: float, delay: float = 0.0) -> float:
    _positive(cap=cap, window=window, current=current)
    _delay(delay)
    return 2 * (cap * window / current + 2 * delay)


def _ramp(period_s: float, delay: float) -> float:
    _positive(period=period_s)
    _delay(delay)
    ramp = period_s / 2 - 2 * delay
    if ramp <= 0:
        raise CalibrationError(f"a period of {period_s:g} s is not longer than four loop delays of {delay:g} s")
    return ramp


def cap_from_period(period_s: float, window: float, current: float, delay: float = 0.0) -> float:
    _positive(window=window, current=current)
    return _ramp(period_s, delay) * current / window


def current_from_period(period_s: float, cap: float, window: float, delay: float = 0.0) -> float:
    _positive(cap=cap, window=window)
    return cap * window / _ramp(period_s, delay)


def window_from_period(period_s: float, cap: float, current: float, delay: float = 0.0) -> float:
    _positive(cap=cap, current=current)
    return _ramp(period_s, delay) * current / cap


def delay_from_period(period_s: float, cap: float, window: float, current: float) -> float:
    _positive(period=period_s, cap=cap, window=window, current=current)
    delay = (period_s / 2 - cap * window / current) / 2
    if delay < 0:
        raise CalibrationError(f"a period of {period_s:g} s is shorter than the ramps alone")
    return delay


def delay_ratio_error(k: float, ramp: float, delay: float) -> float:
    """Relative error of T_MIM / T_MOS against k from the loop delay alone; ramp is the MOS half period
    without delay."""
    _positive(k=k, ramp=ramp)
    _delay(delay)
    return 2 * delay * (1 - k) / (k * (ramp + 2 * delay))


# counts over the window

def count(period_s: float, cycles: int = WINDOW_CYCLES, clock_hz: float = CLOCK_HZ) -> int:
    _positive(period=period_s, cycles=cycles, clock=clock_hz)
    # a period that fits the window a whole number of times must not lose a count to rounding
    return math.floor(cycles / clock_hz / period_s * (1 + 1e-12))


def count_ratio(count_mos: int, count_mim: int) -> float:
    """COUNT_MOS / COUNT_MIM, which estimates C_MIM / C_MOS."""
    for name, value in (("COUNT_MOS", count_mos), ("COUNT_MIM", count_mim)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CalibrationError(f"{name} must be a whole count of at least 1, not {value!r}")
    return count_mos / count_mim


def quantization_pct(count_mim: int, count_mos: int) -> float:
    count_ratio(count_mos, count_mim)
    return 100 * (1 / count_mim + 1 / count_mos)


# ACM gate capacitance, eq. (21) to (23), with V_S = V_D = 0

def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def inversion(gate: np.ndarray, vt0: float, slope: float, phit: float) -> np.ndarray:
    """q = sqrt(1 + IF) - 1 from eq. (22), which reads q + ln(q) = (V_G - V_T0) / (n phi_t) + 1."""
    target = (np.asarray(gate, dtype=float) - vt0) / (slope * phit) + 1
    q = np.where(target > 1, target - np.log(np.maximum(target, 1.0)), np.exp(np.minimum(target, 1.0)))
    for _ in range(50):
        step = (q + np.log(q) - target) / (1 + 1 / q)
        q = np.maximum(q - step, q * 1e-3)
    return q


def acm_shape(gate: np.ndarray, vt0: float, slope: float, phit: float) -> np.ndarray:
    """C_gate / C_ox from eq. (21)."""
    q = inversion(gate, vt0, slope, phit)
    return (slope - 1) / slope + q / (1 + q) / slope


@dataclass(frozen=True)
class Fit:
    cox: float
    vt0: float
    slope: float
    phit: float
    low: float
    high: float
    rms_pct: float
    worst_pct: float

    def cap(self, gate) -> np.ndarray:
        return self.cox * acm_shape(gate, self.vt0, self.slope, self.phit)


FIT_START = 0.75
VT_RANGE = (-0.5, 2.0)
SLOPE_RANGE = (1.0, 4.0)


def _residual(bias: np.ndarray, cap: np.ndarray, vts: np.ndarray, slopes: np.ndarray, phit: float):
    shape = acm_shape(bias[:, None, None], vts[None, :, None], slopes[None, None, :], phit)
    cox = (shape * cap[:, None, None]).sum(0) / (shape * shape).sum(0)
    rms = np.sqrt(np.mean((cox * shape / cap[:, None, None] - 1) ** 2, axis=0))
    return rms, cox


def fit_acm(bias, cap, temp_c: float) -> Fit:
    """Least-squares fit of C_ox, V_T0 and n over the biases where C_gate has passed FIT_START of its
    highest value, which is the inversion side of the C-V curve that the window lies on."""
    bias = np.asarray(bias, dtype=float)
    cap = np.asarray(cap, dtype=float)
    if bias.ndim != 1 or bias.shape != cap.shape or len(bias) < 5:
        raise CalibrationError("the C-V fit needs at least five (bias, capacitance) pairs")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(cap)) and np.all(cap > 0)):
        raise CalibrationError("the C-V data hold a value that is not a positive finite number")
    if np.any(np.diff(bias) <= 0):
        raise CalibrationError("the C-V biases must rise")
    first = int(np.argmax(cap >= FIT_START * cap.max()))
    bias, cap = bias[first:], cap[first:]
    if len(bias) < 5:
        raise CalibrationError("fewer than five C-V points lie in inversion")
    phit = thermal_voltage(temp_c)

    vts = np.arange(VT_RANGE[0], VT_RANGE[1] + 1e-9, 0.02)
    slopes = np.arange(SLOPE_RANGE[0] + 0.02, SLOPE_RANGE[1] + 1e-9, 0.05)
    step_vt, step_slope = 0.02, 0.05
    for _ in range(8):
        rms, cox = _residual(bias, cap, vts, slopes, phit)
        i, j = np.unravel_index(np.argmin(rms), rms.shape)
        vt0, slope = vts[i], slopes[j]
        step_vt, step_slope = step_vt / 4, step_slope / 4
        vts = vt0 + step_vt * np.arange(-8, 9)
        slopes = np.maximum(slope + step_slope * np.arange(-8, 9), SLOPE_RANGE[0] + 1e-4)
    at_edge = not (VT_RANGE[0] + 0.05 < vt0 < VT_RANGE[1] - 0.05 and SLOPE_RANGE[0] + 0.03 < slope < SLOPE_RANGE[1] - 0.05)
    if at_edge:
        raise CalibrationError(f"the C-V fit ran to the edge of its range (V_T0 = {vt0:.3f} V, n = {slope:.3f})")
    fitted = Fit(float(cox[i, j]), float(vt0), float(slope), phit, float(bias[0]), float(bias[-1]), 0.0, 0.0)
    error = fitted.cap(bias) / cap - 1
    return Fit(fitted.cox, fitted.vt0, fitted.slope, phit, fitted.low, fitted.high,
               float(100 * np.sqrt(np.mean(error ** 2))), float(100 * np.abs(error).max()))


# error of eq. (24) to (26): T_MIM from the mean of the end capacitances against T_MOS from the integral

def window_error_pct(capacitance, v1: float, v2: float, points: int = 201) -> float:
    if not v2 > v1:
        raise CalibrationError(f"the window's top {v2:g} V must lie above its bottom {v1:g} V")
    if points < 3 or points % 2 == 0:
        raise CalibrationError("Simpson's rule needs an odd number of points, at least 3")
    volts = np.linspace(v1, v2, points)
    cap = np.asarray(capacitance(volts), dtype=float)
    weights = np.ones(points)
    weights[1:-1:2], weights[2:-1:2] = 4, 2
    t_mos = (v2 - v1) / (points - 1) / 3 * float(weights @ cap)
    t_mim = (cap[0] + cap[-1]) / 2 * (v2 - v1)
    return 100 * abs(t_mim / t_mos - 1)


# compensation bank, eq. (1) to (3), with C_nom = 1

@dataclass(frozen=True)
class Bank:
    epsilon: float
    k_max: float
    nominal: float
    steps: tuple[float, ...]

    @property
    def codes(self) -> int:
        return 2 ** len(self.steps)

    def total(self, code: int) -> float:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < self.codes:
            raise CalibrationError(f"code {code!r} is outside 0 to {self.codes - 1}")
        return self.nominal + sum(step for bit, step in enumerate(self.steps) if code >> bit & 1)

    def thresholds(self) -> list[float]:
        """k at which the code steps from s - 1 to s, for s = 1 to the last code."""
        return [(1 - self.epsilon) / self.total(code - 1) for code in range(1, self.codes)]

    def code(self, k: float) -> int:
        _positive(k=k)
        return sum(1 for threshold in self.thresholds() if k < threshold)

    def error(self, k: float) -> float:
        return abs(k * self.total(self.code(k)) - 1)

    def range(self) -> tuple[float, float]:
        return (1 - self.epsilon) / self.total(self.codes - 1), self.k_max


def make_bank(epsilon: float = 0.02, k_max: float = 1.15, bits: int = 3) -> Bank:
    _positive(epsilon=epsilon, k_max=k_max, bits=bits)
    if not epsilon < 1 or not k_max > 1:
        raise CalibrationError("epsilon must lie under 1 and k_max over 1")
    nominal = (1 + epsilon) / k_max
    steps = tuple(epsilon * (1 + epsilon) / k_max * 2 ** n / (1 - epsilon) ** n for n in range(1, bits + 1))
    return Bank(epsilon, k_max, nominal, steps)


PAPER_BANK = {"nominal": 0.8872, "C1": 0.0368, "C2": 0.0751, "C3": 0.1534}


def fixed_thresholds(bank: Bank, bits: int = FRACTION_BITS) -> list[int]:
    return [round(threshold * 2 ** bits) for threshold in bank.thresholds()]


def code_from_counts(count_mos: int, count_mim: int, fixed: list[int], bits: int = FRACTION_BITS) -> int:
    """The bank code as the count logic forms it: COUNT_MOS < K_s COUNT_MIM for each threshold, with no divider."""
    count_ratio(count_mos, count_mim)
    return sum(1 for threshold in fixed if count_mos * 2 ** bits < threshold * count_mim)


# filter prototype and switch sizing, eq. (8), (10) and (16)

def chebyshev(order: int, ripple_db: float) -> list[float]:
    """Low-pass prototype values g_1 to g_n of an equal-ripple ladder, normalised to its ripple edge."""
    _positive(order=order, ripple=ripple_db)
    beta = math.log(1 / math.tanh(ripple_db / (40 / math.log(10))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    return g


def ripple_edge(f_3db: float, order: int, ripple_db: float) -> float:
    """The ripple-edge frequency of an equal-ripple low-pass whose 3 dB point is f_3db."""
    ripple = math.sqrt(10 ** (ripple_db / 10) - 1)
    return f_3db / math.cosh(math.acosh(1 / ripple) / order)


def largest_shunt_cap(order: int = 5, ripple_db: float = 0.5, f_3db: float = 4.8e9, r0: float = 50.0) -> float:
    """The largest shunt capacitor of the ladder that starts with a shunt capacitor, scaled to r0 and f_3db."""
    g = chebyshev(order, ripple_db)
    omega = 2 * math.pi * ripple_edge(f_3db, order, ripple_db)
    return max(g[0::2]) / (omega * r0)


def switch_widths(bank: Bank, c_nom: float, k_r: float, q: float, f: float, k_min: float) -> list[float]:
    """Widths with r_i / W_i equal for every switch and Q of eq. (8) equal to q; k_r in ohm um, widths in um."""
    _positive(c_nom=c_nom, k_r=k_r, q=q, f=f, k_min=k_min)
    ratios = list(bank.steps)
    omega = 2 * math.pi * f
    per_width = (bank.nominal + sum(ratios)) / (omega * k_min * c_nom * k_r * q * sum(ratios))
    return [ratio / per_width for ratio in ratios]


def switch_q(bank: Bank, c_nom: float, k_r: float, widths: list[float], f: float, k_min: float) -> float:
    """Eq. (8): the Q of the bank with every switch on."""
    ratios = list(bank.steps)
    omega = 2 * math.pi * f
    loss = sum(ratio ** 2 / width for ratio, width in zip(ratios, widths))
    return (bank.nominal + sum(ratios)) / (omega * k_min * c_nom * k_r * loss)


def off_error(bank: Bank, c_nom: float, k_c: float, widths: list[float], k_max: float) -> float:
    """Eq. (10): the capacitance that the switches' drains add with every switch off, relative to C_nom;
    k_c in F/um."""
    _positive(c_nom=c_nom, k_c=k_c, k_max=k_max)
    return sum(k_max * ratio / (1 + k_max * ratio * c_nom / (k_c * width)) for ratio, width in zip(bank.steps, widths))


def q_for_off_error(bank: Bank, k_r: float, k_c: float, f: float, k_min: float, k_max: float, target: float) -> float:
    """The Q at f for which eq. (14), with widths by eq. (16), gives an off error of target."""
    _positive(k_r=k_r, k_c=k_c, f=f, k_min=k_min, k_max=k_max, target=target)
    steps = sum(bank.steps)
    if target >= steps * k_max:
        raise CalibrationError(f"an off error of {target:g} is above the bank's own {steps * k_max:g}")
    scale = k_max / k_min * (bank.nominal + steps) / (steps * k_c * 2 * math.pi * f * k_r)
    return scale / (steps * k_max / target - 1)
