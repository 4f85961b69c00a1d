import bisect
import math
from dataclasses import dataclass

from putax.fit import FULL_SCALE_OUTPUT_NS, NOMINAL_GAIN, fit_both, line
from putax.noise import BOLTZMANN, band_power, difference_variance, window_variance
from putax.sequencer import read_frame

FRAME_PS = 50000.0
EDGE_IN_FRAME_PS = 10000.0
PRECHARGE_END_PS = 6100.0
GAIN_INPUTS_PS = [10, 20, 40, 70, 100, 130, 160, 200]

BUFFER_DELAY = 60e-12           # two ta_buf stages to the sequencer, not simulated
IB1_NOISE_WINDOW = 0.5e-9
GRID_STEP = 1e-3
GRID_BELOW_VTH = 1.2
GRID_ABOVE_VDD = 0.4
KICK_ITERATIONS = 4


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """y against x, straight between points and flat beyond the ends."""
    points: tuple

    def __post_init__(self):
        if not self.points:
            raise ModelError("a curve needs at least one point")
        xs = [x for x, _ in self.points]
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise ModelError("curve points must rise in x")
        object.__setattr__(self, "_xs", xs)

    def __call__(self, x):
        points = self.points
        index = bisect.bisect_right(self._xs, x)
        if index == 0:
            return points[0][1]
        if index == len(points):
            return points[-1][1]
        (x0, y0), (x1, y1) = points[index - 1], points[index]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def constant(value):
    return Curve(((0.0, value),))


@dataclass(frozen=True)
class Spectrum:
    frequency: tuple                # Hz
    density: tuple                  # unit^2/Hz, one-sided


@dataclass(frozen=True)
class Parameters:
    vdd: float                      # V
    vth: float                      # V, threshold at rest
    temperature: float              # K

    # unit currents against the node voltage (A against V)
    ib1_a: Curve                    # IB1 into RA, top switch A closed
    ib1_b: Curve
    ib2_a: Curve                    # IB2 into RA, IB1 in its dump
    ib2_b: Curve

    # node capacitance against the node voltage (F against V)
    capacitance_fast_a: Curve       # IB1 on the node
    capacitance_fast_b: Curve
    capacitance_slow_a: Curve       # IB2 on the node, falling at the slow slope
    capacitance_slow_b: Curve

    # charge that the steering takes from each node before the slow ramp
    steering: tuple                 # (input s, charge A in C, charge B in C), A leading positive
    turn_on: float                  # s, input edge to top switch
    slow_start: float               # s, second input edge to IB2 on the nodes

    # comparators
    delay_a: Curve                  # s against ramp slope in V/s, from crossing the resting VTH
    delay_b: Curve
    kick_a: Curve                   # threshold shift (V) seen by B against time since A fired first (s)
    kick_b: Curve                   # the same for A once B fired first
    buffers: float                  # s, comparator output to the sequencer input

    # noise from .noise of the blocks
    noise_ib1: Spectrum = None      # A^2/Hz
    noise_ib2_a: Spectrum = None
    noise_ib2_b: Spectrum = None
    noise_ib2_difference: Spectrum = None
    noise_vth: Spectrum = None      # V^2/Hz
    noise_comparator: Spectrum = None    # V^2/Hz at the comparator output, RA at its trip point
    comparator_gain: float = None        # low-frequency gain of the comparator at its trip point


def design_parameters():
    """Parameters from the architecture's design values, with no simulation."""
    vdd = 1.2
    ib2 = 5.5e-6
    ib1 = NOMINAL_GAIN * ib2
    capacitance = 230e-15
    t0 = 40e-12
    shared = ib1 / 2 * t0
    span = 250e-12

    # 2 ns on the slow ramp, shorter with the square root of the slope
    slow = ib2 / capacitance
    delay = Curve(tuple((slope, 2e-9 * math.sqrt(slow / slope)) for slope in (slow, 4 * slow, 16 * slow, 64 * slow)))
    return Parameters(
        vdd=vdd, vth=2 * vdd / 3, temperature=300.15,
        ib1_a=constant(ib1), ib1_b=constant(ib1), ib2_a=constant(ib2), ib2_b=constant(ib2),
        capacitance_fast_a=constant(capacitance), capacitance_fast_b=constant(capacitance),
        capacitance_slow_a=constant(capacitance), capacitance_slow_b=constant(capacitance),
        steering=((-span, shared, shared + ib1 * span), (0.0, shared, shared), (span, shared + ib1 * span, shared)),
        turn_on=150e-12, slow_start=t0,
        delay_a=delay, delay_b=delay, kick_a=constant(0.0), kick_b=constant(0.0), buffers=BUFFER_DELAY)


def pair(dt_ps):
    """In-frame times of INA and INB for A leading by dt_ps, centred as the benches do."""
    return EDGE_IN_FRAME_PS - dt_ps / 2, EDGE_IN_FRAME_PS + dt_ps / 2


@dataclass(frozen=True)
class Ramp:
    crossing: float                 # s, node at the threshold
    slope: float                    # V/s there
    start: float = None             # s, start of the slow ramp, None once the node crossed under IB1
    charge: float = 0.0             # C taken before the slow ramp


class Node:
    """One ramp node: the charge taken from it and its slow-ramp time, against its voltage."""

    def __init__(self, parameters, name):
        p = parameters
        self.ib1 = getattr(p, f"ib1_{name}")
        self.ib2 = getattr(p, f"ib2_{name}")
        self.delay = getattr(p, f"delay_{name}")
        self.capacitance_fast = getattr(p, f"capacitance_fast_{name}")
        self.capacitance_slow = getattr(p, f"capacitance_slow_{name}")
        low = p.vth - GRID_BELOW_VTH
        steps = int(round((p.vdd + GRID_ABOVE_VDD - low) / GRID_STEP))
        self.volts = [low + k * GRID_STEP for k in range(steps + 1)]
        self.start = p.vdd

        # Charge below the precharge level, and slow-ramp time, on the voltage grid
        self.charge_fast = self._below_start(self._integral(self.capacitance_fast))
        self.charge_slow = self._below_start(self._integral(self.capacitance_slow))
        self.ramp = Curve(tuple(zip(self.volts, self._integral(lambda v: self.capacitance_slow(v) / self.ib2(v)))))
        self.voltage_fast = Curve(tuple(reversed([(q, v) for v, q in self.charge_fast.points])))
        self.voltage_slow = Curve(tuple(reversed([(q, v) for v, q in self.charge_slow.points])))

    def _integral(self, density):
        total, values = 0.0, [0.0]
        for v0, v1 in zip(self.volts, self.volts[1:]):
            total += 0.5 * (density(v0) + density(v1)) * (v1 - v0)
            values.append(total)
        return values

    def _below_start(self, values):
        at_start = Curve(tuple(zip(self.volts, values)))(self.start)
        return Curve(tuple(zip(self.volts, [at_start - value for value in values])))

    def voltage(self, charge, fast=False):
        """Node voltage once this charge has left it since precharge."""
        return (self.voltage_fast if fast else self.voltage_slow)(charge)

    def ramp_time(self, start, end):
        """Slow-ramp time from one voltage down to another."""
        return self.ramp(start) - self.ramp(end)

    def slow_slope(self, volts):
        return self.ib2(volts) / self.capacitance_slow(volts)

    def fast_slope(self, volts):
        return self.ib1(volts) / self.capacitance_fast(volts)


class Model:
    """Both nodes end their slow ramps at VTH, so the output is the extra charge
    that the leading node lost before the slow ramp, about IB1 times the lead,
    over IB2 at the node's own voltage. The steering run gives that charge on
    the real nodes, with the split of IB1 in the shared phase and what the
    intermediate nodes take at each hand-over. Each comparator adds its delay
    at its ramp slope, and the one that fires second sees the kick of the first.
    """

    def __init__(self, parameters):
        self.p = parameters
        self.nodes = {"a": Node(parameters, "a"), "b": Node(parameters, "b")}
        inputs = [row[0] for row in parameters.steering]
        if any(b <= a for a, b in zip(inputs, inputs[1:])):
            raise ModelError("steering inputs must rise")
        if not inputs[0] < 0 < inputs[-1]:
            raise ModelError("steering charges must cover both signs")

    # STEERING
    def steering_charges(self, dt):
        """Charge taken from A and from B before the slow ramp, for a lead of dt (s).

        Between the inputs of the steering run the charges are straight lines.
        Beyond them the leading node takes IB1 for the extra time.
        """
        rows = self.p.steering
        low, high = rows[0], rows[-1]
        if dt >= high[0]:
            return high[1] + self.nodes["a"].ib1(self.p.vdd) * (dt - high[0]), high[2]
        if dt <= low[0]:
            return low[1], low[2] + self.nodes["b"].ib1(self.p.vdd) * (low[0] - dt)
        index = bisect.bisect_right([row[0] for row in rows], dt)
        (x0, a0, b0), (x1, a1, b1) = rows[index - 1], rows[index]
        share = (dt - x0) / (x1 - x0)
        return a0 + share * (a1 - a0), b0 + share * (b1 - b0)

    def edge_charge(self, lead):
        """Charge the leading node loses at its own turn-on, beyond IB1 times the lead."""
        row = self.p.steering[-1] if lead == "a" else self.p.steering[0]
        own, other = (row[1], row[2]) if lead == "a" else (row[2], row[1])
        return own - other - self.nodes[lead].ib1(self.p.vdd) * abs(row[0])

    # RAMPS
    def fast_ramp(self, name, start):
        """A node under IB1 alone from START down to VTH."""
        node = self.nodes[name]
        needed = max(node.charge_fast(self.p.vth) - self.edge_charge(name), 0.0)
        return Ramp(crossing=start + needed / node.ib1(self.p.vth), slope=node.fast_slope(self.p.vth))

    def slow_ramp(self, name, charge, start, threshold=None):
        """A node on IB2 from START with CHARGE already taken, down to the threshold; None if already below."""
        node = self.nodes[name]
        threshold = self.p.vth if threshold is None else threshold
        volts = node.voltage(charge)
        if volts <= threshold:
            return None
        return Ramp(crossing=start + node.ramp_time(volts, threshold), slope=node.slow_slope(threshold),
                    start=start, charge=charge)

    def ramps(self, a, b):
        """The ramp of each node for input edges at A and B (s), None for a missing edge."""
        if a is None and b is None:
            return {"a": None, "b": None}
        if a is None or b is None:
            lead = "a" if b is None else "b"
            return {lead: self.fast_ramp(lead, (a if b is None else b) + self.p.turn_on),
                    "b" if lead == "a" else "a": None}

        dt = b - a
        first, second = min(a, b), max(a, b)
        start = second + self.p.slow_start
        if dt != 0:
            lead, trail = ("a", "b") if dt > 0 else ("b", "a")
            fast = self.fast_ramp(lead, first + self.p.turn_on)

            # Over-range: the leading comparator stops IB1 before the other edge,
            # so the other node ramps from precharge on IB2 alone.
            if fast.crossing + self.nodes[lead].delay(fast.slope) < second:
                return {lead: fast, trail: self.slow_ramp(trail, 0.0, start)}

        charges = dict(zip("ab", self.steering_charges(dt)))
        result = {}
        for name in "ab":
            ramp = self.slow_ramp(name, charges[name], start)
            if ramp is None:
                # the node passed VTH under IB1, before the slow ramp began
                fast = self.fast_ramp(name, first + self.p.turn_on)
                ramp = Ramp(crossing=min(fast.crossing, start), slope=fast.slope)
            result[name] = ramp
        return result

    # COMPARATOR OUTPUTS
    def fire_times(self, a, b):
        """Times (s) at which FA and FB rise, None for a comparator that never fires."""
        ramps = self.ramps(a, b)
        fired = {name: None if ramp is None else ramp.crossing + self.nodes[name].delay(ramp.slope)
                 for name, ramp in ramps.items()}
        if fired["a"] is None or fired["b"] is None or fired["a"] == fired["b"]:
            return fired["a"], fired["b"]

        # The comparator that fires second sees the kick of the first one.
        second = "a" if fired["a"] > fired["b"] else "b"
        first_fired = min(fired.values())
        kick = self.p.kick_b if second == "a" else self.p.kick_a
        ramp = ramps[second]
        if ramp.start is not None:
            time = fired[second]
            for _ in range(KICK_ITERATIONS):
                moved = self.slow_ramp(second, ramp.charge, ramp.start, self.p.vth + kick(time - first_fired))
                if moved is None:
                    break
                time = moved.crossing + self.nodes[second].delay(moved.slope)
            fired[second] = time
        return fired["a"], fired["b"]

    def comparator_edges(self, ina_ps, inb_ps):
        """Rise times (ps, in the frame) of the buffered comparator outputs at the sequencer."""
        times = []
        for name, value in (("ina", ina_ps), ("inb", inb_ps)):
            if value is not None and not value >= 0:
                raise ModelError(f"{name} at {value} ps lies before the frame")
            captured = value is not None and PRECHARGE_END_PS <= value < FRAME_PS
            times.append(value * 1e-12 if captured else None)
        edges = []
        for fired in self.fire_times(*times):
            edge = None if fired is None else (fired + self.p.buffers) * 1e12
            edges.append(edge if edge is not None and edge < FRAME_PS else None)
        return tuple(edges)

    def reading(self, ina_ps, inb_ps):
        return read_frame(*self.comparator_edges(ina_ps, inb_ps))

    # FIGURES
    def output_ns(self, dt_ps):
        """Output interval (ns), positive when A leads, for a lead of dt_ps."""
        fired_a, fired_b = self.fire_times(*(t * 1e-12 for t in pair(dt_ps)))
        if fired_a is None or fired_b is None:
            raise ModelError(f"a comparator does not fire for {dt_ps} ps")
        return (fired_b - fired_a) * 1e9

    def fit(self):
        positive = [(dt, self.output_ns(dt)) for dt in GAIN_INPUTS_PS]
        negative = [(-dt, self.output_ns(-dt)) for dt in GAIN_INPUTS_PS]
        return fit_both(positive, negative)

    def gain(self, sign):
        if sign not in (1, -1):
            raise ModelError(f"sign must be +1 or -1, not {sign}")
        return self.fit()["gain_pos" if sign > 0 else "gain_neg"]

    def gain_error_pct(self, sign):
        return 100.0 * (self.gain(sign) / NOMINAL_GAIN - 1.0)

    def offset_ps(self):
        """Output at zero input over the nominal gain, as the offset bench takes it."""
        return self.output_ns(0) * 1000.0 / NOMINAL_GAIN

    def inl_pct(self):
        return self.fit()["inl_pct"]

    def terms(self):
        """The model's terms for one sign each, for the bench logs."""
        p = self.p
        result = {}
        for sign, name in ((1, "a"), (-1, "b")):
            node = self.nodes[name]
            leads = [dt * 1e-12 for dt in GAIN_INPUTS_PS]
            differences = []
            for dt in leads:
                charge_a, charge_b = self.steering_charges(sign * dt)
                differences.append(sign * (charge_a - charge_b))
            slope, _ = line(leads, differences)
            volts = node.voltage(self.steering_charges(sign * 100e-12)[0 if name == "a" else 1])
            result[name] = {
                "unit_ratio": node.ib1(volts) / node.ib2(volts),
                "ratio_volts": volts,
                "steering_share": slope / node.ib1(p.vdd),
                "edge_fc": self.edge_charge(name) * 1e15,
                "precharge_ff": node.capacitance_slow(p.vdd) * 1e15,
                "threshold_ff": node.capacitance_slow(p.vth) * 1e15,
                "slope_mv_ns": node.slow_slope(p.vth) * 1e-6,
                "delay_ns": node.delay(node.slow_slope(p.vth)) * 1e9,
                "kick_mv": (p.kick_a if name == "a" else p.kick_b).points[-1][1] * 1e3,
            }
        return result

    def jitter_ps(self):
        """Input-referred rms jitter, an estimate from .noise of the blocks."""
        p = self.p
        spectra = (p.noise_ib1, p.noise_ib2_a, p.noise_ib2_b, p.noise_ib2_difference, p.noise_vth,
                   p.noise_comparator)
        if any(spectrum is None for spectrum in spectra) or p.comparator_gain is None:
            raise ModelError("these parameters carry no noise spectra")
        centre = EDGE_IN_FRAME_PS * 1e-12
        ramps = self.ramps(centre, centre)
        kt = BOLTZMANN * p.temperature
        full_scale = FULL_SCALE_OUTPUT_NS * 1e-9

        # IB2 noise that both units share comes from the bias
        shared = [max(0.0, (a + b - d) / 2) for a, b, d in
                  zip(p.noise_ib2_a.density, p.noise_ib2_b.density, p.noise_ib2_difference.density)]
        comparator = band_power(p.noise_comparator.frequency, p.noise_comparator.density) / p.comparator_gain ** 2

        # Each term is a variance in V^2 at the crossing of one node, with that node's slope.
        terms = []
        for name, own in (("a", p.noise_ib2_a), ("b", p.noise_ib2_b)):
            node = self.nodes[name]
            capacitance, slope = node.capacitance_slow(p.vth), node.slow_slope(p.vth)
            window = ramps[name].crossing - ramps[name].start
            private = [max(0.0, s - c) for s, c in zip(own.density, shared)]
            terms.append((kt * node.capacitance_slow(p.vdd) / capacitance ** 2, slope))
            terms.append((window_variance(own.frequency, private, window) / capacitance ** 2, slope))
            terms.append((comparator, slope))

        # Bias noise and VTH move both nodes alike, so only their change over the
        # full-scale output counts. IB1 counts over a short window on the leading node.
        node = self.nodes["b"]
        capacitance, slope = node.capacitance_slow(p.vth), node.slow_slope(p.vth)
        terms.append((window_variance(p.noise_ib2_a.frequency, shared, full_scale) / capacitance ** 2, slope))
        terms.append((difference_variance(p.noise_vth.frequency, p.noise_vth.density, full_scale), slope))
        node = self.nodes["a"]
        terms.append((window_variance(p.noise_ib1.frequency, p.noise_ib1.density, IB1_NOISE_WINDOW)
                      / node.capacitance_slow(p.vth) ** 2, node.slow_slope(p.vth)))

        output = math.sqrt(sum(variance / slope ** 2 for variance, slope in terms))
        return output / NOMINAL_GAIN * 1e12
