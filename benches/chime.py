"""Shared pieces of the converter benches: run folders, the trim, conversions and their measurements."""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT_CELLS = ROOT / "build" / "kit" / "sc_hd.spice"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_NETLIST = ROOT / "build" / "logic" / "tdc_logic.spice"
TRIM_CACHE = ROOT / "build" / "trim"

T_REF = 1 / 26e6
STAGE_TARGET = 350e-12
# LSB target: the middle of 15.3 to 16.5 ps. Below 15.3 ps a 900 ps interval takes 59 or more codes and
# VALID comes after 30 ns at tt; 16.5 ps is the specification's limit. A fine step is about 1.2 ps.
LSB_TARGET = 15.9e-12
STAGES = 14
CODES = 64
EDGE = 100e-12
FIRST_REF = 10e-9
SAMPLE_BEFORE_REF = 1.5e-9

FIGURE = re.compile(r"^(?:[a-z]+[0-9]*\.)?([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.M)
FAILURE = re.compile(r"(?i)^(error|.*\bfailed!|.*simulation interrupted|.*timestep too small)")


class SimulationError(RuntimeError):
    pass


# FIGURES

def read_figures(text):
    """Every `name = number` line of an ngspice log, the last value of each name; a plot prefix
    (const., tran3.) is dropped."""
    figures = {}
    for name, value in FIGURE.findall(text):
        figures[name] = float(value)
    return figures


def require(figures, names):
    missing = [n for n in names if n not in figures or not math.isfinite(figures[n])]
    if missing:
        raise SimulationError("missing figures: " + ", ".join(missing))
    return [figures[n] for n in names]


def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> i) & 1 for i in range(width)]


def code_from_levels(levels, vdd):
    """A code from its output voltages, least significant first; a level near mid-rail is an error."""
    code = 0
    for i, level in enumerate(levels):
        if abs(level - vdd / 2) < 0.3 * vdd:
            raise SimulationError(f"bit {i} sits at {level:.3f} V, neither 0 nor 1")
        code |= (level > vdd / 2) << i
    return code


def logic_level(level, vdd, name):
    if abs(level - vdd / 2) < 0.3 * vdd:
        raise SimulationError(f"{name} sits at {level:.3f} V, neither 0 nor 1")
    return level > vdd / 2


# WAVEFORMS

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if "complex" in fields.get("flags", ""):
        raise SimulationError(f"{path} holds a complex analysis")
    count = int(fields["no. variables"])
    points = int(fields["no. points"])
    if len(names) != count:
        raise SimulationError(f"{path}: {len(names)} names for {count} variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * points:
        raise SimulationError(f"{path} is cut short")
    table = values[:count * points].reshape(points, count)
    return {name: table[:, i] for i, name in enumerate(names)}


def crossings(time, wave, level, direction=0):
    """Times at which a wave crosses level, linear between points; direction 1 rising, -1 falling, 0 both."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, end=math.inf):
    inside = times[(times >= start) & (times < end)]
    return float(inside[0]) if inside.size else None


def last_before(times, start, end):
    inside = times[(times >= start) & (times < end)]
    return float(inside[-1]) if inside.size else None


def value_at(time, wave, at):
    return float(np.interp(at, time, wave))


def nearest_distance(times, at):
    """Distance from at to the nearest of times."""
    if not len(times):
        return math.inf
    return float(np.min(np.abs(np.asarray(times) - at)))


# TRANSFER

def ideal_code(interval, lsb):
    """The code that an ideal converter gives: the number of whole LSBs in the interval, within the range."""
    return int(min(CODES - 1, max(0, math.floor(interval / lsb))))


def code_error(expected, measured):
    """Largest abs(code - n); a conversion that gave no code counts as full scale."""
    if len(expected) != len(measured) or not expected:
        raise ValueError("expected and measured codes differ in number")
    worst = 0
    for n, code in zip(expected, measured):
        worst = max(worst, CODES if code is None else abs(code - n))
    return worst


def lsb_from_transfer(intervals, codes):
    """Least-squares slope of interval against code, over conversions that gave a code."""
    pairs = [(c, t) for c, t in zip(codes, intervals) if c is not None]
    if len(pairs) < 2 or len({c for c, _ in pairs}) < 2:
        raise SimulationError("too few distinct codes for a transfer")
    n = len(pairs)
    mean_c = sum(c for c, _ in pairs) / n
    mean_t = sum(t for _, t in pairs) / n
    num = sum((c - mean_c) * (t - mean_t) for c, t in pairs)
    den = sum((c - mean_c) ** 2 for c, _ in pairs)
    return num / den


def first_transition(intervals, codes, level=1):
    """Interval at which the code first reaches level, midway between the last below and first at or above."""
    points = sorted(zip(intervals, codes))
    below = None
    for interval, code in points:
        if code is None:
            raise SimulationError(f"no code at {interval * 1e12:.1f} ps")
        if code >= level:
            if below is None:
                raise SimulationError("the code is past the transition at the smallest interval")
            return (below + interval) / 2
        below = interval
    raise SimulationError("the code never reached the transition")


def code_widths(codes, step):
    """Width in LSBs of every code met inside a sweep of equal steps, leaving out the first and last codes,
    which the sweep cuts; a sweep that reads a lower code after a higher one has missing order and fails."""
    if any(code is None for code in codes):
        raise SimulationError("a sweep point gave no code")
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise SimulationError("the sweep's codes are not monotonic")
    inner = range(codes[0] + 1, codes[-1])
    if not inner:
        raise SimulationError("the sweep spans too few codes")
    return {code: codes.count(code) * step for code in inner}


def inl_from_dnl(dnl):
    """INL at the upper edge of each code, the running sum of DNL, less its end-point line."""
    order = sorted(dnl)
    running, total = {}, 0.0
    for code in order:
        total += dnl[code]
        running[code] = total
    slope = total / len(order)
    return {code: running[code] - slope * (i + 1) for i, code in enumerate(order)}


def stage_gain(slow_edges, fast_edges, first=1):
    """Mean time that the fast ring gains on the slow ring a stage, from the edges of both rings in order."""
    count = min(len(slow_edges), len(fast_edges))
    if count < first + 2:
        raise SimulationError("too few ring edges for a stage gain")
    slow = np.asarray(slow_edges[first:count])
    fast = np.asarray(fast_edges[first:count])
    return float(((slow[-1] - slow[0]) - (fast[-1] - fast[0])) / (count - 1 - first))


# RUNS

def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def header():
    for path in (KIT_CELLS, LOGIC_NETLIST):
        if not path.exists():
            raise SimulationError(f"{path} is missing: run make")
    return (f".include {env('SIGNOFF_HEADER')}\n"
            f".include {env('SIGNOFF_NETLIST')}\n"
            f".include {KIT_CELLS}\n")


def netlists(*names):
    return "".join(f".include {ROOT / 'netlist' / name}.sp\n" for name in names)


def run(deck, folder, include, may_fail=()):
    """Run benches/DECK.sp in its own folder with bench.inc beside it; any ngspice error fails the bench."""
    workdir = Path(env("SIGNOFF_DIR")) / folder
    workdir.mkdir(parents=True, exist_ok=True)
    # ngspice reads these before the netlist; without them the kit's subcircuits take
    # minutes to expand in a deck of the whole converter
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (workdir / "bench.inc").write_text(include)
    shutil.copy(BENCHES / f"{deck}.sp", workdir / f"{deck}.sp")
    log_path = workdir / f"{deck}.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    bad = [line for line in text.splitlines() if FAILURE.match(line.strip())
           and not any(f" {prefix}" in line for prefix in may_fail)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{folder}: ngspice failed ({done.returncode}): " + "; ".join(bad[:3]))
    return read_figures(text), workdir


def emit(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# TRIM
# benches/trim.sp runs both rings free from the DACs and finds the coarse and then the fine code by
# successive approximation, as the calibration does; a target outside a DAC fails the bench.

TRIM_FIGURES = ["coarse_code", "fine_code", "slow_stage_ps", "lsb_free_ps", "lsb_rise_ps", "lsb_fall_ps",
                "ring_mhz_code16"]


def include_digest(deck, include):
    """SHA-256 of a deck and of the text it reads: every .include line by its file's content less its
    comment lines (signoff heads each bench's cell file with the bench's name), so runs in different
    folders with the same circuit, corner and seed get the same digest."""
    digest = hashlib.sha256((BENCHES / f"{deck}.sp").read_bytes())
    for line in include.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            text = Path(words[1]).read_bytes().splitlines()
            digest.update(b"\n".join(part for part in text if not part.lstrip().startswith(b"*")))
        else:
            digest.update(line.encode())
    return digest.hexdigest()


def trim():
    """The trim's codes and free-running figures. convert, offset, convert900 and supply trim the same
    circuit at the same corner, so the first of them to get here runs benches/trim.sp and leaves its
    figures in build/trim under the digest of its inputs; the others wait on the lock and read them.
    make signoff empties build/trim first, so every signoff run trims afresh at each corner."""
    include = (header() + netlists("dac_coarse", "dac_fine", "ring", "arbiter", "tdc_core")
               + f".csparam stage_target={STAGE_TARGET:.6g}\n.csparam lsb_target={LSB_TARGET:.6g}\n")
    TRIM_CACHE.mkdir(parents=True, exist_ok=True)
    key = include_digest("trim", include)
    stored = TRIM_CACHE / f"{key}.json"
    with open(TRIM_CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            figures = json.loads(stored.read_text())
            print(f"trim: figures of the same circuit and corner from {figures.pop('run_folder')}",
                  file=sys.stderr)
        else:
            figures, folder = run("trim", "trim", include)
            stored.write_text(json.dumps(dict(figures, run_folder=str(folder))))
    missed, coarse_out, fine_out = require(figures, ["missed", "coarse_out_of_range", "fine_out_of_range"])
    if missed:
        raise SimulationError(f"{missed:.0f} ring period measures failed in the trim search")
    if coarse_out:
        raise SimulationError("the slow ring's 350 ps target lies outside the coarse DAC "
                              f"(search ended at code {figures.get('coarse_code', -1):.0f})")
    if fine_out:
        raise SimulationError(f"the {LSB_TARGET * 1e12:.1f} ps LSB target lies outside the fine DAC "
                              f"(search ended at code {figures.get('fine_code', -1):.0f})")
    values = dict(zip(TRIM_FIGURES, require(figures, TRIM_FIGURES)))
    values["coarse_code"] = int(values["coarse_code"])
    values["fine_code"] = int(values["fine_code"])
    return values


# CONVERSIONS

def ref_times(count):
    return [FIRST_REF + i * T_REF for i in range(count)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def clock_wave(count):
    points = [(0, 0)]
    for start in ref_times(count):
        points += [(start, 0), (start + EDGE, "{vdd}"),
                   (start + T_REF / 2, "{vdd}"), (start + T_REF / 2 + EDGE, 0)]
    return pwl(points)


def stop_wave(intervals):
    """STOP edges after each REF edge; None leaves a period without STOP."""
    points = [(0, 0)]
    for start, interval in zip(ref_times(len(intervals)), intervals):
        if interval is None:
            continue
        edge = start + interval
        points += [(edge, 0), (edge + EDGE, "{vdd}"), (edge + 2e-9, "{vdd}"), (edge + 2e-9 + EDGE, 0)]
    return pwl(points)


def code_params(prefix, code):
    return "".join(f".param {prefix}{i}={bit}\n" for i, bit in enumerate(bits(code, 5)))


def register_inputs(names=("CODE5", "CODE4", "CODE3", "CODE2", "CODE1", "CODE0", "OVERFLOW")):
    """The D nets of the logic's flip-flops that drive the named outputs, from the gate netlist."""
    library = KIT_LIBRARY.read_text() if KIT_LIBRARY.exists() else KIT_CELLS.read_text()
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$", library, re.M | re.I):
        ports[match.group(1)] = match.group(2).split()
    found = {}
    for line in LOGIC_NETLIST.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        order = ports.get(cell)
        if not order or "D" not in order or "Q" not in order:
            continue
        pins = dict(zip(order, words[1:-1]))
        if pins.get("Q") in names:
            found[pins["Q"]] = pins["D"]
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationError("no flip-flop drives " + ", ".join(missing) + " in the gate netlist")
    return [found[n] for n in names]


SAVED = (["ref", "stop", "valid", "overflow"] + [f"code{b}" for b in range(6)]
         + [f"xtop.xcore.s{i}" for i in range(7)] + [f"xtop.xcore.f{i}" for i in range(7)]
         + [f"xtop.ts{i}" for i in range(7)]
         + ["xtop.strobe", "xtop.load", "xtop.clr", "xtop.en_s", "xtop.en_f",
            "xtop.vbn_s", "xtop.vbp_s", "xtop.vbn_f", "xtop.vbp_f", "vdd"])


def conversion_include(intervals, coarse, fine, average=None):
    count = len(intervals)
    stop_time = FIRST_REF + count * T_REF
    average = average or (0, stop_time)
    saves = [f"v({node})" for node in SAVED] + [f"v(xtop.xlogic.{net})" for net in register_inputs()]
    return (header() + netlists("dac_coarse", "dac_fine", "ring", "arbiter", "tdc_core", "strobe", "launch", "core_side",
                                "chime_ring")
            + f".include {LOGIC_NETLIST}\n"
            + code_params("coarse", coarse) + code_params("fine", fine) + ".param cal_done=1\n"
            + f"vrst rst_s 0 pwl(0 0 {FIRST_REF / 2:.4g} 0 {FIRST_REF / 2 + EDGE:.4g} {{vdd}})\n"
            + f"vref ref_s 0 {clock_wave(count)}\n"
            + f"vstop stop_s 0 {stop_wave(intervals)}\n"
            + ".save " + " ".join(saves) + " i(vdd)\n"
            + f".csparam stop_time={stop_time:.6g}\n"
            + f".csparam average_from={average[0]:.6g}\n.csparam average_to={average[1]:.6g}\n")


class Conversions:
    """Waveforms of a run of consecutive conversions, one a REF period, and what each conversion did."""

    def __init__(self, waves, count, vdd, decode_nets):
        self.waves = waves
        self.time = waves["time"]
        self.count = count
        self.vdd = vdd
        self.half = vdd / 2
        self.starts = ref_times(count)
        self.decode_nets = decode_nets
        self.edges = {}

    def wave(self, node):
        key = f"v({node})".lower()
        if key not in self.waves:
            key = node.lower()
        if key not in self.waves:
            raise SimulationError(f"{node} was not saved")
        return self.waves[key]

    def cross(self, node, direction=0):
        key = (node, direction)
        if key not in self.edges:
            self.edges[key] = crossings(self.time, self.wave(node), self.half, direction)
        return self.edges[key]

    def window(self, i):
        return self.starts[i], self.starts[i] + T_REF

    def result(self, i):
        """Code, overflow and VALID of conversion i, read just before the next REF edge."""
        start, end = self.window(i)
        at = end - SAMPLE_BEFORE_REF
        valid = logic_level(value_at(self.time, self.wave("valid"), at), self.vdd, f"VALID of conversion {i}")
        if not valid:
            return {"code": None, "overflow": None, "valid_ns": None}
        overflow = logic_level(value_at(self.time, self.wave("overflow"), at), self.vdd, f"OVERFLOW of {i}")
        code = code_from_levels([value_at(self.time, self.wave(f"code{b}"), at) for b in range(6)], self.vdd)
        rise = first_after(self.cross("valid", 1), start, end)
        return {"code": code, "overflow": overflow, "valid_ns": None if rise is None else (rise - start) * 1e9}

    def results(self):
        return [self.result(i) for i in range(self.count)]

    def code_lead_ns(self, i):
        """Time from the last change of CODE or OVERFLOW to the rise of VALID; None if nothing changed."""
        start, end = self.window(i)
        rise = first_after(self.cross("valid", 1), start, end)
        if rise is None:
            return None
        changes = [last_before(self.cross(node), start, rise) for node in
                   [f"code{b}" for b in range(6)] + ["overflow"]]
        changes = [t for t in changes if t is not None]
        return (rise - max(changes)) * 1e9 if changes else None

    def strobe_gap_ps(self, i):
        """Distance from the first STROBE rise of conversion i to the nearest crossing of a slow tap sample,
        the buffered tap that the capture flops take."""
        start, end = self.window(i)
        strobe = first_after(self.cross("xtop.strobe", 1), start, end)
        if strobe is None:
            return None
        return min(nearest_distance(self.cross(f"xtop.ts{k}"), strobe) for k in range(7)) * 1e12

    def decode_margin_ns(self, i):
        """Time from the last change of a result register's input after STROBE to the rise of LOAD."""
        start, end = self.window(i)
        load = first_after(self.cross("xtop.load", 1), start, end)
        if load is None:
            raise SimulationError(f"no LOAD in conversion {i}")
        strobe = first_after(self.cross("xtop.strobe", 1), start, load)
        after = strobe if strobe is not None else start
        changes = [last_before(self.cross(f"xtop.xlogic.{net}"), after, load) for net in self.decode_nets]
        changes = [t for t in changes if t is not None]
        return (load - max(changes)) * 1e9 if changes else (load - after) * 1e9

    def rearm_margin_ns(self, i):
        """Time from the end of the re-arm (CLR falling) to the next REF edge."""
        start, end = self.window(i)
        clear = last_before(self.cross("xtop.clr", -1), start, end)
        if clear is None:
            raise SimulationError(f"no re-arm in conversion {i}")
        return (end - clear) * 1e9

    def bias_move_mv(self, i, length=30e-9):
        """Largest move of the four bias nodes during conversion i from their level at its REF edge."""
        start, _ = self.window(i)
        inside = (self.time >= start) & (self.time <= start + length)
        worst = 0.0
        for node in ("xtop.vbn_s", "xtop.vbp_s", "xtop.vbn_f", "xtop.vbp_f"):
            wave = self.wave(node)
            worst = max(worst, float(np.max(np.abs(wave[inside] - value_at(self.time, wave, start)))))
        return worst * 1e3

    def converting_lsb_ps(self, i):
        """Time the fast ring gains a stage while it converts, from both rings' tap edges after the launch stage."""
        start, end = self.window(i)
        launch_s = first_after(self.cross("xtop.en_s", 1), start, end)
        launch_f = first_after(self.cross("xtop.en_f", 1), start, end)
        if launch_s is None or launch_f is None:
            raise SimulationError(f"conversion {i} launched no ring")
        fire = first_after(self.cross("xtop.strobe", 1), launch_f, end) or end
        slow, fast = [], []
        for k in range(STAGES * 6):
            tap = k % 7
            slow_t = first_after(self.cross(f"xtop.xcore.s{tap}"), slow[-1] if slow else launch_s, fire)
            fast_t = first_after(self.cross(f"xtop.xcore.f{tap}"), fast[-1] if fast else launch_f, fire)
            if slow_t is None or fast_t is None:
                break
            slow.append(slow_t)
            fast.append(fast_t)
        return stage_gain(slow, fast) * 1e12


def convert(intervals, coarse, fine, folder, average=None):
    figures, workdir = run("converter", folder, conversion_include(intervals, coarse, fine, average))
    waves = read_raw(workdir / "conversions.raw")
    return Conversions(waves, len(intervals), float(env("SIGNOFF_VDD")), register_inputs()), figures


def main_guard(main):
    """Run a bench; a failed simulation exits non-zero with its reason."""
    try:
        main()
    except SimulationError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
