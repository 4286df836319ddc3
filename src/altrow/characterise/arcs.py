"""The arcs of one cell at one corner, on its sourced testbench: delay, slew and energy tables,
setup and hold by bisection, pin capacitance and leakage per state. Times in s and loads in F
here; the Liberty writer converts."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from altrow.characterise.bench import EDGES, NEVER, POWER, defaults
from altrow.characterise.measure import MeasureError, SLEW_SPAN, bisect, edge, integral, mean, settled
from altrow.characterise.session import NgspiceError, Session

STEP_MAX = 10e-12       # s: the longest time step of any run (ngspice takes finer ones on every edge)
SETTLE = 2e-9           # s: quiet time after an edge before the next one, at no load
SETTLE_PER_F = 3e4      # s/F: and this much more per farad of load (3 ns at 0.1 pF)
CONSTRAINT_SPAN = (1.5e-9, 0.3e-9)   # s: the first bracket, each side of the start: a table's first point, then the rest
BRACKET = 1e-12         # s: every setup and hold search ends with its bracket narrower than this
DATA_LEAD = 5e-9        # s: D settles this long before every unconstrained capture, over three times the longest setup
MOVED = 1e-12           # s: an aborted constraint point is run once more this far along
DEGRADE = 0.10          # a constrained capture may be this much slower than an unconstrained one


@dataclass
class Bench:
    session: Session
    vdd: float
    inputs: list[str]
    outputs: list[str]
    supplies: list[str]                 # the POWER pins the cell has
    base: dict = field(default_factory=dict)
    leak: float = 0.0                   # W: the cell's mean leakage, taken out of every energy

    def run(self, changes: dict, stop: float, ramp: float, options: tuple = (), step: float = 0.0) -> dict[str, np.ndarray]:
        """One transient from the defaults plus changes; the waveforms by pin and supply. The
        time step is a fifth of the shortest ramp, at most STEP_MAX, unless given."""
        params = defaults(self.inputs, self.outputs) | self.base | changes
        self.session.run(params, stop, step or min(STEP_MAX, ramp / 5), options)
        waves = {"time": self.session.vector("time")}
        for pin in self.inputs + self.outputs:
            waves[pin] = self.session.vector(f"v({pin.lower()})")
        for pin in self.inputs:
            waves[f"i:{pin}"] = self.session.vector(f"i(v_{pin.lower()})")
        for supply in self.supplies:
            waves[f"i:{supply}"] = self.session.vector(f"i(v_{supply.lower()})")
        return waves

    def supply_power(self, w) -> np.ndarray:
        """Power drawn from every supply (W); a source's current is negative where it sources."""
        return -self.vdd * sum(w[f"i:{s}"] for s in self.supplies)


def edges(pin: str, times: list[float], ramp: float, start_high: bool = False) -> dict:
    """Parameters for a pin that toggles at each 50% time given."""
    if len(times) > EDGES:
        raise MeasureError(f"{pin}: {len(times)} edges, more than the bench's {EDGES}")
    out = {f"{pin}_v0": 1 if start_high else 0, f"{pin}_r": ramp}
    for k, t50 in enumerate(times, 1):
        out[f"{pin}_t{k}"] = t50 - ramp / 2
    return out


def held(pin: str, high: bool) -> dict:
    return {f"{pin}_v0": 1 if high else 0}


def ramp_of(slew: float) -> float:
    return slew / SLEW_SPAN


def energy(bench: Bench, w, start: float, stop: float) -> float:
    """Energy from the supplies over a window, less the cell's leakage (J)."""
    return integral(w["time"], bench.supply_power(w), start, stop) - bench.leak * (stop - start)


def quiet_power(bench: Bench, w, at: float) -> float:
    """Supply power over the last nanosecond before `at` (W), the leakage of that state."""
    return mean(w["time"], bench.supply_power(w), at - 1e-9, at)


# ---------------------------------------------------------------- combinational

def combinational(bench: Bench, pin: str, out: str, slews: list[float], loads: list[float], side: dict,
                  inverting: bool = False) -> dict:
    """A positive unate arc (out follows pin) or, inverting, a negative unate one (out follows
    !pin). Tables [slew][load] of delay and slew (s) and internal energy (J) for out rising and
    falling. The pin rises at t1 and falls at t2; the energy of each window is the supplies' from
    the middle of its input edge to the middle of the next, less the load's C V^2 where out rises."""
    tables = {k: np.zeros((len(slews), len(loads))) for k in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    up = not inverting          # out's level after the pin rises
    for i, slew in enumerate(slews):
        r = ramp_of(slew)
        for j, load in enumerate(loads):
            settle = SETTLE + SETTLE_PER_F * load
            t1 = 0.5e-9 + r
            t2 = t1 + r + settle
            stop = t2 + r + settle
            w = bench.run(edges(pin, [t1, t2], r) | side | {f"cl_{out}": load}, stop, r)
            t = w["time"]
            if not settled(t, w[out], bench.vdd, up, t2 - r) or not settled(t, w[out], bench.vdd, not up, stop):
                raise MeasureError(f"{pin} to {out}: the output did not settle at slew {slew:.3g} s, load {load:.3g} F")
            mid_1, slew_1 = edge(t, w[out], bench.vdd, up, t1 - r)
            mid_2, slew_2 = edge(t, w[out], bench.vdd, not up, t2 - r)
            e_1 = energy(bench, w, t1 - r / 2, t2 - r / 2)
            e_2 = energy(bench, w, t2 - r / 2, stop)
            rise, fall = ((mid_1 - t1, slew_1, e_1), (mid_2 - t2, slew_2, e_2))[:: 1 if up else -1]
            tables["cell_rise"][i, j], tables["rise_transition"][i, j] = rise[0], rise[1]
            tables["cell_fall"][i, j], tables["fall_transition"][i, j] = fall[0], fall[1]
            tables["rise_power"][i, j] = rise[2] - load * bench.vdd ** 2
            tables["fall_power"][i, j] = fall[2]
    return tables


def pin_capacitance(bench: Bench, pin: str, slew: float, side: dict) -> tuple[float, float]:
    """(rise, fall) capacitance of an input (F): the charge its source gives over each edge, over
    the swing."""
    r = ramp_of(slew)
    t1 = 0.5e-9 + r
    t2 = t1 + r + SETTLE
    stop = t2 + r + SETTLE
    w = bench.run(edges(pin, [t1, t2], r) | side, stop, r)
    t, i = w["time"], w[f"i:{pin}"]
    rise = -integral(t, i, t1 - r / 2, t1 + r / 2 + 1e-9) / bench.vdd
    fall = integral(t, i, t2 - r / 2, t2 + r / 2 + 1e-9) / bench.vdd
    if rise <= 0 or fall <= 0:
        raise MeasureError(f"{pin}: a capacitance of no charge (rise {rise:.3g} F, fall {fall:.3g} F)")
    return rise, fall


def leakage(bench: Bench, changes: dict, settle: float = 100e-6) -> float:
    """Supply power (W) of a state: the run sets it within a few nanoseconds and then holds it
    long enough for every node to settle, since a node still moving by a millivolt per
    nanosecond draws more through its capacitance than the cell leaks."""
    # Gear's method here: over the long steps of the hold the trapezoidal rule rings, its supply
    # current swinging by thousands of times the leakage from one point to the next
    w = bench.run(changes, settle, 1e-10, ("method=gear",), step=settle / 100)
    return mean(w["time"], bench.supply_power(w), 0.9 * settle, settle)


# ---------------------------------------------------------------- flops

@dataclass
class Clock:
    """What makes a capture: a pin's rising or falling edge, with the other pins held."""
    pin: str
    rising: bool
    side: dict       # the other pins' levels that enable it, e.g. {"SLEEP_v0": 0}


def clock_edges(clock: Clock, first: float, period: float, count: int, ramp: float) -> dict:
    """count captures of the clock pin, the first at `first`, one period apart: each active edge
    and its return half a period later."""
    times = []
    for k in range(count):
        times += [first + k * period, first + k * period + period / 2]
    return edges(clock.pin, times, ramp, start_high=not clock.rising)


def capture_period(ramp: float, data_ramp: float, load: float) -> float:
    """The period of capture(): half of it for out to settle after the active edge, and long
    enough that D, set DATA_LEAD ahead of the next capture, changes after the clock's return edge
    has ended."""
    return 2 * ramp + max(2 * (SETTLE + SETTLE_PER_F * load), 2 * DATA_LEAD + data_ramp)


def capture(bench: Bench, clock: Clock, data: str, out: str, clock_slew: float, load: float) -> dict:
    """clock to out at one point, and the energies. Three captures a period apart take data 0, 1
    and 0; data changes DATA_LEAD ahead of the second and third, clear of the setup, so out rises
    at the second and falls at the third. Returns delays, slews and energies (s, J)."""
    r = ramp_of(clock_slew)
    rd = ramp_of(0.05e-9)
    period = capture_period(r, rd, load)
    first = 0.5e-9 + r
    rise_at, fall_at = first + period, first + 2 * period
    changes = clock_edges(clock, first, period, 3, r) | clock.side | {f"cl_{out}": load}
    changes |= edges(data, [rise_at - DATA_LEAD, fall_at - DATA_LEAD], rd)
    stop = first + 3 * period
    w = bench.run(changes, stop, min(r, rd))
    t = w["time"]
    if not settled(t, w[out], bench.vdd, False, rise_at - r):
        raise MeasureError(f"{clock.pin} to {out}: the output was not low before the rising capture")
    mid_r, slew_r = edge(t, w[out], bench.vdd, True, rise_at - r)
    mid_f, slew_f = edge(t, w[out], bench.vdd, False, fall_at - r)
    return {"cell_rise": mid_r - rise_at, "rise_transition": slew_r,
            "cell_fall": mid_f - fall_at, "fall_transition": slew_f,
            "rise_power": energy(bench, w, rise_at - r / 2, rise_at + period / 2 - r / 2) - load * bench.vdd ** 2,
            "fall_power": energy(bench, w, fall_at - r / 2, fall_at + period / 2 - r / 2)}


def clock_to_out(bench: Bench, clock: Clock, data: str, out: str, slews: list[float], loads: list[float]) -> dict:
    tables = {k: np.zeros((len(slews), len(loads))) for k in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for key, value in capture(bench, clock, data, out, slew, load).items():
                tables[key][i, j] = value
    return tables


def constraint(bench: Bench, clock: Clock, data: str, out: str, kind: str, data_rising: bool,
               clock_slew: float, data_slew: float, start: float, reference: float, load: float,
               wide: bool = True) -> float:
    """The least setup (kind "setup") or hold ("hold") of data against the clock's active edge,
    for data rising or falling: the capture must end on the right value with clock-to-out within
    DEGRADE of the reference. Negative values are searched too, as far as the run's edges keep
    their order."""
    rc, rd = ramp_of(clock_slew), ramp_of(data_slew)
    # the captures settle within a few clock-to-out times
    period = 4 * (max(rc, rd) + 3 * reference + 0.5e-9 + SETTLE_PER_F * load)
    first = 0.5e-9 + rc
    tc = first + period                     # the constrained capture
    stop = tc + period / 2
    # the value the constrained capture must take, and the one before it
    captured = data_rising if kind == "setup" else not data_rising
    before = not captured
    if kind == "setup":
        least, most = -(period / 2 - rd), 0.75 * period - rd - rc
    else:
        least, most = -(0.75 * period - rd), period / 2 - rd

    def captures(gap: float) -> bool:
        # setup: data holds `before` through the first capture and changes gap ahead of tc;
        # hold: data turns to `captured` a quarter period after the first capture and back gap after tc
        times = [tc - gap] if kind == "setup" else [first + period / 4, tc + gap]
        changes = clock_edges(clock, first, period, 2, rc) | clock.side | {f"cl_{out}": load}
        for attempt in (0, 1):
            try:
                w = bench.run(changes | edges(data, times, rd, start_high=before), stop, min(rc, rd))
                break
            except NgspiceError:
                if attempt:
                    raise
                times = times[:-1] + [times[-1] + MOVED]
        t = w["time"]
        if not settled(t, w[out], bench.vdd, before, tc - rc):
            return False
        if not settled(t, w[out], bench.vdd, captured, stop):
            return False
        try:
            mid, _ = edge(t, w[out], bench.vdd, captured, tc - rc)
        except MeasureError:
            return False
        return mid - tc <= (1 + DEGRADE) * reference

    # each gap is run once: the bisection checks again the ends that chose its bracket
    known: dict[float, bool] = {}

    def passes(gap: float) -> bool:
        if gap not in known:
            known[gap] = captures(gap)
        return known[gap]

    span = CONSTRAINT_SPAN[0 if wide else 1]
    lo, hi = max(least, start - span), min(most, start + span)
    if not passes(hi):
        lo, hi = hi, most
    elif passes(lo):
        lo, hi = least, lo
    value, _ = bisect(passes, lo, hi, halvings(hi - lo))
    return value


def halvings(width: float) -> int:
    """The fewest halvings that take a bracket of this width under BRACKET."""
    count = 0
    while width >= BRACKET:
        width /= 2
        count += 1
    return count
