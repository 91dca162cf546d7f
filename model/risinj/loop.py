"""Time-step model of the risinj loop: oscillator, injection, PFD and tracking pump on the floating filter."""

import bisect
import ctypes
import math
import os
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import asdict, dataclass, field, fields

import numpy as np

REF_PERIOD = 4e-9
HARMONIC = 16
F_TARGET = HARMONIC / REF_PERIOD
HALF_PERIOD = 0.5 / F_TARGET
# reference cycles in one clk_ctrl cycle
STEP_CYCLES = 4
TEMPERATURES = (-40.0, 27.0, 125.0)


class ParamError(ValueError):
    pass


def _floats(name, value, length=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or (length is not None and len(array) != length):
        raise ParamError(f"{name} must be a list of {length if length else 'some'} numbers")
    if not np.all(np.isfinite(array)):
        raise ParamError(f"{name} holds a value that is not finite")
    return array


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{name} is not a finite number")
    return float(value)


@dataclass
class LoopParams:
    """Everything the model needs, measured at one corner.

    The frequency table holds the free-running frequency (Hz) by temperature, band and differential
    control (vtune_p - vtune_n, V). The correction curve gives the tank's timing error after a pulse
    against the error before it (s, positive when the tank is late), inside one lock state.
    """

    run: str
    temperatures: list
    bands: list
    controls: list
    frequency: list
    beta: float
    curve_before: list
    curve_after: list
    detector_slope: float
    detector_offset: float
    strobe_delay: float
    switch_pull: float
    pfd_current: float
    track_gm: list
    filter_r: float
    filter_c1: float
    filter_c2: float
    vcm: float
    search_window: float = 0.13
    track_limit: float = 0.30

    def __post_init__(self):
        self.check()

    def check(self):
        if not isinstance(self.run, str) or not self.run:
            raise ParamError("run must name the run that measured the parameters")
        temperatures = _floats("temperatures", self.temperatures)
        if len(temperatures) < 1 or np.any(np.diff(temperatures) <= 0):
            raise ParamError("temperatures must rise")
        bands = _floats("bands", self.bands)
        if len(bands) < 1 or np.any(bands != np.round(bands)) or np.any(np.diff(bands) <= 0) \
                or bands[0] < 0 or bands[-1] > 7:
            raise ParamError("bands must be rising codes from 0 to 7")
        controls = _floats("controls", self.controls)
        if len(controls) < 2 or np.any(np.diff(controls) <= 0):
            raise ParamError("controls must rise, at least two of them")
        try:
            table = np.asarray(self.frequency, dtype=float)
        except (TypeError, ValueError):
            raise ParamError("frequency is not a table of numbers") from None
        if table.shape != (len(temperatures), len(bands), len(controls)):
            raise ParamError(f"frequency must be {len(temperatures)} x {len(bands)} x {len(controls)}"
                             " (temperature, band, control)")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ParamError("frequency holds a value that is not a positive number")
        before = _floats("curve_before", self.curve_before)
        after = _floats("curve_after", self.curve_after, len(before))
        if len(before) < 3 or np.any(np.diff(before) <= 0):
            raise ParamError("curve_before must rise, at least three points")
        if before[0] > 0 or before[-1] < 0 or np.any(np.abs(before) > HALF_PERIOD / 2 + 1e-15):
            raise ParamError("curve_before must span zero inside half a lock state (62.5 ps)")
        if np.any(np.abs(after) > HALF_PERIOD) or np.any(np.diff(after) <= 0):
            raise ParamError("curve_after must rise and stay within a lock state of zero (125 ps)")
        for name in ("beta", "detector_slope", "detector_offset", "strobe_delay", "switch_pull", "pfd_current",
                     "filter_r", "filter_c1", "filter_c2", "vcm", "search_window", "track_limit"):
            setattr(self, name, _number(name, getattr(self, name)))
        if not 0 < self.beta < 1:
            raise ParamError(f"beta {self.beta} must lie between 0 and 1")
        if self.detector_slope == 0:
            raise ParamError("detector_slope is zero")
        for name in ("pfd_current", "filter_r", "filter_c1", "filter_c2", "vcm", "search_window", "track_limit"):
            if getattr(self, name) <= 0:
                raise ParamError(f"{name} must be positive")
        if self.search_window >= self.track_limit:
            raise ParamError("the search window must lie inside the tracking limit")
        gm = _floats("track_gm", self.track_gm, 4)
        if np.any(gm <= 0):
            raise ParamError("track_gm must be four positive transconductances (gm_sel 0 to 3)")
        self.temperatures = temperatures.tolist()
        self.bands = [int(band) for band in bands]
        self.controls = controls.tolist()
        self.frequency = table.tolist()
        self.curve_before = before.tolist()
        self.curve_after = after.tolist()
        self.track_gm = gm.tolist()

    @classmethod
    def load(cls, path):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise ParamError(f"no parameter file {path}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise ParamError(f"{path}: {error}") from None
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in data]
        if missing:
            raise ParamError(f"{path} lacks {', '.join(missing)}")
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ParamError(f"{path} has unknown fields {', '.join(unknown)}")
        return cls(**data)

    def save(self, path):
        self.check()
        lines = ["# loop model parameters, written by benches/model.py from block simulations"]
        for name, value in asdict(self).items():
            lines.append(f"{name} = {_toml(value)}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def band_index(self, band):
        try:
            return self.bands.index(int(band))
        except ValueError:
            raise ParamError(f"band {band} is not in the table") from None

    @property
    def amplitude(self):
        """Held amplitude A (V) of the sampled tank sine, from the detector slope."""
        return abs(self.detector_slope) / (2 * math.pi * F_TARGET)


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    raise ParamError(f"cannot write {value!r}")


@dataclass
class Pins:
    en: int = 1
    band: int = 4
    lf_preset: int = 0
    pump_en: int = 0
    mode_trk: int = 0
    inj_en: int = 0
    gm_sel: int = 1

    def check(self):
        for name in ("en", "lf_preset", "pump_en", "mode_trk", "inj_en"):
            if int(getattr(self, name)) not in (0, 1):
                raise ValueError(f"pin {name} must be 0 or 1")
        if not 0 <= int(self.band) <= 7:
            raise ValueError("band must be 0 to 7")
        if not 0 <= int(self.gm_sel) <= 3:
            raise ValueError("gm_sel must be 0 to 3")


@dataclass
class Status:
    vt_hi: int = 0
    vt_lo: int = 0
    trk_hi: int = 0
    trk_lo: int = 0
    lock_smp: int = 0
    pol: int = 0


@dataclass
class Trace:
    """Per reference cycle records, kept when Loop.trace is set."""

    error: list = field(default_factory=list)
    control: list = field(default_factory=list)
    held: list = field(default_factory=list)
    jump: list = field(default_factory=list)
    shortest: list = field(default_factory=list)


class Loop:
    def __init__(self, params, temperature=27.0):
        params.check()
        self.params = params
        self.temperature = temperature
        self.detuning_hz = 0.0
        self.trace = None

        # filter: total charge q = C1 v1 + C2 v2 and u = v2 - v1, v2 being vtune_p - vtune_n
        self.r = params.filter_r
        self.c1 = params.filter_c1
        self.c2 = params.filter_c2
        self.ct = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.ct
        self.q = 0.0
        self.u = 0.0

        # oscillator phase in output cycles against 16 cycles a reference period
        self.theta = 0.0
        self.held = 0.0
        self.up = False
        self.down = False
        self.next_edge = None
        self.lock_smp = 1
        self.state = 0
        self.slips = 0
        self.cycles = 0

        self._curve_before = np.asarray(params.curve_before)
        self._curve_after = np.asarray(params.curve_after)
        self._amplitude = params.amplitude
        self._omega = 2 * math.pi * F_TARGET
        self._tuning_key = None
        self._sense = 1.0

    # frequency table at the present temperature and band

    def _tuning(self, band):
        key = (self.temperature, band)
        if key == self._tuning_key:
            return self._coefficients
        params = self.params
        table = np.asarray(params.frequency)[:, params.band_index(band), :]
        temperatures = np.asarray(params.temperatures)
        if len(temperatures) == 1:
            row = table[0]
        else:
            # outside the measured temperatures the nearest segment is extended
            index = int(np.clip(np.searchsorted(temperatures, self.temperature) - 1, 0, len(temperatures) - 2))
            t0, t1 = temperatures[index], temperatures[index + 1]
            row = table[index] + (table[index + 1] - table[index]) * (self.temperature - t0) / (t1 - t0)
        controls = np.asarray(params.controls)
        order = min(3, len(controls) - 1)
        coefficients = np.polyfit(controls, row, order)[::-1]
        low, high = controls[0], controls[-1]
        self._coefficients = (tuple(coefficients), low, high)
        self._tuning_key = key
        slope = self._gain(0.0, self._coefficients)
        self._sense = 1.0 if slope >= 0 else -1.0
        return self._coefficients

    @staticmethod
    def _poly(v, coefficients):
        total = 0.0
        for power, value in enumerate(coefficients):
            total += value * v ** power
        return total

    def _gain(self, v, tuning):
        coefficients, low, high = tuning
        v = min(max(v, low), high)
        return sum(power * value * v ** (power - 1) for power, value in enumerate(coefficients) if power)

    def frequency_at(self, control, band):
        """Free-running frequency (Hz) at a differential control, with the detuning added."""
        tuning = self._tuning(band)
        coefficients, low, high = tuning
        clamped = min(max(control, low), high)
        value = self._poly(clamped, coefficients) + self._gain(clamped, tuning) * (control - clamped)
        return value + self.detuning_hz

    def kvco(self, control, band):
        return self._gain(control, self._tuning(band))

    # filter

    @property
    def control(self):
        """vtune_p - vtune_n (V)."""
        return (self.q + self.c1 * self.u) / self.ct

    @control.setter
    def control(self, value):
        self.q = self.ct * value
        self.u = 0.0

    @property
    def charge_control(self):
        """vtune_p - vtune_n once the charge on C1 and C2 has shared out (V)."""
        return self.q / self.ct

    def control_after(self, span):
        """vtune_p - vtune_n (V) span seconds on with no pump current; a negative span looks back
        over a stretch that had none."""
        return (self.q + self.c1 * self.u * math.exp(-span / self.tau)) / self.ct

    def relax(self, span):
        """The filter alone for span seconds, with no pump current."""
        self.u *= math.exp(-span / self.tau)

    def add_charge(self, charge):
        """A charge (C) put onto vtune_p against vtune_n in a time short against tau."""
        self.q += charge
        self.u += charge / self.c2

    def _advance(self, current, span, band):
        """Advance filter and phase by span seconds at a constant pump current."""
        v0 = self.control
        f0 = self.frequency_at(v0, band)
        k = self.kvco(v0, band)
        decay = math.exp(-span / self.tau)
        settled = current * self.r * self.c1 / self.ct
        integral_u = settled * span + (self.u - settled) * self.tau * (1 - decay)
        integral_v = (self.q * span + current * span * span / 2 + self.c1 * integral_u) / self.ct
        self.theta += f0 * span + k * (integral_v - v0 * span)
        self.q += current * span
        self.u = settled + (self.u - settled) * decay

    def _phase_after(self, current, span, band):
        v0 = self.control
        f0 = self.frequency_at(v0, band)
        k = self.kvco(v0, band)
        decay = math.exp(-span / self.tau)
        settled = current * self.r * self.c1 / self.ct
        integral_u = settled * span + (self.u - settled) * self.tau * (1 - decay)
        integral_v = (self.q * span + current * span * span / 2 + self.c1 * integral_u) / self.ct
        phase = self.theta + f0 * span + k * (integral_v - v0 * span)
        v_end = (self.q + current * span + self.c1 * (settled + (self.u - settled) * decay)) / self.ct
        return phase, f0 + k * (v_end - v0)

    def _edge_time(self, current, span, target, band):
        """Time within span at which the phase reaches target, or None."""
        phase, _ = self._phase_after(current, span, band)
        if phase < target:
            return None
        f_start = self.frequency_at(self.control, band)
        time = min(max((target - self.theta) / max(f_start, 1.0), 0.0), span)
        for _ in range(4):
            phase, rate = self._phase_after(current, time, band)
            if rate <= 0:
                break
            time = min(max(time - (phase - target) / rate, 0.0), span)
        return time

    # injection and detector

    def _state_error(self):
        state = round(2 * self.theta)
        error = -(self.theta - state / 2) / F_TARGET
        return state, error

    def _chopped(self, error):
        return self._amplitude * math.sin(self._omega * (error - self.params.detector_offset))

    # one reference cycle

    def _cycle(self, pins):
        params = self.params
        band = int(pins.band)
        self._tuning(band)

        # reference edge: lock sample, strobe, pulse
        divided = (self.theta / HARMONIC) % 1.0
        self.lock_smp = 1 if divided < 0.25 or divided >= 0.75 else 0
        state, error = self._state_error()
        if state != self.state:
            self.slips += abs(state - self.state)
            self.state = state
        self.held = self._chopped(error)
        jump = 0.0
        if pins.en and pins.inj_en:
            after = float(np.interp(error, self._curve_before, self._curve_after))
            jump = error - after
            self.theta = state / 2 - after * F_TARGET

        # pump
        if pins.lf_preset or not pins.en:
            self.q = self.u = 0.0
            self.up = self.down = False
            current_mode = None
        elif not pins.pump_en:
            self.up = self.down = False
            current_mode = None
        elif pins.mode_trk:
            self.up = self.down = False
            current_mode = "track"
        else:
            current_mode = "pfd"

        start_theta = self.theta
        if current_mode == "pfd":
            self._pfd_cycle(band)
        else:
            self.next_edge = None
            current = 0.0
            if current_mode == "track":
                current = self._sense * params.track_gm[int(pins.gm_sel)] * self.held
            self._advance(current, REF_PERIOD, band)
            if pins.lf_preset or not pins.en:
                self.q = self.u = 0.0

        # the strobe runs in every mode; the table holds the frequency between strobes
        if pins.en:
            self.theta -= params.strobe_delay * F_TARGET
            if pins.inj_en:
                self.theta -= params.switch_pull * F_TARGET
        self.theta -= HARMONIC
        if self.next_edge is not None:
            self.next_edge -= HARMONIC

        if self.trace is not None:
            span = self.theta + HARMONIC - start_theta
            half = REF_PERIOD / (2 * span) if span > 0 else 0.0
            self.trace.error.append(error)
            self.trace.control.append(self.control)
            self.trace.held.append(self.held)
            self.trace.jump.append(jump)
            self.trace.shortest.append(min(half, half - jump))
        self.cycles += 1

    def _pfd_cycle(self, band):
        current_of = self.params.pfd_current
        if self.next_edge is None:
            last = HARMONIC * math.floor(self.theta / HARMONIC)
            if self.theta - last < HARMONIC / 2:
                # the divided edge came before this reference edge, so its down pulse has run since
                self.up, self.down = False, True
                self.q -= current_of * (self.theta - last) / self.frequency_at(self.control, band)
            self.next_edge = last + HARMONIC

        # reference edge
        if self.down:
            self.down = False
        else:
            self.up = True

        elapsed = 0.0
        while True:
            span = REF_PERIOD - elapsed
            current = current_of * ((1 if self.up else 0) - (1 if self.down else 0))
            edge = self._edge_time(current, span, self.next_edge, band)
            if edge is None:
                self._advance(current, span, band)
                return
            self._advance(current, edge, band)
            elapsed += edge
            self.next_edge += HARMONIC
            if self.up:
                self.up = False
            else:
                self.down = True

    def status(self):
        params = self.params
        vtune = self.control / 2
        return Status(vt_hi=int(vtune > params.search_window), vt_lo=int(vtune < -params.search_window),
                      trk_hi=int(vtune > params.track_limit), trk_lo=int(vtune < -params.track_limit),
                      lock_smp=self.lock_smp, pol=self.state & 1)

    def step(self, pins):
        """Advance one clk_ctrl cycle (four reference cycles) and return the status at its end."""
        pins.check()
        for _ in range(STEP_CYCLES):
            self._cycle(pins)
        return self.status()

    def run(self, pins, cycles):
        """Advance a number of reference cycles with fixed pins."""
        pins.check()
        for _ in range(cycles):
            self._cycle(pins)
        return self.status()

    def track(self, cycles, band, gm_sel=1, temperature=None, refresh=250):
        """Advance in track (injection on, pump on the sampler) faster than step() does.

        The same equations as _cycle, written out for long runs. temperature, when given, maps the
        cycle count to a temperature, which is taken up every refresh cycles. Returns the cycles in
        which trk_hi or trk_lo was set.
        """
        params = self.params
        gm = self._sense_gm(band, gm_sel)
        amplitude, omega, offset = self._amplitude, self._omega, params.detector_offset
        before, after = params.curve_before, params.curve_after
        last = len(before) - 1
        drift = (params.strobe_delay + params.switch_pull) * F_TARGET
        r, c1, ct, tau = self.r, self.c1, self.ct, self.tau
        decay = math.exp(-REF_PERIOD / tau)
        limit = 2 * params.track_limit
        flagged = 0
        theta, q, u = self.theta, self.q, self.u
        state, slips = self.state, self.slips
        gain_u = r * c1 / ct
        tau_share = tau * (1 - decay)
        half_square = REF_PERIOD * REF_PERIOD / 2
        detuning = self.detuning_hz
        coefficients, low, high = self._tuning(band)
        a0, a1, a2, a3 = (tuple(coefficients) + (0.0, 0.0, 0.0))[:4]
        compiled = _compiled_track()
        if compiled is not None:
            return self._track_compiled(compiled, cycles, band, gm_sel, temperature, refresh)
        for index in range(cycles):
            if temperature is not None and index % refresh == 0:
                self.temperature = temperature(index)
                coefficients, low, high = self._tuning(band)
                a0, a1, a2, a3 = (tuple(coefficients) + (0.0, 0.0, 0.0))[:4]
                gm = self._sense_gm(band, gm_sel)

            # strobe and pulse
            new_state = round(2 * theta)
            error = -(theta - new_state / 2) / F_TARGET
            if new_state != state:
                slips += abs(new_state - state)
                state = new_state
            held = amplitude * math.sin(omega * (error - offset))
            if error <= before[0]:
                corrected = after[0]
            elif error >= before[last]:
                corrected = after[last]
            else:
                position = bisect.bisect_right(before, error)
                x0, x1 = before[position - 1], before[position]
                y0, y1 = after[position - 1], after[position]
                corrected = y0 + (y1 - y0) * (error - x0) / (x1 - x0)
            theta = new_state / 2 - corrected * F_TARGET

            # pump into the filter, and the phase over the cycle
            current = gm * held
            v0 = (q + c1 * u) / ct
            clamped = low if v0 < low else high if v0 > high else v0
            k = a1 + clamped * (2 * a2 + 3 * a3 * clamped)
            f0 = a0 + clamped * (a1 + clamped * (a2 + a3 * clamped)) + k * (v0 - clamped) + detuning
            settled = current * gain_u
            integral_u = settled * REF_PERIOD + (u - settled) * tau_share
            integral_v = (q * REF_PERIOD + current * half_square + c1 * integral_u) / ct
            theta += f0 * REF_PERIOD + k * (integral_v - v0 * REF_PERIOD) - drift - HARMONIC
            q += current * REF_PERIOD
            u = settled + (u - settled) * decay
            if abs(q + c1 * u) > limit * ct:
                flagged += 1
        self.theta, self.q, self.u = theta, q, u
        self.state, self.slips = state, slips
        self.held = held if cycles else self.held
        self.cycles += cycles
        return flagged

    def _track_compiled(self, compiled, cycles, band, gm_sel, temperature, refresh):
        """track() in the compiled cycle, refreshed as track() does; the same doubles come out."""
        params = self.params
        before = np.ascontiguousarray(params.curve_before, dtype=np.float64)
        after = np.ascontiguousarray(params.curve_after, dtype=np.float64)
        decay = math.exp(-REF_PERIOD / self.tau)
        state = np.array([self.theta, self.q, self.u, self.held], dtype=np.float64)
        counts = np.array([self.state, self.slips, 0], dtype=np.int64)
        chunk = refresh if temperature is not None else max(cycles, 1)
        for start in range(0, cycles, chunk):
            if temperature is not None:
                self.temperature = temperature(start)
            gm = self._sense_gm(band, gm_sel)
            coefficients, low, high = self._tuning(band)
            a0, a1, a2, a3 = (tuple(coefficients) + (0.0, 0.0, 0.0))[:4]
            values = np.array([
                gm, self._amplitude, self._omega, params.detector_offset,
                (params.strobe_delay + params.switch_pull) * F_TARGET, self.c1, self.ct, decay,
                2 * params.track_limit, self.r * self.c1 / self.ct, self.tau * (1 - decay),
                REF_PERIOD * REF_PERIOD / 2, self.detuning_hz, a0, a1, a2, a3, low, high, F_TARGET,
                REF_PERIOD, float(HARMONIC)], dtype=np.float64)
            compiled(min(chunk, cycles - start), values, before, after, len(before), state, counts)
        self.theta, self.q, self.u = (float(value) for value in state[:3])
        self.held = float(state[3])
        self.state, self.slips = int(counts[0]), int(counts[1])
        self.cycles += cycles
        return int(counts[2])

    def _sense_gm(self, band, gm_sel):
        self._tuning(band)
        return self._sense * self.params.track_gm[int(gm_sel)]

    # start-up helpers for benches

    def place(self, control, error=0.0):
        """Set the control and the tank's timing error against the lock state nearest it."""
        self.control = control
        self.theta = -error * F_TARGET
        self.state, _ = self._state_error()
        self.up = self.down = False
        self.next_edge = None

    @property
    def error(self):
        """Tank timing error (s) against the nearest lock state, positive when late."""
        return self._state_error()[1]


# small-signal loops

def filter_impedance(params, frequency):
    """Impedance (Ohm) of R in series with C1, C2 across, seen by the differential pump current."""
    s = 2j * math.pi * frequency
    return 1 / (s * params.filter_c2 + 1 / (params.filter_r + 1 / (s * params.filter_c1)))


def _hold(frequency):
    x = 2j * math.pi * frequency * REF_PERIOD
    return (1 - np.exp(-x)) / x


_TRACK = {}


def _compiled_track():
    """The cycle of Loop.track compiled from track.c, or None where no C compiler builds it, in which
    case track() runs its own loop with the same arithmetic."""
    if "function" in _TRACK:
        return _TRACK["function"]
    _TRACK["function"] = None
    source = os.path.join(os.path.dirname(os.path.abspath(__file__)), "track.c")
    folder = tempfile.mkdtemp(prefix="risinj_track_")
    library = os.path.join(folder, "track.so")
    try:
        subprocess.run(["cc", "-O2", "-ffp-contract=off", "-fPIC", "-shared", "-o", library, source, "-lm"],
                       check=True, capture_output=True)
        handle = ctypes.CDLL(library)
    except (OSError, subprocess.CalledProcessError):
        return None
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    doubles = np.ctypeslib.ndpointer(np.float64, flags="C_CONTIGUOUS")
    longs = np.ctypeslib.ndpointer(np.int64, flags="C_CONTIGUOUS")
    handle.track_params.restype = ctypes.c_int
    handle.track_cycles.restype = None
    handle.track_cycles.argtypes = [ctypes.c_long, doubles, doubles, doubles, ctypes.c_long, doubles, longs]
    if handle.track_params() != 22:
        return None
    _TRACK["function"] = handle.track_cycles
    return handle.track_cycles


def tracking_gain(params, gm_sel=1):
    """G: pump current per hertz of detuning (A/Hz), gm A 2 pi T_ref / beta."""
    return params.track_gm[gm_sel] * params.amplitude * 2 * math.pi * REF_PERIOD / params.beta


def tracking_open_loop(params, kvco, frequency, gm_sel=1, scale=1.0):
    """Open-loop gain of the tracking loop. Injection passes a detuning to the held error through
    beta / (z - (1 - beta)), which is 1 at low frequency, and the pump holds its current a cycle."""
    z = np.exp(2j * math.pi * frequency * REF_PERIOD)
    injection = params.beta / (z - (1 - params.beta))
    return scale * tracking_gain(params, gm_sel) * abs(kvco) * filter_impedance(params, frequency) \
        * injection * _hold(frequency)


def pll_open_loop(params, kvco, frequency):
    """Open-loop gain of the PLL: Icp Kvco Z / (N s), with the PFD's sampling as a half-cycle delay."""
    s = 2j * math.pi * frequency
    delay = np.exp(-s * REF_PERIOD / 2)
    return params.pfd_current * abs(kvco) * filter_impedance(params, frequency) / (HARMONIC * s) * delay


def crossover(gain, low=1e3, high=100e6):
    """Unity-gain frequency (Hz) and phase margin (degrees) of an open-loop gain function."""
    if not abs(gain(low)) > 1 > abs(gain(high)):
        raise ValueError(f"the loop gain does not cross unity between {low:g} and {high:g} Hz")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    frequency = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(gain(frequency)))
    return frequency, margin
