#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import model  # noqa: E402

DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
RELEASE_US = model.RESET_US
# pll_ctrl's LDO state, 250 clk cycles at 125 MHz
LDO_STATE_US = 2.0
LOCK_LIMIT_US = 20.0
VMID = 0.6

# reference lost: pump off within five reference periods, vtune held within a tenth of its window, and a relock
# in little more than the two windows of the lock detector
WATCHDOG_US = 0.02
DROOP_V = 0.05
RELOCK_US = 3.0


# reading a run

class Run:
    def __init__(self, figures):
        self.figures = figures
        self.events = figures["_trace"]

    def __getitem__(self, name):
        return self.figures[name]

    def get(self, name, default=None):
        return self.figures.get(name, default)

    def value_at(self, name, time_us):
        value = None
        for when, signal, level in self.events:
            if when > time_us:
                break
            if signal == name:
                value = level
        if value is None:
            raise KeyError(f"{name} has no value at {time_us} us")
        return value

    def changes(self, name, start=0.0, stop=math.inf):
        return [(when, level) for when, signal, level in self.events if signal == name and start < when <= stop]

    def first(self, name, level, after=0.0):
        for when, signal, value in self.events:
            if signal == name and value == level and when > after:
                return when
        return None


class Checks:
    def __init__(self, name):
        self.name = name
        self.misses = []
        self.notes = []

    def require(self, condition, message):
        if not condition:
            self.misses.append(message)
        return bool(condition)

    def note(self, message):
        self.notes.append(message)


# expectations from the parameter file

def expected_trim(params, scale=1.0):
    """Lowest code that holds amp_ok, plus the 2-LSB margin."""
    threshold = params["pkdet"]["threshold_v"]
    passing = [code for code, amplitude in enumerate(params["vco"]["amp_v"]) if amplitude * scale > threshold]
    if not passing:
        return None
    return min(31, passing[0] + 2)


def lock_bands(params, reference_hz):
    """Bands that reach 24 times the reference inside the vtune window."""
    target = 24 * reference_hz
    low, high = params["vtmon"]["vlo"], params["vtmon"]["vhi"]
    return [band for band in range(16)
            if model.tank_frequency(params, band, low) <= target <= model.tank_frequency(params, band, high)]


def search_band(params, reference_hz):
    """Band the count search should land in: the lowest whose frequency at vmid is not above the target."""
    target = 24 * reference_hz
    slower = [band for band in range(16) if model.tank_frequency(params, band, VMID) <= target]
    return slower[0] if slower else 15


def boundary_references(params):
    """References at which the band search changes its answer, inside 245 to 255 MHz."""
    low, high = model.REFERENCE_RANGE
    points = [float(model.tank_frequency(params, band, VMID)) / 24 for band in range(16)]
    return [point for point in points if low <= point <= high]


# scripts

def start(reference_hz):
    return [f"ref {reference_hz:.3f}", f"delay {RELEASE_US}", "rst 1"]


def lock_script(reference_hz, hold_us=3.0):
    return start(reference_hz) + [f"wait lock_wait_us locked 1 {model.LOCK_BOUND_US}", f"delay {hold_us}",
                                  "probe locked_state", "end"]


# checks shared by the cases

def check_clean(checks, run):
    checks.require(run["assert_failures"] == 0, f"{int(run['assert_failures'])} assertion failures")
    for comment in run.figures["_comments"]:
        if comment.startswith("# assert"):
            checks.note(comment[2:])


def check_lock(checks, run, params, reference_hz, release_us=RELEASE_US, label="locked_state", cold=True):
    """A lock from reset or wake: time, codes, window, frequency, output held until lock."""
    lock_at = run.first("locked", 1, after=release_us)
    if not checks.require(lock_at is not None, f"no lock within {model.LOCK_BOUND_US:g} us"):
        return None
    checks.require(lock_at - release_us <= LOCK_LIMIT_US,
                   f"lock {lock_at - release_us:.2f} us after release, limit {LOCK_LIMIT_US:g} us")
    checks.require(run.first("cal_fail", 1, after=release_us) is None, "cal_fail raised on the way to lock")
    checks.require(run[f"{label}.locked"] == 1 and run[f"{label}.lol"] == 0,
                   f"not held in lock (locked {run[f'{label}.locked']:.0f}, lol {run[f'{label}.lol']:.0f})")
    band, vtune = int(run[f"{label}.band"]), run[f"{label}.vtune_v"]
    bands = lock_bands(params, reference_hz)
    checks.require(band in bands, f"locked in band {band}, only {bands} reach the target inside the window")
    checks.require(params["vtmon"]["vlo"] <= vtune <= params["vtmon"]["vhi"], f"vtune {vtune:.3f} V off the window")
    error = abs(run[f"{label}.f_ratio"] / 24 - 1)
    checks.require(error < 1e-4, f"frequency {error * 1e6:.0f} ppm off 24 times the reference")
    table = params["icp_table"][band]
    checks.require(run[f"{label}.icp"] == table, f"icp {run[f'{label}.icp']:.0f} in band {band}, table {table}")
    early = [when for when, level in run.changes("out_en", release_us, lock_at - 1e-6) if level]
    if early:
        checks.require(False, f"out_en high at {early[0]:.3f} us, before lock at {lock_at:.3f} us")
    # a false alarm of the reference watchdog shows as a gap in the pump
    close_at = run.first("cp_en", 1, after=release_us)
    gaps = [when for when, level in run.changes("cp_en", close_at or lock_at, lock_at) if not level]
    if gaps:
        checks.require(False, f"pump off at {gaps[0]:.3f} us, after the loop closed and before lock")
    checks.require(run[f"{label}.out_en"] == 1 and run[f"{label}.stopped"] == 0, "output not running after lock")
    if cold:
        trim = expected_trim(params)
        checks.require(run[f"{label}.trim"] == trim, f"trim {run[f'{label}.trim']:.0f}, expected {trim}"
                       " (lowest code with amp_ok plus 2)")
        check_search(checks, run, params, reference_hz, release_us)
    return lock_at


def check_search(checks, run, params, reference_hz, release_us):
    """The band search ran with the loop precharged and ended next to the ideal band."""
    close_at = run.first("cp_en", 1, after=release_us)
    if not checks.require(close_at is not None, "the pump never came on"):
        return
    trim_done = [when for when, level in run.changes("bias_fast", release_us, close_at) if not level]
    if not checks.require(trim_done, "no trim phase before the loop closed"):
        return
    searched = run.changes("band", trim_done[-1], close_at)
    checks.require(len(searched) >= 2, f"band search made {len(searched)} code changes")
    checks.require(run.value_at("vt_pre", trim_done[-1] + 0.01) == 1, "vtune not precharged during the search")
    result = run.value_at("band", close_at)
    ideal = search_band(params, reference_hz)
    checks.require(abs(result - ideal) <= 1, f"search ended in band {result}, the count puts the target in {ideal}")


def check_reset_outputs(checks, run, label):
    for name, level in (("trim", 31), ("band", 8), ("ldo_en", 0), ("vco_en", 0), ("cp_en", 0), ("vt_pre", 0),
                        ("bias_fast", 0), ("out_en", 0), ("locked", 0), ("lol", 0), ("cal_fail", 0)):
        value = run[f"{label}.{name}"]
        checks.require(value == level, f"{name} {value:.0f} in reset, reset value {level}")


def check_asynchronous(checks, run, trigger, level, after, names, limit_us=0.005):
    """Every named enable falls within limit_us of the trigger."""
    when = run.first(trigger, level, after=after)
    if not checks.require(when is not None, f"{trigger} never went to {level}"):
        return
    for name in names:
        if run.value_at(name, when + limit_us) != 0:
            checks.require(False, f"{name} still high {limit_us * 1e3:.0f} ns after {trigger} went to {level}")


# cases: each returns (script, stop_us, check function)

def case_lock(params, reference_hz):
    def check(checks, run):
        check_clean(checks, run)
        lock_at = check_lock(checks, run, params, reference_hz)
        if lock_at is not None:
            checks.note(f"lock {lock_at - RELEASE_US:.2f} us, band {run['locked_state.band']:.0f},"
                        f" vtune {run['locked_state.vtune_v']:.3f} V, trim {run['locked_state.trim']:.0f}")
    return lock_script(reference_hz), 40.0, check


def case_cal_fail_reference(params, reference_hz):
    script = start(reference_hz) + ["wait fail_at_us cal_fail 1 30", "delay 2", "probe failed", "end"]

    def check(checks, run):
        check_clean(checks, run)
        checks.require("fail_at_us" in run.figures, "cal_fail never rose within 30 us")
        checks.require(run.first("locked", 1) is None, "declared lock with the reference out of range")
        checks.require(run["failed.cp_en"] == 0, "pump still on after cal_fail")
        checks.require(run["failed.cal_fail"] == 1, "cal_fail did not stay high")
        checks.require(not [when for when, level in run.changes("out_en") if level], "output enabled")
        if "fail_at_us" in run.figures:
            checks.note(f"cal_fail at {run['fail_at_us'] - RELEASE_US:.2f} us, band {run['failed.band']:.0f}")
    return script, 40.0, check


def case_cal_fail_amplitude(params):
    script = ["amp 0.5"] + start(250e6) + ["wait fail_at_us cal_fail 1 10", "delay 1", "probe failed", "end"]

    def check(checks, run):
        check_clean(checks, run)
        checks.require("fail_at_us" in run.figures, "cal_fail never rose with no amplitude")
        if "fail_at_us" in run.figures:
            checks.require(run["fail_at_us"] - RELEASE_US <= LDO_STATE_US + 2.0 + 0.5,
                           f"cal_fail {run['fail_at_us'] - RELEASE_US:.2f} us after release, later than LDO plus"
                           " the 2 us START limit")
        checks.require(run.first("cp_en", 1) is None, "pump came on with no amplitude")
        checks.require(run.first("locked", 1) is None, "declared lock with no amplitude")
        checks.require(run["failed.cp_en"] == 0 and run["failed.cal_fail"] == 1, "not parked with the pump off")
    return script, 15.0, check


def case_reset_in(params, phase):
    if phase == "trim":
        reach = ["wait start_us bias_fast 1 5", "wait amp_us amp_ok 1 3", "delay 0.7"]
    else:
        reach = ["wait start_us bias_fast 1 5", "wait search_us bias_fast 0 5", "delay 1.5"]
    script = start(250e6) + reach + ["probe before", "rst 0", "delay 0.1", "probe held", "rst 1",
                                     "mark release_us", f"wait lock_wait_us locked 1 {model.LOCK_BOUND_US}",
                                     "delay 3", "probe locked_state", "end"]

    def check(checks, run):
        check_clean(checks, run)
        if phase == "trim":
            checks.require(run["before.bias_fast"] == 1 and run["before.vt_pre"] == 1 and run["before.cp_en"] == 0,
                           "the reset did not fall inside TRIM")
            checks.require(len(run.changes("trim", run.get("amp_us", 0), run["before.time_us"])) >= 1,
                           "no trim step before the reset")
        else:
            checks.require(run["before.bias_fast"] == 0 and run["before.vt_pre"] == 1 and run["before.cp_en"] == 0
                           and run["before.vco_en"] == 1, "the reset did not fall inside BAND")
            checks.require(len(run.changes("band", run.get("search_us", 0), run["before.time_us"])) >= 1,
                           "no band step before the reset")
        check_reset_outputs(checks, run, "held")
        check_asynchronous(checks, run, "rst_n", 0, run["before.time_us"] - 1e-6, ("ldo_en", "vco_en", "vt_pre"))
        check_lock(checks, run, params, 250e6, release_us=run["release_us"])
    return script, 50.0, check


def case_reference_lost(params, offset_us=0.0, pump=None):
    """The reference stops in lock offset_us after the usual point, with the pump at a manual code if given."""
    setup = [] if pump is None else [f"write 2 {8 + pump}", "delay 1"]
    if offset_us:
        setup.append(f"delay {offset_us:.4f}")
    script = lock_script(250e6, hold_us=2.0)[:-1] + setup + [
        "probe running", "stop", "mark stop_us", "delay 1.5", "probe lost", "delay 3", "probe held", "ref 250e6",
        "mark restore_us", f"wait relock_us locked 1 {model.LOCK_BOUND_US}", "delay 2", "probe relocked",
        "write 0 16", "delay 0.2", "probe cleared", "end"]

    def check(checks, run):
        check_clean(checks, run)
        if check_lock(checks, run, params, 250e6, cold=False) is None:
            return
        if pump is not None:
            checks.require(run["running.icp"] == pump, f"icp {run['running.icp']:.0f} at the stop, written {pump}")
        stop = run["stop_us"]
        delays = {}
        for name, level in (("locked", 0), ("lol", 1), ("cp_en", 0)):
            when = run.first(name, level, after=stop - 0.01)
            delays[name] = None if when is None else when - stop
            seen = "never" if when is None else f"{delays[name] * 1e3:.1f} ns"
            checks.require(when is not None and delays[name] <= WATCHDOG_US,
                           f"{name} went to {level} {seen} after the reference stopped,"
                           f" limit {WATCHDOG_US * 1e3:.0f} ns")
        droop = run["lost.vtune_v"] - run["running.vtune_v"]
        checks.require(abs(droop) < DROOP_V, f"vtune moved {droop * 1e3:+.1f} mV before the pump turned off,"
                       f" limit {DROOP_V * 1e3:.0f} mV")
        drift = abs(run["held.vtune_v"] - run["lost.vtune_v"])
        checks.require(drift < 0.005, f"vtune moved {drift * 1e3:.1f} mV with the pump off")
        checks.require(run["held.vco_en"] == 1, "VCO stopped with the reference")
        if not checks.require("relock_us" in run.figures, "no lock after the reference returned"):
            return
        restore, relock = run["restore_us"], run["relock_us"]
        checks.require(relock - restore <= RELOCK_US,
                       f"relock {relock - restore:.2f} us after the reference returned, limit {RELOCK_US:g} us")
        checks.require(run["relocked.locked"] == 1, "lock not held after the reference returned")
        checks.require(run["relocked.lol"] == 1, "lol cleared by itself, it must stay until written")
        checks.require(run["cleared.lol"] == 0, "lol_clear did not clear lol")
        checks.require(run["relocked.band"] == run["running.band"] and run["relocked.trim"] == run["running.trim"],
                       "codes changed on the relock")
        for name in ("vt_pre", "bias_fast", "cal_fail"):
            checks.require(not [when for when, level in run.changes(name, stop, relock) if level],
                           f"{name} rose between the stop and the relock, the loop was calibrated again")
        checks.require(not [when for when, level in run.changes("vco_en", stop, relock) if not level],
                       "VCO stopped between the stop and the relock")
        checks.note(f"pump off {delays['cp_en'] * 1e3:.1f} ns after the stop, vtune {run['running.vtune_v']:.3f} V"
                    f" to {run['lost.vtune_v']:.3f} V ({droop * 1e3:+.1f} mV, VCO"
                    f" {(run['lost.f_ratio'] / 24 - 1) * 100:+.3f} %), held within {drift * 1e3:.2f} mV,"
                    f" relock {relock - restore:.2f} us")
    return script, 70.0, check


def case_standby(params, scale, retrim):
    script = lock_script(250e6, hold_us=2.0)[:-1] + [
        "write 0 2", "delay 3", "probe standby", f"amp {scale}", "write 0 0", "mark wake_us",
        f"wait wake_lock_us locked 1 {model.LOCK_BOUND_US}", "delay 3", "probe woke", "end"]

    def check(checks, run):
        check_clean(checks, run)
        if check_lock(checks, run, params, 250e6) is None:
            return
        band, trim = run["locked_state.band"], run["locked_state.trim"]
        for name in ("vco_en", "cp_en", "out_en", "locked"):
            checks.require(run[f"standby.{name}"] == 0, f"{name} high in standby")
        checks.require(run["standby.stopped"] == 1, "output not stopped in standby")
        checks.require(run["standby.band"] == band and run["standby.trim"] == trim, "codes not kept in standby")
        if not checks.require("wake_lock_us" in run.figures, "no lock after the wake"):
            return
        wake = run["wake_us"]
        checks.require(run["wake_lock_us"] - wake <= LOCK_LIMIT_US, "relock after the wake slower than 20 us")
        checks.require(run["woke.locked"] == 1 and run["woke.lol"] == 0, "not held in lock after the wake")
        checks.require(run["woke.band"] == band, f"woke in band {run['woke.band']:.0f}, kept band {band:.0f}")
        relock = run.first("locked", 1, after=wake)
        checks.require(not run.changes("band", wake, relock), "band search ran on the wake")
        trims = [level for _, level in run.changes("trim", wake, relock)]
        if retrim:
            expected = expected_trim(params, scale)
            checks.require(run["woke.trim"] == expected,
                           f"trim {run['woke.trim']:.0f} after the wake, the new lowest code plus 2 is {expected}")
            checks.require(len(trims) >= 4, f"only {len(trims)} trim changes on the wake, a full TRIM was due")
        else:
            checks.require(run["woke.trim"] == trim, f"trim {run['woke.trim']:.0f} after the wake, kept {trim:.0f}")
            stepped = [level for level in trims if level not in (trim, 31)]
            checks.require(not stepped, f"trim searched again on the wake ({stepped}) though the kept code holds")
        early = [when for when, level in run.changes("out_en", wake, relock - 1e-6) if level]
        checks.require(not early, "output enabled before the lock after the wake")
        checks.note(f"wake lock {run['wake_lock_us'] - wake:.2f} us, trim {trim:.0f} to {run['woke.trim']:.0f}")
    return script, 70.0, check


def case_mode_change(params, count=8):
    changes = []
    for index in range(count):
        changes += [f"delay {0.2 + 0.0013 * index:.4f}", "write 0 4", f"probe div4_{index}",
                    f"delay {0.2 + 0.0017 * index:.4f}", "write 0 0", f"probe div2_{index}"]
    script = lock_script(250e6, hold_us=1.0)[:-1] + changes + ["delay 0.2", "probe last", "end"]

    def check(checks, run):
        check_clean(checks, run)
        if check_lock(checks, run, params, 250e6, cold=False) is None:
            return
        checks.require(run["assert.out_pulse"] == 0, f"{run['assert.out_pulse']:.0f} short output pulses")
        checks.require(len(run.changes("out_mode")) == 2 * count,
                       f"out_mode changed {len(run.changes('out_mode'))} times, {2 * count} writes")
        for index in range(count):
            for mode, ratio in (("div4", 4), ("div2", 2)):
                label = f"{mode}_{index}"
                period = run[f"{label}.out_period_ps"] / run[f"{label}.vco_period_ps"]
                checks.require(abs(period - ratio) < 0.01, f"{label}: output period {period:.2f} VCO periods")
        checks.require(run["last.locked"] == 1 and run["last.lol"] == 0, "lock lost on a mode change")
    return script, 40.0, check


def case_disable(params):
    script = lock_script(250e6, hold_us=1.0)[:-1] + [
        "write 0 4", "delay 0.3", "write 0 6", "mark off_us", "delay 0.2", "probe off", "write 0 4",
        f"wait again_us locked 1 {model.LOCK_BOUND_US}", "delay 0.5", "write 0 1", "delay 0.2", "probe down", "end"]

    def check(checks, run):
        check_clean(checks, run)
        if check_lock(checks, run, params, 250e6, cold=False) is None:
            return
        checks.require(run["assert.out_pulse"] == 0, f"{run['assert.out_pulse']:.0f} short output pulses")
        checks.require(run["off.out_en"] == 0 and run["off.stopped"] == 1, "output not stopped in standby")
        checks.require("again_us" in run.figures, "no lock after the standby")
        checks.require(run["down.out_en"] == 0 and run["down.stopped"] == 1, "output not stopped by pd")
        stops = [when for when, level in run.changes("stopped", run["off_us"] - 0.02) if level]
        offs = [when for when, level in run.changes("out_en", run["off_us"] - 0.02) if not level]
        if stops and offs:
            checks.require(stops[0] - offs[0] < 0.002, f"output stopped {(stops[0] - offs[0]) * 1e3:.1f} ns"
                           " after out_en fell")
    return script, 60.0, check


def case_pd_stopped(params):
    script = lock_script(250e6, hold_us=1.0)[:-1] + [
        "stop", "delay 0.5", "pd 1", "mark pd_us", "delay 0.3", "probe down", "ref 250e6", "delay 0.5", "pd 0",
        "mark release_us", f"wait relock_us locked 1 {model.LOCK_BOUND_US}", "delay 1", "probe again", "end"]

    def check(checks, run):
        check_clean(checks, run)
        if check_lock(checks, run, params, 250e6, cold=False) is None:
            return
        check_asynchronous(checks, run, "pd_pin", 1, run["pd_us"] - 0.001,
                           ("ldo_en", "vco_en", "cp_en", "out_en", "vt_pre", "bias_fast", "locked"))
        for name in ("ldo_en", "vco_en", "cp_en", "out_en", "locked"):
            checks.require(run[f"down.{name}"] == 0, f"{name} high in pd")
        checks.require("relock_us" in run.figures and run["relock_us"] - run["release_us"] <= LOCK_LIMIT_US,
                       "no lock within 20 us of the pd release")
    return script, 60.0, check


def case_amplitude_lost(params):
    script = lock_script(250e6, hold_us=1.0)[:-1] + ["amp 0.8", "mark drop_us", "delay 3", "probe dropped", "end"]

    def check(checks, run):
        check_clean(checks, run)
        if check_lock(checks, run, params, 250e6, cold=False) is None:
            return
        checks.require(run["dropped.locked"] == 0 and run["dropped.lol"] == 1,
                       "amp_ok fell in lock without raising lol")
    return script, 40.0, check


def cases(params):
    table = {}
    for reference in (245e6, 250e6, 255e6):
        table[f"lock_{reference / 1e6:.0f}"] = case_lock(params, reference)
    for reference in boundary_references(params):
        table[f"boundary_{reference / 1e6:.3f}"] = case_lock(params, reference)
    table["cal_fail_reference_low"] = case_cal_fail_reference(params, 200e6)
    table["cal_fail_reference_high"] = case_cal_fail_reference(params, 300e6)
    table["cal_fail_amplitude"] = case_cal_fail_amplitude(params)
    table["reset_in_trim"] = case_reset_in(params, "trim")
    table["reset_in_band"] = case_reset_in(params, "band")
    table["reference_lost"] = case_reference_lost(params)
    # one reference period later, so clk stops at its other level
    table["reference_lost_late"] = case_reference_lost(params, offset_us=1e6 / 250e6)
    # a manual pump code one above the table's highest
    table["reference_lost_high_pump"] = case_reference_lost(params, pump=max(params["icp_table"]) + 1)
    trim = expected_trim(params)
    kept = params["vco"]["amp_v"][trim]
    threshold = params["pkdet"]["threshold_v"]
    # a drift the 2-LSB margin must absorb, and one it cannot
    table["standby_wake"] = case_standby(params, 1.0, retrim=False)
    table["standby_wake_drift"] = case_standby(params, round((threshold + 0.01) / kept, 4), retrim=False)
    table["standby_wake_retrim"] = case_standby(params, round((threshold - 0.03) / kept, 4), retrim=True)
    table["mode_change"] = case_mode_change(params)
    table["disable"] = case_disable(params)
    # in lock every change meets the output divider in one state, so its power-up phase sets the others
    for start in range(1, 4):
        extra = (f"+odiv.start={start}",)
        table[f"mode_change_phase{start}"] = case_mode_change(params, count=2) + (extra,)
        table[f"disable_phase{start}"] = case_disable(params) + (extra,)
    table["pd_reference_stopped"] = case_pd_stopped(params)
    table["amplitude_lost"] = case_amplitude_lost(params)
    return table


def run_bench(params, folder, jobs, names=None):
    table = cases(params)
    unknown = sorted(set(names or ()) - set(table))
    if unknown:
        raise model.ModelError(f"no case named {', '.join(unknown)}")
    if names:
        table = {name: table[name] for name in table if name in names}
    binary = model.build(params, folder)

    def one(name):
        script, stop, check, *extra = table[name]
        checks = Checks(name)
        try:
            run = Run(model.run_case(binary, params, folder, name, script, stop, *extra))
            check(checks, run)
        except (model.ModelError, KeyError) as problem:
            checks.require(False, f"the run could not be judged: {problem}")
        return checks

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, table))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="pll_ctrl closed around the real-number model")
    parser.add_argument("--params", default=str(DEFAULT_PARAMS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "build/logic/bench")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    params = model.load_params(arguments.params)
    results = run_bench(params, Path(arguments.folder), arguments.jobs, arguments.case)
    failures = 0
    for checks in results:
        misses = checks.misses
        if misses:
            failures += 1
            print(f"# case {checks.name}: FAIL")
            for miss in misses:
                print(f"#   {miss}")
        else:
            print(f"# case {checks.name}: pass")
        for note in checks.notes:
            print(f"#   {note}")
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"# wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.ModelError as problem:
        print(f"logic_bench: {problem}", file=sys.stderr)
        sys.exit(2)
