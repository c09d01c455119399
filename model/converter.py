# ============================================================================
# converter.py  the converter's equations, term by term
# ============================================================================

import dataclasses

import numpy as np

LSB = 62.5e-9
BITS = 8
CODES = 2 ** BITS
SAMPLE_RATE = 2e6
LEAK_RESISTANCE = 100e6


# ----------------------------------------------------------------------------
# Input: I_m = (I_in - V_iin / 100 Mohm) / (1 + s tau(I)), tau = C_in / g_m(I)
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Input:
    levels: np.ndarray
    voltage: np.ndarray
    tau: np.ndarray

    def leak(self, current):
        return np.interp(current, self.levels, self.voltage) / LEAK_RESISTANCE

    def pole(self, current):
        return np.interp(current, self.levels, self.tau)

    def mirrored(self, source, times):
        """I_m at the sampling times for an input given as a function of time.

        The pole is taken as its delay tau(I), which is exact to first order
        in omega tau. omega tau is below 1e-4 at 49 kHz, so the gain term of
        second order is left out.
        """
        present = source(times)
        return source(times - self.pole(present)) - self.leak(present)


# ----------------------------------------------------------------------------
# Held current: I_h = g (I_m + I_p) + a (I_m + I_p)^2 + I_os + r + n_h
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Held:
    pedestal: float
    gain: float
    square: float
    offset: float
    rise_levels: np.ndarray
    rise_fraction: np.ndarray
    fall_levels: np.ndarray
    fall_fraction: np.ndarray
    noise_levels: np.ndarray
    noise_rms: np.ndarray

    def static(self, mirrored):
        device = mirrored + self.pedestal
        return self.gain * device + self.square * device ** 2 + self.offset

    def residue(self, mirrored, previous):
        """r(I_m[n], I_m[n-1]): the part of the last step that tracking left on gh."""
        step = previous - mirrored
        fraction = np.where(step < 0, np.interp(mirrored, self.rise_levels, self.rise_fraction),
                            np.interp(mirrored, self.fall_levels, self.fall_fraction))
        return fraction * step

    def noise(self, mirrored, generator):
        if generator is None:
            return np.zeros_like(mirrored)
        return generator.standard_normal(mirrored.shape) * np.interp(mirrored, self.noise_levels, self.noise_rms)

    def current(self, mirrored, previous, generator=None):
        return self.static(mirrored) + self.residue(mirrored, previous) + self.noise(mirrored, generator)


# ----------------------------------------------------------------------------
# Ladder: I_L = sum b_k w_k + I_p'
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Ladder:
    weights: np.ndarray
    pedestal_copy: float
    idle: float

    def current(self, codes):
        codes = np.asarray(codes, dtype=np.int64)
        bits = (codes[..., None] >> np.arange(BITS)) & 1
        return bits @ self.weights + self.idle + self.pedestal_copy


# ----------------------------------------------------------------------------
# Comparator: d = [I_h - I_L + I_half + I_c + n_t(I_m) > 0]
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Comparator:
    """n_t is the noise at isum while a trial is weighed: the held output
    stack, the pedestal, the bias lines, the ladder and the comparator itself,
    from a .noise run of the core at each level. It is drawn once a trial, so
    the comparator's own noise is in it and not drawn again."""
    half: float
    offset: float
    noise_levels: np.ndarray
    noise_rms: np.ndarray

    def decide(self, held, ladder, mirrored, generator=None):
        noise = 0.0
        if generator is not None:
            noise = np.interp(mirrored, self.noise_levels, self.noise_rms) * generator.standard_normal(np.shape(held))
        return held - ladder + self.half + self.offset + noise > 0


# ----------------------------------------------------------------------------
# Successive approximation over 8 bits
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Converter:
    input: Input
    held: Held
    ladder: Ladder
    comparator: Comparator

    def convert_held(self, held, mirrored, generator=None):
        codes = np.zeros(np.shape(held), dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            trial = codes | (1 << bit)
            keep = self.comparator.decide(held, self.ladder.current(trial), mirrored, generator)
            codes = np.where(keep, trial, codes)
        return codes

    def convert(self, source, times, generator=None, before=None):
        """Codes of an input given as a function of time, sampled at times.

        The held sample before the first one is at the input's level at
        before, or at the first sample's own level when before is None.
        """
        mirrored = self.input.mirrored(source, times)
        first = mirrored[:1] if before is None else self.input.mirrored(source, np.array([before]))
        previous = np.concatenate([first, mirrored[:-1]])
        held = self.held.current(mirrored, previous, generator)
        return self.convert_held(held, mirrored, generator)

    def convert_levels(self, levels, generator=None):
        """Codes of a sequence of DC levels, one for each frame.

        Each level is applied just after the sampling edge before its own,
        as in the staircase testbench, and the first one stands before it.
        """
        levels = np.asarray(levels, dtype=float)
        times = np.arange(levels.size) / SAMPLE_RATE

        def source(time):
            frame = np.ceil(time * SAMPLE_RATE - 1e-6).astype(np.int64)
            return levels[np.clip(frame, 0, levels.size - 1)]

        return self.convert(source, times, generator)
