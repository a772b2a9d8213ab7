"""Model of standby current, read access, read-margin errors and held-1 retention."""

import math
from dataclasses import dataclass, fields

BITS = 256

# instances of each block in the macro
COUNTS = {
    "row_driver": 17,
    "row_decoder": 1,
    "control": 1,
    "sense": 17,
    "write_driver": 16,
    "precharge": 17,
    "replica": 1,
    "se_delay": 1,
}

# a held 1 reads as long as it stays this far above the sense trip
READ_SPARE_V = 0.1


class ModelError(Exception):
    pass


def _number(value, what, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} is {value}")
    if positive and value <= 0:
        raise ModelError(f"{what} must be positive, not {value:g}")
    return value


# standby

def standby_na(leakage_na, ones=BITS // 2, counts=COUNTS):
    """Sum of block leakages: every block's VDD plus VDDH current times its count.

    leakage_na holds one instance of each block of counts, and the bitcell holding 1
    (bitcell_1) and holding 0 (bitcell_0).
    """
    if not 0 <= ones <= BITS:
        raise ModelError(f"{ones} ones do not fit in {BITS} bits")
    wanted = ["bitcell_1", "bitcell_0"] + list(counts)
    missing = [name for name in wanted if name not in leakage_na]
    if missing:
        raise ModelError(f"no leakage for {', '.join(missing)}")
    values = {name: _number(leakage_na[name], f"leakage of {name}") for name in wanted}
    total = ones * values["bitcell_1"] + (BITS - ones) * values["bitcell_0"]
    total += sum(count * values[name] for name, count in counts.items())
    return total


def temperature_fit(temps, currents_na):
    """ln I = a + b T by least squares: returns (I at 0 C, the rise in C that multiplies I by e)."""
    if len(temps) != len(currents_na) or len(temps) < 2:
        raise ModelError("a temperature fit needs two or more points of equal count")
    x = [_number(temp, "temperature") for temp in temps]
    y = [math.log(_number(current, "current", positive=True)) for current in currents_na]
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise ModelError("a temperature fit needs two different temperatures")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    if slope <= 0:
        raise ModelError("leakage that falls with temperature cannot be fitted")
    return math.exp(mean_y - slope * mean_x), 1 / slope


def leakage_at(temp, at_zero_na, e_fold_c):
    """I(T) = I(0 C) exp(T / T_e)."""
    return _number(at_zero_na, "current at 0 C") * math.exp(_number(temp, "temperature")
                                                          / _number(e_fold_c, "e-fold rise", positive=True))


# read access

@dataclass
class AccessParameters:
    """Block delays (ns), bitline capacitances (fF), read currents (uA) and levels (V) of one corner."""
    control_acc_ns: float
    control_reh_ns: float
    decoder_row_ns: float
    decoder_replica_ns: float
    shifter_ns: float
    rwl_from_selh_ns: float
    rwl_from_reh_ns: float
    replica_shifter_ns: float
    replica_rwl_from_selh_ns: float
    replica_rwl_from_reh_ns: float
    rbl_ff: float
    replica_rbl_ff: float
    read_ua: float
    replica_read_ua: float
    vdd: float
    trip_v: float
    sense_ns: float
    detector_ns: float
    delay_ns: float
    latch_ns: float

    def __post_init__(self):
        for field in fields(self):
            positive = field.name != "trip_v"
            setattr(self, field.name, _number(getattr(self, field.name), field.name, positive))
        if not 0 < self.trip_v < self.vdd:
            raise ModelError(f"sense trip {self.trip_v:g} V is outside 0 to {self.vdd:g} V")


def discharge_ns(capacitance_ff, swing_v, current_ua):
    """t = C dV / I, in ns from fF, V and uA."""
    return (_number(capacitance_ff, "capacitance", positive=True) * _number(swing_v, "swing", positive=True)
            / _number(current_ua, "current", positive=True))


def word_line_ns(acc_ns, decode_ns, shifter_ns, from_selh_ns, reh_ns, from_reh_ns):
    """RWL rises once both the row's select (after its level shifter) and reh have arrived."""
    return max(acc_ns + decode_ns + shifter_ns + from_selh_ns, reh_ns + from_reh_ns)


def access(p):
    """Read access of a held 1, clock to Q, and the times that decide it (ns, from CLK).

    The data column's RBL discharges from VDD to the sense trip once RWL is up, and the replica's
    RBL does the same to the detector's trip, which starts the trimmed delay to SAE. The latch
    passes the data only once both have arrived, and Q follows.
    """
    swing = p.vdd - p.trip_v
    rwl = word_line_ns(p.control_acc_ns, p.decoder_row_ns, p.shifter_ns, p.rwl_from_selh_ns,
                       p.control_reh_ns, p.rwl_from_reh_ns)
    rwlr = word_line_ns(p.control_acc_ns, p.decoder_replica_ns, p.replica_shifter_ns,
                        p.replica_rwl_from_selh_ns, p.control_reh_ns, p.replica_rwl_from_reh_ns)
    data = rwl + discharge_ns(p.rbl_ff, swing, p.read_ua) + p.sense_ns
    sae = rwlr + discharge_ns(p.replica_rbl_ff, swing, p.replica_read_ua) + p.detector_ns + p.delay_ns
    return {"rwl_ns": rwl, "rwlr_ns": rwlr, "data_ns": data, "sae_ns": sae,
            "access_ns": max(data, sae) + p.latch_ns}


def access_error_pct(model_ns, transistor_ns):
    """Magnitude of the model's error against the transistors."""
    reference = _number(transistor_ns, "transistor access", positive=True)
    return abs(_number(model_ns, "model access", positive=True) - reference) / reference * 100


# read-margin errors

def normal_tail(z):
    """P(X > z) of a standard normal."""
    return 0.5 * math.erfc(_number(z, "z") / math.sqrt(2))


def read_error(mean_mv, sigma_mv, threshold_mv=0.0):
    """Probability that one read's margin falls below threshold."""
    mean = _number(mean_mv, "margin mean")
    sigma = _number(sigma_mv, "margin sigma", positive=True)
    return normal_tail((mean - _number(threshold_mv, "threshold")) / sigma)


def die_error(per_bit, bits=BITS):
    """Probability that one or more of a die's bits reads wrong."""
    per_bit = _number(per_bit, "error rate of one read")
    if not 0 <= per_bit <= 1:
        raise ModelError(f"error rate {per_bit:g} is not a probability")
    if bits < 1:
        raise ModelError("a die holds one bit or more")
    # -expm1(bits log1p(-p)) keeps rates far below 1e-16 from rounding to 0
    return -math.expm1(bits * math.log1p(-per_bit)) if per_bit < 1 else 1.0


# held 1 over a sleep

@dataclass
class Decay:
    """q(t) from t0 on: final + (start - final) exp(-(t - t0) / tau), or start + slope (t - t0)
    when the samples speed up instead of levelling off."""
    t0_s: float
    start_v: float
    final_v: float
    tau_s: float
    slope_v_per_s: float = 0.0

    def level(self, time_s):
        elapsed = _number(time_s, "time") - self.t0_s
        if self.slope_v_per_s:
            return self.start_v + self.slope_v_per_s * elapsed
        if math.isinf(self.tau_s):
            return self.start_v
        return self.final_v + (self.start_v - self.final_v) * math.exp(-elapsed / self.tau_s)


# samples that move by less than this in all are a settled level
SETTLED_V = 1e-3
# below this curvature the three samples are taken as a straight line
FLAT_V = 1e-4


def decay_fit(t0_s, step_s, levels):
    """The decay through three samples, step_s apart from t0_s."""
    t0 = _number(t0_s, "first sample time")
    step = _number(step_s, "sample step", positive=True)
    if len(levels) != 3:
        raise ModelError("a decay fit takes exactly three samples")
    first, second, third = (_number(level, "held level") for level in levels)
    if abs(third - first) < SETTLED_V:
        return Decay(t0, third, third, math.inf)
    curvature = first + third - 2 * second
    levelling = (second - first) * (third - second) > 0 and (first - second) * curvature > 0
    if abs(curvature) < FLAT_V or not levelling:
        slope = (third - second) / step
        # a collapsing node has no level to approach, so the last two samples are extrapolated
        return Decay(t0 + 2 * step, third, -math.inf if slope < 0 else math.inf, math.inf, slope)
    final = (first * third - second ** 2) / curvature
    return Decay(t0, first, final, step / math.log((first - final) / (second - final)))


def readable_s(decay, trip_v, spare_v=READ_SPARE_V):
    """How long a held 1 stays readable: for ever when it settles above trip + spare, else the crossing."""
    threshold = _number(trip_v, "sense trip") + _number(spare_v, "spare")
    if decay.final_v >= threshold:
        return math.inf
    if decay.start_v <= threshold:
        return decay.t0_s
    if decay.slope_v_per_s:
        return decay.t0_s + (threshold - decay.start_v) / decay.slope_v_per_s
    return decay.t0_s + decay.tau_s * math.log((decay.start_v - decay.final_v) / (threshold - decay.final_v))
