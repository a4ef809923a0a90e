import math
import os
import re
import selectors
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import ColdstartError, trim, waveform
from .block import BLOCK, CLOCK
from .spice import ERROR_LINE

# DECK
RAMP = 1e-3                  # s, supply and selects from 0 to their levels
CLOCK_LOAD = 100e-15         # F on clk, the charge pump's clock input
POINTS_PER_PERIOD = 25
BOLTZMANN = 1.380649e-23
SAVED = (f"v({CLOCK})", "i(vdd)")

# The kick is a Gaussian current that takes a new value once per predicted period. Each value alone would move a
# node of KICK_CAPACITANCE by one kT/C standard deviation in that time. A shorter step adds a breakpoint per step,
# and at 25 steps per period the transient took four times as long.
KICK_CAPACITANCE = 10e-15    # F, about one cell input

# RUN LENGTH
START_TIME = 20e-3           # s after the ramp, beyond the 2 to 13 ms that the member rings took
# A ring that meets the prediction row may run 1.5 times slower than predicted, so every run lasts that much longer.
# A code that still falls short is run once more for longer in the same session.
PERIOD_MARGIN = 1.5

# SELECTION
LEAST_SWING = 0.5            # of the supply, as the oscillation row

# SESSION
TRANSIENT_BUDGET = 25.0      # s of one transient on one core
SESSION_TIMEOUT = 1800       # s for one ngspice command, a load or a transient
MARK = "coldstart_search_done"

LOAD_TIMES = (re.compile(r"Netlist loading time\s*=\s*(\S+)"),
              re.compile(r"Subckt and Param expansion time\s*=\s*(\S+)"))
TRANSIENT_TIME = re.compile(r"Transient analysis time\s*=\s*(\S+)")
TRANSIENT_POINTS = re.compile(r"Transient timepoints\s*=\s*(\S+)")


@dataclass(frozen=True)
class Code:
    member: int              # K of delay_cell_mK, selected by sel_nK low and selK high
    hz: float                # the tool's prediction at the corner, or f0 where the ring model has none
    predicted: bool          # whether hz is the ring model's own prediction

    @property
    def ring(self):
        return f"ring_m{self.member}"


@dataclass(frozen=True)
class Plan:
    process: str
    codes: tuple             # Code of every member, in the order that the trim table tries them
    window: tuple            # Hz, low and high edge of the trim window
    f0: float                # Hz

    @property
    def members(self):
        return len(self.codes)


@dataclass(frozen=True)
class Trial:
    code: Code
    swing: float             # clk swing as a share of the supply
    hz: float                # measured Hz, or None where clk did not run LEAST_PERIODS periods
    found: object            # waveform.Oscillation, or None
    stop: float              # s of the run that was measured


# PLAN

def member_of(cell):
    match = re.fullmatch(r"(?:delay_cell|ring)_m(\d+)", cell)
    if not match:
        raise ColdstartError(f"{cell!r} is not the name of a member's delay cell or ring")
    return int(match.group(1))


def read_plan(process, sizing):
    """The codes of a corner in the trim table's order, with each ring's predicted Hz, the window and f0."""
    orders = trim.read_orders(sizing)
    if process not in orders:
        raise ColdstartError(f"the trim table in {sizing} has no order of codes at {process}")
    f0, window = trim.read_window(sizing)
    predictions = trim.read_code_frequencies(sizing)
    if process not in predictions:
        raise ColdstartError(f"the frequency file in {sizing} has no code predictions at {process}")
    members = [member_of(cell) for cell in orders[process]]
    if sorted(members) != list(range(len(members))):
        raise ColdstartError(f"the trim table orders the members {members} at {process}, which are not m0 to "
                             f"m{len(members) - 1} each once")
    rings = predictions[process]
    missing = [f"ring_m{member}" for member in members if f"ring_m{member}" not in rings]
    extra = sorted(set(rings) - {f"ring_m{member}" for member in members})
    if missing or extra:
        raise ColdstartError(f"the frequency file in {sizing} predicts {', '.join(sorted(rings))} at {process}, "
                             f"but the trim table orders {', '.join(f'ring_m{member}' for member in members)}")
    codes = tuple(Code(member, f0 if rings[f"ring_m{member}"] is None else rings[f"ring_m{member}"],
                       rings[f"ring_m{member}"] is not None)
                  for member in members)
    return Plan(process, codes, window, f0)


# SELECTION

def in_window(trial, window):
    return (trial.hz is not None and trial.swing >= LEAST_SWING
            and window[0] <= trial.hz <= window[1])


def fallback(trials, f0):
    """The oscillating code nearest f0 on a log scale, the earlier one on a tie; None where none oscillates."""
    oscillating = [trial for trial in trials if trial.hz is not None]
    if not oscillating:
        return None
    return min(oscillating, key=lambda trial: abs(math.log(trial.hz / f0)))


def choose(trials, window, f0):
    for trial in trials:
        if in_window(trial, window):
            return trial
    return fallback(trials, f0)


# DECK

def level_names(member):
    return f"level_sel_n{member}", f"level_sel{member}"


def select_levels(member, members, vdd):
    """{parameter: volts} of every select line with one member selected."""
    levels = {}
    for index in range(members):
        low_active, high_active = level_names(index)
        levels[low_active] = 0.0 if index == member else vdd
        levels[high_active] = vdd if index == member else 0.0
    return levels


def alterparam_lines(member, members, vdd):
    lines = [f"alterparam {name}={value!r}" for name, value in select_levels(member, members, vdd).items()]
    return lines + ["reset"]


def block_body(paths):
    """Lines of the startup_clock subcircuit in the netlists."""
    for path in paths:
        lines = Path(path).read_text().lower().splitlines()
        for index, line in enumerate(lines):
            fields = line.split()
            if len(fields) > 1 and fields[0] == ".subckt" and fields[1] == BLOCK:
                body = []
                for inner in lines[index + 1:]:
                    if inner.split()[:1] == [".ends"]:
                        return body
                    body.append(inner)
                raise ColdstartError(f"{path}: the {BLOCK} subcircuit has no .ends")
    raise ColdstartError(f"no {BLOCK} subcircuit in {', '.join(str(path) for path in paths) or 'no netlist'}")


def kick_node(member, body):
    """Node n1 of a member's ring as the block's netlist names it: xring_m0.n1 in the schematic hierarchy, or
    xring_m0_n1 in a flat extraction."""
    instance = f"xring_m{member}"
    if any(line.split()[:1] == [instance] for line in body):
        return f"xblock.{instance}.n1"
    flat = f"{instance}_n1"
    if any(flat in line.split() for line in body):
        return f"xblock.{flat}"
    raise ColdstartError(f"the {BLOCK} netlist has neither an instance {instance} nor a net {flat}, so the kick "
                         f"of member {member} has no node")


def kick_current(hz, temperature):
    """Standard deviation of the kick, A."""
    return math.sqrt(BOLTZMANN * (temperature + 273.15) * KICK_CAPACITANCE) * hz


def step_of(code):
    return 1 / code.hz / POINTS_PER_PERIOD


def run_length(code):
    periods = math.ceil((waveform.LEAST_PERIODS + 1) * PERIOD_MARGIN)
    return RAMP + START_TIME + periods / code.hz


def deck(plan, first, header, netlists, vdd, temperature, seed):
    """The block with every select on a source, the first code's levels, a kick on n1 of every member and no
    forced node. Each code's levels come from alterparam and reset."""
    body = block_body(netlists)
    members = plan.members
    ports = ["vdd", "0", CLOCK] + [f"sel_n{index}" for index in range(members)] + [f"sel{index}" for index in
                                                                                    range(members)]
    # The first seed option of a deck counts, so this one comes ahead of the header's. In a mismatch sample it
    # equals the header's.
    lines = [f"* clock search: {BLOCK} at {plan.process} from a supply ramp, every code by alterparam",
             f".option seed={seed}"]
    lines += [f".include {path}" for path in (header, *netlists)]
    lines.append(".option noinit")
    lines += [f".param {name}={value!r}" for name, value in select_levels(first.member, members, vdd).items()]
    lines.append(f"vdd vdd 0 pwl(0 0 {RAMP!r} {vdd!r})")
    for index in range(members):
        for net, name in zip((f"sel_n{index}", f"sel{index}"), level_names(index)):
            lines.append(f"v{net} {net} 0 pwl(0 0 {RAMP!r} {{{name}}})")
    lines.append(f"xblock {' '.join(ports)} {BLOCK}")
    lines.append(f"cload {CLOCK} 0 {CLOCK_LOAD!r}")
    for code in sorted(plan.codes, key=lambda code: code.member):
        lines.append(f"ikick_m{code.member} 0 {kick_node(code.member, body)} dc 0 "
                     f"trrandom(1 {1 / code.hz!r} 0 {kick_current(code.hz, temperature)!r} 0)")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def transient_lines(code, stop, name):
    step = step_of(code)
    return [f"save {' '.join(SAVED)}", f"tran {step!r} {stop!r} 0 {step!r}", f"wrdata {name}.txt {' '.join(SAVED)}",
            "destroy all"]


# SESSION

def _number(pattern, text):
    found = pattern.findall(text)
    try:
        return float(found[-1]) if found else math.nan
    except ValueError:
        return math.nan


class Session:
    """One interactive ngspice on one thread. Every command waits for an echoed mark, so its output and its wall
    time are its own."""

    def __init__(self, deck_text, folder, name, timeout=SESSION_TIMEOUT):
        self.folder, self.name, self.timeout = Path(folder), name, timeout
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.pending = ""
        self.stalled = False
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise ColdstartError("ngspice is not on PATH") from None
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)

    def command(self, *lines):
        """Output of the lines, and their wall time in s."""
        self.count += 1
        mark = f"{MARK} {self.count}"
        started = time.monotonic()
        try:
            self.process.stdin.write(("\n".join([*lines, f"echo {mark}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ColdstartError(f"ngspice session {self.folder / self.name}.sp ended before "
                                 f"{lines[0] if lines else 'a command'}") from None
        text = self._until(mark, started + self.timeout, lines)
        found = ERROR_LINE.search(text)
        if found:
            raise ColdstartError(f"ngspice session {self.folder / self.name}.sp failed at "
                                 f"{' / '.join(lines) or 'its load'}: {found.group(0).strip()}")
        return text, time.monotonic() - started

    def _until(self, mark, deadline, lines):
        while True:
            head, separator, rest = self.pending.partition(f"\n{mark}\n")
            if separator:
                self.pending = rest
                return head
            left = deadline - time.monotonic()
            if left <= 0 or not self.selector.select(timeout=left):
                self.stalled = True
                raise ColdstartError(f"ngspice session {self.folder / self.name}.sp did not finish "
                                     f"{' / '.join(lines) or 'its load'} in {self.timeout} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.process.wait()
                raise ColdstartError(f"ngspice session {self.folder / self.name}.sp ended with exit code "
                                     f"{self.process.returncode} during {' / '.join(lines) or 'its load'}")
            text = chunk.decode(errors="replace").replace("\r", "\n")
            self.log.write(text)
            self.log.flush()
            self.pending += text

    def close(self):
        # A session that missed its time-out is killed, not asked to quit, since it may be inside a transient.
        if self.stalled and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.selector.close()
        self.process.stdout.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def load_time(text):
    """s to read and expand the netlist, from rusage all; ngspice's parsing time lies inside its expansion time."""
    return sum(_number(pattern, text) for pattern in LOAD_TIMES)


def transient_figures(text):
    return _number(TRANSIENT_TIME, text), _number(TRANSIENT_POINTS, text)


def report(what, wall, ngspice, points=None, stop=None, budget=None):
    line = f"search: {what} {wall:.1f} s, ngspice {ngspice:.1f} s"
    if points is not None:
        line += f" over {points:.0f} time points to {stop * 1e3:.4g} ms"
    if budget is not None and ngspice > budget:
        line += f", {ngspice - budget:.1f} s over the {budget:g} s budget"
    print(line, flush=True)


def open_session(deck_text, folder, name):
    session = Session(deck_text, folder, name)
    try:
        text, wall = session.command("rusage all")
    except ColdstartError:
        session.close()
        raise
    if "circuit:" not in text.lower():
        session.close()
        raise ColdstartError(f"ngspice session {folder}/{name}.sp loaded no circuit")
    report(f"{name} session load", wall, load_time(text))
    return session


def select_code(session, code, members, vdd):
    _, wall = session.command(*alterparam_lines(code.member, members, vdd))
    text, _ = session.command("rusage all")
    report(f"{session.name} reset to member {code.member}", wall, load_time(text))


def transient(session, code, stop, name):
    """Run one transient of the selected code and read its waveform; ngspice's times add up until a reset, so the
    transient's own are the difference."""
    path = session.folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    before, _ = session.command("rusage trantime tranpoints")
    text, wall = session.command(*transient_lines(code, stop, name))
    after, _ = session.command("rusage trantime tranpoints")
    seconds = transient_figures(after)[0] - transient_figures(before)[0]
    points = transient_figures(after)[1] - transient_figures(before)[1]
    report(f"{session.name} transient {name}", wall, seconds, points, stop, TRANSIENT_BUDGET)
    wave = waveform.read_waveform(path, SAVED)
    if wave.time[-1] < stop * (1 - 1e-9):
        raise ColdstartError(f"{path}: the waveform ends at {wave.time[-1] * 1e3:.6g} ms, before the "
                             f"{stop * 1e3:.6g} ms of the run")
    return wave


# MEASUREMENT

def late_swing(wave, vdd, code):
    """clk swing over the last SWING_PERIODS predicted periods of a run that did not oscillate."""
    end = wave.time[-1]
    late = wave[SAVED[0]][wave.time >= end - waveform.SWING_PERIODS / code.hz]
    return float((late.max() - late.min()) / vdd) if late.size else 0.0


def measure(wave, vdd, code, name):
    return waveform.measure(wave.time, wave[SAVED[0]], vdd, after=RAMP, current=wave[SAVED[1]],
                            what=f"clk at member {code.member} ({name})")


def longer_run(short, stop):
    if short.period is None:
        return 2 * stop
    periods = (waveform.LEAST_PERIODS + 1) * PERIOD_MARGIN
    return max(short.start + periods * short.period, stop * PERIOD_MARGIN)


def try_code(session, code, vdd, name, stop=None):
    """Trial of the selected code: run it, and once more for longer where it runs too few periods."""
    stop = stop or run_length(code)
    wave = transient(session, code, stop, name)
    try:
        found = measure(wave, vdd, code, name)
    except waveform.TooFewPeriods as short:
        stop = longer_run(short, stop)
        print(f"search: {short}, so member {code.member} runs again up to {stop * 1e3:.4g} ms", flush=True)
        name = f"{name}_longer"
        wave = transient(session, code, stop, name)
        try:
            found = measure(wave, vdd, code, name)
        except waveform.TooFewPeriods as still:
            print(f"search: {still}", flush=True)
            return Trial(code, late_swing(wave, vdd, code), None, None, stop)
    except ColdstartError as error:
        if "does not oscillate" not in str(error):
            raise
        return Trial(code, late_swing(wave, vdd, code), None, None, stop)
    return Trial(code, found.swing, found.hz, found, stop)


def describe(trial, plan):
    text = f"member {trial.code.member}: swing {trial.swing:.3g}"
    if trial.hz is None:
        return text + ", no oscillation"
    text += f", {trial.hz:.4g} Hz"
    if in_window(trial, plan.window):
        return text + ", in the window"
    return text + ", outside the window" if trial.swing >= LEAST_SWING else text + ", swing under half the supply"


def trial_order(plan):
    """The codes that the ring model predicts to oscillate at the point, in the trim table's order, then the rest."""
    return [code for code in plan.codes if code.predicted] + [code for code in plan.codes if not code.predicted]


def search(plan, header, netlists, folder, vdd, temperature, seed, name="search"):
    """Trials up to the first in the window, in one session, and the selected one (None where no code
    oscillates). A code that the ring model predicts not to oscillate is tried only where no predicted code
    oscillated, since each trial costs a transient of the whole block."""
    trials = []
    order = trial_order(plan)
    with open_session(deck(plan, order[0], header, netlists, vdd, temperature, seed), folder, name) as session:
        for index, code in enumerate(order):
            if not code.predicted and any(trial.hz is not None and trial.code.predicted for trial in trials):
                break
            if index:
                select_code(session, code, plan.members, vdd)
            trial = try_code(session, code, vdd, f"{name}_m{code.member}")
            print(f"search: tried {describe(trial, plan)}", flush=True)
            trials.append(trial)
            if in_window(trial, plan.window):
                break
    selected = choose(trials, plan.window, plan.f0)
    if selected is None:
        print(f"search: no code oscillates at {plan.process}", flush=True)
    else:
        print(f"search: selected member {selected.code.member} at {plan.process}", flush=True)
    return trials, selected


def rerun(plan, code, header, netlists, folder, vdd, temperature, seed, stop, name):
    """The selected code alone in a session of its own, for the same run length."""
    with open_session(deck(plan, code, header, netlists, vdd, temperature, seed), folder, name) as session:
        return try_code(session, code, vdd, name, stop)


def device_count(paths):
    """Kit devices under the block, counted through its hierarchy."""
    cells, current = {}, None
    for path in paths:
        for line in Path(path).read_text().lower().splitlines():
            fields = [field for field in line.split() if "=" not in field]
            if fields[:1] == [".subckt"]:
                current = cells.setdefault(fields[1], [])
            elif fields[:1] == [".ends"]:
                current = None
            elif current is not None and fields and fields[0][0] in "xm":
                current.append(fields[-1])
    if BLOCK not in cells:
        raise ColdstartError(f"no {BLOCK} subcircuit to count devices in")

    def count(cell):
        return sum(1 if child.startswith("sky130_fd_pr__") else count(child) for child in cells.get(cell, ()))

    return count(BLOCK)


def codes_line(plan):
    return ", ".join(f"m{code.member} {code.hz:.4g} Hz" + ("" if code.predicted else " (f0, no prediction)")
                     for code in plan.codes)

