"""Model bench: the block runs that feed the behavioural model at one corner, and the transistors' own power sweep."""
import fcntl
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from alpine_beacon import measure, model  # noqa: E402

FREQUENCY = model.F0
PERIODS = 24
TARGET_MA = 16.0
BOLTZMANN = 1.380649e-23

# drive levels of the stage sweeps, in dB from the input at which the linear path gives 8 dBm
# The two lowest give each stage's gain. The driver compresses well above the output stage, and the
# fit stops at 4 dB of compression, so each stage gets its own levels above those two. The output
# stage keeps its steps at -4 and -1 dB: at slow_hot it is 0.3 to 0.7 dB compressed there, and a fit
# without them put the path's P1dB 0.2 dB high.
DRIVER_OFFSETS_DB = np.array([-20, -14, 2, 5, 8, 12, 16.0])
OUTPUT_OFFSETS_DB = np.array([-20, -14, -4, -1, 0, 2, 3, 5.0])
LINEAR_STEPS = 2
CURRENT_FLATNESS = 0.002

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# MODEL_DWELL lengthens every step of the stage sweeps, for a check that the figures have settled
# The path's sweep takes the same 2 ns from its own deck unless MODEL_DWELL is set.
DWELL = os.environ.get("MODEL_DWELL", "2n")
SHORTEST_DWELL = 2e-9
# dwells of hold before the first level: none, since each stage's sweep starts at its linear levels,
# where the first dwell settles. Against one dwell of hold the rows moved by at most 0.002 (model_p1db
# and the held figures) at the four corners, the sweep gains not at all, and the flatness check below
# guards the first two steps.
HOLD = 0

# decks at once: MODEL_JOBS of them, or with MODEL_JOBS=idle one, and up to IDLE_DECKS while the signoff
# run that started the bench leaves cores idle, since the bench's own decks share the cores with the rest
# of the run (see IdleCores)
IDLE_DECKS = 3
# an idle core must be seen twice this many seconds apart, since signoff takes a moment to start its
# next run when one ends, and is then looked for again this often
IDLE_SETTLE_S = 3
IDLE_POLL_S = 5

# CPU seconds of every ngspice run, by run folder
CPU_SECONDS = {}

# stage sweeps with the code of a 27 C trim held, at the ends of the range, for make held-check
# MODEL_HELD_SWEEPS=1 runs them beside the figures from the model's laws.
HELD = (-40, 105)
HELD_HOLD = 1
HELD_OFFSETS_DB = np.array([-20, -14, -4, -1, 0, 2, 3, 5, 8, 12, 16.0])
TRIM = ".include benches/trim_search.inc"


class BenchError(Exception):
    pass


# run folders and decks

def spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def split_top_level(text):
    """The analog top level as it is, and a copy split at the output-stage base.

    In the copy the output stage and its bias feed take B2C, and match_inter's output keeps B2, so each
    stage can be run alone with the other still biased. Any other element on B2 is refused, since the
    split could not tell on which side it belongs.
    """
    found = re.search(r"^\.subckt alpine_beacon_analog .*?^\.ends alpine_beacon_analog\s*$", text, re.M | re.S)
    if not found:
        raise BenchError("spice/alpine_beacon.spice has no subcircuit alpine_beacon_analog")
    whole = found.group(0)
    split_lines, moved, header = [], set(), True
    for line in whole.splitlines():
        tokens = line.split()
        name = tokens[0].upper() if tokens else "*"
        on_b2 = "B2" in (token.upper() for token in tokens[1:])
        if name == ".SUBCKT":
            line = line.replace("alpine_beacon_analog", "alpine_beacon_split")
        elif name == "+" and header:
            if "CMP_L" in tokens:
                line += " B2 B2C"
        elif name == "XCORE" and tokens[1] == "B2":
            tokens[1] = "B2C"
            line, _ = " ".join(tokens), moved.add("core")
        elif name == "XMIR" and len(tokens) > 7 and tokens[7] == "B2":
            tokens[7] = "B2C"
            line, _ = " ".join(tokens), moved.add("feed")
        elif name == "XFBO" and tokens[2] == "B2":
            tokens[2] = "B2C"
            line, _ = " ".join(tokens), moved.add("feedback")
        elif on_b2 and name[0] not in "*." and name != "XMINT":
            raise BenchError(f"the split does not know the line '{line}' on B2")
        if name != "+" and name[0] != "*":
            header = name == ".SUBCKT"
        split_lines.append(line)
    split = "\n".join(split_lines).replace(".ends alpine_beacon_analog", ".ends alpine_beacon_split")
    if moved != {"core", "feed", "feedback"} or "B2 B2C" not in split:
        raise BenchError("the top level no longer has XCORE, XMIR and XFBO on B2 as the split expects")
    return whole, split


def top_levels(folder):
    whole, split = split_top_level((ROOT / "spice/alpine_beacon.spice").read_text())
    (folder / "top.spice").write_text(whole + "\n\n" + split + "\n")

    fixture = (ROOT / "benches/rf_fixture.inc").read_text().replace(".include spice/alpine_beacon.spice", ".include top.spice")
    (folder / "fixture_whole.inc").write_text(fixture)
    dut = re.search(r"^XDUT .* alpine_beacon_analog$", fixture, re.M)
    if not dut:
        raise BenchError("benches/rf_fixture.inc has no XDUT line of alpine_beacon_analog")
    split_dut = dut.group(0).replace(" alpine_beacon_analog", " B2 B2C alpine_beacon_split")
    (folder / "fixture_split.inc").write_text(fixture.replace(dut.group(0), split_dut))


def write_deck(folder, template, fixture, extra="", trim=None, dwell=DWELL):
    """The bench's deck under the corner's header and netlist, with the header's parameters again at its end,
    since the fixture's defaults come later and the last .param wins. A trim include, if given, takes the
    place of the deck's own trim search."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    params = "\n".join(line for line in header.splitlines() if line.startswith(".param"))
    title, body = (ROOT / template).read_text().split("\n", 1)
    body = body.replace(".include benches/rf_fixture.inc", f".include {fixture}")
    if trim:
        if body.count(TRIM) != 1:
            raise BenchError(f"{template} does not include its trim search exactly once, so {trim} cannot replace it")
        body = body.replace(TRIM, f".include {trim}")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M).rstrip()
    text = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}\n{extra}\n{params}\n" + (f".param dwell={dwell}\n" if dwell else "") + ".end\n")
    (folder / "run.sp").write_text(text)


def simulate(folder, template, fixture, extra="", trim=None, dwell=DWELL, started=None):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for name in ("top.spice", "fixture_whole.inc", "fixture_split.inc"):
        (folder / name).write_text((folder.parent / name).read_text())
    write_deck(folder, template, fixture, extra, trim, dwell)
    # The solver's notes go to their own file, since on the shared log they split printed figures.
    lock = DECKS.take()
    try:
        with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
            try:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
            finally:
                DECKS.started(lock)
                if started is not None:
                    started.set()
            _, status, usage = os.wait4(process.pid, 0)
    finally:
        DECKS.done()
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[folder.name] = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    both = text + "\n" + (folder / "run.err").read_text(errors="replace")
    errors = [line for line in both.splitlines() if re.match(r"\s*(Error|error:|ERROR)", line)]
    if process.returncode != 0 or errors or "Simulation interrupted" in both:
        raise BenchError(f"{template} failed in {folder} (exit {process.returncode}): {'; '.join(errors[:3])}")
    return text


def printed(text, name, where):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise BenchError(f"{where} printed no {name}")
    return float(found[-1])


# stage two-ports

def networks(path):
    names = ["s11", "s21", "s12", "s22", "t11", "t21", "t12", "t22"]
    freq, s = measure.parse_wrdata(path, names, complex_values=True)
    frequency = skrf.Frequency.from_f(freq, unit="Hz")

    def two_port(a, b, c, d):
        return np.stack([np.stack([s[a], s[c]], axis=-1), np.stack([s[b], s[d]], axis=-1)], axis=-2)

    driver = model.Stage("driver", skrf.Network(frequency=frequency, s=two_port("s11", "s21", "s12", "s22"), z0=50))
    output = model.Stage("output", skrf.Network(frequency=frequency, s=two_port("t11", "t21", "t12", "t22"), z0=50))
    return driver, output


# stage drive sweeps

def reactance_line(name, node_a, node_b, reactance):
    """A series element with the given reactance at 24.125 GHz."""
    omega = 2 * np.pi * FREQUENCY
    if reactance < 0:
        return f"C{name} {node_a} {node_b} {-1 / (omega * reactance):.6e}"
    return f"L{name} {node_a} {node_b} {max(reactance, 1e-6) / omega:.6e}"


def pwl(name, node, levels_dbm, resistance):
    amplitudes = np.sqrt(8 * resistance * model.watt(levels_dbm))
    points = [f"0 {amplitudes[0]:.6e}"]
    for k in range(1, len(amplitudes)):
        points.append(f"{{(hold+{k})*dwell}} {amplitudes[k - 1]:.6e} {{(hold+{k})*dwell+20p}} {amplitudes[k]:.6e}")
    points.append(f"{{(hold+{len(amplitudes)})*dwell}} {amplitudes[-1]:.6e}")
    return f"V{name} {node} 0 PWL(\n" + "\n".join(f"+ {point}" for point in points) + " )"


STAGES = ("driver", "output")


def stage_levels(link, pref_dbm, driver_offsets=DRIVER_OFFSETS_DB, output_offsets=OUTPUT_OFFSETS_DB):
    """Each generator's levels: the driver's about pref_dbm, the output stage's where the linear driver puts it."""
    return pref_dbm + driver_offsets, pref_dbm + output_offsets + 10 * np.log10(link.driver_gain / link.mismatch)


def sweep_include(folder, link, driver_levels, output_levels, stage):
    """sweep.inc of one stage's sweep: its generator steps through its table and the other one stays at 0 V."""
    z_load, z_source = link.z_in_output, link.z_out_driver
    if z_load.real <= 0 or z_source.real <= 0:
        raise BenchError(f"a stand-in needs a positive resistance: load {z_load:.3f}, source {z_source:.3f} Ohm")
    if stage not in STAGES:
        raise BenchError(f"no stage {stage} to sweep")
    lines = [f".param levels={len(driver_levels if stage == 'driver' else output_levels)}",
             "* driver generator, 50 Ohm",
             pwl("AMP1", "AMP1", driver_levels, 50) if stage == "driver" else "VAMP1 AMP1 0 0",
             "* output-stage generator, the driver's output impedance",
             pwl("AMP2", "AMP2", output_levels, z_source.real) if stage == "output" else "VAMP2 AMP2 0 0",
             "* stand-ins at 24.125 GHz",
             f"RSL B2 SL {z_load.real:.6e}", reactance_line("SL", "SL", "PADDLE", z_load.imag),
             f"RS2 SRC2 S2A {z_source.real:.6e}", reactance_line("S2", "S2A", "S2B", z_source.imag)]
    (folder / "sweep.inc").write_text("\n".join(lines) + "\n")


def stage_sweeps(folder, name, link, pref_dbm, offsets=(DRIVER_OFFSETS_DB, OUTPUT_OFFSETS_DB), hold=HOLD, extra="",
                 trim=None, started=None):
    """Each stage's drive sweep in a transient of its own, with the other stage biased and its generator at 0 V.

    Swept at once, the output stage's drive reached the driver's output, most likely through the common
    ground lead: at tt the driver's lowest steps read 0.98 dB lower with the output stage driven than with
    it silent.
    Alone, each sweep sees what its two-port saw, the other stage's port terminated and not driven.
    """
    driver_levels, output_levels = stage_levels(link, pref_dbm, *offsets)
    runs = {stage: folder / f"{name}_{stage}" for stage in STAGES}

    # The output stage's sweep, the longest deck of the bench, takes the first turn, and `started`
    # tells the caller once it has.
    output_started = threading.Event()

    def run(stage):
        if stage != "output":
            output_started.wait()
        try:
            runs[stage].mkdir(parents=True, exist_ok=True)
            sweep_include(runs[stage], link, driver_levels, output_levels, stage)
            return simulate(runs[stage], "benches/model_sweeps.sp", "fixture_split.inc",
                            extra=f".param hold={hold}\n{extra}", trim=trim,
                            started=output_started if stage == "output" else None)
        finally:
            if stage == "output":
                output_started.set()
                if started is not None:
                    started.set()

    with ThreadPoolExecutor(max_workers=len(STAGES)) as pool:
        texts = dict(zip(STAGES, pool.map(run, STAGES)))
    driver_out, _, driver_supply = sweep_results(runs["driver"], link, driver_levels, None, hold=hold)
    _, output_out, output_supply = sweep_results(runs["output"], link, None, output_levels, hold=hold)
    # VCC from the driver's run and VCCO from the output stage's, each at its own stage's levels
    supply = (driver_supply[0], output_supply[1])
    return (driver_levels, output_levels), (driver_out, output_out, supply), texts


def sweep_results(folder, link, driver_levels, output_levels, hold=HOLD):
    """Power out of each stage and the current of each supply (VCC, VCCO) at every step, after checking that
    each generator sat at its table's level. A generator whose levels are None must stay at 0 V."""
    dwell = measure.spice_number(DWELL)
    z_load_re, z_source_re = link.z_in_output.real, link.z_out_driver.real
    time, v = measure.parse_wrdata(folder / "sweeps.txt", ["amp1", "amp2", "b2", "sl", "p4", "icc", "icco"])
    tables = (("amp1", 50.0, driver_levels), ("amp2", z_source_re, output_levels))
    for name, _, levels in tables:
        if levels is None and np.max(np.abs(v[name])) > 0:
            raise BenchError(f"{name} should stay at 0 V in this sweep and reaches {np.max(np.abs(v[name])):.3g} V")
    count = len(driver_levels if driver_levels is not None else output_levels)
    if time[-1] < (hold + count) * dwell * (1 - 1e-3):
        raise BenchError(f"the sweep record ends at {time[-1] * 1e9:.2f} ns, short of its {count} steps")
    driver_out, output_out, supply, current = [], [], [], []
    for k in range(count):
        end = (hold + k + 1) * dwell
        inside = time <= end + 1e-15
        window = (time > end - PERIODS / FREQUENCY) & inside
        for name, resistance, levels in tables:
            if levels is None:
                continue
            if not window.any():
                raise BenchError(f"step {k} of {name} has no samples in its last {PERIODS} periods")
            level = float(model.dbm(np.median(v[name][window]) ** 2 / (8 * resistance)))
            if not abs(level - levels[k]) <= 0.05:
                raise BenchError(f"step {k} of {name} is at {level:.2f} dBm in the record, {levels[k]:.2f} dBm in its table")
        driver_out.append(measure.fundamental_power_dbm(time[inside], (v["b2"] - v["sl"])[inside], FREQUENCY, z_load_re, PERIODS))
        output_out.append(measure.fundamental_power_dbm(time[inside], v["p4"][inside], FREQUENCY, 50, PERIODS))
        supply.append([-measure.average_over_periods(time[inside], v[name][inside], FREQUENCY, PERIODS) for name in ("icc", "icco")])
    current = np.sum(supply[:LINEAR_STEPS], axis=1)
    spread = (current.max() - current.min()) / current.mean()
    if spread > CURRENT_FLATNESS:
        raise BenchError(f"supply current moves {100 * spread:.3f} % over the first {LINEAR_STEPS} steps, so the sweep has not settled")
    return np.array(driver_out), np.array(output_out), np.array(supply).T


def feeds(driver_levels, output_levels, supply, vdd):
    """VCC feeds the driver and the bias, VCCO the output stage alone. VCC is read in the driver's sweep, in
    which the output stage keeps its quiescent base current from VCC, so the rise of that base current under
    drive, a share of well under 1% of the DC power, is left out."""
    return model.Feed(driver_levels, vdd * supply[0]), model.Feed(output_levels, vdd * supply[1])


# temperature

def temperature_gains(folder):
    """Gain of the cascaded two-ports at each temperature with the 27 C code, and the quiescent currents
    there in mA, of the output stage (VCCO) and of VCC."""
    text = (folder / "run.log").read_text()
    found = re.findall(r"^temperature (-?\d+) C: output-stage current ([-+0-9.eE]+) mA and VCC current ([-+0-9.eE]+) mA",
                       text, re.M)
    currents = {int(temperature): float(current) for temperature, current, _ in found}
    supply = {int(temperature): float(current) for temperature, _, current in found}
    if len(currents) < 3 or 27 not in currents or min(currents) > -40 or max(currents) < 105:
        raise BenchError(f"the temperature runs gave {sorted(currents)} C, not -40 to 105 C with 27 C")
    if not all(np.isfinite(value) and value > 0 for value in [*currents.values(), *supply.values()]):
        raise BenchError(f"the temperature runs gave currents {currents} and {supply} mA")
    gains = {}
    for temperature in currents:
        driver, output = networks(folder / f"temperature_{temperature}.txt")
        gains[temperature] = model.small_signal_gain_db(driver, output)
    return gains, currents, supply


# held code from the model's laws

def held_law(folder, temperature, driver, output, feeds_at_corner, currents):
    """Model of the path at one temperature with the 27 C code, from that temperature's two-ports and the
    corner's laws and feeds.

    Each stage keeps the input power at which it compresses, so its Psat follows its own small-signal gain,
    because that is what the transistor sweeps with the code held showed at tt, where a Psat following the
    square of the held current read the P1dB at 105 C 0.98 dB high. The DC power of each feed follows the
    quiescent current of its supply, VCCO for the output stage and VCC (driver and bias) for the driver.
    """
    held_driver, held_output = networks(folder / "temperature" / f"temperature_{temperature}.txt")
    corner, held = model.interface(driver, output), model.interface(held_driver, held_output)
    held_driver.law = model.with_input_compression_kept(driver.law, held.driver_gain / corner.driver_gain)
    held_output.law = model.with_input_compression_kept(output.law, held.output_gain / corner.output_gain)
    path = model.Path(held_driver, held_output)
    driver_feed, output_feed = feeds_at_corner
    output_ratio = currents["output"][temperature] / currents["output"]["corner"]
    vcc_ratio = currents["vcc"][temperature] / currents["vcc"]["corner"]
    _, op1db = path.p1db()
    pae, pdc = path.pae_at_p1db(driver_feed.scaled(vcc_ratio), output_feed.scaled(output_ratio))
    return {"p1db_dbm": op1db, "pae_pct": pae, "pdc_mw": 1e3 * pdc, "gain_db": path.gain_db(),
            "output_current_ma": currents["output"][temperature], "current_ratio": output_ratio}


# held code from transistor sweeps, for make held-check

def held_sweep(folder, temperature):
    """The stage sweeps at one temperature with the code of a 27 C trim, about that temperature's own two-ports."""
    driver, output = networks(folder / "temperature" / f"temperature_{temperature}.txt")
    link = model.interface(driver, output)
    levels, outputs, texts = stage_sweeps(folder, f"held_{temperature}", link, 8 - model.small_signal_gain_db(driver, output),
                                          (HELD_OFFSETS_DB, HELD_OFFSETS_DB), hold=HELD_HOLD, trim="benches/trim_held.inc",
                                          extra=f".temp 27\n.csparam held_temp={temperature}")
    return driver, output, link, levels, outputs, texts


def held_current(text, temperature):
    found = re.findall(rf"^held at (-?[0-9.eE+]+) C: output-stage current ([-+0-9.eE]+) mA", text, re.M)
    if len(found) != 1 or not np.isclose(float(found[0][0]), temperature):
        raise BenchError(f"the held sweep at {temperature} C printed {found} for its temperature and current")
    return float(found[0][1])


def held_figures(folder, temperature, result, code_27, currents, vdd):
    """Model of the path at one temperature with the 27 C code, checked against the temperature runs."""
    driver, output, link, (driver_levels, output_levels), (driver_out, output_out, supply), texts = result
    for stage, text in texts.items():
        code = printed(text, "code_27", f"the {stage} stage's held sweep at {temperature} C")
        current = held_current(text, temperature)
        if code != code_27 or abs(current / currents[temperature] - 1) > 0.005:
            raise BenchError(f"the {stage} stage's held sweep at {temperature} C has code {code:.0f} and {current:.3f} mA, "
                             f"the temperature runs code {code_27:.0f} and {currents[temperature]:.3f} mA")
    driver.law, driver_misfit = model.fit_rapp(driver_levels, driver_out)
    output.law, output_misfit = model.fit_rapp(output_levels, output_out)
    path = model.Path(driver, output)
    _, op1db = path.p1db()
    pae, pdc = path.pae_at_p1db(*feeds(driver_levels, output_levels, supply, vdd))
    return {"p1db_dbm": op1db, "pae_pct": pae, "pdc_mw": 1e3 * pdc, "gain_db": path.gain_db(), "code": code,
            "output_current_ma": current, "misfit_db": max(driver_misfit, output_misfit),
            "driver": vars(driver.law), "output": vars(output.law)}


def job_count(text):
    """Decks at once, and whether more may run on idle cores."""
    if text == "idle":
        return 1, True
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise BenchError(f"MODEL_JOBS must be 'idle' or a whole number of at least 1, not '{text}'")
    return count, False


def process_table():
    """Children of every process, by parent id."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        parent = int(stat.rsplit(")", 1)[1].split()[1])
        table.setdefault(parent, []).append(int(entry.name))
    return table


def descendants(table, pid):
    found, todo = [], list(table.get(pid, []))
    while todo:
        child = todo.pop()
        found.append(child)
        todo.extend(table.get(child, []))
    return found


class IdleCores:
    """Whether the signoff run that started this bench leaves a core idle.

    signoff starts each run of a deck or a command as a child process of its own, and keeps as many
    going as its -j allows while any is left to start, so a run with fewer children than cores has
    nothing left to start. Each child counts as the processes under it (a command bench's decks), or
    as one. A core is idle when both counts stay under -j for IDLE_SETTLE_S. A parent that is not a
    signoff run with -j, such as a signoff run of a fault with -j 1 or a shell, gives no idle core.
    The model benches of one run decide one at a time, under a lock on their common folder, and each
    keeps the lock until its deck has started, so that the next one counts it.
    """

    def __init__(self, folder):
        self.parent = os.getppid()
        self.cores = self.signoff_cores(self.parent)
        self.folder = folder

    @staticmethod
    def signoff_cores(pid):
        try:
            words = Path(f"/proc/{pid}/cmdline").read_bytes().decode(errors="replace").split("\0")
        except OSError:
            return 0
        if not any("signoff" in word for word in words):
            return 0
        for index, word in enumerate(words[:-1]):
            if word == "-j" and words[index + 1].isdigit():
                return int(words[index + 1])
        return 0

    def counts(self):
        table = process_table()
        jobs = table.get(self.parent, [])
        return len(jobs), sum(max(1, len(descendants(table, job))) for job in jobs)

    def seen(self):
        for attempt in range(2):
            if attempt:
                time.sleep(IDLE_SETTLE_S)
            jobs, simulators = self.counts()
            if jobs >= self.cores or simulators >= self.cores:
                return False
        return True

    def take(self):
        """The lock, held, if a core is idle, else None."""
        if self.cores < 2:
            return None
        lock = os.open(self.folder, os.O_RDONLY)
        try:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if self.seen():
                return lock
        except OSError:
            pass
        os.close(lock)
        return None


class Decks:
    """Turns for the bench's decks: `jobs` at once, and with idle cores up to IDLE_DECKS."""

    def __init__(self, jobs, idle=None):
        self.jobs, self.idle = jobs, idle
        self.running = 0
        self.state = threading.Condition()
        self.deciding = threading.Lock()

    def take(self):
        """Waits for a deck's turn, and returns the lock on idle cores that was taken for it, or None."""
        while True:
            with self.state:
                if self.running < self.jobs:
                    self.running += 1
                    return None
            if self.idle is not None and self.deciding.acquire(blocking=False):
                with self.state:
                    room = self.running < IDLE_DECKS
                lock = self.idle.take() if room else None
                if lock is not None:
                    with self.state:
                        self.running += 1
                    return lock
                self.deciding.release()
            with self.state:
                if self.running >= self.jobs:
                    self.state.wait(timeout=IDLE_POLL_S)

    def started(self, lock):
        """Once the deck's process is there for the others to count."""
        if lock is not None:
            os.close(lock)
            self.deciding.release()

    def done(self):
        with self.state:
            self.running -= 1
            self.state.notify_all()


DECKS = Decks(1)


def check_dwell(text):
    if text is not None and not measure.spice_number(text) >= SHORTEST_DWELL * (1 - 1e-9):
        raise BenchError(f"a dwell of {text} is shorter than the 2 ns that a step needs to settle and be read")
    return text


def main():
    global DECKS
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "2.5"))
    jobs, idle = job_count(os.environ.get("MODEL_JOBS", "1"))
    check_dwell(DWELL)
    path_dwell = check_dwell(os.environ.get("MODEL_DWELL"))
    held_sweeps = os.environ.get("MODEL_HELD_SWEEPS", "0") == "1"
    folder.mkdir(parents=True, exist_ok=True)
    DECKS = Decks(jobs, IdleCores(folder.resolve().parent) if idle else None)
    top_levels(folder)

    # The stage runs and then the output stage's sweep come first, so that the longest deck is under way
    # and the driver's sweep, the path's sweep and the noise run, which need nothing from each other, are
    # all ready when cores fall idle at the end of the run.
    staged = threading.Event()

    def transistors():
        staged.wait()
        run = folder / "transistors"
        simulate(run, "benches/model_path.sp", "fixture_whole.inc", dwell=path_dwell)
        environment = dict(os.environ, SIGNOFF_DIR=str(run))
        post = subprocess.run([sys.executable, str(ROOT / "benches/post/model_path.py")], env=environment,
                              capture_output=True, text=True)
        (run / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise BenchError(f"the transistors' power sweep failed: {post.stderr.strip()[-300:]}")
        return tuple(printed(post.stdout, name, "model_path") for name in ("op1db_dbm", "ip1db_dbm", "pae_pct"))

    def noise():
        staged.wait()
        text = simulate(folder / "noise", "benches/model_noise.sp", "fixture_whole.inc")
        return printed(text, "noise_out", "model_noise"), printed(text, "noise_in", "model_noise")

    def stages():
        run = folder / "stages"
        try:
            text = simulate(run, "benches/model_stages.sp", "fixture_split.inc")
            driver, output = networks(run / "stages.txt")
            link = model.interface(driver, output)
            pref = 8 - model.small_signal_gain_db(driver, output)
            (driver_levels, output_levels), (driver_out, output_out, supply), _ = stage_sweeps(
                folder, "sweeps", link, pref, started=staged)
        finally:
            staged.set()
        return driver, output, link, (driver_levels, driver_out), (output_levels, output_out), supply, text

    def over_temperature():
        return simulate(folder / "temperature", "benches/model_temperature.sp", "fixture_split.inc")

    def outcome(name, job):
        try:
            return job.result()
        except (BenchError, OSError, ValueError) as error:
            raise BenchError(f"{name}: {error}") from error

    held = list(HELD) if held_sweeps else []
    # every job may wait for its decks at once: Decks sets how many run
    with ThreadPoolExecutor(max_workers=4 + len(held)) as pool:
        jobs_by_name = {name: pool.submit(job) for name, job in (("temperature", over_temperature), ("stages", stages),
                                                                 ("transistors", transistors), ("noise", noise))}
        outcome("temperature", jobs_by_name["temperature"])
        for t in held:
            jobs_by_name[t] = pool.submit(held_sweep, folder, t)
        results = {name: outcome(f"held sweep at {name} C" if name in held else name, job)
                   for name, job in jobs_by_name.items()}

    transistor_op1db, transistor_ip1db, transistor_pae = results["transistors"]
    driver, output, link, driver_sweep, output_sweep, supply, stages_log = results["stages"]
    driver.law, driver_misfit = model.fit_rapp(*driver_sweep)
    output.law, output_misfit = model.fit_rapp(*output_sweep)
    path = model.Path(driver, output)
    corner_feeds = feeds(driver_sweep[0], output_sweep[0], supply, vdd)
    model_ip1db, model_op1db = path.p1db()
    model_pae, model_pdc = path.pae_at_p1db(*corner_feeds)
    gains, currents, vcc_currents = temperature_gains(folder / "temperature")
    temperature_log = results["temperature"]
    noise_out, noise_in = results["noise"]
    kelvin = temperature + 273.15

    figures = {
        "p1db_error_db": model_op1db - transistor_op1db,
        "model_op1db_dbm": model_op1db,
        "transistor_op1db_dbm": transistor_op1db,
        "model_ip1db_dbm": model_ip1db,
        "transistor_ip1db_dbm": transistor_ip1db,
        "model_gain_db": path.gain_db(),
        "model_pae_pct": model_pae,
        "transistor_pae_pct": transistor_pae,
        "pae_error_pct": model_pae - transistor_pae,
        "model_pdc_p1db_mw": 1e3 * model_pdc,
        "driver_psat_dbm": float(model.dbm(driver.law.psat_w)),
        "driver_smoothness": driver.law.smoothness,
        "driver_fit_misfit_db": driver_misfit,
        "driver_sweep_gain_error_db": 10 * np.log10(driver.law.gain / link.driver_gain),
        "output_psat_dbm": float(model.dbm(output.law.psat_w)),
        "output_smoothness": output.law.smoothness,
        "output_fit_misfit_db": output_misfit,
        "output_sweep_gain_error_db": 10 * np.log10(output.law.gain / link.output_gain),
        "interface_mismatch_db": -10 * np.log10(link.mismatch),
        "model_gain_drift_db": model.gain_drift_db(list(gains), list(gains.values())),
        "gain_change_from_27c_db": model.gain_change_db(list(gains), list(gains.values())),
        "noise_floor_dbm_hz": float(model.dbm(noise_out**2 / 50)),
        "noise_figure_db": float(10 * np.log10(noise_in**2 / (4 * BOLTZMANN * kelvin * 50))),
    }
    codes, trimmed = [], []
    for log in (stages_log, temperature_log):
        codes += [float(value) for value in re.findall(r"^trim_code\s*=\s*([-+0-9.eE]+)", log, re.M)]
        trimmed += [float(value) for value in re.findall(r"^iq_vcco_ma\s*=\s*([-+0-9.eE]+)", log, re.M)]
    if len(codes) != 3 or len(trimmed) != 3 or codes[1] != codes[0] + 1:
        raise BenchError(f"the stage runs gave codes {codes} and currents {trimmed}, not a trim, one step up and a 27 C trim")
    vcc_trimmed = printed(stages_log, "icc_ma", "model_stages")
    figures["dac_step_pct"] = 100 * (trimmed[1] - trimmed[0]) / TARGET_MA
    code_27 = printed(temperature_log, "code_27", "model_temperature")

    held_currents = {"output": {**currents, "corner": trimmed[0]}, "vcc": {**vcc_currents, "corner": vcc_trimmed}}
    held_path = {t: held_law(folder, t, driver, output, corner_feeds, held_currents) for t in HELD}
    figures["model_p1db_cold_held_dbm"] = held_path[-40]["p1db_dbm"]
    figures["model_pae_hot_held_pct"] = held_path[105]["pae_pct"]
    figures["model_pae_cold_held_pct"] = held_path[-40]["pae_pct"]
    figures["model_p1db_hot_held_dbm"] = held_path[105]["p1db_dbm"]
    swept = {t: held_figures(folder, t, results[t], code_27, currents, vdd) for t in held}
    if swept:
        figures["swept_p1db_cold_held_dbm"] = swept[-40]["p1db_dbm"]
        figures["swept_pae_hot_held_pct"] = swept[105]["pae_pct"]
        figures["swept_pae_cold_held_pct"] = swept[-40]["pae_pct"]
        figures["swept_p1db_hot_held_dbm"] = swept[105]["p1db_dbm"]
        figures["held_fit_misfit_db"] = max(entry["misfit_db"] for entry in swept.values())
    up = model.interface(*networks(folder / "stages" / "step_up.txt"))
    figures["output_gain_per_pct_db"] = 10 * np.log10(up.output_gain / link.output_gain) / figures["dac_step_pct"]
    low, high = model.calibration_residual(figures["dac_step_pct"])
    figures["trim_residual_low_pct"], figures["trim_residual_high_pct"] = low, high
    if corner == "tt":
        figures["gain_drift_db"] = figures["model_gain_drift_db"]

    if temperature == 27:
        held_path[27] = {"p1db_dbm": model_op1db, "pae_pct": model_pae, "pdc_mw": 1e3 * model_pdc,
                         "gain_db": path.gain_db(), "output_current_ma": trimmed[0], "current_ratio": 1.0}
    record = {"corner": corner, "figures": figures,
              "driver": {"law": vars(driver.law), "s": pairs(driver.s_at())},
              "output": {"law": vars(output.law), "s": pairs(output.s_at())},
              "sweeps": {"driver": [list(map(float, column)) for column in driver_sweep],
                         "output": [list(map(float, column)) for column in output_sweep]},
              "supply_ma": [list(map(float, 1e3 * column)) for column in supply],
              "temperature": {"gain_db": gains, "output_current_ma": currents, "vcc_current_ma": vcc_currents,
                              "s": {t: [pairs(stage.s_at()) for stage in networks(folder / "temperature" / f"temperature_{t}.txt")]
                                    for t in gains}},
              "output_current_ma": trimmed[0],
              "vcc_current_ma": vcc_trimmed,
              "code_27": code_27,
              "held": {t: held_path[t] for t in sorted(held_path)},
              "held_swept": {t: swept[t] for t in sorted(swept)},
              "step_pct": figures["dac_step_pct"],
              "cpu_seconds": CPU_SECONDS}
    (folder / "model.json").write_text(json.dumps(record, indent=1))

    print(f"driver stage: Rapp Psat {figures['driver_psat_dbm']:.2f} dBm, p {driver.law.smoothness:.2f}, misfit {driver_misfit:.3f} dB")
    print(f"output stage: Rapp Psat {figures['output_psat_dbm']:.2f} dBm, p {output.law.smoothness:.2f}, misfit {output_misfit:.3f} dB")
    print(f"gain against temperature with the 27 C code: " + ", ".join(f"{t} C {g:.2f} dB" for t, g in gains.items()))
    print("noise is the small-signal .noise about the operating point, an estimate")
    print("model laws, with the code of a 27 C trim held: " + ", ".join(
        f"{t} C P1dB {held_path[t]['p1db_dbm']:.2f} dBm PAE {held_path[t]['pae_pct']:.2f} % "
        f"({held_path[t]['output_current_ma']:.2f} mA)" for t in sorted(held_path)))
    if swept:
        print("transistor sweeps, with the code of a 27 C trim held: " + ", ".join(
            f"{t} C P1dB {swept[t]['p1db_dbm']:.2f} dBm PAE {swept[t]['pae_pct']:.2f} % "
            f"({swept[t]['output_current_ma']:.2f} mA, code {swept[t]['code']:.0f})" for t in sorted(swept)))
    print("CPU time of the block runs: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in sorted(CPU_SECONDS.items()))
          + f", {sum(CPU_SECONDS.values()) / 60:.2f} min in all")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def pairs(s):
    return [[[float(value.real), float(value.imag)] for value in row] for row in s]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        raise SystemExit(f"model: {error}")
