"""The model's equations: the HBM source on the rail, the shunt's I-V, the release and the standby."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq


class ModelError(Exception):
    """A block result is missing or garbled, or a fit or an integration failed."""


# integrator
# The longest step is a fiftieth of the source's 10 ns rise into a short.
LONGEST_STEP_S = 0.2e-9
RUN_S = 2e-6

# shunt table
TOP_CURRENT_A = 2.5
LEAST_POINTS = 20


@dataclass(frozen=True)
class Source:
    """HBM source: a capacitor at the charge voltage that discharges through an inductor and a resistor."""

    capacitance: float
    inductance: float
    resistance: float
    charge_v: float


@dataclass(frozen=True)
class ShuntCurve:
    """The shunt's current at full gate drive against its rail, from a table up to its top current."""

    voltage: np.ndarray
    current: np.ndarray
    on_ohm: float

    def __call__(self, rail_v):
        # I(V) = table(V) up to the table's top, then I_top + (V - V_top) / R_on
        rail_v = np.asarray(rail_v, dtype=float)
        below = np.interp(rail_v, self.voltage, self.current, left=0.0)
        above = self.current[-1] + (rail_v - self.voltage[-1]) / self.on_ohm
        return np.where(rail_v > self.voltage[-1], above, below)


def fit_line(x, y):
    """Least-squares slope and intercept of y against x."""
    # y = slope * x + intercept, minimising the sum of squared residuals
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise ModelError(f"a straight-line fit needs at least three points, not {min(len(x), len(y))}")
    if np.ptp(x) == 0:
        raise ModelError("a straight-line fit needs more than one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def shunt_curve(rail_v, current_a, top_a=TOP_CURRENT_A):
    """The shunt's I-V from a forced ramp, cut at top_a, rising in both voltage and current."""
    # I(V) from the ramp's rising points up to top_a, and R_on = dV/dI fitted over the upper half
    rail_v, current_a = np.asarray(rail_v, dtype=float), np.asarray(current_a, dtype=float)
    if len(rail_v) != len(current_a) or len(rail_v) == 0:
        raise ModelError("the shunt's voltage and current columns differ in length or are empty")

    # ramp up to top_a, or up to the highest current that it reached
    reached = np.nonzero(current_a >= top_a)[0]
    end = reached[0] if len(reached) else int(np.argmax(current_a))

    # Points where the sweep steps back in either quantity are dropped, so the table has an inverse.
    kept = [0]
    for index in range(1, end + 1):
        if rail_v[index] > rail_v[kept[-1]] and current_a[index] > current_a[kept[-1]]:
            kept.append(index)
    voltage, current = rail_v[kept], current_a[kept]
    if len(kept) < LEAST_POINTS or current[-1] <= 0:
        raise ModelError(f"the shunt's I-V has {len(kept)} rising points up to {current[-1]:g} A, too few for the model")

    # on-resistance over the upper half of the table
    upper = current >= current[-1] / 2
    on_ohm, _ = fit_line(current[upper], voltage[upper])
    if on_ohm <= 0:
        raise ModelError(f"the shunt's on-resistance fits to {on_ohm:g} Ohm, which is not positive")
    return ShuntCurve(voltage=voltage, current=current, on_ohm=on_ohm)


def discharge(source, rail_capacitance, phases):
    """Rail voltage of the HBM source discharging onto the rail, as arrays (time, rail).

    phases is a list of (start, stop, clamp), where clamp gives the clamp's current out of the
    rail at a rail voltage over that span of time. Each phase starts where the one before ended.
    """
    if rail_capacitance <= 0:
        raise ModelError(f"the rail capacitance is {rail_capacitance:g} F, which is not positive")

    def derivatives(clamp):
        def rates(_, state):
            # dVc/dt = -i / C_hbm, di/dt = (Vc - R_hbm i - V) / L_hbm, dV/dt = (i - I_clamp(V)) / C_rail
            charge_v, source_a, rail_v = state
            return [-source_a / source.capacitance,
                    (charge_v - source.resistance * source_a - rail_v) / source.inductance,
                    (source_a - clamp(rail_v)) / rail_capacitance]
        return rates

    times, rails = [], []
    state = [source.charge_v, 0.0, 0.0]
    for start, stop, clamp in phases:
        solved = solve_ivp(derivatives(clamp), (start, stop), state, method="LSODA", max_step=LONGEST_STEP_S,
                           rtol=1e-6, atol=[1e-3, 1e-9, 1e-6])
        if not solved.success:
            raise ModelError(f"the zap's integration failed between {start:g} and {stop:g} s: {solved.message}")
        first = 1 if times else 0
        times.append(solved.t[first:])
        rails.append(solved.y[2][first:])
        state = solved.y[:, -1]
    return np.concatenate(times), np.concatenate(rails)


def zap(source, rail_capacitance, shunt, coupling_ratio, coupled_s=1e-9, run_s=RUN_S):
    """Rail voltage of the HBM zap against time, as arrays (time, rail)."""
    if not 0 < coupling_ratio <= 1.5:
        raise ModelError(f"the gate's coupling ratio is {coupling_ratio:g}, outside 0 to 1.5")

    def gate_driven(gate_ratio):
        # I_clamp(V) = I_full(g V) above VSS
        return lambda rail_v: float(shunt(gate_ratio * rail_v)) if rail_v > 0 else 0.0

    # GATE sits at the coupling ratio of the rail for the first coupled_s, the instant at which the
    # hbm run measures that ratio, and the driver holds it at the rail from then on.
    # The shunt table is taken with its gate on its drain, so I_full(g V) is the saturation current
    # of a gate at g V below a drain at V.
    return discharge(source, rail_capacitance,
                     [(0.0, coupled_s, gate_driven(coupling_ratio)), (coupled_s, run_s, gate_driven(1.0))])


def negative_zap(source, rail_capacitance, reverse, run_s=RUN_S):
    """Rail voltage of an HBM zap of negative charge against time, as arrays (time, rail).

    reverse is the whole clamp's quasi-static current against the rail's depth below VSS. The
    drain junctions and the shunt's channel, with VDD as its source, carry it whatever GATE does,
    so the curve needs no coupling phase.
    """
    if source.charge_v >= 0:
        raise ModelError(f"a negative zap needs a negative charge, not {source.charge_v:g} V")

    # I_clamp(V) = -I_reverse(-V) below VSS
    def reversed_clamp(rail_v):
        return -float(reverse(-rail_v)) if rail_v < 0 else 0.0

    return discharge(source, rail_capacitance, [(0.0, run_s, reversed_clamp)])


def lowest(values):
    """Smallest value of a waveform."""
    # V_low = min over t of V(t)
    return -peak(-np.asarray(values, dtype=float))


def peak(values):
    """Largest value of a waveform."""
    # V_peak = max over t of V(t)
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise ModelError("the waveform is empty or not finite")
    return float(values.max())


def held_rail(shunt, supply_v, supply_ohm):
    """Rail at which the firing shunt holds a supply that feeds it through a resistance."""
    # I_full(V_hold) = (V_supply - V_hold) / R_supply
    def balance(rail_v):
        return float(shunt(rail_v)) - (supply_v - rail_v) / supply_ohm
    if balance(supply_v) <= 0:
        raise ModelError(f"the shunt draws no current at {supply_v:g} V, so it holds no rail")
    return brentq(balance, 0.0, supply_v, xtol=1e-6)


def require_positive(name, value):
    """A block result that must be a finite positive number."""
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} is {value:g}, which is not a finite positive number")
    return value


def hold_time(resistance, capacitance, threshold_v, held_v):
    """Time for DET to charge from 0 V through R C toward the held rail until it passes the NMOS threshold."""
    # t_hold = R C ln(V_hold / (V_hold - V_th)), and no end to the hold while V_hold <= V_th
    for name, value in (("the detector's resistance", resistance), ("the detector's capacitance", capacitance),
                        ("INV1's NMOS threshold", threshold_v), ("the held rail", held_v)):
        require_positive(name, value)
    if held_v <= threshold_v:
        return math.inf
    return resistance * capacitance * math.log(held_v / (held_v - threshold_v))


def recovery_time(resistance, capacitance, threshold_v, held_v, released_v):
    """Time for the rail to rise from the held level to released_v once the hold ends.

    N2 starts at 0 V and charges through INV2's pull-up R2 from the rail onto C2. INV3's PMOS
    keeps the shunt on while the rail stands more than its threshold V_tp above N2, so the rail
    stays at V_hold until N2 reaches V_hold - V_tp, and from then on the rail follows a threshold
    above N2. R2 then carries V_tp, and both rise at V_tp / (R2 C2). Where V_tp is above the held
    rail, N2 needs no time to come within a threshold of it, and the rail rises from V_tp at once.
    """
    for name, value in (("INV2's pull-up", resistance), ("INV2's load", capacitance),
                        ("INV3's PMOS threshold", threshold_v), ("the held rail", held_v),
                        ("the released rail", released_v)):
        require_positive(name, value)
    start_v = max(held_v, threshold_v)
    if released_v <= start_v:
        raise ModelError(f"the released rail, {released_v:g} V, is not above the recovery's start at {start_v:g} V")
    time_constant = resistance * capacitance

    # N2 to a threshold below the held rail: R2 C2 ln(V_hold / V_tp)
    delay = time_constant * math.log(held_v / threshold_v) if held_v > threshold_v else 0.0

    # rail from the larger of V_hold and V_tp: R2 C2 (V_release - V_start) / V_tp
    rise = time_constant * (released_v - start_v) / threshold_v
    return delay + rise


def release_time(hold_s, recovery_s):
    """Time from the power-up to the release: the hold, then the rail's recovery."""
    # t_release = t_hold + t_recovery
    return hold_s + recovery_s


def standby_power(supply_v, leakage_a):
    """Standby power of the clamp from the shunt's off leakage."""
    # P_standby = V_dd I_leak
    return supply_v * leakage_a


def extrapolated_threshold(gate_v, drain_a, drain_v):
    """Threshold of a MOS in its linear region, extrapolated from its point of steepest transconductance."""
    # V_th = V_g(max g_m) - I_d / g_m - V_ds / 2
    gate_v, drain_a = np.asarray(gate_v, dtype=float), np.asarray(drain_a, dtype=float)
    if len(gate_v) != len(drain_a) or len(gate_v) < 5:
        raise ModelError("the threshold sweep has fewer than five points, or its columns differ in length")
    if np.any(np.diff(gate_v) <= 0):
        raise ModelError("the threshold sweep's gate voltage does not increase")
    transconductance = np.gradient(drain_a, gate_v)
    steepest = int(np.argmax(transconductance))
    if transconductance[steepest] <= 0:
        raise ModelError("the threshold sweep never conducts")
    if steepest in (0, len(gate_v) - 1):
        raise ModelError("the steepest point of the threshold sweep lies at its end, so the sweep is too short")
    return float(gate_v[steepest] - drain_a[steepest] / transconductance[steepest] - drain_v / 2)
