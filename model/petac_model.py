"""petac's converter as equations: pump charge, SAR search, noise.

An interval t from the hit to the stop edge turns into a code in three steps.

1. The PFD keeps U on for t + t_u and D on for T_on (the turn-on overlap).
   U steers I_up into the P plate and out of the N plate, D steers I_dn the
   other way, and the charge they leave on the plates, as a differential
   voltage, is

       Vq(t) = (I_up * s * (1 - s / (2 tau)) - I_dn * T_on) / C + e,   s = t + t_u

   where tau is the droop of the up current as the plates move (its output
   resistance times C), C the capacitance that the pump charges and e what
   the reset switches leave as they open.
2. The plates were reset at word 32 (the pedestal), so word B leaves
   Vd(B) = Vq + W(32) - W(B), W(B) = sum of the bit weights W_k of the bits
   set in B. The SAR starts at the preset word 512, keeps a bit when the
   comparator sees Vd(B) + n > v_os, with n its input noise, and tries each
   bit from 9 down as rtl/petac_sar.sv does. Voltages here are small-signal
   ones, as at the comparator's threshold, where every decision is made.
3. Noise adds to Vq before the search: edge jitter (times the slope dVq/dt),
   the pump's thermal, flicker and bias noise integrated over the U pulse,
   and the kT/C of the reset on both plates.

All parameters come from block simulations of the same corner (blocks.py).
"""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
PRESET = 512
PEDESTAL = 32
FULL = 2**BITS - 1


@dataclass
class Params:
    i_up: float            # A, P source + N sink with U on
    i_dn: float            # A, P sink + N source with D on
    t_on: float            # s, D's width (the turn-on overlap)
    t_u: float             # s, U's width less the interval
    c: float               # F, capacitance that the pump charges (differential: each plate)
    tau: float             # s, droop of the up current
    weights: np.ndarray    # V, differential top-plate step of each bit, bit 0 first
    e: float = 0.0         # V, left by the reset switches
    v_os: float = 0.0      # V, comparator offset on the plates
    comp_noise: float = 0.0  # V RMS, comparator input noise a decision
    jitter: float = 0.0    # s RMS, stop edge against the hit edge
    temp_c: float = 27.0
    # pump current noise: frequencies (Hz) and the one-sided PSD of the
    # differential plate current (A^2/Hz), with U on
    noise_freq: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_psd: np.ndarray = field(default_factory=lambda: np.zeros(0))

    # ---- step 1: the pump ----

    def vq(self, t):
        s = np.asarray(t, dtype=float) + self.t_u
        return (self.i_up * s * (1 - s / (2 * self.tau)) - self.i_dn * self.t_on) / self.c + self.e

    def slope(self, t):
        """dVq/dt in V/s."""
        s = np.asarray(t, dtype=float) + self.t_u
        return self.i_up * (1 - s / self.tau) / self.c

    def lsb_time(self, t=5e-9):
        """The time of one nominal DAC LSB at interval t."""
        return self.lsb_volt() / self.slope(t)

    def lsb_volt(self):
        """The DAC's LSB on the plates: the whole array's weight over 1023."""
        return float(np.sum(self.weights)) / FULL

    # ---- step 2: the SAR ----

    def dac(self, word):
        word = np.asarray(word, dtype=np.int64)
        total = np.zeros(word.shape)
        for k in range(BITS):
            total = total + ((word >> k) & 1) * self.weights[k]
        return total

    def search(self, vq, comp_noise=None):
        """Codes for charges vq; comp_noise, if given, is an array of shape
        (len(vq), BITS) added to the comparator's input, one a decision."""
        vq = np.atleast_1d(np.asarray(vq, dtype=float))
        word = np.full(vq.shape, PRESET, dtype=np.int64)
        w_pedestal = self.dac(PEDESTAL)
        for step, k in enumerate(range(BITS - 1, -1, -1)):
            vd = vq + w_pedestal - self.dac(word)
            if comp_noise is not None:
                vd = vd + comp_noise[:, step]
            keep = vd > self.v_os
            word = np.where(keep, word, word & ~(1 << k))
            if k > 0:
                word = word | (1 << (k - 1))
        return word

    def code(self, t):
        return self.search(self.vq(t))

    # ---- step 3: noise ----

    def ktc(self):
        """RMS of Vd from the reset of both plates."""
        return np.sqrt(2 * BOLTZMANN * (self.temp_c + 273.15) / self.c)

    def pump_noise(self, t, f_low=1.0):
        """RMS of Vq from the pump's current noise over a U pulse of t + t_u.

        The one-sided PSD is integrated from f_low: flicker noise below it
        is slower than a measurement run and reads as a gain drift. The
        figures take 1 Hz, a run of about a second.
        """
        if len(self.noise_freq) == 0:
            raise ValueError("no pump noise spectrum")
        if f_low < self.noise_freq[0]:
            raise ValueError(f"the spectrum starts at {self.noise_freq[0]} Hz, above {f_low} Hz")
        length = float(t) + self.t_u
        keep = self.noise_freq >= f_low
        f = self.noise_freq[keep]
        window = (np.sin(np.pi * f * length) / (np.pi * f)) ** 2
        charge = np.sqrt(np.trapezoid(self.noise_psd[keep] * window, f))
        return charge / self.c

    def noisy_codes(self, t, rng):
        """One conversion for each interval in t, with every noise source."""
        t = np.asarray(t, dtype=float)
        vq = self.vq(t + rng.normal(0, self.jitter, t.shape))
        vq = vq + rng.normal(0, self.ktc(), t.shape)
        vq = vq + rng.normal(0, 1, t.shape) * np.array([self.pump_noise(x) for x in t])
        return self.search(vq, rng.normal(0, self.comp_noise, (len(t), BITS)))


# ---- the charge transfer from block simulations ---------------------------

def fit_transfer(t, v0, i_up, i_dn, t_on):
    """Parameters C, t_u and tau from V0 = Vq - e at three or more intervals.

    A quadratic a0 + a1 t + a2 t^2 through the points is the transfer above
    expanded in t; with r = I_dn / I_up and g = I_up / C,
        a2 = -g / (2 tau),  a1 = g (1 - t_u / tau),
        a0 = g t_u - g t_u^2 / (2 tau) - r g T_on,
    so g solves g^2 + 4 a2 r T_on g + 4 a2 a0 - a1^2 = 0, and
    t_u = 2 (a0 + r T_on g) / (a1 + g), which stays finite as a2 goes to 0.
    """
    t = np.asarray(t, dtype=float)
    v0 = np.asarray(v0, dtype=float)
    if len(t) < 3 or len(t) != len(v0):
        raise ValueError("three or more (interval, V0) pairs are needed")
    if np.any(np.diff(np.sort(t)) <= 0):
        raise ValueError("the intervals must differ")
    a2, a1, a0 = np.polyfit(t, v0, 2)
    if a1 <= 0:
        raise ValueError("V0 does not rise with the interval: start and stop swapped?")
    ratio = i_dn / i_up
    b = 2 * a2 * ratio * t_on
    g = -b + np.sqrt(b * b - 4 * a2 * a0 + a1 * a1)
    t_u = 2 * (a0 + ratio * t_on * g) / (a1 + g)
    tau = -g / (2 * a2) if a2 != 0 else np.inf
    residual = v0 - np.polyval([a2, a1, a0], t)
    return {"c": i_up / g, "t_u": t_u, "tau": tau, "residual": float(np.max(np.abs(residual)))}


# ---- figures ----------------------------------------------------------------

def transitions(params, t_low, t_high, points_per_lsb=200):
    """Codes k and the intervals T_k at which the code first reaches k,
    for the codes whose transition lies within [t_low, t_high].

    A code that the converter never gives has the same T_k as the next one
    (a DNL of -1); where a DAC error makes the code fall back as the
    interval grows, the first arrival counts.
    """
    lsb = params.lsb_time(0.5 * (t_low + t_high))
    t = np.arange(t_low, t_high, lsb / points_per_lsb)
    codes = np.maximum.accumulate(params.code(t))
    first, last = int(codes[0]) + 1, int(codes[-1])
    ks = np.arange(first, last + 1)
    index = np.searchsorted(codes, ks, side="left")
    return ks, t[index]


def linearity(params, t_low, t_high):
    """DNL after gain trim and INL after gain and offset trim, in LSB, and the LSB.

    A missing code has a DNL of -1. The gain trim is the mean LSB over the
    range; the INL is taken about the least-squares line through T_k.
    """
    ks, edges = transitions(params, t_low, t_high)
    if len(ks) < 3:
        raise ValueError("fewer than three code transitions in the range")
    lsb = (edges[-1] - edges[0]) / (ks[-1] - ks[0])
    dnl = np.diff(edges) / lsb - 1
    slope, offset = np.polyfit(ks, edges, 1)
    inl = (edges - (offset + slope * ks)) / slope
    return dnl, inl, lsb, ks, edges


def precision(params, t_points, rng, draws=2000):
    """Single-shot RMS error (s) at each interval of t_points, quantization included.

    Each interval is spread uniformly over one LSB, converted with every
    noise source, and read back through the gain and offset trim (the
    least-squares line of code against interval, the code's centre taken).
    The mean error in each window (the INL there) is removed: it is the
    static part that a per-code table takes out.
    """
    lsb = params.lsb_time()
    t_lo, t_hi = min(t_points), max(t_points) + lsb
    ks, edges = transitions(params, t_lo, t_hi)
    slope, offset = np.polyfit(ks, edges, 1)
    result = []
    for point in t_points:
        t = point + rng.uniform(0, lsb, draws)
        codes = params.noisy_codes(t, rng)
        estimate = offset + slope * (codes + 0.5)
        error = estimate - t
        result.append(float(np.sqrt(np.mean((error - error.mean()) ** 2))))
    return np.array(result)
