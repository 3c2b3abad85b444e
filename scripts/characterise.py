"""Ring tuning curves and stage jitter from transistor runs"""
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sample_check import DumpError, read_vcd  # noqa: E402

FULL_SCALE = 0.2
COMMON_MODE = 0.6
TAPS = 7
STATES = 14
SETTLE_S = 0.1e-6
RUN_S = 0.27e-6
MIN_KINDS = 7

# Tuning-curve inputs, in fractions of full scale
LEVELS = (-1.0, -0.6, -0.2, 0.2, 0.6, 1.0)

# Tap crossing against CK at which a latch's decision flips, rising and falling taps, in s
# (make sampler, schematic, bisection at tt, ss and ff)
SAMPLER_DELAYS = {
    "tt": (165e-12, 51e-12),
    "ss": (251e-12, 94e-12),
    "ff": (132e-12, 37e-12),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class CharacterisationError(Exception):
    pass


def signoff_paths():
    """Header, netlist and work folder that signoff hands to a command bench"""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"not run by signoff: {', '.join(missing)} unset")
    return tuple(os.environ[name] for name in names)


def run_ngspice(deck_text, name, folder, root):
    """Run one batch deck in folder and return its log, failing on any ngspice error"""
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICEINIT.format(root=root))
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    print(f"characterise: ngspice {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise CharacterisationError(f"ngspice {name} failed, see {log}")
    return text


def analysis_seconds(log_text):
    """Sum of ngspice's own analysis CPU time in a log"""
    total = 0.0
    for line in log_text.splitlines():
        if line.strip().startswith("Total analysis time"):
            total += float(line.split("=")[1])
    return total


def level_deck(header, netlist, root, inputs, run_s=RUN_S):
    """Front end and rings at each differential input, each its own transient from the active operating point"""
    lines = [
        "* ring tuning at DC inputs",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/core_harness.sp",
        "",
        "* taps held in alternate states so that each ring starts at once",
        ".ic v(tp0)=0 v(tp1)={vdd} v(tp2)=0 v(tp3)={vdd} v(tp4)=0 v(tp5)={vdd} v(tp6)={vdd}",
        ".ic v(tn0)=0 v(tn1)={vdd} v(tn2)=0 v(tn3)={vdd} v(tn4)=0 v(tn5)={vdd} v(tn6)={vdd}",
        "vpd pd_source 0 0",
        f"vinp inp_source 0 dc {COMMON_MODE}",
        f"vinn inn_source 0 dc {COMMON_MODE}",
        "",
        ".control",
        "save v(tp0)",
    ]
    taps = " ".join(f"dt{ring}{k}" for ring in "pn" for k in range(TAPS))
    for index, vid in enumerate(inputs):
        lines += [
            f"alter vinp dc = {COMMON_MODE + vid / 2:.6f}",
            f"alter vinn dc = {COMMON_MODE - vid / 2:.6f}",
            f"tran 100p {run_s:.3e}",
            f"eprvcd {taps} > level{index}.vcd",
        ]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_edges(changes):
    """Per ring, a list of edge-time lists, one for each tap and direction"""
    edges = {}
    for ring in "pn":
        kinds = []
        for k in range(TAPS):
            name = f"dt{ring}{k}"
            if name not in changes:
                raise DumpError(f"no wire {name} in the dump")
            history = changes[name]
            for direction in (0, 1):
                kinds.append([time for time, value in history[1:] if value == direction])
        edges[ring] = kinds
    return edges


def ring_frequency(kinds, start_ps):
    """Mean frequency in Hz over whole periods after start_ps, from the taps and directions that hold one

    A window of under two periods holds a whole period of only some of the 14 kinds of
    edge, so at least MIN_KINDS of them must have one.
    """
    frequencies = []
    for times in kinds:
        inside = [t for t in times if t >= start_ps]
        if len(inside) >= 2:
            frequencies.append((len(inside) - 1) / ((inside[-1] - inside[0]) * 1e-12))
    if len(frequencies) < MIN_KINDS:
        raise DumpError(f"only {len(frequencies)} tap edges of 14 hold a whole period after {start_ps * 1e-6:.3f} us")
    return float(np.mean(frequencies))


def level_frequencies(folder, count, start_s=SETTLE_S):
    """Frequency of ring P and ring N at each level of a level deck's run"""
    result = []
    for index in range(count):
        changes, _ = read_vcd(os.path.join(folder, f"level{index}.vcd"))
        edges = tap_edges(changes)
        result.append((ring_frequency(edges["p"], start_s * 1e12), ring_frequency(edges["n"], start_s * 1e12)))
    return result


def fit_cubic(inputs, frequencies):
    """Coefficients c0..c3 of f in Hz against the differential input in V, and the worst residual"""
    x = np.asarray(inputs, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if x.size != f.size or x.size < 4 or not np.all(np.isfinite(f)):
        raise CharacterisationError(f"a cubic needs four finite points or more, got {x.size}")
    coefficients = np.polynomial.polynomial.polyfit(x, f, 3)
    residual = float(np.max(np.abs(np.polynomial.polynomial.polyval(x, coefficients) - f)))
    return coefficients, residual


def noise_deck(header, netlist, root, low_hz=5e6, high_hz=20e6):
    """Thermal current noise of each ring source at zero input, from .noise of the front end and replica"""
    lines = [
        "* ring source current noise",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/build/replica/mkp_ring_sources.sp",
        "vdd vdd 0 {vdd}",
        "vpd pd 0 0",
        "iref refgate 0 10u",
        "xmrd refgate refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xmrs ibias refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vip sourcep 0 dc {COMMON_MODE} ac 1",
        f"vin sourcen 0 dc {COMMON_MODE}",
        "rip sourcep inp 10k noisy=0",
        "rin sourcen inn 10k noisy=0",
        "xbias vdd 0 ibias pd pbp pbn nbp nbn mkp_bias",
        "xgm vdd 0 inp inn sp sn xp xn pbp pbn nbp nbn mkp_gm",
        "xmir vdd 0 sp sn xp xn pd mkp_mirror",
        "",
        "* ring P's sources on XN, rails held at mid-ramp levels",
        "xring vdd 0 xn senselow sensehigh mkp_ring_sources",
        "vlow senselow 0 0.8",
        "vhigh highrail sensehigh 0",
        "vhighrail highrail 0 {vdd-0.5}",
        "",
        "* source currents, 1 V per uA",
        "bnsource nout 0 v = 1e6*i(vlow)",
        "bpsource pout 0 v = 1e6*i(vhigh)",
        "",
        ".control",
        "op",
        "let inmos = -1e6*i(vlow)",
        "let ipmos = -1e6*i(vhigh)",
        'echo "source_currents_ua = $&inmos $&ipmos"',
        f"noise v(nout) vip lin 16 {low_hz:.3e} {high_hz:.3e} 1",
        "setplot noise1",
        "let density = mean(onoise_spectrum)",
        'echo "nsource_density_ua = $&density"',
        "setplot const",
        f"noise v(pout) vip lin 16 {low_hz:.3e} {high_hz:.3e} 1",
        "setplot noise3",
        "let density = mean(onoise_spectrum)",
        'echo "psource_density_ua = $&density"',
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figure(log_text, name, count=1):
    """Numbers printed as 'name = a b ...' in a log"""
    for line in log_text.splitlines():
        if line.strip().startswith(name + " ="):
            words = line.split("=", 1)[1].split()
            try:
                values = [float(word) for word in words[:count]]
            except ValueError:
                raise CharacterisationError(f"unparsed figure line {line!r}") from None
            if len(values) == count and all(math.isfinite(value) for value in values):
                return values
            raise CharacterisationError(f"figure line {line!r} holds {len(values)} finite values, not {count}")
    raise CharacterisationError(f"no figure {name} in the log")


def stage_jitter(currents_ua, densities_ua, frequency_hz):
    """Timing jitter of one stage in seconds, from the thermal noise of the ramp sources

    A ramp driven by a current I with white noise of one-sided density S for a stage delay T
    ends late by the charge error over I, whose variance is S·T/2. Falling ramps take the
    nfet source and rising ramps the pfet source, so the two variances are averaged.
    """
    stage_delay = 1.0 / (STATES * frequency_hz)
    variances = []
    for current, density in zip(currents_ua, densities_ua):
        if current <= 0 or density < 0:
            raise CharacterisationError(f"source current {current} uA or density {density} uA/rtHz is not physical")
        variances.append(density**2 * stage_delay / 2 / current**2)
    return math.sqrt(sum(variances) / len(variances))


def sampler_delays():
    """Rising and falling decision delays of the sampler at signoff's process corner"""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in SAMPLER_DELAYS:
        raise CharacterisationError(f"no sampler delays for process {process!r}")
    return SAMPLER_DELAYS[process]


def characterise_corner(folder, header, netlist, root, tag, extra_inputs=()):
    """Both rings' cubic tuning curves at LEVELS, their worst residual and the stage jitter

    Extra inputs run in the same deck after the levels, as level files numbered on from them.
    """
    inputs = [level * FULL_SCALE for level in LEVELS]
    log = run_ngspice(level_deck(header, netlist, root, inputs + list(extra_inputs)), "levels", folder, root)
    seconds = analysis_seconds(log)
    frequencies = level_frequencies(folder, len(inputs))
    for vid, (ring_p, ring_n) in zip(inputs, frequencies):
        print(f"{tag}: {vid * 1e3:+7.1f} mV  ring P {ring_p / 1e6:8.4f} MHz  ring N {ring_n / 1e6:8.4f} MHz")
    curve_p, residual_p = fit_cubic(inputs, [pair[0] for pair in frequencies])
    curve_n, residual_n = fit_cubic(inputs, [pair[1] for pair in frequencies])

    # Stage jitter at the centre frequency, an estimate from .noise
    log = run_ngspice(noise_deck(header, netlist, root), "source_noise", folder, root)
    seconds += analysis_seconds(log)
    currents = read_figure(log, "source_currents_ua", 2)
    densities = [read_figure(log, name)[0] for name in ("nsource_density_ua", "psource_density_ua")]
    jitter = stage_jitter(currents, densities, (curve_p[0] + curve_n[0]) / 2)
    print(f"{tag}: ring sources {currents[0]:.2f} and {currents[1]:.2f} uA, thermal noise "
          f"{densities[0] * 1e6:.3f} and {densities[1] * 1e6:.3f} pA/rtHz")
    return {
        "frequencies": frequencies,
        "curve_p": curve_p,
        "curve_n": curve_n,
        "residual": max(residual_p, residual_n),
        "jitter": jitter,
        "seconds": seconds,
    }
