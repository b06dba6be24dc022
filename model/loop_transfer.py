"""Sampled loop's open- and closed-loop transfer from the fitted detector, filter and oscillator.

The sampler takes the tank's phase error at each falling edge of ck and the pump drives K_pd times it
into the filter for the hold time tau, at T_ref / tau times the cycle's mean so that K_pd stays the
mean current per radian. Between samples the loop runs open, so the loop gain seen by the samples is
the sum of the continuous gain over the reference's aliases.
"""

import numpy as np

F_REF = 250e6
ALIASES = 20


class TransferError(ValueError):
    pass


def impedance_at(frequency, measured_frequency, measured_z):
    """The measured transimpedance at any frequency, by interpolation of log |Z| and phase on log f.

    Negative frequencies take the conjugate. Frequencies beyond the sweep are refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured_frequency = np.asarray(measured_frequency, dtype=float)
    measured_z = np.asarray(measured_z, dtype=complex)
    if measured_frequency.ndim != 1 or measured_z.shape != measured_frequency.shape or len(measured_frequency) < 2:
        raise TransferError("the transimpedance needs matching frequency and value arrays")
    if not (np.all(np.isfinite(measured_frequency)) and np.all(np.isfinite(measured_z))):
        raise TransferError("the transimpedance holds a non-finite value")
    if np.any(np.diff(measured_frequency) <= 0) or measured_frequency[0] <= 0:
        raise TransferError("the transimpedance's frequencies must be positive and rise")
    if np.any(measured_z == 0):
        raise TransferError("the transimpedance is zero at some frequency")
    size = np.abs(frequency)
    if np.any(size < measured_frequency[0] * (1 - 1e-9)) or np.any(size > measured_frequency[-1] * (1 + 1e-9)):
        raise TransferError(f"frequencies from {size.min():.4g} to {size.max():.4g} Hz leave the sweep's "
                            f"{measured_frequency[0]:.4g} to {measured_frequency[-1]:.4g} Hz")
    log_f = np.log(measured_frequency)
    magnitude = np.interp(np.log(size), log_f, np.log(np.abs(measured_z)))
    phase = np.interp(np.log(size), log_f, np.unwrap(np.angle(measured_z)))
    z = np.exp(magnitude + 1j * phase)
    return np.where(frequency < 0, np.conj(z), z)


def continuous_gain(frequency, kpd, kv, hold, impedance, f_ref=F_REF):
    """K_pd (1 - e^-s tau) / (s tau) Z(s) 2 pi K_v / s, with K_pd in A/rad, K_v in Hz/V, hold tau in s,
    and impedance a function of frequency in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency == 0):
        raise TransferError("the loop gain is unbounded at zero frequency")
    if not (0 < hold <= 1 / f_ref):
        raise TransferError(f"the hold of {hold:.4g} s must lie within a reference cycle")
    s = 2j * np.pi * frequency
    pulse = (1 - np.exp(-s * hold)) / (s * hold)
    return kpd * pulse * impedance(frequency) * 2 * np.pi * kv / s


def closed_loop(frequency, kpd, kv, hold, impedance, f_ref=F_REF, aliases=ALIASES):
    """Jitter transfer from the reference to the tank: L(s) / (1 + sum over k of L(s + j k w_ref)).

    frequency must lie inside (0, f_ref / 2].
    """
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0) or np.any(frequency > f_ref / 2 * (1 + 1e-12)):
        raise TransferError(f"the closed loop is evaluated between 0 and {f_ref / 2:.4g} Hz")
    gain = continuous_gain(frequency, kpd, kv, hold, impedance, f_ref)
    sampled = sum(continuous_gain(frequency + k * f_ref, kpd, kv, hold, impedance, f_ref)
                  for k in range(-aliases, aliases + 1))
    return gain / (1 + sampled)


def bandwidth_and_peaking(frequency, transfer):
    """-3 dB frequency of |H| (where it last falls through 1/sqrt(2)) and the peak of |H| in dB.

    Returns a bandwidth of 0 when |H| is under -3 dB at every frequency given, and fails when it never
    falls under -3 dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if frequency.ndim != 1 or magnitude.shape != frequency.shape or len(frequency) < 3:
        raise TransferError("the transfer needs matching frequency and value arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise TransferError("the transfer holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise TransferError("the transfer's frequencies must rise")
    peaking = float(20 * np.log10(max(magnitude.max(), 1e-300)))
    level = 1 / np.sqrt(2)
    above = magnitude >= level
    if not above.any():
        return 0.0, peaking
    last = int(np.flatnonzero(above)[-1])
    if last == len(frequency) - 1:
        raise TransferError(f"|H| is still above -3 dB at {frequency[-1]:.4g} Hz")
    f0, f1 = np.log(frequency[last]), np.log(frequency[last + 1])
    m0, m1 = np.log(magnitude[last]), np.log(magnitude[last + 1])
    return float(np.exp(f0 + (np.log(level) - m0) * (f1 - f0) / (m1 - m0))), peaking


def figures(kpd, kv, hold, impedance, f_ref=F_REF, start=1e3, points=2000):
    """Bandwidth in Hz and peaking in dB of the closed loop, on a log grid from start to f_ref / 2."""
    frequency = np.geomspace(start, f_ref / 2, points)
    return bandwidth_and_peaking(frequency, closed_loop(frequency, kpd, kv, hold, impedance, f_ref))
