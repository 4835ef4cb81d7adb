import concurrent.futures
import contextlib
import fcntl
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|no such (vector|file)"
                        r"|is not a valid|unknown (subckt|model|device)|could not find|unable to find|undefined"
                        r"|cannot open|can't find|(model|subcircuit|file|vector) .*not found",
                        re.IGNORECASE)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"kit {KIT} not found under {root}")
    return path


def _signoff_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise RuntimeError(f"{variable} is not set: run this bench through signoff, or set it to a corner file")
    path = Path(value)
    if not path.is_file():
        raise RuntimeError(f"{variable} names a missing file: {path}")
    return path


def corner_header():
    return _signoff_file("SIGNOFF_HEADER")


def corner_netlist():
    return _signoff_file("SIGNOFF_NETLIST")


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cores():
    return len(os.sched_getaffinity(0))


def jobs_default():
    return max(1, int(os.environ.get("HARCC6_JOBS", cores())))


# Every ngspice run of every bench takes one of the machine's cores from a shared set of lock files, so that
# benches which signoff starts side by side never run more simulations at once than there are cores.
SLOT_WAIT = 0.2


def slot_folder():
    folder = Path(os.environ.get("HARCC6_SLOTS") or f"/tmp/harcc6-cores-{os.getuid()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@contextlib.contextmanager
def core_slot():
    count = cores()
    paths = [slot_folder() / f"core{index}" for index in range(count)]
    start = os.getpid() % count
    while True:
        for index in range(count):
            handle = open(paths[(start + index) % count], "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_WAIT)


def _spiceinit(folder):
    source = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    text = source.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


OPERATING_POINT_FAILED = re.compile(r"Transient op failed|operating point could not be simulated", re.IGNORECASE)

# the large loop decks hold dynamic nodes and a bandgap, whose operating point Newton sometimes misses;
# each retry adds a slightly larger shunt conductance to every node (at most 1 nA at 1 V)
OPERATING_POINT_RETRIES = (".option rshunt=1e10", ".option rshunt=1e9", ".option rshunt=1e9 gmin=1e-11")


def _run_once(text, folder, name):
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with core_slot(), open(folder / "ngspice.log", "w") as log:
        started = time.monotonic()
        progress(f"{folder.name}: started")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
        progress(f"{folder.name}: ended after {time.monotonic() - started:.0f} s")
    output = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    return result.returncode, bad, bool(OPERATING_POINT_FAILED.search(output))


def progress(message):
    print(f"# {time.strftime('%H:%M:%S')} {message}", file=sys.stderr, flush=True)


def with_option(text, option):
    """The deck with an option line after its whole netlist, so that it overrides the deck's own options of the
    same name: ngspice keeps the last value given."""
    lines = text.split("\n")
    for index, line in enumerate(lines[1:], start=1):
        words = line.split()
        if words and words[0].lower() in (".control", ".end"):
            return "\n".join(lines[:index] + [option] + lines[index:])
    raise RuntimeError("deck has neither a .control block nor an .end line")


def run_deck(name, text, folder, retries=OPERATING_POINT_RETRIES):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    attempts = [text] + [with_option(text, option) for option in retries]
    for attempt, deck in enumerate(attempts):
        code, bad, operating_point = _run_once(deck, folder, name)
        if code == 0 and not bad:
            (folder / "retries").write_text(f"{attempt}\n")
            return folder
        if not operating_point:
            break
    detail = bad[0] if bad else f"exit code {code}"
    raise RuntimeError(f"ngspice run {name} failed ({detail}) after {attempt + 1} attempts;"
                       f" log in {folder / 'ngspice.log'}")


def run_decks(decks, folder, jobs=None):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    if not decks:
        raise RuntimeError("no decks to run")
    jobs = jobs or jobs_default()
    folders = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, name, text, folder): name for name, text in decks.items()}
        failures = []
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                folders[name] = future.result()
            except RuntimeError as error:
                failures.append(str(error))
    if failures:
        raise RuntimeError("; ".join(sorted(failures)))
    return folders


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"missing simulation output {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise RuntimeError(f"{path}:{number}: not a table of numbers") from None
    if not rows:
        raise RuntimeError(f"{path} is empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise RuntimeError(f"{path}: rows of unequal length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: holds a value that is not finite")
    return table


def deck_includes(*paths):
    return "\n".join(f".include {Path(path).resolve()}" for path in paths)
