# ----------------------------------------------------------------------------
# jitter.py  stage transition jitter estimated from .noise
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from dunlin import measure, spice, stimulus, trim

TRANSITIONS = 16            # stage transitions per ring period
NOISE_START = 1e3
NOISE_STOP  = 1e10
POINTS      = 20            # per decade
NODE        = 1             # the held stage output, o1 and ob1
ADMITTANCE  = 1e9           # where the node's capacitance is read
BAND        = (3.05e3, 500e3)   # first bin of the model's record to the band edge
BOLTZMANN   = 1.380649e-23


class JitterError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

RING_PINS = " ".join([f"o{k}" for k in range(8)] + [f"ob{k}" for k in range(8)])


def bench_lines(header, netlist, vdd, vin, code, vt):
    """One half with the ring supply apart from vt, both held at the running vt."""
    trim1, trim0 = stimulus.code_levels(code, vdd)
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stimulus.CORE}"',
        f'.include "{trim.HALF_DECK}"',
        "",
        *stimulus.sources(vdd, f"{vin} ac 1", trim1=trim1, trim0=trim0, clocked=False),
        "",
        "* one half on the shared reference, which the other half's outputs load",
        "x_ref   p ref_y ref_y vdd 0 dunlin_bias_ref",
        f"x_core  inp vt ring_supply o0 {RING_PINS} range_l trim1 trim0 p vdd 0 dunlin_core",
        f"x_loads {RING_PINS} clk vdd 0 vtof_loads",
        "x_other p vdd 0 vtof_other",
        "",
        "* vt and the ring's supply held apart at the running vt, so that the",
        "* network's noise is read as a current into vt",
        f"vhold_vt vt 0 {vt}",
        f"vhold_ring ring_supply 0 {vt}",
    ]


def trip_deck(header, netlist, vdd, vin, code, vt):
    """DC sweep of every ring node tied together, for the stages' trip point."""
    lines = ["ring stage trip point"] + bench_lines(header, netlist, vdd, vin, code, vt)
    lines += ["", "* every ring node on one source"]
    lines += [f"vtie_{node} {node} trip 0" for node in RING_PINS.split()]
    lines += [
        "vtrip trip 0 0",
        "",
        ".control",
        "set num_threads=1",
        f"dc vtrip 0 {vt:.4f} 2m",
        "meas dc trip_v when i(vtrip)=0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, vdd, vin, code, vt, trip):
    """Noise currents into the held stage output and into vt, and the node admittances."""
    lines = ["ring stage noise at the trip point"] + bench_lines(header, netlist, vdd, vin, code, vt)
    lines += ["", "* ring nodes held at the trip point"]
    lines += [f"vhold_{node} {node} 0 {trip:.6f}" for node in RING_PINS.split()]
    lines += [
        "",
        "* noiseless current sensors",
        f"hstage stage 0 vhold_o{NODE} 1",
        "hnetwork network 0 vhold_vt 1",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        f"noise v(stage) vinp dec {POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1",
        "write stage_noise.raw onoise_spectrum",
        f"noise v(network) vinp dec {POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
        "setplot noise3",
        "write network_noise.raw all",
        f"ac dec {POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "let input_g = mag(i(vhold_vt))",
        "wrdata input_g.txt input_g",
        "alter vinp acmag=0",
        f"alter vhold_o{NODE} acmag=1",
        f"ac dec {POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        f"let node_c = -imag(i(vhold_o{NODE})) / (2 * pi * frequency)",
        "wrdata node_c.txt node_c",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def read_wrdata_complex(path):
    """Frequency and the real part of a one-vector wrdata table of an ac plot."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise JitterError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if len(values) not in (2, 3):
            raise JitterError(f"{path}:{number}: {len(values)} fields")
        rows.append(values[:2])
    if len(rows) < 2:
        raise JitterError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: non-finite value")
    return data[:, 0], data[:, 1]


def band_density(frequency, density, band=BAND):
    """One-sided noise density that carries the same power over the band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise JitterError("noise analysis has fewer than two points in the band")
    power = np.trapezoid(density[inside] ** 2, frequency[inside])
    return np.sqrt(power / (frequency[inside][-1] - frequency[inside][0]))


def stage_slope(table, start, stop, half="xh"):
    """Mean slope of o0 at the crossings of o0 and ob0, in V/s."""
    time = table["time"]
    output = table[f"v({half}.o0)"]
    difference = output - table[f"v({half}.ob0)"]
    slopes = []
    for edge in ("rise", "fall"):
        for crossing in measure.crossings(time, difference, 0.0, edge):
            if not start <= crossing <= stop:
                continue
            index = np.searchsorted(time, crossing)
            if index < 2 or index + 1 >= len(time):
                continue
            slopes.append(abs(np.gradient(output[index - 2:index + 2], time[index - 2:index + 2])).mean())
    if len(slopes) < 4:
        raise JitterError(f"{len(slopes)} ring edges between {start:.4g} s and {stop:.4g} s")
    return float(np.mean(slopes))


def estimate(workdir, header, netlist, vdd, temp, vin, code, vt, frequency, gain, slope):
    """Rms timing error of one stage transition, and its parts.

    frequency is the ring's at vin, gain its df/dv there and slope the stage
    output's slope at its crossing, all from the half's transient. Each noise
    is taken as white at the level that carries its power over the band, so
    that the random walk of the transition times gives the band its noise.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # trip point with vt held at its running value
    deck = workdir / "trip.sp"
    deck.write_text(trip_deck(header, netlist, vdd, vin, code, vt))
    figures = spice.read_figures(spice.run_ngspice(deck))
    if "trip_v" not in figures:
        raise JitterError("no trip point found")
    trip = figures["trip_v"]

    deck = workdir / "noise.sp"
    deck.write_text(noise_deck(header, netlist, vdd, vin, code, vt, trip))
    spice.run_ngspice(deck)
    stage = spice.read_raw(workdir / "stage_noise.raw", names=["frequency", "onoise_spectrum"])
    network = spice.read_raw(workdir / "network_noise.raw", names=["frequency", "onoise_spectrum"])
    _, input_g = read_wrdata_complex(workdir / "input_g.txt")
    admittance_f, node_c = read_wrdata_complex(workdir / "node_c.txt")

    # one transition's time, t_d = 1 / (16 f)
    window = 1 / (TRANSITIONS * frequency)

    # stage: noise charge over one transition against the charging current
    capacitance = float(np.interp(np.log(ADMITTANCE), np.log(admittance_f), node_c))
    if not 0 < capacitance < 1e-12:
        raise JitterError(f"ring node capacitance of {capacitance:.3g} F is not plausible")
    stage_current = band_density(stage["frequency"], stage["onoise_spectrum"])
    stage_jitter = stage_current * np.sqrt(window / 2) / (capacitance * slope)

    # network: its current noise at vt, referred to the input, moves f
    conductance = float(input_g[0])
    if not conductance > 0:
        raise JitterError("the input reaches vt with no conductance")
    network_current = band_density(network["frequency"], network["onoise_spectrum"])
    network_jitter = gain / frequency * network_current / conductance * np.sqrt(window / 2)

    # The tuning network's resistors must make at least the thermal noise of
    # the input path's own conductance, 4kT G, or the models have silenced them.
    reference = np.argmin(abs(network["frequency"] - 1e6))
    resistors = [name for name in network if name.startswith("onoise_r.x_core.x_tune.")
                 and name.endswith("_thermal")]
    resistor_power = sum(network[name][reference] ** 2 for name in resistors)
    thermal = 4 * BOLTZMANN * (temp + 273.15) * conductance
    if not resistors or resistor_power < thermal:
        raise JitterError(
            f"the tuning network's resistors make {np.sqrt(resistor_power) * 1e12:.3g} pA/rtHz "
            f"at vt at 1 MHz from {len(resistors)} thermal sources, under the "
            f"{np.sqrt(thermal) * 1e12:.3g} pA/rtHz of the input path's 4kTG")

    return {
        "jitter_ps_rms":        np.hypot(stage_jitter, network_jitter) * 1e12,
        "jitter_stage_ps":      stage_jitter * 1e12,
        "jitter_network_ps":    network_jitter * 1e12,
        "trip_v":               trip,
        "node_ff":              capacitance * 1e15,
        "slope_v_per_ns":       slope * 1e-9,
        "network_pa_rthz":      network_current * 1e12,
        "stage_pa_rthz":        stage_current * 1e12,
        "resistor_noise_ratio": resistor_power / thermal,
    }
