# ---------------------------------------------------------------------------
# jitter.py  single-period jitter estimate from .noise
# ---------------------------------------------------------------------------

import numpy as np

from .period import MeasurementError


def stage_time(capacitance, trip_voltage, current):
    return capacitance * trip_voltage / current


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz is outside the .noise sweep "
                               f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def current_psd(onoise, impedance):
    """Current noise PSD (A^2/Hz) at a node from its output noise.

    onoise is in V/sqrt(Hz), as ngspice writes onoise_spectrum unless
    sqrnoise is set, and impedance is the node's impedance to ground.
    """
    return (np.abs(onoise) / np.abs(impedance)) ** 2


def jitter_ppm(psd, current, capacitance, trip_voltage, stages, frequency=None):
    """RMS single-period jitter in ppm of the period N C V / I (estimate).

    psd is the one-sided current noise PSD at the charging node in A^2/Hz,
    a single white level or, with frequency, the .noise spectrum.

    A stage charges C with I up to the trip point V, so it lasts T = C V / I.
    White current noise integrated on C over T leaves a voltage error of

        sigma_V^2 = S_i T / (2 C^2)

    at the trip point, and the ramp slope I / C turns it into

        sigma_t = sigma_V C / I.

    Stages are taken as independent and add in power, so the period of
    N T has a jitter of sqrt(N) sigma_t.  ngspice has no periodic noise
    analysis, so this is an estimate from .noise at the trip point.  The
    density at 1 / T is taken as white, which leaves out flicker noise
    below that frequency and any correlation between stages.
    """
    stage = stage_time(capacitance, trip_voltage, current)
    if frequency is not None:
        psd = density_at(frequency, psd, 1 / stage)
    sigma_voltage = np.sqrt(psd * stage / (2 * capacitance**2))
    sigma_stage = sigma_voltage * capacitance / current
    return float(np.sqrt(stages) * sigma_stage / (stages * stage) * 1e6)


# ---------------------------------------------------------------------------
# Trip transistor noise
# ---------------------------------------------------------------------------

def rms(frequency, density):
    """RMS voltage of a noise density (V/sqrt(Hz)) over the swept band."""
    return float(np.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency)))


def trip_jitter_ppm(input_rms, current, capacitance, trip_voltage, stages):
    """RMS single-period jitter in ppm from the trip NMOS's input noise.

    input_rms is the NMOS's input-referred noise voltage in V rms over the
    trip stage's own noise bandwidth (inoise_total of a .noise run, or the
    density times the square root of that bandwidth).  It moves the trip
    point, so each stage time moves by input_rms C / I (estimate).
    """
    stage = stage_time(capacitance, trip_voltage, current)
    sigma_stage = input_rms * capacitance / current
    return float(np.sqrt(stages) * sigma_stage / (stages * stage) * 1e6)
