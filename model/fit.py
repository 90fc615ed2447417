import math

import numpy as np

from .params import DAC_CODES, Ring

MID_CODE = 512
FULL_CODE = DAC_CODES - 1
BANDS = 16
FINE_LIMIT = 0.15       # V from vmid, where the fine transconductor stops being linear
SEARCH_HALF_STEP = 124  # DAC codes, the logic's half band step


def _log_curve(x_points, y_points, x):
    """y(x) through three or more points, quadratic in log-log inside, straight outside."""
    lx = np.log(np.asarray(x_points, dtype=float))
    ly = np.log(np.asarray(y_points, dtype=float))
    lq = np.log(np.asarray(x, dtype=float))
    if lx.size >= 3:
        coefficients = np.polyfit(lx, ly, 2)
    else:
        coefficients = np.concatenate(([0.0], np.polyfit(lx, ly, 1)))
    inside = np.polyval(coefficients, np.clip(lq, lx[0], lx[-1]))
    slope = np.polyval(np.polyder(coefficients), np.where(lq < lx[0], lx[0], lx[-1]))
    outside = np.where(lq < lx[0], lq - lx[0], np.where(lq > lx[-1], lq - lx[-1], 0.0))
    return np.exp(inside + slope * outside)


class RingFit:
    """Tuning chain and ring over band, DAC code, vp and temperature, from measured points.

    frequency: {(band, code, temp): Hz}, nan where the ring did not run. Every band
    needs its codes at the two end temperatures; a middle temperature may carry fewer
    bands and the mid code only.
    currents: {(code, temp): {"total", "dac", "fine"}} in A with vp at vmid, for every
    code and temperature in frequency.
    fine_curve: (vp offsets in V, fine current in A) at one temperature, vmid included.
    """

    def __init__(self, frequency, currents, fine_curve):
        if not frequency or not currents:
            raise ValueError("no ring or current points")
        self.frequency_points = {(int(b), int(c), float(t)): float(f) for (b, c, t), f in frequency.items()}
        self.currents = {(int(c), float(t)): dict(v) for (c, t), v in currents.items()}
        self.temps = sorted({t for _, _, t in self.frequency_points})
        self.codes = sorted({c for _, c, _ in self.frequency_points})
        if len(self.temps) < 2 or len(self.codes) < 2 or MID_CODE not in self.codes:
            raise ValueError("points need two temperatures and two codes, the mid code included")
        self.ends = (self.temps[0], self.temps[-1])
        for band in range(BANDS):
            for temp in self.ends:
                for code in self.codes:
                    if (band, code, temp) not in self.frequency_points:
                        raise ValueError(f"band {band} has no point at code {code}, {temp:g} C")
        for temp in self.temps:
            for code in self.codes:
                entry = self.currents.get((code, temp))
                if entry is None or not all(k in entry for k in ("total", "dac", "fine")):
                    raise ValueError(f"no tuning currents at code {code}, {temp:g} C")
                if not entry["total"] > 0:
                    raise ValueError(f"tuning current at code {code}, {temp:g} C is not positive")
        for key, value in self.frequency_points.items():
            if not (math.isnan(value) or value > 0):
                raise ValueError(f"frequency at {key} must be positive or nan")

        vp, fine = (np.asarray(a, dtype=float) for a in fine_curve)
        order = np.argsort(vp)
        vp, fine = vp[order], fine[order]
        if vp.size < 2 or vp.shape != fine.shape or not np.any(vp == 0.0) or np.any(np.diff(vp) <= 0):
            raise ValueError("fine_curve needs two or more distinct vp points, vmid included")
        if np.any(np.diff(fine) <= 0):
            raise ValueError("fine current must rise with vp")
        self.fine_vp = vp
        self.fine_delta = fine - fine[vp == 0.0][0]

    # CURRENTS

    def _current_parts(self, temp):
        """(codes, DAC current at them, base current) at a measured temperature."""
        entries = [self.currents[(c, temp)] for c in self.codes]
        dac = np.array([e["dac"] for e in entries])
        base = float(np.mean([e["total"] - e["dac"] - e["fine"] for e in entries]))
        fine0 = float(np.mean([e["fine"] for e in entries]))
        return np.array(self.codes, dtype=float), dac, base, fine0

    def fine_shift(self, vp):
        """Change of the fine current from vmid, linear to FINE_LIMIT and flat beyond."""
        vp = np.clip(np.asarray(vp, dtype=float), -FINE_LIMIT, FINE_LIMIT)
        slope_low = (self.fine_delta[1] - self.fine_delta[0]) / (self.fine_vp[1] - self.fine_vp[0])
        slope_high = (self.fine_delta[-1] - self.fine_delta[-2]) / (self.fine_vp[-1] - self.fine_vp[-2])
        inside = np.interp(vp, self.fine_vp, self.fine_delta)
        below = self.fine_delta[0] + slope_low * (vp - self.fine_vp[0])
        above = self.fine_delta[-1] + slope_high * (vp - self.fine_vp[-1])
        return np.where(vp < self.fine_vp[0], below, np.where(vp > self.fine_vp[-1], above, inside))

    def conductance(self):
        """dI_fine / dvp at vmid (1/R_g)."""
        return float(np.interp(0.0, 0.5 * (self.fine_vp[1:] + self.fine_vp[:-1]),
                               np.diff(self.fine_delta) / np.diff(self.fine_vp)))

    def _current_at(self, code, temp, vp=0.0):
        codes, dac, base, fine0 = self._current_parts(temp)
        return base + np.interp(code, codes, dac) + fine0 + self.fine_shift(vp)

    # FREQUENCY AT A MEASURED TEMPERATURE

    def _mid_frequency(self, band, temp):
        key = (band, MID_CODE, temp)
        if key in self.frequency_points:
            return self.frequency_points[key]
        cold, hot = self.ends
        weight = (temp - cold) / (hot - cold)

        def line(b):
            return (self.frequency_points[(b, MID_CODE, cold)] ** (1 - weight)
                    * self.frequency_points[(b, MID_CODE, hot)] ** weight)

        known = sorted(b for (b, c, t) in self.frequency_points if c == MID_CODE and t == temp
                       and not math.isnan(self.frequency_points[(b, c, t)]))
        if not known:
            raise ValueError(f"no band has the mid code at {temp:g} C")
        bows = [self.frequency_points[(b, MID_CODE, temp)] / line(b) for b in known]
        return float(np.interp(band, known, bows)) * line(band)

    def _table(self, band, temp):
        """(currents, frequencies) at the measured codes of one band and temperature."""
        cold, hot = self.ends
        mid = self._mid_frequency(band, temp)
        freqs = []
        for code in self.codes:
            key = (band, code, temp)
            if key in self.frequency_points:
                freqs.append(self.frequency_points[key])
            else:
                weight = (temp - cold) / (hot - cold)
                ratios = [self.frequency_points[(band, code, t)] / self.frequency_points[(band, MID_CODE, t)]
                          for t in self.ends]
                freqs.append(mid * (ratios[0] + weight * (ratios[1] - ratios[0])))
        freqs = np.array(freqs)
        if np.any(np.isnan(freqs)):
            raise ValueError(f"band {band} did not run at every code at {temp:g} C")
        current = np.array([self.currents[(c, temp)]["total"] for c in self.codes])
        if np.any(np.diff(current) <= 0) or np.any(np.diff(freqs) <= 0):
            raise ValueError(f"band {band} at {temp:g} C: current and frequency must rise with the code")
        return current, freqs

    def _frequency_measured(self, band, code, temp, vp):
        current, freqs = self._table(band, temp)
        return _log_curve(current, freqs, self._current_at(code, temp, vp))

    # ANY TEMPERATURE

    def _bracket(self, temp):
        temp = float(temp)
        if not self.ends[0] <= temp <= self.ends[1]:
            raise ValueError(f"temperature {temp:g} C is outside {self.ends[0]:g} to {self.ends[1]:g} C")
        upper = int(np.searchsorted(self.temps, temp))
        if self.temps[min(upper, len(self.temps) - 1)] == temp:
            return temp, temp, 0.0
        low, high = self.temps[upper - 1], self.temps[upper]
        return low, high, (temp - low) / (high - low)

    def frequency(self, band, code, temp, vp=0.0):
        """Ring frequency in Hz; code may be fractional, vp is measured from vmid."""
        if int(band) != band or not 0 <= band < BANDS:
            raise ValueError(f"band {band!r} out of range")
        low, high, weight = self._bracket(temp)
        first = np.log(self._frequency_measured(int(band), code, low, vp))
        if weight == 0.0:
            return np.exp(first)
        second = np.log(self._frequency_measured(int(band), code, high, vp))
        return np.exp(first + weight * (second - first))

    def runs(self, band, code, temp):
        """False where a measured point next to (band, code, temp) did not oscillate."""
        low, high, _ = self._bracket(temp)
        for t in {low, high}:
            for c in self.codes:
                value = self.frequency_points.get((int(band), c, t))
                if value is not None and math.isnan(value):
                    return False
        return True

    def current(self, code, temp, vp=0.0):
        low, high, weight = self._bracket(temp)
        first = self._current_at(code, low, vp)
        return first + weight * (self._current_at(code, high, vp) - first)

    def alpha(self, band, code, temp):
        """d ln f / d ln I_ring along the DAC."""
        step = 8.0
        lower, upper = max(code - step, 0.0), min(code + step, FULL_CODE)
        f = [float(self.frequency(band, c, temp)) for c in (lower, upper)]
        i = [float(self.current(c, temp)) for c in (lower, upper)]
        return math.log(f[1] / f[0]) / math.log(i[1] / i[0])

    def lock_code(self, band, temp, target):
        """Fractional code at which the band reaches target with vp at vmid, or None."""
        codes = np.arange(DAC_CODES, dtype=float)
        freqs = self.frequency(band, codes, temp)
        if not freqs[0] <= target <= freqs[-1]:
            return None
        return float(np.interp(target, freqs, codes))

    # MODEL RING

    def ring(self, band, temp):
        """The band at one temperature as the event model's Ring."""
        low, high, weight = self._bracket(temp)
        parts = [self._current_parts(t) for t in {low: None, high: None}]
        codes = np.arange(DAC_CODES, dtype=float)
        dac = np.zeros(DAC_CODES)
        base = fine0 = 0.0
        for k, (points, values, b, f0) in enumerate(parts):
            share = 1.0 if len(parts) == 1 else (1.0 - weight if k == 0 else weight)
            dac += share * np.interp(codes, points, values)
            base += share * b
            fine0 += share * f0
        dac = np.maximum(dac, 0.0)

        vp = np.linspace(-2 * FINE_LIMIT, 2 * FINE_LIMIT, 241)
        fine = fine0 + self.fine_shift(vp)

        low_current = base + dac[0] + min(fine.min(), 0.0)
        high_current = base + dac[-1] + max(fine.max(), 0.0)
        if not low_current > 0:
            raise ValueError(f"band {band} at {temp:g} C: the fine current can take the tuning current below zero")
        current = np.geomspace(0.7 * low_current, 1.3 * high_current, 96)
        # f(I) through the fitted frequency, read back along a DAC-like current axis
        reference = self.current(codes, temp)
        freqs = self.frequency(band, codes, temp)
        slope_low = math.log(freqs[8] / freqs[0]) / math.log(reference[8] / reference[0])
        slope_high = math.log(freqs[-1] / freqs[-9]) / math.log(reference[-1] / reference[-9])
        log_i, log_f = np.log(reference), np.log(freqs)
        log_c = np.log(current)
        inside = np.interp(log_c, log_i, log_f)
        below = log_f[0] + slope_low * (log_c - log_i[0])
        above = log_f[-1] + slope_high * (log_c - log_i[-1])
        frequency = np.exp(np.where(log_c < log_i[0], below, np.where(log_c > log_i[-1], above, inside)))
        return Ring(base, dac, vp, fine, current, frequency)

    # BAND SEARCH

    def search(self, target, temp, half_step=SEARCH_HALF_STEP):
        """Band left by the logic's search for target (Hz) at temp, and whether it failed."""
        def faster(band, code):
            if not self.runs(band, code, temp):
                raise ValueError(f"band search reached band {band}, which did not run at {temp:g} C")
            return float(self.frequency(band, code, temp)) > target

        return band_search(faster, half_step)

    # TEMPERATURE RAMP

    def ramp_drift(self, band, target, start_temp, times, temps):
        """Frequency factors on the start temperature's Ring along a temperature profile.

        At each temperature the factor makes the model ring reach target at the code the
        band needs there (clipped to the DAC's ends), so the code follows the real need.
        """
        times = np.asarray(times, dtype=float)
        temps = np.asarray(temps, dtype=float)
        if times.shape != temps.shape or times.size < 2 or np.any(np.diff(times) <= 0):
            raise ValueError("times and temps must be equal arrays with increasing times")
        start = self.ring(band, start_temp)
        codes = np.arange(DAC_CODES, dtype=float)
        factors, needed = [], []
        for temp in temps:
            freqs = self.frequency(band, codes, temp)
            code = float(np.interp(target, freqs, codes))
            needed.append(code if freqs[0] <= target <= freqs[-1] else (0.0 if target < freqs[0] else FULL_CODE))
            factors.append(float(self.frequency(band, needed[-1], temp)) / float(start.frequency(needed[-1])))
        return np.array(factors), np.array(needed)


def band_search(faster, half_step=SEARCH_HALF_STEP):
    """Band left by the logic's search, and whether it flags cal_fail.

    faster(band, code) answers one conversion: is the ring at that band and code faster
    than the target? Four decisions at the mid code, then band 0 at the mid code when
    the binary steps end on it, or the band above at half a band step below mid-code,
    kept when still not faster. An end band is checked at its end code instead.
    """
    result = 0
    trial = 0
    fast = False
    for bit in (8, 4, 2, 1):
        trial = result | bit
        fast = faster(trial, MID_CODE)
        if not fast:
            result = trial
    if not fast and trial == BANDS - 1:
        return result, not faster(BANDS - 1, FULL_CODE)
    if fast and trial == 1:
        if faster(0, MID_CODE):
            return 0, faster(0, 0)
    trial = result + 1
    if not faster(trial, max(MID_CODE - half_step, 0)):
        result = trial
    return result, False
