import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SWING_RATIO = 16


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def slope_factor(swing, temp_c, ratio=SWING_RATIO):
    """n_p from dV = n_p U_T ln K_s."""
    if swing <= 0:
        raise ModelError(f"the swing is {swing * 1e3:.2f} mV, so V_TOP is not above V_BOT")
    return swing / (thermal_voltage(temp_c) * math.log(ratio))


def node_from_ramps(charge_down, charge_up, step, ramp_time):
    """Capacitance and discharge current of a node forced down and back up by the same step in the same time.
    The charges are those that flowed out of the node into the forcing source, as ngspice's i() of it gives."""
    capacitance = (charge_down - charge_up) / (2 * step)
    current = -(charge_down + charge_up) / (2 * ramp_time)
    if not capacitance > 0:
        raise ModelError(f"the node reads {capacitance:.3g} F, so the ramp charges have the wrong sign")
    return capacitance, current


def diode_slope(step, temp_c, ratio=2):
    """Slope factor of a diode whose voltage rose by step when its current rose by ratio."""
    if not step > 0:
        raise ModelError(f"the diode voltage rose by {step} V")
    return step / (thermal_voltage(temp_c) * math.log(ratio))


@dataclass
class Replica:
    capacitance: float
    swing: float
    tap_current: float
    discharge_current: float
    latency: float

    def __post_init__(self):
        for name in ("capacitance", "swing", "tap_current", "discharge_current"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        if not math.isfinite(self.latency):
            raise ModelError("the trip latency is not a number")

    @property
    def offset_current(self):
        return self.discharge_current - self.tap_current

    @property
    def ramp_time(self):
        return self.capacitance * self.swing / self.discharge_current

    @property
    def delay(self):
        return self.ramp_time + self.latency


def error_pct(model, transistor):
    if not transistor > 0:
        raise ModelError(f"the transistor delay is {transistor}")
    return 100 * abs(model - transistor) / transistor


def worst(values):
    """The largest of the values, which must all be numbers."""
    values = list(values)
    if not values:
        raise ModelError("nothing to pick the worst of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError(f"not every value is a number: {values}")
    return max(values)


def pelgrom_sigma(avt, *areas):
    """sigma of the V_T difference that devices of the given gate areas (um2) add, avt in V um."""
    if not areas or not all(area > 0 for area in areas):
        raise ModelError(f"mismatch needs positive gate areas, not {areas}")
    return avt * math.sqrt(sum(1 / area for area in areas))


def weak_inversion_spread(sigma_vt, slope, temp_c):
    """Relative current sigma of a mirror in weak inversion, gm/I = 1 / (n U_T)."""
    return sigma_vt / (slope * thermal_voltage(temp_c))


def row_spread(pixel, tap, trip):
    """Relative delay sigma over a row. The swing is common to the array and adds nothing."""
    return math.sqrt(pixel ** 2 + tap ** 2 + trip ** 2)


def hit_fraction(pulse, spread, jitter=0.0):
    """Share of neighbour pairs whose tokens overlap, a delay error within one pulse width."""
    sigma = math.hypot(spread, jitter)
    if not sigma > 0 or not pulse > 0:
        raise ModelError("the hit fraction needs a positive pulse width and delay sigma")
    return math.erf(pulse / (math.sqrt(2) * sigma))


def charge_noise(frequency, current_density, window):
    """rms charge of a current noise integrated over a window, from its spectrum in A/rtHz."""
    check_spectrum(frequency, current_density)
    weight = [sinc_weight(f, window) for f in frequency]
    return math.sqrt(integrate(frequency, [w * s * s for w, s in zip(weight, current_density)]))


def sinc_weight(frequency, window):
    """|H(f)|^2 of an integration over the window. Above 1/(2 window) the sine is taken at its mean square,
    because the log-spaced points of a .noise sweep cannot follow its lobes."""
    if frequency * window < 0.5:
        return (math.sin(math.pi * frequency * window) / (math.pi * frequency)) ** 2
    return 0.5 / (math.pi * frequency) ** 2


def band_noise(frequency, voltage_density, high):
    """rms of a voltage noise from the lowest frequency up to high."""
    check_spectrum(frequency, voltage_density)
    kept = [(f, s * s) for f, s in zip(frequency, voltage_density) if f <= high]
    if len(kept) < 2:
        raise ModelError(f"the spectrum has no band below {high:.3g} Hz")
    return math.sqrt(integrate(*zip(*kept)))


def reset_noise(capacitance, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def jitter(replica, charge, voltage):
    """Relative rms delay jitter from the charge noise of the ramp and the voltage noise of its end points."""
    ramp = replica.ramp_time
    return math.hypot(charge / (replica.discharge_current * ramp), voltage / replica.swing)


def check_spectrum(frequency, density):
    if len(frequency) < 2 or len(frequency) != len(density):
        raise ModelError("a noise spectrum needs two or more points, each with a frequency and a density")
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise ModelError("the frequencies of a noise spectrum must rise from above 0")
    if not all(math.isfinite(value) and value >= 0 for value in density):
        raise ModelError("a noise density is negative or not a number")


def integrate(x, y):
    return sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(x, x[1:], y, y[1:]))
