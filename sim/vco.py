import re
from pathlib import Path

import numpy as np

from sim import ngspice
from sim.measure import crossings, local_slope

BANDS = list(range(16))
ENDS = (0.3, 0.9)
WINDOW = (0.4, 0.8)
VTUNES = [0.3, 0.4, 0.8, 0.9]
KVCO_POINTS = [0.3, 0.4, 0.6, 0.8, 0.9]
CENTRE_HZ = 6.0e9

TRIM_BAND = 8
TRIM_VTUNE = 0.6
TOP_CODE = 31
AMP_OK_V = 0.70
TRIM_MARGIN = 2
TRIM_ROUNDS = 5
PUSH_VDDL = (0.975, 1.025)

# Lowest passing trim code found at each sign-off corner (process, temperature, supply). The search tests this code
# and the one below it first and stops there when the first passes and the second fails; a stale entry costs one
# round before the search over the whole range.
LIKELY_LOWEST = {("tt", 27.0, 1.2): 16, ("ss", 125.0, 1.14): 23, ("ff", -40.0, 1.26): 10,
                 ("sf", 27.0, 1.2): 19, ("fs", 27.0, 1.2): 14}

# varactor load on vtune at 0.6 V, small signal at tt (0.28 pF at 0.3 V, 0.10 pF at 0.9 V)
VTUNE_LOAD_F = 0.15e-12

# 43 steps a cycle at 6.46 GHz, the highest frequency the rows visit
MAX_STEP = 3.6e-12
KICK_A = 2e-3

# trim runs, judged on amplitude against the detector threshold
STOP = 32e-9
SAVE_FROM = 19e-9
MEASURE = 6e-9

SETTLE_TOLERANCE = 0.02
TOP_RERUN = 2

# frequency runs, judged on frequency
# After the kick the amplitude overshoots and the regulator's output dips by about 25 mV, and both recover over
# about 15 ns. A run that fails the frequency test over its last two windows is carried on to the trim run's length.
SHORT_STOP = 22e-9
SHORT_SAVE_FROM = 13.5e-9
SHORT_MEASURE = 4e-9
FREQUENCY_TOLERANCE = 2e-4
AMPLITUDE_TOLERANCE = 0.05
# The rows need each frequency to a few percent of the 66 MHz band step, and Kvco is not taken from these runs, so
# their runs are judged on frequency alone.
ROWS_FREQUENCY_TOLERANCE = 5e-4
ROWS_AMPLITUDE_TOLERANCE = None
SHORT = dict(stop=SHORT_STOP, save_from=SHORT_SAVE_FROM, window=SHORT_MEASURE)
LONG = dict(stop=STOP, save_from=SAVE_FROM, window=MEASURE)
# On the light deck the amplitude of codes 15, 16 and 18 at tt is settled within 0.2 % by 24 ns (build/vco/trim_try_tt),
# where the full deck's still follows the regulator's recovery at 32 ns.
LIGHT_TRIM = dict(stop=24e-9, save_from=15e-9, window=4e-9)
# The rows' runs are shorter. On the light deck at ss every band is within 1 MHz of its value at 40 ns by 22 ns and
# moves by less than 3e-4 between 3 ns windows there. At 16 ns the bands at 0.4 V are 2.6 MHz low and those at 0.8 V
# 3.6 MHz low, and a table that takes some points at 16 ns and others at 25 ns moves the overlap by 4 points
# (build/vco/rows_ss), so every point runs to the same stop. At ff the bands still ring by 1e-3 at 20 ns and go on to
# the repeat's stop.
ROWS_SHORT = dict(stop=22e-9, save_from=15.5e-9, window=3e-9)
ROWS_REPEAT = dict(stop=28e-9, save_from=21.5e-9, window=3e-9)
# Each frequency run pauses at the short stop, writes its waveform and goes on to the repeat's stop only when ngspice's
# own copy of the settling test fails, so a slow point costs the extra nanoseconds and not a second run from the
# operating point. ngspice's test is tighter by the margin, so that a run which Python would repeat goes on.
EXTEND_MARGIN = 0.9

# start with no kick: 7 fC across the tank (the pulse is 60 ps long), 10 mV on its 0.7 pF differential capacitance
START_KICK_A = 0.117e-3
START_STOP = 60e-9
START_WINDOW = 1e-9
START_SETTLED = 0.9
START_CODES = (0, TOP_CODE)

# drain currents of the auxiliary and the main pair, saved by every run
PAIR_CURRENTS = ("@n.xvco.xm3.nsg13_lv_nmos[ids]", "@n.xvco.xm4.nsg13_lv_nmos[ids]",
                 "@n.xvco.xm1.nsg13_lv_nmos[ids]", "@n.xvco.xm2.nsg13_lv_nmos[ids]")


class VcoBenchError(ValueError):
    pass


# decks

def extension_control(saved, at, window, frequency_tolerance=None, amplitude_tolerance=None, margin=EXTEND_MARGIN):
    """Control lines that pause the transient at `at`, write out.txt, and carry on to the stop time, writing
    out_long.txt, only when the last two windows fail the settling test. The test is settled_oscillation's, on the
    same points, with each tolerance cut by the margin."""
    tests = []
    if frequency_tolerance is not None:
        tests += ["let extend = extend + (count_last lt 10) + (count_before lt 10)",
                  f"let extend = extend + (abs(f_last - f_before) gt {margin * frequency_tolerance:g} * abs(f_last))"]
    if amplitude_tolerance is not None:
        tests += ["let amp_before = 0.5 * (vecmax(d1 * inbefore - 10 * (1 - inbefore))"
                  " - vecmin(d1 * inbefore + 10 * (1 - inbefore)))",
                  f"let extend = extend + (abs(amp_last - amp_before) gt {margin * amplitude_tolerance:g} * amp_last)"]
    tests = "\n".join(tests)
    return f"""stop when time > {at:g}
{{tran}}
wrdata out.txt {saved}
let vdiff = v(outp) - v(outn)
let points = length(time)
let tend = time[points - 1]
let d0 = vdiff[0, points - 2]
let d1 = vdiff[1, points - 1]
let t0 = time[0, points - 2]
let t1 = time[1, points - 1]
let rise = (d0 le 0) * (d1 gt 0)
let edge = t0 - d0 * (t1 - t0) / (rise * (d1 - d0) + 1 - rise)
let last = rise * (t0 ge tend - {window:g})
let before = rise * (t0 ge tend - {2 * window:g}) * (t1 lt tend - {window:g})
let count_last = mean(last) * length(last)
let count_before = mean(before) * length(before)
let f_last = (count_last - 1) / (vecmax(edge * last) - vecmin(edge * last + 1 - last) + 1e-18)
let f_before = (count_before - 1) / (vecmax(edge * before) - vecmin(edge * before + 1 - before) + 1e-18)
let inlast = t1 ge tend - {window:g}
let inbefore = (t1 ge tend - {2 * window:g}) * (t1 lt tend - {window:g})
let amp_last = 0.5 * (vecmax(d1 * inlast - 10 * (1 - inlast)) - vecmin(d1 * inlast + 10 * (1 - inlast)))
let extend = amp_last lt 0.05
{tests}
if extend gt 0
  delete all
  resume
  wrdata out_long.txt {saved}
end"""


# Regulator output network as in blocks/ldo.sp: three groups of 16 mims, each behind its own rppd, and two mims
# and the wire straight on vout.
def _regulator_network(node):
    lines = []
    for group in (1, 2, 3):
        lines.append(f"xrz{group}{node} {node} cz{group}{node} 0 rppd w=10u l=0.53u b=0")
        lines += [f"xco{group}_{index}{node} cz{group}{node} 0 cap_cmim w=75u l=75u" for index in range(16)]
    lines += [f"xcd{index}{node} {node} 0 cap_cmim w=75u l=75u" for index in range(2)]
    lines.append(f"cw{node} {node} 0 50f")
    return "\n".join(lines)


# output filters of the bias block's lines, as in blocks/bias.sp: the series rppd, then the mims and the wire
BIAS_FILTERS = {
    "vbm": ("w=0.5u l=372u", 4, "70u", "10f"),
    "vba": ("w=0.5u l=279u", 2, "82u", "10f"),
    "vbv": ("w=0.5u l=279u", 2, "82u", "10f"),
    "vamp": ("w=1u l=77.54u", 1, "20u", None),
}
REGULATED = ("vddl", "vddo")
LINES = REGULATED + tuple(BIAS_FILTERS)


# The regulator's load regulation is cancelled from its gate, and at ff its DC output resistance comes out slightly
# negative (-0.04 ohm at code 10), which in series with the output capacitor would oscillate within picoseconds. The
# light deck then takes this floor. The difference in vddl is the resistance times the rise of the VCO current as it
# starts (about 1 mA), tens of microvolts.
OHMS_FLOOR = 0.01


def _regulator_source(node, lines):
    volts, current = lines[node], lines[f"{node}_a"]
    ohms = max(lines[f"{node}_ohm"], OHMS_FLOOR)
    return f"vth{node} th{node} 0 {volts + ohms * current:.7g}\nrth{node} th{node} {node} {ohms:.6g}"


def _bias_line(node, lines):
    size, count, side, wire = BIAS_FILTERS[node]
    text = [f"vth{node} th{node} 0 {lines[node]:.7g}", f"xrf{node} th{node} {node} 0 rppd {size} b=0"]
    text += [f"xcf{index}{node} {node} 0 cap_cmim w={side} l={side}" for index in range(count)]
    if wire:
        text.append(f"cw{node} {node} 0 {wire}")
    return "\n".join(text)


def _full_blocks(supply):
    return f"""* bias and both regulators
xbias vdd 0 en t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ; stands in for the pump's input diode
{supply}
xldoo vdd 0 en vref vddo ldo"""


def _light_blocks(lines, vddl):
    supply = f"vddl vddl 0 {vddl}" if vddl is not None else f"{_regulator_source('vddl', lines)}\n{_regulator_network('vddl')}"
    bias = "\n".join(_bias_line(node, lines) for node in BIAS_FILTERS)
    return f"""* bias and both regulators at their operating point, behind their output resistance and network
{supply}
{_regulator_source('vddo', lines)}
{_regulator_network('vddo')}
{bias}
* the peak detector's bias current from its own mirror device in the bias block
vpg pg 0 {lines['pg']:.7g}
xmpk ibpk pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=10"""


def tuning_source(vtune):
    """The loop filter's output voltage behind its 6k."""
    return f"vtsrc vtsrc 0 {vtune}\nrtune vtsrc vtune 6k"


def _tank(vtune, kick, drive=None):
    if drive is None:
        drive = f"* loop filter output as seen from vtune\n{tuning_source(vtune)}\nctune vtune 0 0.2p"
    return f"""* vco, its supply measured alone
vmeas vddl vcosup 0
xvco vcosup 0 outp outn vtune vbm vba vbv b0 b1 b2 b3 vco

{drive}

* real loads: feedback and output buffers, peak detector
xbufl vddl 0 outp outn cklp ckln vcobuf
xbufo vddo 0 outp outn ckop ckon vcobuf
xpk vdd 0 outp outn vamp ibpk ampok pkdet
ccklp cklp 0 20f ; prediv and odiv clock inputs, a coupling mim in series with the clocked tails
cckln ckln 0 20f
cckop ckop 0 20f
cckon ckon 0 20f
cok ampok 0 2f

* The kick sets the tank near its running amplitude. The logic starts the VCO at the top code and trims it while it
* runs, so a slow or hard start from noise near the trim code is not the case to measure here.
ikick outp outn pwl(0 0 100p 0 110p {kick:g} 160p {kick:g} 170p 0)"""


def _controls(band, trim):
    bits = "\n".join(f"vb{k} b{k} 0 {{{'vdd' if (band >> k) & 1 else 0}}}" for k in range(4))
    trims = "\n".join(f"vt{k} t{k} 0 {{{'vdd' if (trim >> k) & 1 else 0}}}" for k in range(5))
    return f"vsup vdd 0 {{vdd}}\nven en 0 {{vdd}}\n{trims}\n{bits}"


def _preamble(title, header, netlist):
    return f"""{title}
* The bias ladder leaves a singular matrix in the first gmin steps at 125 C without a shunt to ground.
.option rshunt=1e12
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}"""


def vco_deck(header, netlist, band, vtune, trim, vddl=None, stop=STOP, save_from=SAVE_FROM, extra_save="", kick=KICK_A,
             extend=None, lines=None):
    """Transient of the VCO with its loads. With lines (operating_point's answer for this trim code) the bias block
    and the regulators are replaced by their DC outputs behind their output resistance and network."""
    if lines is None:
        blocks = _full_blocks("xldol vdd 0 en vref vddl ldo" if vddl is None else f"vddl vddl 0 {vddl}")
    else:
        blocks = _light_blocks(lines, vddl)
    # the pair currents come last, so that extra_save keeps its columns after the first seven vectors
    saved = " ".join(["v(outp) v(outn) i(vmeas) v(vcosup) v(vbm) v(vba) v(vbv)", extra_save, *PAIR_CURRENTS]).replace("  ", " ")
    operating_point = "\n".join([f"let op_aux_a = {PAIR_CURRENTS[0]} + {PAIR_CURRENTS[1]}",
                                  f"let op_main_a = {PAIR_CURRENTS[2]} + {PAIR_CURRENTS[3]}",
                                  'echo "op_aux_a = $&op_aux_a"', 'echo "op_main_a = $&op_main_a"'])
    transient = f"tran {MAX_STEP} {stop} {save_from} {MAX_STEP}"
    if extend is None:
        transient += f"\nwrdata out.txt {saved}"
    else:
        transient = extension_control(saved, **extend).replace("{tran}", transient)
    kind = "" if lines is None else " light"
    return f"""{_preamble(f"vco bench{kind} band {band} vtune {vtune} trim {trim}", header, netlist)}

{_controls(band, trim)}

{blocks}

{_tank(vtune, kick)}
.save {saved}

.control
set num_threads=1
op
{operating_point}
{transient}
.endc
.end
"""


def operating_deck(header, netlist, band, vtune, trim):
    """The full deck at its operating point, echoing every line that the light deck replaces (its voltage, the
    regulators' load current and output resistance, the peak detector mirror's gate)."""
    supply = "xldol vdd 0 en vref vddl_reg ldo\nvregvddl vddl_reg vddl 0\n"
    blocks = _full_blocks(supply).replace("xldoo vdd 0 en vref vddo ldo", "xldoo vdd 0 en vref vddo_reg ldo\n"
                                          "vregvddo vddo_reg vddo 0")
    # Both regulators are probed in one AC run at 1 Hz. Neither output moves the other at DC, and the bias lines,
    # which would move the VCO current, are not probed.
    probes = "\n".join(f"iprobe{node} {node} 0 dc 0 ac 1" for node in REGULATED)
    values = [f"let line_{node} = v({node})" for node in LINES]
    values += ["let line_vddl_a = i(vregvddl)", "let line_vddo_a = i(vregvddo)", "let line_pg = v(xbias.pg)"]
    resistances = [f"let line_{node}_ohm = -real(v({node}))" for node in REGULATED]
    names = [*LINES, "vddl_a", "vddo_a", "pg"]
    echo = lambda names: "\n".join(f'echo "line {name} = $&line_{name}"' for name in names)
    return f"""{_preamble(f"vco bench operating point band {band} vtune {vtune} trim {trim}", header, netlist)}

{_controls(band, trim)}

{blocks}
{probes}

{_tank(vtune, 0)}

.control
set num_threads=1
op
{chr(10).join(values)}
{echo(names)}
ac lin 1 1 1
{chr(10).join(resistances)}
{echo(f"{node}_ohm" for node in REGULATED)}
.endc
.end
"""


def read_lines(text):
    """{name: value} from an operating deck's log: every line's volts, the regulators' output resistance as
    name_ohm and load current as name_a, and the mirror gate."""
    found = {name: float(value) for name, value in re.findall(r"^line (\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    wanted = [*LINES, *(f"{node}_ohm" for node in REGULATED), "vddl_a", "vddo_a", "pg"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise VcoBenchError(f"operating point lacks {', '.join(missing)}")
    for name in wanted:
        if not np.isfinite(found[name]):
            raise VcoBenchError(f"operating point gives {name} = {found[name]}")
    for node in REGULATED:
        if abs(found[f"{node}_ohm"]) > 100:
            raise VcoBenchError(f"output resistance of {node} is {found[f'{node}_ohm']:g} ohm, not a regulator's")
    return {name: found[name] for name in wanted}


def operating_point(header, netlist, folder, trims, jobs=None, band=TRIM_BAND, vtune=TRIM_VTUNE):
    """Lines for the light deck at each trim code, {trim: read_lines(...)}, from the full deck's operating point."""
    decks = {f"op{trim}": operating_deck(header, netlist, band, vtune, trim) for trim in trims}
    folders = ngspice.run_decks(decks, folder, jobs)
    return {trim: read_lines((folders[f"op{trim}"] / "ngspice.log").read_text(errors="replace")) for trim in trims}


# Small-signal load on vtune, read where the loop filter sees it: below the varactor gates' bias poles and above the
# loop bandwidth.
VTUNE_LOAD_HZ = 1e6


def vtune_load_deck(header, netlist, band, trim, vtune, frequency=VTUNE_LOAD_HZ):
    """The full deck at its operating point with vtune driven straight from a source, and an AC run at one frequency
    that echoes the source's current."""
    drive = f"* vtune driven alone\nvtsrc vtune 0 dc {vtune} ac 1"
    return f"""{_preamble(f"vco bench vtune load band {band} vtune {vtune} trim {trim}", header, netlist)}

{_controls(band, trim)}

{_full_blocks("xldol vdd 0 en vref vddl ldo")}

{_tank(vtune, 0, drive=drive)}

.control
set num_threads=1
op
ac lin 1 {frequency:g} {frequency:g}
let load_hz = real(frequency)
let load_re = real(i(vtsrc))
let load_im = imag(i(vtsrc))
echo "load_hz = $&load_hz"
echo "load_re = $&load_re"
echo "load_im = $&load_im"
.endc
.end
"""


def load_capacitance(hz, current_re, current_im, volts=1.0):
    """Capacitance in F of a load driven by an AC source of `volts`, from the source's own current (ngspice's sign:
    positive from the source's plus node through the source, so a capacitor draws a negative imaginary part)."""
    values = [hz, current_re, current_im, volts]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise VcoBenchError(f"vtune load needs finite numbers, got {values}")
    if hz <= 0 or volts == 0:
        raise VcoBenchError("vtune load needs a positive frequency and a drive")
    capacitance = -current_im / (2 * np.pi * hz * volts)
    if capacitance <= 0:
        raise VcoBenchError(f"vtune load is not capacitive ({current_re:g} {current_im:+g}j A)")
    return float(capacitance)


def read_load(text):
    found = dict(re.findall(r"^(load_hz|load_re|load_im) = ([-+0-9.eE]+)\s*$", text, re.M))
    if len(found) < 3:
        raise VcoBenchError("the vtune load run printed no current")
    return load_capacitance(float(found["load_hz"]), float(found["load_re"]), float(found["load_im"]))


def vtune_load(header, netlist, folder, band, trim, vtune, jobs=None):
    """Small-signal capacitance in F that the VCO presents on vtune at this band, trim code and voltage, at the
    corner of the header, with the tank at its operating point (not oscillating)."""
    name = f"load_b{band}_t{trim}_v{vtune:.3f}"
    run = ngspice.run_decks({name: vtune_load_deck(header, netlist, band, trim, vtune)}, folder, jobs)[name]
    return read_load((run / "ngspice.log").read_text(errors="replace"))


# measurements

def oscillation_windows(t, outp, outn, window=MEASURE):
    """Frequency (Hz) and differential peak amplitude over the last window and over the window before it,
    as (f_last, amp_last, f_before, amp_before); a frequency is None where the window holds fewer than 10 cycles."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    if t.ndim != 1 or t.shape != diff.shape or t.size < 4:
        raise VcoBenchError("waveform must be vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(diff))):
        raise VcoBenchError("waveform holds a value that is not finite")
    if t[-1] - t[0] < 2 * window:
        raise VcoBenchError(f"waveform spans {t[-1] - t[0]:.3e} s, less than two windows")
    last = t >= t[-1] - window
    before = (t >= t[-1] - 2 * window) & ~last
    figures = []
    for part in (last, before):
        edges = crossings(t[part], diff[part], 0.0, "rise")
        frequency = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 10 else None
        figures += [frequency, 0.5 * float(diff[part].max() - diff[part].min())]
    return tuple(figures)


def settled_oscillation(t, outp, outn, window=MEASURE, tolerance=SETTLE_TOLERANCE, frequency_tolerance=None):
    """Frequency (Hz) and differential peak amplitude over the last window, after checking the amplitude and the
    frequency, each where its tolerance is given, against the window before it."""
    frequency, amplitude, previous_hz, previous = oscillation_windows(t, outp, outn, window)
    if amplitude < 0.05:
        raise VcoBenchError(f"no oscillation (differential amplitude {amplitude:.3f} V)")
    if tolerance is not None and abs(amplitude - previous) > tolerance * amplitude:
        raise VcoBenchError(f"amplitude still moving: {previous:.3f} then {amplitude:.3f} V")
    if frequency is None:
        raise VcoBenchError("fewer than 10 cycles in the window")
    if frequency_tolerance is not None:
        if previous_hz is None:
            raise VcoBenchError("fewer than 10 cycles in the window before")
        if abs(frequency - previous_hz) > frequency_tolerance * frequency:
            raise VcoBenchError(f"frequency still moving: {previous_hz / 1e9:.5f} then {frequency / 1e9:.5f} GHz")
    return frequency, amplitude


def start_figures(t, outp, outn, window=START_WINDOW, settled=START_SETTLED, last=MEASURE,
                  tolerance=SETTLE_TOLERANCE):
    """A start from a small imbalance, as (started, start time in s, final differential peak amplitude in V). The
    tank has started when the amplitude over the last `last` seconds is above 0.05 V and within tolerance of the
    stretch before it; the start time is the end of the first `window` whose amplitude reaches `settled` of the
    final one."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    final, _, before = oscillation_windows(t, outp, outn, last)[1:]
    if final < 0.05 or abs(final - before) > tolerance * final:
        return False, None, final
    edges = np.arange(t[0] + window, t[-1] + 0.5 * window, window)
    for end in edges:
        part = (t > end - window) & (t <= end)
        if part.sum() >= 2 and 0.5 * (diff[part].max() - diff[part].min()) >= settled * final:
            return True, float(end - t[0]), final
    raise VcoBenchError("the amplitude never reaches its own final value")


def band_overlaps(table, low, high, step_at=None):
    """Overlap of each pair of adjacent bands over low..high volts, as % of their band step, taken as the mean
    of the steps at the step_at points (default low and high). table[band][vtune] holds Hz; band order may run
    either way in frequency."""
    step_at = (low, high) if step_at is None else tuple(step_at)
    bands = sorted(table)
    if len(bands) < 2:
        raise VcoBenchError("need two bands for an overlap")
    result = {}
    for upper, lower in zip(bands[:-1], bands[1:]):
        a, b = table[upper], table[lower]
        for row in (a, b):
            for point in (low, high) + step_at:
                if point not in row:
                    raise VcoBenchError(f"band table lacks vtune {point}")
        step = float(np.mean([a[point] - b[point] for point in step_at]))
        if step == 0:
            raise VcoBenchError(f"bands {upper} and {lower} have no step")
        if step > 0:
            overlap = b[high] - a[low]
        else:
            overlap = a[high] - b[low]
        result[(upper, lower)] = 100.0 * overlap / abs(step)
    return result


def kvco_table(table, points=KVCO_POINTS):
    """Local slope in Hz/V of every band at each point."""
    slopes = {}
    for band, row in table.items():
        vtune = np.array(sorted(row))
        hz = np.array([row[v] for v in vtune])
        slopes[band] = dict(zip(points, local_slope(vtune, hz, points)))
    return slopes


def window_slopes(table, low=WINDOW[0], high=WINDOW[1]):
    """Slope in Hz/V of every band between low and high volts."""
    slopes = {}
    for band, row in table.items():
        if low not in row or high not in row:
            raise VcoBenchError(f"band {band} lacks vtune {low} or {high}")
        slopes[band] = (row[high] - row[low]) / (high - low)
    return slopes


def nearest_band(table, target, low=WINDOW[0], high=WINDOW[1]):
    """Band whose frequency at the middle of low..high volts, interpolated from its ends, is nearest target."""
    if not table:
        raise VcoBenchError("empty band table")
    middle = {}
    for band, row in table.items():
        if low not in row or high not in row:
            raise VcoBenchError(f"band {band} lacks vtune {low} or {high}")
        middle[band] = 0.5 * (row[low] + row[high])
    return min(middle, key=lambda band: (abs(middle[band] - target), band))


def band_estimate(ends, target):
    """Band nearest target from {band: Hz} of the two end bands at one vtune. The bank is binary weighted, so 1/f^2
    is close to linear in the band code."""
    if len(ends) != 2:
        raise VcoBenchError("need the two end bands")
    low, high = min(ends), max(ends)
    if low == high or ends[low] <= 0 or ends[high] <= 0:
        raise VcoBenchError("need two distinct end bands with positive frequencies")
    inverse_low, inverse_high = ends[low] ** -2, ends[high] ** -2
    if inverse_low == inverse_high:
        raise VcoBenchError("end bands have one frequency")
    estimate = low + (target ** -2 - inverse_low) / (inverse_high - inverse_low) * (high - low)
    return int(np.clip(round(estimate), low, high))


# runs

def _measure(folder, window=MEASURE, tolerance=SETTLE_TOLERANCE, frequency_tolerance=None, required=True,
             table="out.txt"):
    data = ngspice.read_table(Path(folder) / table)
    if data.shape[1] < 14:
        raise VcoBenchError(f"{folder}: expected 7 saved vectors")
    t = data[:, 0]
    last = t >= t[-1] - window
    settled, problem = True, None
    try:
        frequency, amplitude = settled_oscillation(t, data[:, 1], data[:, 3], window, tolerance, frequency_tolerance)
    except VcoBenchError as error:
        if required:
            raise VcoBenchError(f"{folder}: {error}") from None
        amplitude = oscillation_windows(t, data[:, 1], data[:, 3], window)[1]
        frequency, settled, problem = None, False, str(error)
    previous = oscillation_windows(t, data[:, 1], data[:, 3], window)[3]
    current = np.mean(data[last, 5])
    supply = float(np.mean(data[last, 7]))
    peak = max(data[last, 1].max(), data[last, 3].max())
    run = dict(hz=frequency, amp=amplitude, amp_before=previous, settled=settled, problem=problem,
               power_w=current * supply, vddl=supply, vco_a=float(current), peak_v=float(peak), folder=str(folder),
               vbm=float(np.mean(data[last, 9])), vba=float(np.mean(data[last, 11])),
               vbv=float(np.mean(data[last, 13])))
    run.update(pair_currents(folder, data, window))
    return run


def pair_currents(folder, data, window):
    """Auxiliary and main pair currents in A: at the operating point the run started from (echoed by the deck) and
    averaged over the last window (the last four saved vectors). Empty for a run that saved neither."""
    log = Path(folder) / "ngspice.log"
    found = dict(re.findall(r"^(op_aux_a|op_main_a) = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
                 if log.is_file() else [])
    if data.shape[1] < 14 + 8 or len(found) < 2:
        return {}
    t = data[:, 0]
    last = t >= t[-1] - window
    columns = data[last][:, -7::2]
    steady = [float(np.trapezoid(column, t[last]) / (t[last][-1] - t[last][0])) for column in columns.T]
    return dict(aux_start_a=float(found["op_aux_a"]), main_start_a=float(found["op_main_a"]),
                aux_a=steady[0] + steady[1], main_a=steady[2] + steady[3])


def aux_figures(run):
    """The auxiliary pair's steady current as a share of the VCO current, and as a fraction of its current at the
    operating point the run started from."""
    if "aux_a" not in run:
        raise VcoBenchError(f"{run.get('folder')}: the run saved no pair currents")
    if run["vco_a"] <= 0 or run["aux_start_a"] <= 0:
        raise VcoBenchError(f"{run.get('folder')}: no VCO or auxiliary current to compare with")
    return 100.0 * run["aux_a"] / run["vco_a"], run["aux_a"] / run["aux_start_a"]


def frequency_runs(header, netlist, folder, cases, jobs=None, tolerance=FREQUENCY_TOLERANCE,
                   amplitude_tolerance=AMPLITUDE_TOLERANCE, repeat=LONG, short=SHORT):
    """Settled runs by name, for cases {name: dict(band, vtune, trim[, vddl, lines])}: a short run each, carried on to the
    repeat's length (the trim run's by default) where its frequency has not settled, and repeated from the start
    where it was not carried on. Returns the runs and the count simulated."""
    if not cases:
        return {}, 0
    extend = dict(at=short["stop"], window=short["window"], frequency_tolerance=tolerance,
                  amplitude_tolerance=amplitude_tolerance)
    decks = {name: vco_deck(header, netlist, stop=repeat["stop"], save_from=short["save_from"], extend=extend, **case)
             for name, case in cases.items()}
    folders = ngspice.run_decks(decks, folder, jobs)
    runs, slow = {}, []
    for name in cases:
        run = _measure(folders[name], short["window"], amplitude_tolerance, tolerance, required=False)
        if run["settled"]:
            runs[name] = run
        elif (Path(folders[name]) / "out_long.txt").is_file():
            runs[name] = _measure(folders[name], repeat["window"], amplitude_tolerance, tolerance,
                                  table="out_long.txt")
            runs[name]["long"] = True
        else:
            slow.append(name)
    if slow:
        decks = {f"{name}_long": vco_deck(header, netlist, stop=repeat["stop"], save_from=repeat["save_from"],
                                          **cases[name]) for name in slow}
        folders = ngspice.run_decks(decks, folder, jobs)
        for name in slow:
            runs[name] = _measure(folders[f"{name}_long"], repeat["window"], amplitude_tolerance, tolerance)
            runs[name]["long"] = True
    return runs, len(cases) + len(slow)


def trim_search(passes, codes=TOP_CODE + 1, rounds=TRIM_ROUNDS, estimate=None, likely=None, extra=()):
    """Lowest passing code, for a pass that rises with the code, testing two codes a round.
    passes(list of codes) returns {code: bool}. Where likely is given, the first round tests it and the code below
    it, with the codes in extra beside them, and the search ends there when likely passes and the code below fails.
    Otherwise the top code is tested first and must pass. estimate(low, high), where given, names the likeliest
    lowest passing code above the failing code low and at or below the passing code high; each round then tests it
    and the code below it."""
    top = codes - 1
    middle = codes // 2 - 1
    known = {}

    def ask(trial):
        result = passes(trial)
        known.update(result)
        return result

    def bracket():
        passing = [code for code, ok in known.items() if ok]
        high = min(passing) if passing else top
        failing = [code for code, ok in known.items() if not ok and code < high]
        return (max(failing) if failing else -1), high

    if likely is not None and 0 < likely <= top:
        ask(sorted({likely - 1, likely, *(code for code in extra if 0 <= code <= top)}))
        if bracket() == (likely - 1, likely) and known[likely]:
            return likely
    first = ask([top, middle])
    if not first[top]:
        raise VcoBenchError(f"the top code {top} does not reach the amplitude threshold")
    low, high = bracket()
    trusted = estimate is not None
    for _ in range(rounds):
        if high - low <= 1:
            return high
        width = high - low
        if trusted:
            guess = estimate(low, high)
            trial = {guess - 1, guess}
        else:
            step = (high - low) / 3
            trial = {round(low + step), round(low + 2 * step)}
        trial = sorted({min(high - 1, max(low + 1, code)) for code in trial})
        ask(trial)
        low, high = bracket()
        # an estimate that did not halve the bracket is not used again
        trusted = trusted and 2 * (high - low) <= width
    if high - low > 1:
        raise VcoBenchError(f"trim search left codes {low + 1}..{high} open after {rounds} rounds")
    return high


def corner_of(header):
    """(process, temperature, supply) of a corner header, or None where the file does not give all three."""
    try:
        text = Path(header).read_text(errors="replace")
    except OSError:
        return None
    process = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", text)
    temp = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.M)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not (process and temp and vdd):
        return None
    return process.group(1), float(temp.group(1)), float(vdd.group(1))


def corner_entry(header, table):
    """The entry of table, keyed by (process, temperature, supply), for the header's corner, or None."""
    corner = corner_of(header)
    if corner is None:
        return None
    for (process, temp, vdd), entry in table.items():
        if corner[0] == process and abs(corner[1] - temp) < 0.5 and abs(corner[2] - vdd) < 1e-3:
            return entry
    return None


def likely_lowest(header):
    return corner_entry(header, LIKELY_LOWEST)


def light_lines(header, netlist, folder, codes, known, jobs=None):
    """Operating-point lines of the light deck for each code, from known or from a new operating-point run."""
    missing = sorted(set(codes) - set(known))
    if missing:
        known.update(operating_point(header, netlist, folder, missing, jobs))
    return {code: known[code] for code in codes}


def search_trim(header, netlist, folder, jobs=None, keep=False, light=True):
    """Trim code as the logic's TRIM sets it in the reset band: the lowest code whose amplitude clears the
    detector threshold, plus the margin. With keep, the first round runs the code that its likely codes would keep
    beside them. Returns the code (None when the search fails), every run by code and the reason for a failure."""
    results, lines = {}, {}
    trial = LIGHT_TRIM if light else LONG
    likely = likely_lowest(header)
    extra = [min(likely + TRIM_MARGIN, TOP_CODE)] if keep and likely is not None else []

    def passes(codes):
        new = [code for code in codes if code not in results]
        if light and new:
            light_lines(header, netlist, folder, new, lines, jobs)
        decks = {f"trim{code}": vco_deck(header, netlist, TRIM_BAND, TRIM_VTUNE, code, stop=trial["stop"],
                                         save_from=trial["save_from"], lines=lines.get(code)) for code in new}
        folders = ngspice.run_decks(decks, folder, jobs) if decks else {}
        for code in new:
            results[code] = _measure(folders[f"trim{code}"], trial["window"], required=False)
            results[code]["lines"] = lines.get(code)
        top = results.get(TOP_CODE)
        again = [TOP_CODE] if TOP_CODE in codes and not top["settled"] and top["amp"] >= 0.05 and not top.get("long") \
            else []
        # a code still moving above the threshold is run again at twice the length before it is judged
        again += [code for code in codes if code != TOP_CODE and not results[code]["settled"]
                  and results[code]["amp"] >= AMP_OK_V and not results[code].get("long")]
        results.update(codes_again(header, netlist, folder, again, jobs, lines if light else None))
        return {code: results[code]["settled"] and results[code]["amp"] >= AMP_OK_V for code in codes}

    def estimate(low, high):
        # straight line through the settled amplitudes at the bracket's ends, or through the passing end and the
        # top code while nothing has failed yet, else the middle
        middle = (low + high + 1) // 2
        first, second = (results.get(low), results.get(high)) if low >= 0 else (results.get(high), results.get(TOP_CODE))
        spans = (low, high) if low >= 0 else (high, TOP_CODE)
        if first is None or second is None or not (first["settled"] and second["settled"]) or spans[0] == spans[1]:
            return middle
        slope = (second["amp"] - first["amp"]) / (spans[1] - spans[0])
        if slope <= 0:
            return middle
        code = spans[0] + (AMP_OK_V - first["amp"]) / slope
        return int(np.ceil(code)) if np.isfinite(code) and low < code <= high else middle

    try:
        lowest = trim_search(passes, estimate=estimate, likely=likely, extra=extra)
    except VcoBenchError as error:
        return None, results, top_code_failure(results.get(TOP_CODE)) or str(error)
    open_codes = undecided_codes(results, lowest)
    if open_codes:
        amplitudes = [results[code]["amp"] for code in open_codes]
        return None, results, (f"codes {', '.join(map(str, open_codes))} are still moving at the end of their runs "
                               f"with {min(amplitudes):.3f} to {max(amplitudes):.3f} V in the last window, so the lowest "
                               f"passing code is not known")
    return min(lowest + TRIM_MARGIN, TOP_CODE), results, None


def undecided_codes(results, lowest):
    """Codes below the lowest passing one that failed only for want of settling, above the threshold."""
    return sorted(code for code, run in results.items()
                  if code < lowest and not run["settled"] and run["amp"] >= AMP_OK_V)


def codes_again(header, netlist, folder, codes, jobs=None, lines=None):
    """Trim codes' runs at twice the length, for amplitudes that were still moving, by code; light decks where
    lines holds each code's operating point."""
    if not codes:
        return {}
    stop = TOP_RERUN * STOP
    decks = {f"trim{code}_long": vco_deck(header, netlist, TRIM_BAND, TRIM_VTUNE, code, stop=stop,
                                          save_from=stop - (STOP - SAVE_FROM), lines=(lines or {}).get(code))
             for code in codes}
    folders = ngspice.run_decks(decks, folder, jobs)
    runs = {}
    for code in codes:
        runs[code] = _measure(folders[f"trim{code}_long"], required=False)
        runs[code].update(long=True, lines=(lines or {}).get(code))
    return runs


def top_code_failure(run):
    """Why the top code fails the detector threshold, or None when it passes or was not run."""
    if run is None:
        return None
    if not run["settled"]:
        return f"the top code's amplitude is not settled ({run['problem']})"
    if run["amp"] < AMP_OK_V:
        return f"the top code reaches {run['amp']:.3f} V differential peak against the {AMP_OK_V:.2f} V threshold"
    return None


def find_trim(header, netlist, folder, jobs=None, keep=False, light=True):
    code, results, failure = search_trim(header, netlist, folder, jobs, keep, light)
    if code is None:
        raise VcoBenchError(f"trim search failed: {failure}")
    return code, results


def _point(band, vtune):
    return f"b{band}_v{vtune:.2f}"


def band_runs(header, netlist, folder, points, trim, jobs=None, known=None, tolerance=FREQUENCY_TOLERANCE,
              amplitude_tolerance=AMPLITUDE_TOLERANCE, repeat=LONG, short=SHORT, lines=None):
    """Settled runs by (band, vtune) at one trim code, reusing the known ones, on the light deck where lines (the
    code's operating point) is given. Returns the runs and the count simulated."""
    runs = dict(known or {})
    cases = {_point(band, vtune): dict(band=band, vtune=vtune, trim=trim, lines=lines) for band, vtune in points
             if (band, vtune) not in runs}
    simulated, count = frequency_runs(header, netlist, folder, cases, jobs, tolerance, amplitude_tolerance, repeat,
                                      short)
    for band, vtune in points:
        if (band, vtune) not in runs:
            runs[(band, vtune)] = simulated[_point(band, vtune)]
    return runs, count


def kept_lines(header, netlist, folder, code, trials, jobs=None):
    """The light deck's lines at this code: the trim search's where it ran the code on the light deck, else a new
    operating-point run."""
    run = trials.get(code) or {}
    if run.get("lines") is not None:
        return run["lines"]
    return operating_point(header, netlist, folder, [code], jobs)[code]


def settled_trials(trials, code):
    """The trim search's run at this code as a known point of the band table, when it settled."""
    run = trials.get(code)
    return {(TRIM_BAND, TRIM_VTUNE): run} if run is not None and run["settled"] else {}


def measure_vco(header, netlist, folder, bands, vtunes, jobs=None, trim=None, details=None,
                tolerance=ROWS_FREQUENCY_TOLERANCE, light=True):
    """f(band, vtune) in Hz as table[band][vtune], with the trim code found first unless given. A run counts as
    settled once its frequency moves by less than tolerance (relative) between its last two windows. The default
    is the rows' criterion, because with the aux pair's limiter the 32 ns runs still creep by about 2e-4, which
    moves a local Kvco over 0.1 V by a few percent. With light, the runs take the light deck at the operating point
    of the trim code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trials = {}
    if trim is None:
        # the kept code's trim run stands for the trim point where the table asks for it
        trim, trials = find_trim(header, netlist, folder, jobs, TRIM_BAND in bands and TRIM_VTUNE in vtunes, light)
        if details is not None:
            details.update(trials=trials)
    points = [(band, vtune) for band in bands for vtune in vtunes]
    lines = kept_lines(header, netlist, folder, trim, trials, jobs) if light else None
    runs, simulated = band_runs(header, netlist, folder, points, trim, jobs, settled_trials(trials, trim),
                                tolerance=tolerance, lines=lines)
    if details is not None:
        details.update(trim=trim, runs=runs, simulated=simulated)
    return {band: {vtune: runs[(band, vtune)]["hz"] for vtune in vtunes} for band in bands}


def start_runs(header, netlist, folder, jobs=None, codes=START_CODES):
    """Starts with no kick, only 10 mV across the tank, at band 8 and 0.6 V: {code: (started, seconds, volts)}."""
    decks = {f"start{code}": vco_deck(header, netlist, TRIM_BAND, TRIM_VTUNE, code, stop=START_STOP, save_from=0,
                                      kick=START_KICK_A) for code in codes}
    folders = ngspice.run_decks(decks, folder, jobs)
    result = {}
    for code in codes:
        data = ngspice.read_table(folders[f"start{code}"] / "out.txt")
        try:
            result[code] = start_figures(data[:, 0], data[:, 1], data[:, 3])
        except VcoBenchError as error:
            raise VcoBenchError(f"start run at code {code}: {error}") from None
    return result


def end_bands(table, low=WINDOW[0], high=WINDOW[1]):
    """The band lowest at the low end of the window and the band highest at its high end, from table[band][vtune]."""
    if not table or any(low not in row or high not in row for row in table.values()):
        raise VcoBenchError(f"every band needs both {low} and {high} V")
    lowest = min(table, key=lambda band: table[band][low])
    highest = max(table, key=lambda band: table[band][high])
    return lowest, highest
