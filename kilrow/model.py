"""Read-error model of the Kilrow read path.

Every quantity is in SI units (A, F, s, V) unless its name says otherwise.

Bitline differential at sense enable, for one data value:

    dv = Q_read / C_read - N_leak * I_leak * t_leak / C_leak
    Q_read = integral of I_cell(V_WL(t)) dt over the wordline pulse

    I_cell   cell read current into the discharging line against wordline voltage, line at VDD (A)
    V_WL     the wordline of the read row, from the timing block (V)
    C_read   bitline, data line and amplifier input of the discharging side together (F)
    N_leak   cells of the column holding the opposite value, 15
    I_leak   leakage of one such cell into the other line, wordline low, at the corner's temperature (A)
    t_leak   PCH_B rising through VDD/2 (precharge released) to SAE rising through VDD/2 (s)
    C_leak   the same node capacitance on the other side (F)

With the wordline's edges taken as steps at VDD/2, Q_read = I_read t_read, where I_read is the
current at full wordline and t_read the pulse from WL rising through VDD/2 to WL falling through
VDD/2. The read current flows only while the wordline is open, and the wordline of this design
closes before SAE, so the read term uses the pulse, not the time from the wordline to SAE.
Leakage flows from the moment precharge lets go until the amplifier samples.

Amplifier offset spread: the sample standard deviation of the offsets of K fixed-seed mismatch
samples of the sense slice (the bench uses K = 8), each found by bisection at its data lines,

    sigma_os = sqrt( sum_k (V_os,k - mean)^2 / (K - 1) )

Noise (an estimate): ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise comes from .noise on the amplifier held in its integration phase: SAE
high, tail on, inputs at the read common mode, and the latch outputs held at VDD (their level when
integration starts) through current probes, so that the latch cannot regenerate. The output is the
differential current i_out of those probes (A), with spectral density S_out(f) (A^2/Hz) and
integration-phase transconductance G (A/V) from the input differential, taken in its flat band.
The amplifier integrates i_out for t_int before it regenerates, and a window integrator has the
power response sinc^2(pi f t_int), so the integrated charge referred to the input is

    sigma_n^2 = (1 / G^2) * integral of S_out(f) * sinc^2(pi f t_int) df,  f from 1 kHz to 100 GHz

Above the amplifier's bandwidth G falls, so referring each frequency by its own gain would count
output noise that the integration never sees; the flat-band G is used for every frequency.
Flicker noise dominates below about 1 MHz; the band starts at 1 kHz, and slower drift is left
to the offset.

Probability of a wrong bit in one read: the amplifier decides wrongly when its offset and noise
together exceed the differential in the opposite direction. The offset is the threshold of
DL - DLB above which DOUT is 1, with mean mu. For data values whose differentials are dv_0 and
dv_1 (each counted positive in the direction of a correct read),

    p = max( Q((dv_0 + mu) / sigma), Q((dv_1 - mu) / sigma) ),   sigma = sqrt(sigma_os^2 + sigma_n^2)
    Q(x) = erfc(x / sqrt 2) / 2

and the probability of at least one wrong bit in N independent reads is

    P_N = 1 - (1 - p)^N = -expm1(N * log1p(-p))

Far out, Q(x) falls below the smallest double (about x > 37.5), so the tail is kept as log10 Q
from the asymptotic continued fraction of the Mills ratio.
"""

import math

LN10 = math.log(10)
CONTINUED_FRACTION_FROM = 8.0  # erfc is exact to full precision below this, the fraction above it
CONTINUED_FRACTION_TERMS = 60


# BITLINE DIFFERENTIAL
def bitline_differential(q_read, c_read, i_leak, t_leak, c_leak, leaking_cells=15):
    """dv = Q_read / C_read - N I_leak t_leak / C_leak, in volts."""
    for name, value in (("c_read", c_read), ("c_leak", c_leak)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    return q_read / c_read - leaking_cells * i_leak * t_leak / c_leak


def interpolate(x, xs, ys):
    """Linear interpolation in a table whose xs rise, held at its ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low])


def read_charge(times, wordline, table_volts, table_current):
    """Q_read = integral of I_cell(V_WL(t)) dt, trapezoids on the wordline's time points."""
    if len(times) != len(wordline) or len(times) < 2:
        raise ValueError(f"{len(times)} times against {len(wordline)} wordline points")
    if any(later <= earlier for earlier, later in zip(table_volts, table_volts[1:])):
        raise ValueError("the cell table's wordline voltages must rise")
    currents = [interpolate(volts, table_volts, table_current) for volts in wordline]
    return sum((t2 - t1) * (i1 + i2) / 2 for t1, t2, i1, i2 in zip(times, times[1:], currents, currents[1:]))


def agreement_pct(dv_model, dv_transistors):
    """|dv_model - dv_transistors| / dv_transistors in percent."""
    if not dv_transistors > 0:
        raise ValueError(f"the transistors' differential must be positive, got {dv_transistors}")
    return 100 * abs(dv_model - dv_transistors) / dv_transistors


# OFFSET SPREAD
def offset_spread(offsets):
    """Mean and sample standard deviation of the offsets."""
    if len(offsets) < 2:
        raise ValueError(f"an offset spread needs two samples or more, got {len(offsets)}")
    mean = sum(offsets) / len(offsets)
    return mean, math.sqrt(sum((offset - mean) ** 2 for offset in offsets) / (len(offsets) - 1))


# NOISE ESTIMATE
def window_response(frequency, t_int):
    """sinc^2(pi f t_int), the power response of an integrator over t_int."""
    x = math.pi * frequency * t_int
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def sampled_noise(frequencies, densities, gain, t_int):
    """sigma_n = sqrt( integral S_out(f) sinc^2(pi f t_int) df ) / G, trapezoids on the given points.

    densities are output spectral densities (A/sqrt(Hz), or V/sqrt(Hz) through a 1 Ohm probe) and
    gain the flat-band transconductance G in the same units per volt.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError(f"{len(frequencies)} frequencies against {len(densities)} densities")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies must rise")
    if not t_int > 0:
        raise ValueError(f"the integration time must be positive, got {t_int}")
    if not gain > 0:
        raise ValueError(f"the gain must be positive, got {gain}")
    weighted = [density ** 2 * window_response(frequency, t_int) for frequency, density in zip(frequencies, densities)]
    power = sum((f2 - f1) * (w1 + w2) / 2
                for f1, f2, w1, w2 in zip(frequencies, frequencies[1:], weighted, weighted[1:]))
    return math.sqrt(power) / gain


# GAUSSIAN TAIL
def log10_q(x):
    """log10 of Q(x) = P(Z > x) for a standard normal Z, finite for every finite x."""
    if x < CONTINUED_FRACTION_FROM:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    # Q(x) = phi(x) / (x + 1/(x + 2/(x + 3/(x + ...)))), evaluated from the innermost term
    denominator = x
    for k in range(CONTINUED_FRACTION_TERMS, 0, -1):
        denominator = x + k / denominator
    log_phi = -x * x / 2 - 0.5 * math.log(2 * math.pi)
    return (log_phi - math.log(denominator)) / LN10


def q(x):
    """Q(x), zero only where it lies below the smallest double."""
    return 10 ** log10_q(x)


def log10_wrong_bit(dv_zero, dv_one, mean_offset, sigma):
    """log10 of the larger probability of a wrong bit over both data values.

    A positive offset raises the threshold, so it works against a read of 1. Both differentials
    are counted positive in the direction of a correct read.
    """
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, got {sigma}")
    return max(log10_q((dv_zero + mean_offset) / sigma), log10_q((dv_one - mean_offset) / sigma))


def total_sigma(sigma_offset, sigma_noise):
    return math.hypot(sigma_offset, sigma_noise)


def log10_any_error(log10_p, reads):
    """log10 of 1 - (1 - p)^N for p = 10**log10_p, exact where p is representable."""
    p = 10 ** log10_p
    if p == 0:
        # (1 - p)^N = exp(N log1p(-p)) and N p << 1 here, so 1 - (1 - p)^N = N p to double precision
        return log10_p + math.log10(reads)
    return math.log10(-math.expm1(reads * math.log1p(-p)))


# PRINTING
def format_probability(log10_p, digits=3):
    """A probability as decimal text from its log10, also where the double underflows."""
    exponent = math.floor(log10_p)
    mantissa = 10 ** (log10_p - exponent)
    if round(mantissa, digits - 1) >= 10:
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.{digits - 1}f}e{exponent:+d}"
