import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

# plan values at tt, varactor load as last measured
NOMINAL = dict(icp=100e-6, kvco=180e6, n=24, r1=14e3, c1=25e-12, c2=1.0e-12, r3=6e3, c3=0.2e-12, cload=0.1e-12)


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    n: float
    r1: float
    c1: float
    c2: float = 0.0
    r3: float = 0.0
    c3: float = 0.0
    cload: float = 0.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LoopError(f"{name} must be a number, got {value!r}")
            if not math.isfinite(value) or value < 0:
                raise LoopError(f"{name} must be finite and not negative, got {value!r}")
        for name in ("icp", "kvco", "n", "c1"):
            if getattr(self, name) <= 0:
                raise LoopError(f"{name} must be positive")
        if self.r3 > 0 and self.c3 + self.cload <= 0:
            raise LoopError("r3 needs a capacitor on vtune")

    def scaled(self, **factors):
        return replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})


def impedance(loop, f):
    """Transimpedance from pump current to vtune, ohm."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    tune = loop.c3 + loop.cload
    zero_branch = loop.r1 + 1 / (s * loop.c1)
    if tune > 0:
        tune_branch = loop.r3 + 1 / (s * tune)
        divider = (1 / (s * tune)) / tune_branch
        admittance = s * loop.c2 + 1 / zero_branch + 1 / tune_branch
    else:
        divider = 1.0
        admittance = s * loop.c2 + 1 / zero_branch
    return divider / admittance


def open_loop(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.icp * loop.kvco * impedance(loop, f) / (loop.n * s)


def _bisect(function, low, high, count=200):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise LoopError("no crossing in the searched range")
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop, low=1e3, high=1e10):
    return _bisect(lambda f: abs(open_loop(loop, f)) - 1, low, high)


def phase_margin(loop):
    fc = crossover(loop)
    return 180.0 + math.degrees(np.angle(open_loop(loop, fc)))


def closed_loop(loop, f):
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def bandwidth(loop, low=1e3, high=1e10):
    """Closed-loop -3 dB frequency of the reference-to-output phase transfer, Hz."""
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    magnitude = np.abs(closed_loop(loop, grid))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("closed loop has no -3 dB point in the searched range")
    start, stop = grid[below[0] - 1], grid[below[0]]
    return _bisect(lambda f: abs(closed_loop(loop, f)) - 1 / math.sqrt(2), start, stop)


def peaking_db(loop):
    grid = np.logspace(3, 9, 3001)
    return 20 * math.log10(np.max(np.abs(closed_loop(loop, grid))))


def summary(loop):
    return dict(crossover_mhz=crossover(loop) / 1e6, bw_mhz=bandwidth(loop) / 1e6, pm_deg=phase_margin(loop),
                peaking_db=peaking_db(loop))


def spread(loop, kvco_factors=(0.85, 1.0, 1.3), res_factors=(0.88, 1.0, 1.12), cap_factors=(0.9, 1.0, 1.1),
           load_values=None):
    """Worst bandwidth and margin over gain, resistor and capacitor corners.

    The pump reference is vref over an rppd resistor, so icp moves inversely with the filter resistors.
    """
    loads = load_values if load_values is not None else (loop.cload,)
    rows = []
    for k in kvco_factors:
        for r in res_factors:
            for c in cap_factors:
                for load in loads:
                    case = replace(loop.scaled(kvco=k, icp=1 / r, r1=r, r3=r, c1=c, c2=c, c3=c), cload=load)
                    rows.append(dict(kvco=k, res=r, cap=c, cload=load, **summary(case)))
    return rows


def _parse(argv):
    parser = argparse.ArgumentParser(description="third-order pump loop: crossover, margin and bandwidth")
    for name, value in NOMINAL.items():
        parser.add_argument(f"--{name}", type=float, default=value)
    parser.add_argument("--spread", action="store_true", help="also sweep gain and rppd/cmim corners")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _parse(argv)
    loop = Loop(**{name: getattr(arguments, name) for name in NOMINAL})
    for name, value in summary(loop).items():
        print(f"{name} = {value:.4g}")
    if arguments.spread:
        rows = spread(loop, load_values=(0.2e-12, loop.cload, 0.45e-12))
        print(f"bw_min_mhz = {min(row['bw_mhz'] for row in rows):.4g}")
        print(f"bw_max_mhz = {max(row['bw_mhz'] for row in rows):.4g}")
        print(f"pm_min_deg = {min(row['pm_deg'] for row in rows):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoopError as problem:
        print(f"loopfilter: {problem}", file=sys.stderr)
        sys.exit(2)
