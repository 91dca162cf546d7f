#!/usr/bin/env python3
"""Lock bench by the two-run method: the settling run with behavioural oscillator and divider,
then ten reference cycles on the whole transistor deck started in lock."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from lock_decks import CORNERS, REF_PERIOD, DeckError, header, loop_deck, run_all  # noqa: E402
from risinj.agreement import (AgreementError, acquisition_changes, deck_corrections, deck_params,  # noqa: E402
                              disagreement, injection_corrections, lock_lag, pfd_places, samples)
from risinj.detector import pulse_centres  # noqa: E402
from risinj.injection import InjectionError, between_rates, cycle_errors, step_beta  # noqa: E402
from risinj.netlist import netlist_text  # noqa: E402
from risinj.behav import (COIL, FitError, amplitude_pull, event_kicks, phase_crossings, pull_fit,  # noqa: E402
                          scaled, shifted_delay, tank_fit)
from risinj.lock import LockError, judge  # noqa: E402
from risinj.placement import (PlacementError, centred_counts, edge_delay,  # noqa: E402
                              injection_placement, mean_over, pfd_placement, pulse_balance, right_sign,
                              search_band, slope, tank_errors)
from risinj.tuning import TuningError, control_for, frequency_at  # noqa: E402
from risinj.wave import WaveError, crossings, read_wrdata  # noqa: E402

TARGET = 4.0e9
CORNERS_TEMP = {name: values[2] for name, values in CORNERS.items()}
OUT_PERIOD = REF_PERIOD / 16
FNOM = 16 / REF_PERIOD
BAND_ROUNDS = 4
BAND_STOP = 6e-9
BAND_SKIP = 2e-9

# free-running runs of the whole deck: frequency against control, swing, delays
FREE_CONTROLS = (-0.4, 0.0, 0.4)
FREE_STOP = 12e-9
SKIP = 3e-9

# beta from reference steps of both signs in injection lock at zero detuning, pump held
BETA_RELEASE = 4e-9
BETA_SETTLE = 12
BETA_STEP = 20e-12
BETA_STEP_CYCLES = 5
BETA_AGREE = 0.1

# the frequency's pull by the amplitude: the free-running run at zero control again, with one injection
# pulse on its second reference edge, moved so that the strobe falls this long after a tank crossing.
# That puts the pulse's centre 20 to 35 ps after the crossing, near where the early tank of the beta runs
# puts it. The free-running run is the twin of that run.
PULL_STROBE = 60e-12
PULL_WINDOW = 2.4e-9

# settling run
RELEASE = 20e-9
ACQ_DETUNE = 1e6
ACQ_ERROR = -0.45e-9
# the lock rule reads the last 200 ns; at tt the run settles after about 800 ns, and 1.05 us left a drift of 2.6 ps
ACQ_STOP = RELEASE + 1.2e-6
INJ_DETUNE = 2e6
INJ_ERROR = 55e-12

# the settling acquisition runs in phase; its frequency comes from the settling deck
# free running with the pump held, an eighth of a cycle a strobe above and below 4 GHz, so that
# the strobes walk once through the tank's phase either way
SAMPLER_BEAT = FNOM / 128
SAMPLER_STOP = SKIP + 9 * REF_PERIOD
SAMPLER_MARGIN = 20e-12
# the tank's sine reaches the sampler from this long before trk rises until this long after it falls
SAMPLER_OPEN = 150e-12
SAMPLER_CLOSE = 100e-12
# the supply's kick after the reference's falling edge: centre after refc falls, and width. On the 4 GHz
# settling deck in lock at tt the tank gains about 0.23 ps from refc's fall to 1 ns after it
KICK_DELAY = 0.5e-9
KICK_WIDTH = 1.1e-9
# steps of 10 and 50 ps gave the same settling at tt (design note on the settling acquisition in phase)
PHASE_STEP = 50e-12
# pump hold after injection starts, the pull-in time from the midpoint between the lock states
# at the slowest corner, rounded up to whole reference cycles (see the lock runs in the manual)
HOLD_CYCLES = 30
# tracking after the pump's release. The tracking loop is far from settled at its end at ss_hot and
# ff_cold, but a longer run moves the deck injection runs' control and fails them at tt (design note on
# the settling injection's length)
INJ_TRACK = 250e-9
PULL_IN_STOP = 320e-9

# ten reference cycles on the whole deck
DECK_RELEASE = 14e-9
DECK_PREROLL = 2
DECK_CYCLES = 10
DECK_ACQ_ERROR = -30e-12
DECK_DETUNE = 1e6

# behavioural starting point, scaled by the fit
BEHAV_START = {"cload": 58e-15, "ineg": 0.33e-3, "vlim": 0.05, "swing": 0.878, "tedge": 30e-12}

FREE_PROBES = ["v(ref)", "v(xdut.refc)", "v(xdut.tank_p)", "v(xdut.tank_n)", "v(xdut.ck_p)", "v(xdut.fb_i)",
               "v(xdut.trk)"]
PROBES = FREE_PROBES + ["v(out_p)", "v(out_n)", "v(xdut.vtune_p)", "v(xdut.vtune_n)", "v(xdut.vs_p)",
                        "v(xdut.vs_n)", "v(xdut.up)", "v(xdut.dn)", "v(pol)"]
PHASE_PROBES = PROBES + ["v(xdut.xosc.phi)"]
ACQ_PROBES = PROBES + ["v(xdut.xlpf.za)", "v(xdut.xlpf.zb)"]


PARTS = ("settle_beta", "settle_acq", "settle_inj", "deck_acq", "deck_inj_rising", "deck_inj_falling")


class BenchError(Exception):
    pass


class Waves(dict):
    """Waves by run name; a run that did not give one says why when it is asked for."""

    def __init__(self, broken=None):
        super().__init__()
        self.broken = dict(broken or {})

    def __missing__(self, name):
        raise BenchError(self.broken.get(name, f"no run {name}"))


PART_ERRORS = (DeckError, WaveError, LockError, PlacementError, InjectionError, FitError, TuningError, BenchError,
               KeyError, IndexError, ValueError)


class Wave:
    """Edges and levels of one run."""

    def __init__(self, folder, vdd):
        self.data = read_wrdata(folder / "wave.txt")
        self.time = self.data["time"]
        self.vdd = vdd
        self.diff = self.data["v(xdut.tank_p)"] - self.data["v(xdut.tank_n)"]

    def edges(self, name, rising=True):
        return crossings(self.time, self.data[name], self.vdd / 2, rising)

    def tank(self, rising=True):
        return crossings(self.time, self.diff, 0.0, rising)

    def output(self):
        return crossings(self.time, self.data["v(out_p)"] - self.data["v(out_n)"], 0.0)

    def control(self):
        return self.data["v(xdut.vtune_p)"] - self.data["v(xdut.vtune_n)"]

    def frequency(self, start, stop=None):
        edges = self.tank()
        edges = edges[(edges >= start) & (edges <= (stop or self.time[-1]))]
        if len(edges) < 8:
            raise BenchError(f"{len(edges)} tank crossings between {start * 1e9:.1f} ns and the end")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    def swing(self, start):
        return 0.5 * float(np.ptp(self.diff[self.time >= start]))

    def middle(self, start):
        keep = self.time >= start
        return float(np.mean(self.data["v(xdut.tank_p)"][keep] + self.data["v(xdut.tank_n)"][keep]) / 2)

    def centre(self):
        """The injection pulse centre after the pad edge, from the fall of trk."""
        return edge_delay(self.edges("v(ref)"), self.edges("v(xdut.trk)", rising=False), REF_PERIOD)


def cycle_time(edges):
    """Place of periodic edges in the reference cycle, by their circular mean."""
    angle = 2 * np.pi * np.asarray(edges) / REF_PERIOD
    return float(np.mod(np.angle(np.mean(np.exp(1j * angle))) * REF_PERIOD / (2 * np.pi), REF_PERIOD))


def wrap(value, period):
    return (value + period / 2) % period - period / 2


class Bench:
    def __init__(self, folder, header_path, netlist, vdd, corner, width, in_phase=True):
        self.folder, self.header, self.netlist = folder, header_path, netlist
        self.in_phase = in_phase
        self.vdd, self.corner, self.width = vdd, corner, width
        self.figures, self.cpu, self.traces, self.ways = {}, {}, {}, {}
        self.waves, self.failures, self.results = Waves(), {}, {}
        # the lock bench goes on past a failed run; other scripts on this class stop at it
        self.partial = False

    def run(self, jobs):
        """The decks of jobs, at most width at once. A run that fails is left out of the waves
        returned and named when its wave is asked for."""
        failures = {}
        self.cpu.update(run_all(jobs, self.folder, self.width, self.ways, failures))
        if failures and not self.partial:
            raise DeckError("ngspice failed: " + ", ".join(failures.values()))
        waves = Waves(failures)
        for name in jobs:
            if name in failures:
                continue
            try:
                waves[name] = Wave(self.folder / name, self.vdd)
            except WaveError as error:
                waves.broken[name] = f"{name}: {error}"
        self.waves.broken.update(waves.broken)
        return waves

    def attempt(self, part, step, *args):
        """One step of a part. A failure fails that part, is kept with its reason, and the bench
        goes on with the parts after it."""
        try:
            return step(*args)
        except PART_ERRORS as error:
            self.failures.setdefault(part, f"{type(error).__name__}: {error}")
            self.results[part] = False
            return None

    def judged(self, part, step, *args):
        """A part's verdict, false when a step of the part failed before or while judging it."""
        verdict = self.attempt(part, step, *args)
        self.results[part] = bool(verdict) and part not in self.failures

    def deck(self, title, band, control, stop, probes, **options):
        return loop_deck(title, self.header, self.netlist, self.vdd, band, control, stop, probes, **options)

    # band nearest 4 GHz, real oscillator with every tank load, searched from the measured band step
    def choose_band(self):
        def measure(bands):
            jobs = {f"band{band}": self.deck(f"band {band}", band, 0.0, BAND_STOP, ["v(xdut.tank_p)", "v(xdut.tank_n)"])
                    for band in bands}
            waves = self.run(jobs)
            return {band: waves[f"band{band}"].frequency(BAND_SKIP) for band in bands}

        self.band, found = search_band(measure, TARGET, BAND_ROUNDS)
        self.figures["band"] = self.band
        self.figures["band_free_ghz"] = found[self.band] / 1e9
        self.figures["band_runs"] = len(found)

    # the whole deck free running at three controls
    def free_running(self):
        jobs = {f"free{index}": self.deck("free running", self.band, control, FREE_STOP, FREE_PROBES)
                for index, control in enumerate(FREE_CONTROLS)}
        waves = self.run(jobs)
        self.points = [(control, waves[f"free{index}"].frequency(SKIP)) for index, control in enumerate(FREE_CONTROLS)]
        zero = waves["free1"]
        self.free = zero
        self.pad_lag = float(np.median(np.mod(zero.edges("v(ref)"), REF_PERIOD)))
        period = 1 / self.points[1][1]
        self.real = {
            "swing": zero.swing(SKIP),
            "middle": zero.middle(SKIP),
            "ck_to_fb": edge_delay(zero.edges("v(xdut.ck_p)"), zero.edges("v(xdut.fb_i)"), period),
            "tank_to_fb": edge_delay(zero.tank(), zero.edges("v(xdut.fb_i)"), period),
            "centre": zero.centre(),
        }
        self.figures["deck_free_ghz"] = self.points[1][1] / 1e9
        self.figures["deck_kvco_mhz_per_v"] = (self.points[2][1] - self.points[0][1]) / 0.8e6
        self.figures["deck_swing_v"] = self.real["swing"]
        self.figures["deck_tank_middle_v"] = self.real["middle"]
        self.figures["deck_tank_to_fb_ps"] = self.real["tank_to_fb"] * 1e12
        self.figures["deck_pulse_centre_ps"] = self.real["centre"] * 1e12

    def beta_job(self, name, tank, free_hz, control, behav=None):
        """Injection from the pulse centre with the reference at 16 free-running periods, pump held,
        then the reference stepped late and back."""
        period = 16 / free_hz
        delay = injection_placement(tank, BETA_RELEASE, self.centre + self.pad_lag, 0.0, period)
        # the first edge is the one whose pulse lands on the first crossing after the release
        lead = self.centre + self.pad_lag
        first = delay + period * math.ceil((BETA_RELEASE - 10e-12 - lead - delay) / period)
        cycles = BETA_SETTLE + 2 * BETA_STEP_CYCLES + 1
        edges = [first + k * period + (BETA_STEP if BETA_SETTLE <= k < BETA_SETTLE + BETA_STEP_CYCLES else 0.0)
                 for k in range(cycles + 1)]
        stop = edges[-1] + self.centre + self.pad_lag + OUT_PERIOD
        return {name: self.deck("beta, reference steps in injection lock", self.band, control, stop,
                                FREE_PROBES + ["v(xdut.inj_g)"], ref_edges=edges, ref_period=period,
                                inj_at=BETA_RELEASE - 1e-9, behav=behav)}

    def beta(self, wave):
        """Beta from the decay after each step, the mean of the early and the late tank's, and the lock
        point (tank crossing after the pad edge) from the cycles before the first step."""
        ref = wave.edges("v(ref)")
        half = float(np.median(np.diff(ref))) / 32
        centres = pulse_centres(wave.time, wave.data["v(xdut.inj_g)"], self.vdd / 2)
        centres = centres[centres > BETA_RELEASE - 0.5e-9]
        if len(centres) < BETA_SETTLE + 2 * BETA_STEP_CYCLES:
            raise BenchError(f"{len(centres)} injection pulses in the beta run")
        errors = np.unwrap(cycle_errors(wave.time, wave.diff, centres, half), period=half)
        # the lock point still drifts after the settling cycles, by up to 0.5 ps a cycle on the whole deck,
        # which read alone the two steps take with opposite signs, so one fit carries the drift; each step's
        # decay keeps its own ratio, since the real tank corrects an early tank more weakly than a late one
        up, down, residual = step_beta(errors, BETA_SETTLE, BETA_STEP_CYCLES, BETA_STEP)
        found = tank_errors(ref[BETA_SETTLE - 3:BETA_SETTLE], wave.tank(), wave.tank(False), self.centre, OUT_PERIOD)
        self.beta_rms = residual
        return 0.5 * (up + down), self.centre + float(np.mean(found)), (up, down)

    def pull_job(self, name, twin, behav=None):
        """The twin's deck at zero control with injection on for its second reference edge, that edge
        moved by under a quarter period so that the strobe falls PULL_STROBE after a tank crossing. The
        first edge is at 1 fs rather than at zero as in the twin, because the source's times must rise."""
        lead = self.pad_lag + self.centre
        crossings = np.sort(np.concatenate([twin.tank(), twin.tank(False)]))
        wanted = REF_PERIOD + lead - PULL_STROBE
        edge = crossings[np.argmin(np.abs(crossings - wanted))] + PULL_STROBE - lead
        stop = edge + lead + PULL_WINDOW + 0.2e-9
        return {name: self.deck("one injection pulse on the free-running tank", self.band, 0.0, stop,
                                FREE_PROBES + ["v(xdut.inj_g)"], ref_edges=[1e-15, edge], ref_period=REF_PERIOD,
                                inj_at=edge - 1e-9, behav=behav)}

    def pull(self, wave, twin, name):
        """The frequency's pull by the amplitude and the amplitude's recovery after the pulse."""
        centres = pulse_centres(wave.time, wave.data["v(xdut.inj_g)"], self.vdd / 2)
        if len(centres) != 1:
            raise BenchError(f"{len(centres)} injection pulses in the run for the amplitude's pull")
        found = amplitude_pull((wave.time, wave.diff), (twin.time, twin.diff), centres[0], PULL_WINDOW)
        scales = {"pull": ("mhz_per_v", 1e-6), "step": ("step_ps", 1e12), "rms": ("rms_ps", 1e12),
                  "dip": ("dip_mv", 1e3), "recovery": ("recovery_ns", 1e9), "place": ("place_ps", 1e12)}
        for key, (unit, scale) in scales.items():
            self.figures[f"{name}_pull_{unit}"] = found[key] * scale
        return found

    def behav_params(self, target, cload, ineg, tdiv, pull=0.0, restore=0.0, fenv=TARGET):
        return {"ft0": target[0], "ft1": target[1], "ft2": target[2], "lcoil": COIL, "cload": cload,
                "vct": self.real["middle"], "ineg": ineg, "vlim": BEHAV_START["vlim"], "tdiv": tdiv,
                "tedge": BEHAV_START["tedge"], "kam": pull, "restore": restore, "fenv": fenv,
                "tstart": SKIP}

    # real beta, and one run of the behavioural tank at three controls to fit it
    def fit(self):
        self.centre = self.real["centre"]
        start = np.polyfit([c for c, _ in self.points], [f for _, f in self.points], 2)[::-1]
        ineg = BEHAV_START["ineg"] * self.real["swing"] / BEHAV_START["swing"]
        first = self.behav_params(start, BEHAV_START["cload"], ineg, self.real["ck_to_fb"] + 4 * OUT_PERIOD)
        # both beta runs at the injection preset, so that they compare like with like
        control = control_for(self.points, TARGET + INJ_DETUNE)
        free_hz = frequency_at(self.points, control)
        jobs = self.beta_job("beta_deck", self.free.tank() * self.points[1][1] / free_hz, free_hz, control)
        for index, control in enumerate(FREE_CONTROLS):
            jobs[f"fit{index}"] = self.deck("behavioural fit", self.band, control, FREE_STOP, FREE_PROBES, behav=first)
        jobs.update(self.pull_job("pull_deck", self.free))
        waves = self.run(jobs)
        self.beta_wave = waves["beta_deck"]
        self.beta_real, self.lock_real, steps = self.beta(waves["beta_deck"])
        self.figures["deck_beta_up"], self.figures["deck_beta_down"] = steps
        self.figures["deck_beta_fit_rms_ps"] = self.beta_rms * 1e12
        self.figures["deck_beta_lock_offset_ps"] = self.lock_real * 1e12
        self.figures["deck_beta"] = self.beta_real

        measured = {control: waves[f"fit{index}"].frequency(SKIP) for index, control in enumerate(FREE_CONTROLS)}
        wanted = dict(self.points)
        target = tank_fit(start, measured, wanted, BEHAV_START["cload"])
        zero = waves["fit1"]
        period = 1 / measured[0.0]
        ck_to_fb = edge_delay(zero.edges("v(xdut.ck_p)"), zero.edges("v(xdut.fb_i)"), period)

        # the real tank's frequency follows its amplitude, and the phase this gives is the integral of the
        # amplitude lost, so the behavioural tank gets the deck's pull and also its amplitude's recovery
        # time; the limiter's added drive shortens the recovery by 1 + restore * swing
        real = self.pull(waves["pull_deck"], self.free, "deck")
        behav = self.pull(self.run(self.pull_job("pull_settle", zero, first))["pull_settle"], zero, "settle_first")
        restore = (behav["recovery"] / real["recovery"] - 1) / self.real["swing"]
        if not restore * self.real["swing"] > -0.5:
            raise FitError(f"the behavioural tank's amplitude recovers in {behav['recovery'] * 1e9:.3f} ns against "
                           f"the deck's {real['recovery'] * 1e9:.3f} ns, too fast to slow by its drive")
        pull = real["pull"] * target[1] / start[1]
        self.figures["settle_pull_mhz_per_v"] = pull * 1e-6
        self.figures["settle_restore_per_v"] = restore
        self.behav = self.behav_params(target, BEHAV_START["cload"],
                                       scaled(ineg, self.real["swing"], zero.swing(SKIP)),
                                       shifted_delay(first["tdiv"], self.real["ck_to_fb"], ck_to_fb, period),
                                       pull, restore, free_hz)


    def check_fit(self, wave, control, name):
        """Behavioural against real at one control: frequency, swing and tank to fb_i delay."""
        freq = wave.frequency(SKIP)
        self.figures[f"settle_{name}_fit_error_mhz"] = (freq - frequency_at(self.points, control)) / 1e6
        self.figures[f"settle_{name}_swing_v"] = wave.swing(SKIP)
        self.figures[f"settle_{name}_tank_to_fb_ps"] = edge_delay(wave.tank(), wave.edges("v(xdut.fb_i)"), 1 / freq) * 1e12
        return freq

    # prerolls of the settling runs, and with the acquisition in phase the sampler runs and its fit
    def prerolls(self):
        self.control = {"acq": control_for(self.points, TARGET + ACQ_DETUNE),
                        "inj": control_for(self.points, TARGET + INJ_DETUNE)}
        jobs = {f"pre_{run}": self.deck(f"{run} preroll", self.band, self.control[run], RELEASE, FREE_PROBES,
                                        behav=self.behav) for run in ("acq", "inj")}
        if self.in_phase:
            sampler = {control_for(self.points, TARGET + sign * SAMPLER_BEAT): side
                       for side, sign in (("below", -1), ("above", 1))}
            for control, side in sampler.items():
                jobs[f"sampler_{side}"] = self.deck(f"sampler's pull, free running {side} 4 GHz", self.band, control,
                                                    SAMPLER_STOP, PROBES, behav=self.behav)
        self.pre = self.run(jobs)
        self.free_hz = {run: self.check_fit(self.pre[f"pre_{run}"], self.control[run], run) for run in ("acq", "inj")}

        # the fit runs read the divider's delay at the first guess's frequency, 110 to 140 MHz from the deck's,
        # where the divider's 1.1 ns wraps onto the output period 30 to 40 ps away from where it wraps at
        # 4 GHz; the prerolls run within about 1 MHz of the deck, so the delay is set from them. The line
        # of the divider is a pure delay, so the prerolls' fb_i edges move by the same amount.
        measured = self.figures["settle_acq_tank_to_fb_ps"] * 1e-12
        self.fb_shift = wrap(self.real["tank_to_fb"] - measured, OUT_PERIOD)
        if self.behav["tdiv"] + self.fb_shift < 20e-12:
            self.fb_shift += OUT_PERIOD
        self.behav["tdiv"] += self.fb_shift
        self.figures["settle_divider_shift_ps"] = self.fb_shift * 1e12
        for run in ("acq", "inj"):
            delay = self.figures[f"settle_{run}_tank_to_fb_ps"] * 1e-12 + self.fb_shift
            self.figures[f"settle_{run}_tank_to_fb_ps"] = float(np.mod(delay, OUT_PERIOD)) * 1e12
        if self.in_phase:
            self.attempt("settle_acq", self.fit_phase, [self.pre[f"sampler_{side}"] for side in sampler.values()])
            # the phase block takes the settling deck's divider delay, so that it stands in for that deck
            self.divider = self.figures["settle_acq_tank_to_fb_ps"] * 1e-12
            self.phase_delay = self.divider - 0.69 * BEHAV_START["tedge"] / 2.2

    # the acquisition preroll in phase beside the settling beta run
    def settle_beta(self, with_beta=True):
        jobs = {}
        if self.in_phase and "settle_acq" not in self.failures:
            jobs["phase_pre"] = self.deck("acquisition preroll in phase", self.band, self.control["acq"], RELEASE,
                                          PHASE_PROBES, behav=self.phase_params(0.0), step=PHASE_STEP, phase=True)
        if with_beta:
            jobs.update(self.beta_job("beta_settle", self.pre["pre_inj"].tank(), self.free_hz["inj"],
                                      self.control["inj"], self.behav))
        self.waves.update(self.run(jobs))
        if self.in_phase:
            self.attempt("settle_acq", lambda: self.check_phase(self.waves["phase_pre"]))
        if not with_beta:
            return None
        # injection is placed from the whole deck's lock point until the settling deck's own is known
        self.lock_offset = self.lock_real
        self.beta_behav, self.lock_offset, steps = self.beta(self.waves["beta_settle"])
        self.figures["settle_beta_up"], self.figures["settle_beta_down"] = steps
        self.figures["settle_beta_fit_rms_ps"] = self.beta_rms * 1e12
        self.figures["settle_beta"] = self.beta_behav
        self.figures["settle_beta_error_pct"] = 100 * (self.beta_behav / self.beta_real - 1)
        self.figures["settle_beta_lock_offset_ps"] = self.lock_offset * 1e12
        return abs(self.beta_behav / self.beta_real - 1) <= BETA_AGREE

    def settle_jobs(self, acquisition=True, injection=True, pull_in=False):
        """The settling runs, each placed from its own preroll."""
        jobs = {}
        if acquisition:
            self.attempt("settle_acq", lambda: jobs.update(
                settle_acq=self.acquisition(self.waves["phase_pre"] if self.in_phase else self.pre["pre_acq"])))
        # the settling run locks with the falling crossing on the pulse centre, the state of the first lock;
        # the deck runs cover both states
        if injection:
            def place():
                delay = injection_placement(self.pre["pre_inj"].tank(), RELEASE,
                                            self.lock_offset + OUT_PERIOD / 2 + self.pad_lag, INJ_ERROR, REF_PERIOD)
                hold = HOLD_CYCLES * REF_PERIOD
                jobs["settle_inj"] = self.deck("settling, injection with tracking", self.band, self.control["inj"],
                                               RELEASE + hold + INJ_TRACK, PROBES, ref_delay=delay,
                                               inj_at=RELEASE - 1e-9, pump_at=RELEASE + hold, tracking=True,
                                               behav=self.behav)
            self.attempt("settle_inj", place)
        if pull_in:
            delay = injection_placement(self.pre["pre_inj"].tank(), RELEASE, self.lock_offset + self.pad_lag,
                                        OUT_PERIOD / 4, REF_PERIOD)
            jobs["pull_in"] = self.deck("pull-in from the midpoint, pump held", self.band, self.control["inj"],
                                        RELEASE + PULL_IN_STOP, FREE_PROBES, ref_delay=delay, inj_at=RELEASE - 1e-9,
                                        tracking=True, behav=self.behav)
        self.waves.update(self.run(jobs))

    def acquisition(self, pre):
        """The acquisition settling deck, at 4 GHz or in phase, its reference placed from the preroll."""
        feedback = pre.edges("v(xdut.fb_i)") + (0.0 if self.in_phase else self.fb_shift)
        delay, _ = pfd_placement(pre.edges("v(ref)"), pre.edges("v(xdut.refc)"), feedback, RELEASE, ACQ_ERROR,
                                 REF_PERIOD)
        delay = float(np.mod(delay - self.pad_lag, REF_PERIOD))
        if not self.in_phase:
            return self.deck("settling, acquisition", self.band, self.control["acq"], ACQ_STOP, PROBES,
                             ref_delay=delay, pump_at=RELEASE, behav=self.behav)
        return self.deck("settling, acquisition in phase", self.band, self.control["acq"], ACQ_STOP, PHASE_PROBES,
                         ref_delay=delay, pump_at=RELEASE, behav=self.phase_params(delay), step=PHASE_STEP,
                         phase=True)

    def fit_phase(self, runs):
        """The behavioural tank's frequency between the sampler's strobes and the strobe window, from
        free-running settling runs at two controls, for the acquisition in phase."""
        phases, kicks, between, rises, falls, swings = [], [], {}, [], [], []
        supply_phases, supply_kicks, supply = [], [], []
        for wave in runs:
            up, down = wave.edges("v(xdut.trk)"), wave.edges("v(xdut.trk)", rising=False)
            down = down[down > SKIP]
            high = edge_delay(up, down, REF_PERIOD)
            late = wave.edges("v(xdut.refc)", rising=False) + KICK_DELAY
            late = late[(late > down[0]) & (late < down[-1])]
            tank = wave.tank()
            found, freq = event_kicks(tank[tank > SKIP], [(down, high + SAMPLER_MARGIN, SAMPLER_MARGIN),
                                                          (late, KICK_WIDTH / 2, KICK_WIDTH / 2)], FNOM)
            (at, steps), (late_at, late_steps) = found
            # the control is not held exactly with the pump off, so its mean over the fit is taken
            between[mean_over(wave.time, wave.control(), down[0], down[-1])] = freq
            phases.append(at)
            kicks.append(steps)
            supply_phases.append(late_at)
            supply_kicks.append(late_steps)
            supply.append(late)
            rises.append(up[up > SKIP])
            falls.append(down)
            swings.append(wave.swing(SKIP))
        self.tank_to_out = edge_delay(tank, wave.output(), 1 / freq)

        # the deck's parabola, moved onto the behavioural tank's frequency between strobes
        parabola = np.polyfit([c for c, _ in self.points], [f for _, f in self.points], 2)[::-1]
        lower, upper = sorted(between)
        moved = [between[x] - np.polyval(parabola[::-1], x) for x in (lower, upper)]
        slope = (moved[1] - moved[0]) / (upper - lower)
        self.frequency = parabola + np.array([moved[0] - slope * lower, slope, 0.0])
        self.amplitude = float(np.mean(swings))
        start = cycle_time(np.concatenate(rises)) - SAMPLER_OPEN
        self.window = (start, cycle_time(np.concatenate(falls)) + SAMPLER_CLOSE - start)

        # the pull that the deck in phase must give, as the settling deck shows it
        mean, a1, b1, a2, b2 = pull_fit(np.concatenate(phases), np.concatenate(kicks))
        grid = 2 * np.pi * np.linspace(0, 1, 64, endpoint=False)
        swing = a1 * np.cos(grid) + b1 * np.sin(grid) + a2 * np.cos(2 * grid) + b2 * np.sin(2 * grid)
        self.figures["settle_sampler_kick_ps"] = mean * OUT_PERIOD * 1e12
        self.figures["settle_sampler_pull_ps"] = float(np.max(np.abs(swing))) * OUT_PERIOD * 1e12
        self.figures["settle_sampler_strobes"] = int(sum(len(value) for value in kicks))

        # the supply's kick after the reference's falling edge, which walks through every tank phase here
        # but sits at one in lock
        self.kick = pull_fit(np.concatenate(supply_phases), np.concatenate(supply_kicks))
        self.kick_centre = cycle_time(np.concatenate(supply))
        swing = self.kick[1] * np.cos(grid) + self.kick[2] * np.sin(grid) + self.kick[3] * np.cos(2 * grid) \
            + self.kick[4] * np.sin(2 * grid)
        self.figures["settle_supply_kick_ps"] = self.kick[0] * OUT_PERIOD * 1e12
        self.figures["settle_supply_pull_ps"] = float(np.max(np.abs(swing))) * OUT_PERIOD * 1e12
        self.figures["settle_supply_kick_centre_ns"] = self.kick_centre * 1e9
        self.figures["settle_tank_to_out_ps"] = self.tank_to_out * 1e12
        self.figures["settle_phase_shift_mhz"] = (moved[0] + slope * (self.control["acq"] - lower)) / 1e6

    def phase_params(self, delay):
        """Parameters of the deck in phase whose reference source is delayed by delay."""
        return {"fp0": self.frequency[0], "fp1": self.frequency[1], "fp2": self.frequency[2], "fnom": FNOM,
                "amp": self.amplitude, "cdiff": 1 / (COIL * (2 * math.pi * FNOM) ** 2),
                "tgate": float(np.mod(self.window[0] + self.window[1] / 2 + delay, REF_PERIOD)),
                "wgate": self.window[1], "tfb": self.phase_delay,
                "tkick": float(np.mod(self.kick_centre + delay, REF_PERIOD)), "wkick": KICK_WIDTH,
                **dict(zip(("km", "kc1", "ks1", "kc2", "ks2"), self.kick)),
                "tedge": BEHAV_START["tedge"], "vct": self.real["middle"]}

    def check_phase(self, wave):
        """Tank to fb_i delay of the deck in phase, moved onto the settling deck's for the runs after it."""
        tank = phase_crossings(wave.time, wave.data["v(xdut.xosc.phi)"], FNOM)
        measured = edge_delay(tank, wave.edges("v(xdut.fb_i)"), OUT_PERIOD)
        self.figures["settle_phase_preroll_tank_to_fb_ps"] = measured * 1e12
        self.phase_delay += wrap(self.divider - measured, OUT_PERIOD)

    def measure_pull_in(self, wave):
        ref = wave.edges("v(ref)")
        ref = ref[(ref > RELEASE) & (ref < wave.time[-1] - self.lock_offset - OUT_PERIOD)]
        errors = tank_errors(ref, wave.tank(), wave.tank(False), self.lock_offset, OUT_PERIOD)
        final = float(np.mean(errors[-20:]))
        self.figures["pull_in_start_error_ps"] = (errors[0] - final) * 1e12
        self.figures["pull_in_ns"] = self.pull_in(wave, ref, errors, final)
        if not math.isfinite(self.figures["pull_in_ns"]):
            raise BenchError("no pull-in from the midpoint within the run")
        self.figures["pull_in_cycles"] = math.ceil(self.figures["pull_in_ns"] / (REF_PERIOD * 1e9))

    def judge_acquisition(self, wave):
        ref = wave.edges("v(ref)")
        ref = ref[ref > RELEASE]
        if self.in_phase:
            out = phase_crossings(wave.time, wave.data["v(xdut.xosc.phi)"], FNOM) + self.tank_to_out
        else:
            out = wave.output()
        lock = judge(ref, out)
        refc, feedback = wave.edges("v(xdut.refc)"), wave.edges("v(xdut.fb_i)")
        first = feedback[feedback > RELEASE][0]
        self.figures["settle_acq_start_error_ns"] = wrap(first - refc[np.argmin(np.abs(refc - first))], REF_PERIOD) * 1e9
        self.pfd_offset = float(np.median([wrap(edge - refc[np.argmin(np.abs(refc - edge))], REF_PERIOD)
                                           for edge in feedback[-10:]]))
        control = wave.control()
        # the deck in phase steps unevenly, and the control carries a ripple each reference cycle
        self.settled["acq"] = (mean_over(wave.time, control, wave.time[-1] - 40e-9, wave.time[-1]) if self.in_phase
                               else float(np.mean(control[wave.time > wave.time[-1] - 40e-9])))
        self.record("settle_acq", lock, control[wave.time > RELEASE])
        self.figures["settle_acq_pfd_offset_ps"] = self.pfd_offset * 1e12
        self.figures["settle_acq_control_mv"] = self.settled["acq"] * 1e3
        self.traces["settling, acquisition"] = (wave.time, control)
        return lock.locked

    def judge_injection(self, wave):
        hold = HOLD_CYCLES * REF_PERIOD
        ref = wave.edges("v(ref)")
        ref = ref[ref > RELEASE]
        out = wave.output()
        lock = judge(ref, out)
        inside = ref[ref < wave.time[-1] - self.lock_offset - OUT_PERIOD]
        errors = tank_errors(inside, wave.tank(), wave.tank(False), self.lock_offset, OUT_PERIOD)
        final = float(np.mean(errors[-20:]))
        self.figures["settle_inj_start_error_ps"] = (errors[0] - final) * 1e12
        self.figures["settle_inj_lock_offset_ps"] = (self.lock_offset + final) * 1e12
        self.inj_lock = self.lock_offset + final
        control = wave.control()
        start = float(np.mean(control[(wave.time > RELEASE + hold - 8e-9) & (wave.time < RELEASE + hold)]))
        end = float(np.mean(control[wave.time > wave.time[-1] - 20e-9]))
        self.settled["inj"] = end
        detune = [(frequency_at(self.points, value) - TARGET) / 1e6 for value in (start, end)]
        self.figures["settle_inj_detune_start_mhz"], self.figures["settle_inj_detune_end_mhz"] = detune
        self.record("settle_inj", lock, control[wave.time > RELEASE])
        self.figures["settle_inj_pull_in_ns"] = self.pull_in(wave, inside, errors, final)
        self.traces["settling, injection"] = (wave.time, control)
        self.figures["settle_inj_tracked"] = int(abs(detune[1]) < abs(detune[0]))
        return lock.locked and abs(detune[1]) < abs(detune[0])

    @staticmethod
    def pull_in(wave, ref, errors, final):
        """Time from injection start to the last reference cycle outside 5 ps of the final error."""
        outside = np.nonzero(np.abs(errors - final) > 5e-12)[0]
        if not len(outside):
            return 0.0
        if outside[-1] + 1 >= len(ref):
            return float("nan")
        return (ref[outside[-1] + 1] - ref[0]) * 1e9

    def record(self, name, lock, control):
        self.figures[f"{name}_locked"] = int(lock.locked)
        self.figures[f"{name}_settle_ns"] = lock.settle_s * 1e9
        self.figures[f"{name}_spread_ps"] = lock.spread_s * 1e12
        self.figures[f"{name}_drift_ps"] = lock.drift_s * 1e12
        self.figures[f"{name}_control_start_mv"] = control[0] * 1e3
        self.figures[f"{name}_control_end_mv"] = control[-1] * 1e3

    # ten reference cycles on the whole deck, started in lock
    def deck_jobs(self):
        acq_control = self.settled["acq"]
        inj_control = self.settled["inj"]
        if abs(frequency_at(self.points, inj_control) - TARGET) < DECK_DETUNE / 2:
            inj_control = control_for(self.points, TARGET + DECK_DETUNE)
        self.deck_controls = (acq_control, inj_control)
        free = self.run({"deck_free": self.deck("free running at the settled control", self.band, acq_control,
                                                DECK_RELEASE, FREE_PROBES)})["deck_free"]
        pad, refc, feedback = free.edges("v(ref)"), free.edges("v(xdut.refc)"), free.edges("v(xdut.fb_i)")
        acq_delay, receiver = pfd_placement(pad, refc, feedback, DECK_RELEASE, self.pfd_offset + DECK_ACQ_ERROR,
                                            REF_PERIOD)
        acq_delay = float(np.mod(acq_delay - self.pad_lag, REF_PERIOD))
        self.figures["deck_receiver_ps"] = receiver * 1e12

        # the free run is at the acquisition control, so its crossings are stretched to the injection control
        ratio = frequency_at(self.points, acq_control) / frequency_at(self.points, inj_control)
        tank = free.tank() * ratio
        end = DECK_RELEASE + (DECK_PREROLL + DECK_CYCLES + 1.25) * REF_PERIOD
        # enabling the pump kicks the control by about 100 mV in acquisition, ten times the correction
        # that the placed error gives in ten cycles, so a twin run placed at the settled offset is
        # taken off; with the pump on from the start the PFD slips during the oscillator's start-up
        zero_delay, _ = pfd_placement(pad, refc, feedback, DECK_RELEASE, self.pfd_offset, REF_PERIOD)
        zero_delay = float(np.mod(zero_delay - self.pad_lag, REF_PERIOD))
        jobs = {"deck_acq": self.deck("ten cycles, acquisition", self.band, acq_control, end, ACQ_PROBES,
                                      ref_delay=acq_delay, pump_at=DECK_RELEASE),
                "deck_acq_zero": self.deck("ten cycles, acquisition at the settled offset", self.band, acq_control,
                                           end, ACQ_PROBES, ref_delay=zero_delay, pump_at=DECK_RELEASE)}
        for state, shift in (("rising", 0.0), ("falling", OUT_PERIOD / 2)):
            delay = injection_placement(tank, DECK_RELEASE, self.inj_lock + shift + self.pad_lag, 0.0, REF_PERIOD)
            title = f"ten cycles, injection with tracking, {state} crossing on the pulse"
            jobs[f"deck_inj_{state}"] = self.deck(title, self.band, inj_control, end, PROBES, ref_delay=delay,
                                                  inj_at=DECK_RELEASE - 1e-9, pump_at=0.0, tracking=True)
        # the control moves by several mV as the oscillator starts, more than tracking moves it in ten
        # cycles, so a twin with the pump held is taken off
        jobs["deck_inj_held"] = self.deck("ten cycles, injection, pump held", self.band, inj_control, end, PROBES,
                                          ref_delay=delay, inj_at=DECK_RELEASE - 1e-9, tracking=True)
        self.waves.update(self.run(jobs))

    def judge_deck_acquisition(self):
        first = DECK_RELEASE + DECK_PREROLL * REF_PERIOD
        last = first + DECK_CYCLES * REF_PERIOD
        wave, twin = self.waves["deck_acq"], self.waves["deck_acq_zero"]
        counts, margin = centred_counts(wave.edges("v(ref)"), wave.output(), first, DECK_CYCLES)
        twin_counts, twin_margin = centred_counts(twin.edges("v(ref)"), twin.output(), first, DECK_CYCLES)
        self.figures["deck_acq_count_margin_ps"] = min(margin, twin_margin) * 1e12
        placed = {}
        for name, run in (("placed", wave), ("twin_placed", twin)):
            refc, feedback = run.edges("v(xdut.refc)"), run.edges("v(xdut.fb_i)")
            edge = feedback[feedback > DECK_RELEASE][0]
            placed[name] = wrap(edge - refc[np.argmin(np.abs(refc - edge))], REF_PERIOD) - self.pfd_offset
        movement = slope(wave.time, wave.control(), first, last) - slope(twin.time, twin.control(), first, last)
        balance = (pulse_balance(wave.time, wave.data["v(xdut.up)"], wave.data["v(xdut.dn)"], self.vdd / 2, first, last)
                   - pulse_balance(twin.time, twin.data["v(xdut.up)"], twin.data["v(xdut.dn)"], self.vdd / 2,
                                   first, last))
        # the divider ahead of its settled offset means the oscillator leads, so the control must fall
        sign = right_sign(-placed["placed"], movement) and right_sign(-placed["placed"], balance)
        self.figures["deck_acq_count_min"] = int(min(counts.min(), twin_counts.min()))
        self.figures["deck_acq_count_max"] = int(max(counts.max(), twin_counts.max()))
        self.figures["deck_acq_twin_count_min"] = int(twin_counts.min())
        self.figures["deck_acq_twin_count_max"] = int(twin_counts.max())
        self.figures["deck_acq_placed_error_ps"] = placed["placed"] * 1e12
        self.figures["deck_acq_twin_placed_error_ps"] = placed["twin_placed"] * 1e12
        self.figures["deck_acq_up_minus_down_ps"] = balance * REF_PERIOD * 1e12
        self.figures["deck_acq_control_mv_per_us"] = movement * 1e-3
        self.figures["deck_acq_sign_ok"] = int(sign)
        self.traces["deck, acquisition"] = (wave.time, wave.control())
        return bool(np.all(counts == 16) and np.all(twin_counts == 16) and sign)

    def judge_deck_injection(self, state):
        first = DECK_RELEASE + DECK_PREROLL * REF_PERIOD
        last = first + DECK_CYCLES * REF_PERIOD
        detune = (frequency_at(self.points, self.deck_controls[1]) - TARGET) / 1e6
        self.figures["deck_inj_detune_mhz"] = detune
        twin = self.waves["deck_inj_held"]
        held_slope = slope(twin.time, twin.control(), first, last)
        self.figures["deck_inj_held_control_mv_per_us"] = held_slope * 1e-3
        wave = self.waves[f"deck_inj_{state}"]
        ref = wave.edges("v(ref)")
        counts, margin = centred_counts(ref, wave.output(), first, DECK_CYCLES)
        self.figures[f"deck_inj_{state}_count_margin_ps"] = margin * 1e12
        inside = ref[(ref > DECK_RELEASE) & (ref < wave.time[-1] - self.inj_lock - OUT_PERIOD)]
        errors = tank_errors(inside, wave.tank(), wave.tank(False), self.inj_lock, OUT_PERIOD)
        movement = slope(wave.time, wave.control(), first, last) - held_slope
        window = (wave.time >= first) & (wave.time <= last)
        self.held[state] = float(np.mean(wave.data["v(xdut.vs_p)"][window] - wave.data["v(xdut.vs_n)"][window]))
        sign = right_sign(detune, movement)
        name = f"deck_inj_{state}"
        self.figures[f"{name}_count_min"] = int(counts.min())
        self.figures[f"{name}_count_max"] = int(counts.max())
        self.figures[f"{name}_start_error_ps"] = errors[0] * 1e12
        self.figures[f"{name}_end_error_ps"] = errors[-1] * 1e12
        self.figures[f"{name}_held_mv"] = self.held[state] * 1e3
        self.figures[f"{name}_control_mv_per_us"] = movement * 1e-3
        self.figures[f"{name}_sign_ok"] = int(sign)
        self.traces[f"deck, injection, {state} crossing"] = (wave.time, wave.control())
        if len(self.held) == 2:
            self.figures["deck_inj_held_chopped"] = int(np.sign(self.held["rising"]) == np.sign(self.held["falling"]) != 0)
        return bool(np.all(counts == 16) and sign)

    # the loop model from the starts of the deck runs
    def agreement(self):
        import model as model_bench

        start = sum(os.times()[2:4])
        env = {"header": str(self.header), "netlist": str(self.netlist), "vdd": self.vdd}
        env["text"] = netlist_text(env["netlist"])
        runner = model_bench.Runner(os.fspath(self.folder / "agree"))
        try:
            blocks = model_bench.blocks(runner, env, self.real["swing"], self.real["middle"])
        except (model_bench.BenchError, model_bench.DetectorError, model_bench.PumpError, model_bench.FitError,
                WaveError) as error:
            raise DeckError(f"the model's block runs: {error}") from None
        self.cpu["agree_blocks"] = sum(os.times()[2:4]) - start

        # the pulse and strobe's lag from the beta run's settled cycles, where the detuning is zero
        wave = self.beta_wave
        centres = pulse_centres(wave.time, wave.data["v(xdut.inj_g)"], self.vdd / 2)
        centres = centres[centres > BETA_RELEASE - 0.5e-9]
        strobes = wave.edges("v(xdut.trk)", rising=False)
        strobe_lag = float(np.median([strobes[strobes > centre][0] - centre for centre in centres[:BETA_SETTLE]]))
        errors, drifts = self.pulse_errors(wave, centres)
        settled = slice(BETA_SETTLE - 4, BETA_SETTLE)
        lag = lock_lag(self.beta_real, errors[settled], drifts[settled][:-1])
        temperature = float(os.environ.get("SIGNOFF_TEMP", CORNERS_TEMP.get(self.corner, 27)))
        params = deck_params(f"benches/lock.py at {self.corner}", self.band, self.points, self.beta_real, lag, blocks,
                             temperature)
        params.save(self.folder / "agree" / "params.toml")
        self.figures["agree_lag_ps"] = lag * 1e12
        self.figures["agree_strobe_after_centre_ps"] = strobe_lag * 1e12

        # acquisition: the control's change in each cycle, less the twin's
        acq_control, inj_control = self.deck_controls
        # the model starts from each run's own filter state and divider phase, half a cycle before the
        # first reference edge after the enable; the twin's divider does not sit exactly at its offset
        step, twin = self.waves["deck_acq"], self.waves["deck_acq_zero"]
        refc = step.edges("v(xdut.refc)")
        refc = refc[refc > DECK_RELEASE][:DECK_PREROLL + DECK_CYCLES]
        at = np.concatenate([[refc[0] - REF_PERIOD / 2], refc + REF_PERIOD / 2])
        deck = np.diff(samples(step.time, step.control(), at) - samples(twin.time, twin.control(), at))
        starts = []
        for wave in (step, twin):
            control = float(samples(wave.time, wave.control(), at[:1])[0])
            held = wave.data["v(xdut.xlpf.za)"] - wave.data["v(xdut.xlpf.zb)"]
            capacitor = float(samples(wave.time, held, at[:1])[0])
            refs, feedback = wave.edges("v(xdut.refc)"), wave.edges("v(xdut.fb_i)")
            edge = feedback[np.argmin(np.abs(feedback - refc[0]))]
            placed = wrap(edge - refs[np.argmin(np.abs(refs - edge))], REF_PERIOD) - self.pfd_offset
            starts.append((placed, control, capacitor))
        self.figures["agree_acq_placed_ps"] = starts[0][0] * 1e12
        self.figures["agree_acq_twin_placed_ps"] = starts[1][0] * 1e12
        places = [pfd_places(wave.edges("v(xdut.up)"), wave.edges("v(xdut.dn)"), refc) for wave in (step, twin)]
        model = acquisition_changes(params, self.band, acq_control, starts, len(refc), temperature, places)
        worst = {"acq": disagreement(model, deck)}
        self.figures["agree_acq_deck_mv"] = float(np.sum(deck)) * 1e3
        self.figures["agree_acq_model_mv"] = float(np.sum(model)) * 1e3

        # injection: the correction of each pulse
        for name, tracking in (("rising", True), ("falling", True), ("held", False)):
            wave = self.waves[f"deck_inj_{name}"]
            trk = wave.edges("v(xdut.trk)", rising=False)
            centres = trk[(trk > DECK_RELEASE) & (trk < wave.time[-1] - REF_PERIOD / 2)] - strobe_lag
            centres = centres[:DECK_PREROLL + DECK_CYCLES + 1]
            errors, drifts = self.pulse_errors(wave, centres)
            deck = deck_corrections(errors, drifts)
            model = injection_corrections(params, self.band, inj_control, errors[0], drifts, temperature, tracking)
            worst[f"inj_{name}"] = disagreement(model, deck)
            self.figures[f"agree_inj_{name}_start_ps"] = errors[0] * 1e12
            self.figures[f"agree_inj_{name}_deck_ps"] = float(np.max(np.abs(deck))) * 1e12
        for name, value in worst.items():
            self.figures[f"agree_{name}_pct"] = value
        self.figures["agree_pct"] = max(worst.values())

    def pulse_errors(self, wave, centres):
        """Tank error before each pulse and the drift from each pulse to the next."""
        errors = cycle_errors(wave.time, wave.diff, centres, OUT_PERIOD / 2)
        rates = between_rates(wave.time, wave.diff, centres, OUT_PERIOD / 2)[:-1]
        if not np.all(np.isfinite(rates)):
            raise AgreementError("no tank crossings between two pulses")
        spacing = np.diff(centres)
        return errors, rates * spacing - (spacing - REF_PERIOD)


def plot(traces, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    groups = {"settling": f"lock bench at {corner}: settling runs, behavioural oscillator and divider (schematic)",
              "deck": f"lock bench at {corner}: whole transistor deck (schematic)"}
    groups = {key: title for key, title in groups.items() if any(label.startswith(key) for label in traces)}
    figure, axes = plt.subplots(len(groups), 1, figsize=(6.4, 2.8 * len(groups)), squeeze=False)
    for axis, (key, title) in zip(axes[:, 0], groups.items()):
        for label, (time, control) in traces.items():
            if label.startswith(key):
                axis.plot(time * 1e9, control * 1e3, label=label, linewidth=0.8)
        axis.set_ylabel("vtune_p - vtune_n (mV)")
        axis.set_xlabel("time (ns)")
        axis.set_title(title, fontsize=8)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def parts(bench, options):
    """Every part of the bench. A part that fails, by its verdict or by a run that gave nothing to
    judge, fails alone, and the parts after it still run from the presets where they lack its
    figures."""
    bench.choose_band()
    bench.free_running()
    bench.fit()
    if options.fit_only:
        raise Stopped("stopped after the fit, as asked; no lock is judged")
    bench.prerolls()

    # figures that later parts take from earlier ones, at their presets until those give them
    bench.settled = dict(bench.control)
    bench.pfd_offset = 0.0
    bench.lock_offset = bench.lock_real
    if options.acq_only:
        bench.attempt("settle_acq", bench.settle_beta, False)
        bench.settle_jobs(injection=False)
        bench.judged("settle_acq", lambda: bench.judge_acquisition(bench.waves["settle_acq"]))
        raise Stopped("stopped after the acquisition settling run, as asked; lock is not judged")
    bench.judged("settle_beta", bench.settle_beta)
    if options.beta_only:
        raise Stopped("stopped after the beta runs, as asked; no lock is judged")

    bench.inj_lock = bench.lock_offset
    pull_in = options.pull_in or options.pull_in_only
    bench.settle_jobs(acquisition=not options.pull_in_only, injection=not options.pull_in_only, pull_in=pull_in)
    if pull_in:
        bench.attempt("pull_in", lambda: bench.measure_pull_in(bench.waves["pull_in"]))
        if options.pull_in_only:
            raise Stopped("stopped after the pull-in run, as asked; no lock is judged")
    bench.judged("settle_acq", lambda: bench.judge_acquisition(bench.waves["settle_acq"]))
    bench.judged("settle_inj", lambda: bench.judge_injection(bench.waves["settle_inj"]))
    for part in ("settle_acq", "settle_inj"):
        if part in bench.failures:
            bench.figures[f"deck_from_preset_{part}"] = 1

    bench.attempt("deck", bench.deck_jobs)
    bench.held = {}
    bench.judged("deck_acq", bench.judge_deck_acquisition)
    for state in ("rising", "falling"):
        bench.judged(f"deck_inj_{state}", bench.judge_deck_injection, state)


class Stopped(Exception):
    pass


# the ngspice runs of each part; the band, free-running, fit and preroll runs serve every part
PART_RUNS = {
    "settle_beta": ("beta_deck", "beta_settle", "pull_deck", "pull_settle"),
    "settle_acq": ("sampler_below", "sampler_above", "phase_pre", "settle_acq"),
    "settle_inj": ("settle_inj",),
    "deck_acq": ("deck_acq", "deck_acq_zero"),
    "deck_inj_rising": ("deck_inj_rising",),
    "deck_inj_falling": ("deck_inj_falling",),
    "deck_inj_held": ("deck_inj_held",),
    "agree": ("agree_blocks",),
}


def main():
    parser = argparse.ArgumentParser(description="signoff runs it with no arguments; the options serve design work")
    parser.add_argument("--corner", help="a plain run at this corner, outside signoff")
    parser.add_argument("--folder", default="build/run/lock", help="run folder of a plain run")
    parser.add_argument("--width", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--pull-in", action="store_true", help="measure the pull-in time from the midpoint, pump held")
    parser.add_argument("--fit-only", action="store_true", help="stop after the behavioural fit; judges nothing")
    parser.add_argument("--beta-only", action="store_true", help="stop after both beta runs; judges nothing")
    parser.add_argument("--pull-in-only", action="store_true", help="measure the pull-in time and stop; judges nothing")
    parser.add_argument("--acq-4ghz", action="store_true",
                        help="run the settling acquisition on the behavioural tank at 4 GHz instead of in phase")
    parser.add_argument("--acq-only", action="store_true",
                        help="run the acquisition settling run alone after the fit; judges no lock")
    options = parser.parse_args()

    if options.corner:
        folder = Path(options.folder).resolve() / options.corner
        header_path, netlist, vdd = header(options.corner, folder)
        corner = options.corner
    else:
        header_path, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        vdd = float(os.environ["SIGNOFF_VDD"])

    bench = Bench(folder, header_path, netlist, vdd, corner, options.width, not options.acq_4ghz)
    bench.partial = True
    failed = stopped = None
    try:
        parts(bench, options)
    except Stopped as stop:
        stopped = str(stop)
    except PART_ERRORS as error:
        failed = f"{type(error).__name__}: {error}"
    # the comparison with the model comes last, so that it changes no other figure or verdict; when it
    # can't run, lock.agree_pct is not printed and its row fails
    if not (failed or stopped):
        try:
            bench.agreement()
        except (AgreementError, InjectionError, PlacementError, FitError, ValueError, IndexError, KeyError,
                DeckError, BenchError) as error:
            print(f"lock bench: no comparison with the model: {type(error).__name__}: {error}", file=sys.stderr)

    for name, value in bench.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # the runs whose operating point needed a later way of starting (lock_decks.starts)
    for name, way in bench.ways.items():
        if way:
            print(f"start_way_{name} = {way}")
    total = 0.0
    for name, seconds in bench.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
        total += seconds
    for part, runs in PART_RUNS.items():
        if any(run in bench.cpu for run in runs):
            print(f"cpu_part_{part}_s = {sum(bench.cpu.get(run, 0.0) for run in runs):.1f}")
    print(f"cpu_total_s = {total:.1f}")
    if bench.traces:
        plot(bench.traces, folder / "lock.png", corner)
    for part, reason in bench.failures.items():
        print(f"lock bench: {part}: {reason}", file=sys.stderr)
    if failed:
        print(f"lock bench: {failed}", file=sys.stderr)
        return 1
    if stopped:
        print(f"lock bench: {stopped}", file=sys.stderr)
        for name, value in bench.results.items():
            print(f"{name}_ok = {int(value)}")
        return 1
    for part in PARTS:
        print(f"{part}_ok = {int(bench.results.get(part, False))}")
    passed = [part for part in PARTS if bench.results.get(part)]
    print(f"parts_passed = {len(passed)}")
    print(f"lock bench: passed {', '.join(passed) or 'none'}; failed "
          f"{', '.join(part for part in PARTS if part not in passed) or 'none'}", file=sys.stderr)
    print(f"locked = {int(len(passed) == len(PARTS))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
