"""Model of the braidphase ring, DAC and counter, with parameters from block benches."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline, RectBivariateSpline

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_HZ = 50e6
TARGET_HZ = 250e6
SHORT_WINDOW_CYCLES = 16    # the engine's window, 80 counts at 250 MHz
LONG_WINDOW_CYCLES = 256

RING_NETS = ("a_p", "a_n", "b_p", "b_n", "c_p", "c_n")
TAIL_NETS = ("xstage_a_tail", "xstage_b_tail", "xstage_c_tail")
PORTS = ("in_p", "in_n", "out_p", "out_n", "tail")


class ModelError(Exception):
    pass


# CLOSED FORM

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def closed_form_hz(current, capacitance, temp_c):
    """The specification's f0 = sqrt(3) I_L / (4 pi V_T C)."""
    return math.sqrt(3) * current / (4 * math.pi * thermal_voltage(temp_c) * capacitance)


# EXTRACTED WIRING

def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15, "a": 1e-18}
    lower = text.lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * suffixes[suffix]
    return float(lower)


def core_wiring(netlist):
    """Capacitance matrix of the core's wiring over the six ring nets and the three tails.

    Every capacitor of bp_core counts. One between two of these nets couples them; one to
    any other net (supplies, bias lines, switch nodes) counts as a load to ground.
    """
    nodes = RING_NETS + TAIL_NETS
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", "bp_core"]]
    if len(starts) != 1:
        raise ModelError(f"{len(starts)} definitions of bp_core in the netlist")
    matrix = np.zeros((len(nodes), len(nodes)))
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ModelError(f"capacitor line without a value: {line!r}")
        value = spice_number(fields[3])
        ends = [nodes.index(net) if net in nodes else None for net in fields[1:3]]
        for end in ends:
            if end is not None:
                matrix[end, end] += value
        if None not in ends and ends[0] != ends[1]:
            matrix[ends[0], ends[1]] -= value
            matrix[ends[1], ends[0]] -= value
    else:
        raise ModelError("bp_core has no .ends")
    return matrix


# STAGE CHARACTERISTIC

@dataclass
class Stage:
    """One stage at one bias current, as the stage benches measured it.

    x is each pair device's base-emitter voltage and u the drop of its output below vdda,
    both from the balance point. Currents are in A: load_* is what the sources, diodes and
    loads deliver into an output with its pair device off, collector_* and base_* are the
    pair device's currents, and tail_sink is the cascoded tail against the tail voltage.
    caps[k] is the capacitance matrix of the ports in_p, in_n, out_p, out_n, tail with both
    pair devices at cap_x[k].
    """
    current: float
    x: np.ndarray
    u: np.ndarray
    load_p: np.ndarray
    load_n: np.ndarray
    collector_p: np.ndarray
    collector_n: np.ndarray
    base_p: np.ndarray
    base_n: np.ndarray
    tail_v: np.ndarray
    tail_sink: np.ndarray
    cap_x: np.ndarray
    caps: np.ndarray

    def check(self):
        grid = (len(self.x), len(self.u))
        for name in ("collector_p", "collector_n", "base_p", "base_n"):
            if getattr(self, name).shape != grid:
                raise ModelError(f"{name} is {getattr(self, name).shape}, expected {grid}")
        for name in ("load_p", "load_n"):
            if getattr(self, name).shape != (len(self.u),):
                raise ModelError(f"{name} does not match the output grid")
        if self.caps.shape != (len(self.cap_x), 5, 5):
            raise ModelError(f"capacitance tables are {self.caps.shape}")
        for name, value in vars(self).items():
            if isinstance(value, np.ndarray) and not np.all(np.isfinite(value)):
                raise ModelError(f"{name} holds values that are not finite")
        for name in ("x", "u", "tail_v", "cap_x"):
            if np.any(np.diff(getattr(self, name)) <= 0):
                raise ModelError(f"{name} grid is not increasing")
        if not self.cap_x[0] <= 0 <= self.cap_x[-1]:
            raise ModelError("capacitance tables do not span the balance point")
        return self


# INTERPOLATION
# The ring's derivative is evaluated some 10^5 times a limit cycle, so the tables are turned
# into polynomial pieces once and evaluated by gathering coefficients, with no Python loop.

def uniform(grid):
    grid = np.asarray(grid, dtype=float)
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    if np.max(np.abs(np.diff(grid) - step)) > 1e-6 * step:
        raise ModelError("table grid is not uniform")
    return grid[0], step, len(grid)


POWERS = np.arange(4)


class Curves:
    """Cubic splines of several curves on one uniform grid."""

    def __init__(self, grid, values):
        self.start, self.step, self.size = uniform(grid)
        spline = CubicSpline(np.asarray(grid, dtype=float), np.asarray(values, dtype=float),
                             axis=-1)
        # coefficients of t^0 ... t^3 within each interval, t from 0 to 1
        scale = self.step ** np.arange(3, -1, -1)
        self.coefficients = (spline.c * scale[:, None, None])[::-1].transpose(2, 1, 0)

    def __call__(self, which, points):
        position = (points - self.start) / self.step
        index = np.clip(position.astype(int), 0, self.size - 2)
        t = position - index
        c = self.coefficients[which, index]
        return c[:, 0] + t * (c[:, 1] + t * (c[:, 2] + t * c[:, 3]))

    def slope(self, which, points):
        position = (points - self.start) / self.step
        index = np.clip(position.astype(int), 0, self.size - 2)
        t = position - index
        c = self.coefficients[which, index]
        return (c[:, 1] + t * (2 * c[:, 2] + t * 3 * c[:, 3])) / self.step


class Surfaces:
    """Bicubic patches of several tables on one grid, matching a cubic spline's values and
    slopes at every grid point."""

    def __init__(self, x, u, tables):
        self.x = np.asarray(x, dtype=float)
        self.u = np.asarray(u, dtype=float)
        self.x_start, self.x_step, self.x_size = uniform(self.x)
        self.u_start, self.u_step, self.u_size = uniform(self.u)
        hx, hu = np.diff(self.x), np.diff(self.u)
        basis = np.array([[1, 0, 0, 0], [0, 0, 1, 0], [-3, 3, -2, -1], [2, -2, 1, 1]], float)
        patches = []
        for table in tables:
            spline = RectBivariateSpline(self.x, self.u, table)
            value = spline(self.x, self.u)
            slope_x = spline(self.x, self.u, dx=1)
            slope_u = spline(self.x, self.u, dy=1)
            twist = spline(self.x, self.u, dx=1, dy=1)
            corners = np.empty((len(hx), len(hu), 4, 4))
            sx = hx[:, None]
            su = hu[None, :]
            f = lambda grid, i, j: grid[i:len(hx) + i, j:len(hu) + j]
            corners[:, :, 0, 0] = f(value, 0, 0)
            corners[:, :, 0, 1] = f(value, 0, 1)
            corners[:, :, 1, 0] = f(value, 1, 0)
            corners[:, :, 1, 1] = f(value, 1, 1)
            corners[:, :, 0, 2] = f(slope_u, 0, 0) * su
            corners[:, :, 0, 3] = f(slope_u, 0, 1) * su
            corners[:, :, 1, 2] = f(slope_u, 1, 0) * su
            corners[:, :, 1, 3] = f(slope_u, 1, 1) * su
            corners[:, :, 2, 0] = f(slope_x, 0, 0) * sx
            corners[:, :, 2, 1] = f(slope_x, 0, 1) * sx
            corners[:, :, 3, 0] = f(slope_x, 1, 0) * sx
            corners[:, :, 3, 1] = f(slope_x, 1, 1) * sx
            corners[:, :, 2, 2] = f(twist, 0, 0) * sx * su
            corners[:, :, 2, 3] = f(twist, 0, 1) * sx * su
            corners[:, :, 3, 2] = f(twist, 1, 0) * sx * su
            corners[:, :, 3, 3] = f(twist, 1, 1) * sx * su
            patches.append(np.einsum("ab,ijbc,dc->ijad", basis, corners, basis))
        self.patches = np.array(patches)

    def __call__(self, which, x, u):
        position_x = (x - self.x_start) / self.x_step
        position_u = (u - self.u_start) / self.u_step
        i = np.clip(position_x.astype(int), 0, self.x_size - 2)
        j = np.clip(position_u.astype(int), 0, self.u_size - 2)
        powers_t = (position_x - i)[:, None] ** POWERS
        powers_s = (position_u - j)[:, None] ** POWERS
        return np.einsum("na,nab,nb->n", powers_t, self.patches[which, i, j], powers_s)

    def slopes(self, which, x, u):
        """Derivatives against x and u."""
        position_x = (x - self.x_start) / self.x_step
        position_u = (u - self.u_start) / self.u_step
        i = np.clip(position_x.astype(int), 0, self.x_size - 2)
        j = np.clip(position_u.astype(int), 0, self.u_size - 2)
        t = (position_x - i)[:, None]
        s = (position_u - j)[:, None]
        powers_t, powers_s = t ** POWERS, s ** POWERS
        rates_t = np.concatenate([np.zeros_like(t), np.ones_like(t), 2 * t, 3 * t * t], axis=1)
        rates_s = np.concatenate([np.zeros_like(s), np.ones_like(s), 2 * s, 3 * s * s], axis=1)
        patches = self.patches[which, i, j]
        return (np.einsum("na,nab,nb->n", rates_t, patches, powers_s) / self.x_step,
                np.einsum("na,nab,nb->n", powers_t, patches, rates_s) / self.u_step)


# RING
# State: the six ring nets a_p ... c_n and the three tails, each from its balance voltage.
# Stage k drives nets 2k and 2k+1 from the nets of stage k-1 and owns tail 6+k.

def _device_entries():
    """Matrix entries that follow one pair device's base-emitter voltage.

    Device p of a stage owns the entries among its base (in_p), collector (out_p) and the
    tail, device n those among in_n, out_n and the tail. The tail's own capacitance and the
    base-to-base term are split between the two devices. Output-to-output terms stay at
    their balance values."""
    entries = []
    for device, own in ((0, (0, 2, 4)), (1, (1, 3, 4))):
        for row in own:
            for col in own:
                if (row, col) in ((2, 2), (3, 3), (4, 4)):
                    continue
                entries.append((device, row, col, 1.0))
        entries.append((device, 4, 4, 0.5))
        entries.append((device, 0, 1, 0.5))
        entries.append((device, 1, 0, 0.5))
    return entries


DEVICE_ENTRIES = _device_entries()
FIXED_ENTRIES = [(row, col) for row in range(5) for col in range(5)
                 if not any(row == r and col == c for _, r, c, _ in DEVICE_ENTRIES)]
SIDES = np.array([0, 0, 0, 1, 1, 1])    # p devices of stages A, B, C, then n devices
COLLECTORS = np.array([0, 2, 4, 1, 3, 5])
BASES = np.array([4, 0, 2, 5, 1, 3])      # stage A is driven by stage C
TAILS = np.array([6, 7, 8, 6, 7, 8])


def _incidence():
    """Node currents from the device currents: loads and collectors into and out of the
    outputs, bases out of the previous stage's outputs, emitters into the tails and the
    tail sinks out of them."""
    matrix = np.zeros((9, 21))
    for device in range(6):
        matrix[COLLECTORS[device], device] = 1
        matrix[COLLECTORS[device], 6 + device] = -1
        matrix[TAILS[device], 6 + device] = 1
        matrix[BASES[device], 12 + device] = -1
        matrix[TAILS[device], 12 + device] = 1
    for k in range(3):
        matrix[6 + k, 18 + k] = -1
    return matrix


INCIDENCE = _incidence()
WHICH = np.concatenate([SIDES, SIDES + 2])
TAIL_CURVE = np.zeros(3, dtype=int)


class Ring:
    def __init__(self, stage, wiring):
        stage.check()
        if wiring.shape != (9, 9):
            raise ModelError(f"wiring matrix is {wiring.shape}, expected 9 x 9")
        self.stage = stage
        self.wiring = wiring
        self.loads = Curves(stage.u, [stage.load_p, stage.load_n])
        self.devices = Surfaces(stage.x, stage.u, [stage.collector_p, stage.collector_n,
                                                   stage.base_p, stage.base_n])
        self.tail_sink = Curves(stage.tail_v, [stage.tail_sink])
        self.caps = CubicSpline(stage.cap_x, stage.caps, axis=0)

        # PORT TO NODE MAPPING
        ports = np.array([[2 * ((k - 1) % 3), 2 * ((k - 1) % 3) + 1, 2 * k, 2 * k + 1, 6 + k]
                          for k in range(3)])
        balance = self.caps(0.0)
        fixed = wiring.copy()
        for k in range(3):
            for row, col in FIXED_ENTRIES:
                fixed[ports[k, row], ports[k, col]] += balance[row, col]
        self.fixed = fixed.ravel()
        devices, port_rows, port_cols = [], [], []
        scatter = []
        for k in range(3):
            for device, row, col, weight in DEVICE_ENTRIES:
                devices.append(device * 3 + k)
                port_rows.append(row)
                port_cols.append(col)
                column = np.zeros(81)
                column[ports[k, row] * 9 + ports[k, col]] = weight
                scatter.append(column)
        self.entry_device = np.array(devices)
        self.entry_ports = (np.array(port_rows), np.array(port_cols))
        self.scatter = np.array(scatter).T
        pieces = self.caps.c    # (4, intervals, 5, 5)
        self.cap_pieces = pieces[:, :, self.entry_ports[0], self.entry_ports[1]]
        self.cap_grid = np.asarray(stage.cap_x, dtype=float)

    def inputs(self, state):
        """Base-emitter voltages and output drops of the six pair devices, p devices of
        stages A, B and C first."""
        return state[BASES] - state[TAILS], -state[COLLECTORS]

    def capacitance(self, state):
        x = (state[BASES] - state[TAILS])[self.entry_device]
        index = np.clip(np.searchsorted(self.cap_grid, x) - 1, 0, len(self.cap_grid) - 2)
        offset = x - self.cap_grid[index]
        columns = np.arange(len(x))
        c = self.cap_pieces[:, index, columns]
        values = ((c[0] * offset + c[1]) * offset + c[2]) * offset + c[3]
        return (self.fixed + self.scatter @ values).reshape(9, 9)

    def currents(self, state):
        """Current delivered into each node by the devices, at the given state."""
        x, u = self.inputs(state)
        devices = self.devices(WHICH, np.concatenate([x, x]), np.concatenate([u, u]))
        values = np.concatenate([self.loads(SIDES, u), devices,
                                 self.tail_sink(TAIL_CURVE, state[6:9])])
        return INCIDENCE @ values

    def derivative(self, time, state):
        return np.linalg.solve(self.capacitance(state), self.currents(state))

    def conductance(self, state):
        """Derivative of the node currents against the state."""
        x, u = self.inputs(state)
        which = WHICH
        slope_x, slope_u = self.devices.slopes(which, np.concatenate([x, x]),
                                               np.concatenate([u, u]))
        load = self.loads.slope(SIDES, u)
        sink = self.tail_sink.slope(TAIL_CURVE, state[6:9])
        # d(value)/d(state) for loads, collectors, bases and sinks
        rows = np.zeros((21, 9))
        devices = np.arange(6)
        rows[devices, COLLECTORS] = -load
        for offset in (6, 12):
            block = devices + offset
            rows[block, np.concatenate([BASES])] += slope_x[block - 6]
            rows[block, TAILS] -= slope_x[block - 6]
            rows[block, COLLECTORS] -= slope_u[block - 6]
        rows[18 + np.arange(3), 6 + np.arange(3)] = sink
        return INCIDENCE @ rows

    def jacobian(self, time, state):
        """Jacobian of the derivative, leaving out the slow change of the capacitances."""
        return np.linalg.solve(self.capacitance(state), self.conductance(state))

    def check_range(self, states):
        x, u = self.inputs(states)
        tails = states[6:9]
        limits = ((x, self.stage.x, "base-emitter"), (x, self.stage.cap_x, "capacitance"),
                  (u, self.stage.u, "output"), (tails, self.stage.tail_v, "tail"))
        for values, grid, name in limits:
            if np.min(values) < grid[0] or np.max(values) > grid[-1]:
                raise ModelError(f"the ring left the {name} table: {np.min(values):.4g} to "
                                 f"{np.max(values):.4g} V against {grid[0]:.4g} to "
                                 f"{grid[-1]:.4g} V")


def start_state(amplitude=0.05):
    """Three phases 120 degrees apart on the outputs, the tails at balance."""
    state = np.zeros(9)
    for k in range(3):
        state[2 * k] = amplitude * math.cos(2 * math.pi * k / 3)
        state[2 * k + 1] = -state[2 * k]
    return state


def rising_crossings(time, signal):
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class Cycle:
    frequency: float
    amplitude: float    # peak differential swing of stage A
    state: np.ndarray   # at a rising crossing of stage A's difference
    periods: int        # integrated before the period settled


def limit_cycle(ring, guess_hz, initial=None, tolerance=2e-5, chunk_periods=8,
                max_periods=400, rtol=2e-5):
    """Integrates the ring until its period and swing stop moving and returns the cycle.

    Both count as settled when the last four periods of a chunk lie within the tolerance of
    their mean, and that mean and the last swing moved by less than the tolerance since the
    previous chunk. A swing that dies away fails."""
    state = start_state() if initial is None else np.asarray(initial, dtype=float)
    elapsed = 0.0
    previous = None
    while elapsed * guess_hz < max_periods:
        span = chunk_periods / guess_hz
        # The tails settle within picoseconds, so an implicit method takes steps of a
        # thirtieth of a period where an explicit one would need a thousandth.
        solution = solve_ivp(ring.derivative, (0, span), state, method="Radau", rtol=rtol,
                             atol=1e-7, jac=ring.jacobian, dense_output=True)
        if not solution.success:
            raise ModelError(f"integration failed: {solution.message}")
        ring.check_range(solution.y)
        times = np.linspace(0, span, 64 * chunk_periods + 1)
        states = solution.sol(times)
        difference = states[0] - states[1]
        edges = rising_crossings(times, difference)
        elapsed += span
        state = solution.y[:, -1]
        if len(edges) < 6:
            if np.max(np.abs(difference)) < 1e-4:
                raise ModelError("the ring does not oscillate")
            # slower than guessed: lengthen the chunks
            guess_hz = 1 / np.mean(np.diff(edges)) if len(edges) > 2 else guess_hz / 2
            previous = None
            continue
        periods = np.diff(edges[-5:])
        mean = float(np.mean(periods))
        amplitude = float(np.max(np.abs(difference[times >= edges[-2]])))
        if amplitude < 1e-4:
            raise ModelError("the ring does not oscillate")
        spread = float(np.max(np.abs(periods / mean - 1)))
        if spread < tolerance and previous is not None \
                and abs(mean / previous[0] - 1) < tolerance \
                and abs(amplitude / previous[1] - 1) < tolerance:
            return Cycle(1 / mean, amplitude, solution.sol(edges[-1]), round(elapsed / mean))
        guess_hz = 1 / mean
        previous = (mean, amplitude)
    raise ModelError(f"the period did not settle within {max_periods} periods")


def sample_cycle(ring, cycle, samples):
    """States over one period from the crossing that the cycle holds, evenly spaced."""
    period = 1 / cycle.frequency
    times = np.linspace(0, period, samples + 1)
    solution = solve_ivp(ring.derivative, (0, period), cycle.state, method="Radau",
                         rtol=1e-8, atol=1e-11, jac=ring.jacobian, t_eval=times)
    if not solution.success:
        raise ModelError(f"integration failed: {solution.message}")
    return solution.t, solution.y


# PHASE

def phase_spacing_error(ring, cycle, samples=512):
    """Largest departure of the three stage phases from 120 degrees, from the fundamentals."""
    times, states = sample_cycle(ring, cycle, samples)
    phases = []
    for k in range(3):
        difference = states[2 * k, :-1] - states[2 * k + 1, :-1]
        fundamental = np.sum(difference * np.exp(-2j * np.pi * np.arange(samples) / samples))
        phases.append(math.degrees(np.angle(fundamental)))
    spacings = np.array([(phases[1] - phases[0]) % 360, (phases[2] - phases[1]) % 360,
                         (phases[0] - phases[2]) % 360])
    return float(np.max(np.abs(spacings - 120))), spacings


# PHASE NOISE
# The phase response of the ring is the periodic solution of the adjoint equation
# dz/dt = -J(t)^T z, normalised so that z . dx/dt = 2 pi / T. Charge q on node i moves the
# state by C^-1 e_i q and the phase by z . C^-1 e_i q.

def jacobian(function, state, step=1e-6):
    columns = []
    for index in range(len(state)):
        offset = np.zeros_like(state)
        offset[index] = step
        columns.append((function(0, state + offset) - function(0, state - offset)) / (2 * step))
    return np.array(columns).T


def phase_response(ring, cycle, samples=600, max_periods=60, tolerance=1e-6):
    """Phase shift in radians per coulomb injected into each node, over one period.

    Returns the sample times and an array of shape (nodes, samples)."""
    period = 1 / cycle.frequency
    times, states = sample_cycle(ring, cycle, 2 * samples)
    jacobians = np.array([jacobian(ring.derivative, states[:, index])
                          for index in range(2 * samples + 1)])
    slopes = np.array([ring.derivative(0, states[:, index]) for index in range(2 * samples + 1)])
    step = period / samples
    adjoint = np.ones(9)
    history = None
    for _ in range(max_periods):
        values = np.empty((samples + 1, 9))
        values[samples] = adjoint
        # backward RK4 with the Jacobian at every half step
        for index in range(samples, 0, -1):
            def rate(half_index, vector):
                return jacobians[half_index].T @ vector
            k1 = rate(2 * index, adjoint)
            k2 = rate(2 * index - 1, adjoint + 0.5 * step * k1)
            k3 = rate(2 * index - 1, adjoint + 0.5 * step * k2)
            k4 = rate(2 * index - 2, adjoint + step * k3)
            adjoint = adjoint + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
            values[index - 1] = adjoint
        scale = (2 * math.pi / period) / np.dot(adjoint, slopes[0])
        adjoint = adjoint * scale
        values = values * scale
        if history is not None and np.max(np.abs(values - history)) < tolerance * np.max(np.abs(values)):
            break
        history = values
    else:
        raise ModelError("the phase response did not converge")
    response = np.empty((9, samples))
    for index in range(samples):
        inverse = np.linalg.inv(ring.capacitance(states[:, 2 * index]))
        response[:, index] = values[index] @ inverse
    check = np.array([values[index] @ slopes[2 * index] for index in range(samples)])
    if np.max(np.abs(check * period / (2 * math.pi) - 1)) > 1e-3:
        raise ModelError("the phase response lost its normalisation over the period")
    return times[0:2 * samples:2], response


def isf_rate(response, offset_density, carrier_density):
    """Phase diffusion rate in rad^2/s^2 per Hz from one noise current with the given phase
    response over a period (rad/C). The noise near the offset acts through the response's
    mean, and the noise near the carrier and its harmonics through the rest of it."""
    mean = float(np.mean(response))
    variance = float(np.mean(response ** 2)) - mean ** 2
    return mean ** 2 * offset_density + variance * carrier_density


def dbc_hz(rate, offset_hz):
    """Single-sideband phase noise at the offset from a phase diffusion rate."""
    return 10 * math.log10(rate / (2 * (2 * math.pi * offset_hz) ** 2))


# DAC

@dataclass
class Dac:
    base: float             # I_L at code 0
    bits: np.ndarray        # currents of bits 0 to 7

    def current(self, code):
        code = np.asarray(code)
        if np.any((code < 0) | (code > 255)):
            raise ModelError("code outside 0 to 255")
        weights = (code[..., None] >> np.arange(8)) & 1
        return self.base + weights @ self.bits

    def lsb(self):
        return (self.current(255) - self.current(0)) / 255

    def step_errors(self):
        """Error of every step from code - 1 to code, in LSB, for codes 1 to 255."""
        codes = np.arange(256)
        return np.diff(self.current(codes)) / self.lsb() - 1

    def worst_step(self):
        errors = self.step_errors()
        index = int(np.argmax(np.abs(errors)))
        return index + 1, float(errors[index])


# CALIBRATION

def count(frequency, cycles, phase):
    """Oscillator edges in a window of the given reference cycles; phase in [0, 1) is
    the first edge's position inside its period."""
    return math.floor(frequency * cycles / REFERENCE_HZ + phase)


def search(frequencies, cycles, phase=0.0):
    """Code that the successive-approximation search settles at, from MSB down, clearing a
    bit when the count exceeds the target."""
    target = round(TARGET_HZ * cycles / REFERENCE_HZ)
    code = 0
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        if count(frequencies[trial], cycles, phase) <= target:
            code = trial
    return code


def search_outcomes(frequencies, cycles):
    """Every code that the search can settle at. A window holding a fractional number of
    periods counts either of the two whole numbers around it, and each trial's window
    falls independently."""
    target = round(TARGET_HZ * cycles / REFERENCE_HZ)
    codes = {0}
    for bit in range(7, -1, -1):
        reached = set()
        for code in codes:
            trial = code | (1 << bit)
            edges = frequencies[trial] * cycles / REFERENCE_HZ
            for counted in {math.floor(edges), math.ceil(edges)}:
                reached.add(trial if counted <= target else code)
        codes = reached
    return sorted(codes)


def calibration_error(frequencies, cycles):
    """Largest error of the calibrated frequency from 250 MHz over every outcome of the
    counter's quantization, in %, and the codes reached."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (256,):
        raise ModelError("need the frequency of all 256 codes")
    codes = search_outcomes(frequencies, cycles)
    worst = max(abs(frequencies[code] / TARGET_HZ - 1) for code in codes)
    return 100 * worst, codes


def code_curve(dac, currents, frequencies):
    """Frequency of every code from the model at a few bias currents, interpolated in the
    logarithm of frequency against the logarithm of current."""
    order = np.argsort(currents)
    currents = np.asarray(currents)[order]
    frequencies = np.asarray(frequencies)[order]
    if len(currents) < 4:
        raise ModelError("need at least four bias currents for the code curve")
    if np.any(np.diff(currents) <= 0):
        raise ModelError("two bias currents of the code curve are equal")
    spline = CubicSpline(np.log(currents), np.log(frequencies))
    code_currents = dac.current(np.arange(256))
    if code_currents.min() < currents[0] * 0.999 or code_currents.max() > currents[-1] * 1.001:
        raise ModelError("codes outside the simulated bias currents")
    return np.exp(spline(np.log(code_currents)))
