import dataclasses
import math

import numpy as np

DAC_CODES = 1024
FRACTION_BITS = 10
LEVEL_MAX = (1 << (FRACTION_BITS + 10)) - 1
FINE_BITS = 3          # the DAC word's fine bits, of 1/2, 1/4 and 1/8 LSB
MODULATOR_BITS = 6


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _nonnegative(name, value):
    number = _finite(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return number


def _increasing(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} needs at least two points")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


class Ring:
    """Tuning chain of the oscillator: DAC, fine transconductor and ring.

    I_ring = i_base + I_dac(code) + I_fine(vp - vmid), f = F(I_ring).
    Measured points are resampled onto uniform grids (vp in volts, F in
    log-log) so the jitted loop interpolates without a search. A power law
    is exact under log-log interpolation.
    """

    GRID = 2048

    def __init__(self, i_base, dac_current, vp_points, fine_points, current_points, frequency_points):
        self.i_base = _nonnegative("i_base", i_base)

        dac = np.asarray(dac_current, dtype=float)
        if dac.shape != (DAC_CODES,):
            raise ValueError(f"dac_current needs {DAC_CODES} codes, got shape {dac.shape}")
        if not np.all(np.isfinite(dac)) or np.any(dac < 0):
            raise ValueError("dac_current must be finite and not negative")
        self.dac_current = dac

        vp = _increasing("vp_points", vp_points)
        fine = np.asarray(fine_points, dtype=float)
        if fine.shape != vp.shape or not np.all(np.isfinite(fine)):
            raise ValueError("fine_points must match vp_points and be finite")
        self.vp_grid = np.linspace(vp[0], vp[-1], self.GRID)
        self.fine_grid = np.interp(self.vp_grid, vp, fine)
        self.vp_start = float(self.vp_grid[0])
        self.vp_step = float(self.vp_grid[1] - self.vp_grid[0])

        current = _increasing("current_points", current_points)
        frequency = np.asarray(frequency_points, dtype=float)
        if frequency.shape != current.shape or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise ValueError("frequency_points must match current_points and be positive")
        if current[0] <= 0:
            raise ValueError("current_points must be positive")
        log_current = np.log(current)
        self.log_current_grid = np.linspace(log_current[0], log_current[-1], self.GRID)
        self.log_frequency_grid = np.interp(self.log_current_grid, log_current, np.log(frequency))
        self.log_current_start = float(self.log_current_grid[0])
        self.log_current_step = float(self.log_current_grid[1] - self.log_current_grid[0])

    def dac(self, code):
        code = np.asarray(code, dtype=float)
        return np.interp(code, np.arange(DAC_CODES), self.dac_current)

    def word_current(self, fine_bits=FINE_BITS):
        """DAC current of every word of 10 + fine_bits bits.

        The fine bits weigh 1/2, 1/4, ... of the local LSB, the step to the next code
        (the step below at the top), since the fine segment's own weights are not measured.
        """
        fine_bits = fine_bits_checked(fine_bits)
        lsb = np.diff(self.dac_current)
        lsb = np.append(lsb, lsb[-1])
        steps = np.arange(1 << fine_bits) / (1 << fine_bits)
        return (self.dac_current[:, None] + lsb[:, None] * steps[None, :]).ravel()

    def fine(self, vp):
        return np.interp(vp, self.vp_grid, self.fine_grid)

    def current(self, code, vp=0.0):
        return self.i_base + self.dac(code) + self.fine(vp)

    def frequency_at_current(self, current):
        return np.exp(np.interp(np.log(current), self.log_current_grid, self.log_frequency_grid))

    def frequency(self, code, vp=0.0):
        """f(code, vp) with vp measured from vmid; code may be fractional."""
        return self.frequency_at_current(self.current(code, vp))

    def alpha(self, code, vp=0.0):
        """d ln f / d ln I_ring, by a central difference on the fitted curve."""
        current = self.current(code, vp)
        ratio = 1.0 + 1e-3
        up = self.frequency_at_current(current * ratio)
        down = self.frequency_at_current(current / ratio)
        return float(np.log(up / down) / (2.0 * np.log(ratio)))

    def conductance(self, vp=0.0):
        """dI_fine / dvp (1/R_g), by a central difference."""
        step = 1e-3
        return float((self.fine(vp + step) - self.fine(vp - step)) / (2.0 * step))

    def lock_code(self, target):
        """Fractional DAC code that puts the ring at target with vp at vmid."""
        codes = np.arange(DAC_CODES)
        frequency = self.frequency(codes, 0.0)
        if np.any(np.diff(frequency) <= 0):
            raise ValueError("ring frequency must rise with the DAC code")
        if not frequency[0] <= target <= frequency[-1]:
            raise ValueError(
                f"target {target / 1e6:.2f} MHz is outside the DAC range "
                f"{frequency[0] / 1e6:.2f} to {frequency[-1] / 1e6:.2f} MHz")
        return float(np.interp(target, frequency, codes))


def parametric_ring(f_lock, alpha=0.9, lock_code=512, i_base=115e-6, dac_lsb=68e-9,
                    i_fine0=50e-6, r_g=3.2e3):
    """Ring with f = f_lock * (I_ring / I_lock)^alpha, I_lock at lock_code and vmid.

    The fine transconductor is linear, I_fine = i_fine0 + vp / r_g, and
    clips at zero and at twice i_fine0 like a degenerated pair.
    """
    f_lock = _positive("f_lock", f_lock)
    alpha = _positive("alpha", alpha)
    r_g = _positive("r_g", r_g)
    i_fine0 = _positive("i_fine0", i_fine0)
    dac_lsb = _positive("dac_lsb", dac_lsb)
    lock_code = _finite("lock_code", lock_code)
    if not 0 <= lock_code <= DAC_CODES - 1:
        raise ValueError(f"lock_code must lie in 0..{DAC_CODES - 1}, got {lock_code}")

    dac = dac_lsb * np.arange(DAC_CODES)
    swing = i_fine0 * r_g
    vp = np.linspace(-2.0 * swing, 2.0 * swing, 401)
    fine = np.clip(i_fine0 + vp / r_g, 0.0, 2.0 * i_fine0)

    i_lock = i_base + dac_lsb * lock_code + i_fine0
    current = np.geomspace(0.2 * i_lock, 3.0 * i_lock, 64)
    frequency = f_lock * (current / i_lock) ** alpha
    return Ring(i_base, dac, vp, fine, current, frequency)


@dataclasses.dataclass
class Params:
    """Loop parameters in SI units; vp is measured from vmid."""

    ring: Ring
    r_p: float                  # ohm, pump load to vmid
    c_r: float                  # F, ripple capacitor across r_p
    f_ref: float = 40e6
    n_div: int = 16
    icp_ratio: float = 0.1      # I_cp / I_ring when the pump tracks the ring
    icp_fixed: float = 0.0      # A, a fixed pump current when nonzero
    dn_mismatch: float = 0.0    # I_dn / I_up - 1
    pfd_reset: float = 150e-12  # s
    bb_offset: float = 0.0      # s, divider lag at which early flips
    ki_pull: float = 1 / 16
    ki_track: float = 1 / 16
    balance_window: int = 8     # lock declared within this many early decisions of half a window
    far_window: int = 4         # a window this close to all one way counts towards losing lock
    integral: bool = True
    ring_jitter: float = 0.0    # s rms, ring period jitter (white FM)
    ref_jitter: float = 0.0     # s rms, reference edge jitter
    seed: int = 1
    fine_bits: int = FINE_BITS  # 0 for the 10-bit DAC word of the first cut
    line_pole: float = 0.0      # Hz, the ring's line filters, open while lock is flagged; 0 for none
    line_fast: float = 0.0      # share of a tuning-current change that reaches the ring past the filters
    fine_fast: float = 0.0      # fine current's fast path past the filters, as a share of its full gain
    open_step: float = 0.0      # df/f that the ring takes as the lines open (the shorts' charge), measured

    def __post_init__(self):
        if not isinstance(self.ring, Ring):
            raise ValueError("ring must be a Ring")
        self.r_p = _positive("r_p", self.r_p)
        self.c_r = _positive("c_r", self.c_r)
        self.f_ref = _positive("f_ref", self.f_ref)
        if isinstance(self.n_div, bool) or int(self.n_div) != self.n_div or not 13 <= self.n_div <= 18:
            raise ValueError(f"n_div must be an integer in 13..18, got {self.n_div!r}")
        self.n_div = int(self.n_div)
        self.icp_ratio = _positive("icp_ratio", self.icp_ratio)
        self.icp_fixed = _nonnegative("icp_fixed", self.icp_fixed)
        self.dn_mismatch = _finite("dn_mismatch", self.dn_mismatch)
        if abs(self.dn_mismatch) >= 0.5:
            raise ValueError(f"dn_mismatch must be within +-0.5, got {self.dn_mismatch}")
        self.pfd_reset = _nonnegative("pfd_reset", self.pfd_reset)
        if self.pfd_reset >= 0.25 / self.f_ref:
            raise ValueError("pfd_reset must be well under a reference period")
        self.bb_offset = _finite("bb_offset", self.bb_offset)
        for name in ("ki_pull", "ki_track"):
            setattr(self, name, ki_checked(name, getattr(self, name)))
        for name in ("balance_window", "far_window"):
            value = getattr(self, name)
            if isinstance(value, bool) or int(value) != value or not 0 <= value <= 15:
                raise ValueError(f"{name} must be a 4-bit register value, got {value!r}")
            setattr(self, name, int(value))
        self.integral = bool(self.integral)
        self.ring_jitter = _nonnegative("ring_jitter", self.ring_jitter)
        self.ref_jitter = _nonnegative("ref_jitter", self.ref_jitter)
        if int(self.seed) != self.seed:
            raise ValueError(f"seed must be an integer, got {self.seed!r}")
        self.seed = int(self.seed)
        self.fine_bits = fine_bits_checked(self.fine_bits)
        self.line_pole = _nonnegative("line_pole", self.line_pole)
        if self.line_pole >= 0.05 * self.f_ref:
            raise ValueError("line_pole must lie well below the reference")
        for name in ("line_fast", "fine_fast"):
            value = _nonnegative(name, getattr(self, name))
            if value > 1.5:
                raise ValueError(f"{name} must lie within 0..1.5, got {value}")
            setattr(self, name, value)
        if self.line_fast > 1.0:
            raise ValueError(f"line_fast is a share, got {self.line_fast}")
        self.open_step = _finite("open_step", self.open_step)
        if abs(self.open_step) >= 0.01:
            raise ValueError(f"open_step must lie within +-1% of f, got {self.open_step}")

    @property
    def f_out(self):
        return self.n_div * self.f_ref

    @property
    def ripple_pole(self):
        """Hz, the pole of r_p with c_r."""
        return 1.0 / (2.0 * math.pi * self.r_p * self.c_r)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def fine_bits_checked(value):
    """Fine bits of the DAC word: 3 as built, or 0 for the first cut's 10-bit word."""
    if isinstance(value, bool) or value not in (0, FINE_BITS):
        raise ValueError(f"fine_bits must be 0 or {FINE_BITS}, got {value!r}")
    return int(value)


def ki_checked(name, value):
    """Ki in LSB, a power of two from 1/1024 to 1/16 as the accumulator steps it."""
    number = _positive(name, value)
    units = number * (1 << FRACTION_BITS)
    if abs(units - round(units)) > 1e-9 or round(units) not in (1, 2, 4, 8, 16, 32, 64):
        raise ValueError(f"{name} must be a power of two from 1/1024 to 1/16 LSB, got {value!r}")
    return number


def nominal(alpha=0.9, k=0.21, ripple_pole=7e6, n_div=16, f_ref=40e6, lock_code=512,
            i_base=115e-6, dac_lsb=68e-9, i_fine0=50e-6, r_g=3.2e3, icp_ratio=0.1, **options):
    """Parameters with Rp set for gain k at lock_code and Cr for the ripple pole."""
    k = _positive("k", k)
    ripple_pole = _positive("ripple_pole", ripple_pole)
    ring = parametric_ring(n_div * f_ref, alpha, lock_code, i_base, dac_lsb, i_fine0, r_g)
    r_p = rp_for_k(k, alpha, r_g, icp_ratio)
    c_r = 1.0 / (2.0 * math.pi * r_p * ripple_pole)
    return Params(ring=ring, r_p=r_p, c_r=c_r, f_ref=f_ref, n_div=n_div, icp_ratio=icp_ratio, **options)


def rp_for_k(k, alpha, r_g=3.2e3, icp_ratio=0.1):
    """Rp = K * R_g / (alpha * I_cp / I_ring)."""
    return _positive("k", k) * _positive("r_g", r_g) / (_positive("alpha", alpha) * _positive("icp_ratio", icp_ratio))
