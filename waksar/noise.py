"""Input-referred noise of the comparator and the sampling network."""

# ngspice has no periodic noise analysis, and its devices are silent in transient. The figure is
# therefore an estimate from .noise at fixed operating points, scaled by times taken from a
# noiseless transient of the clocked comparator.

import math
from pathlib import Path

import numpy as np

from .ngspice import SimulationError, inline_project, run

# decks of the project tree that the bench runs from, which may be a patched copy
SAMPLING_DECK = Path("benches") / "noise_sampling.sp"
LATCH_DEVICES = ("Xsa_tail", "Xsa_in_p", "Xsa_in_n")
INPUT_STEP = 1e-3
SHARING_GAIN = 0.5
BAND = (1e3, 100e9)

COMPARATOR = Path("netlist") / "comparator_trimmed.spice"

# The trim sits at mid code with its half step on, as during the search. The preamp outputs and
# the latch are probed inside the shared netlist, so every bench sees the same wiring.
CIRCUIT = """.include {comparator}
VDD vdd 0 {{vdd}}
VREF vref_source 0 {{vref}}
Rvref vref_source vref 50
Xbias vref vbn vcm vdd 0 bias
Xtrimmed inp inn strobe vdd 0 0 0 0 0 vdd dec vbn vdd 0 comparator_trimmed
{inputs}
{strobe}
"""
OUTP = "xtrimmed.outp"
OUTN = "xtrimmed.outn"
CORE = "xtrimmed.xcomparator"

TRANSIENT = """* comparator timing and preamp gain at the decision
.include {header}
.include {netlist}
{circuit}
.ic v({core}.q)=0 v({core}.qb)={{vdd}}
.control
set num_threads=1
tran 10p 16n
meas tran t_release when v({core}.release)={half} rise=1
meas tran t_clock when v({core}.clock)={half} rise=1
let difference = v({outp}) - v({outn})
let common = (v({outp}) + v({outn}))/2
let inner = (v({core}.int_n) + v({core}.int_p))/2
meas tran difference_at_clock find difference when v({core}.clock)={half} rise=1
meas tran common_at_clock find common when v({core}.clock)={half} rise=1
echo "t_release = $&t_release"
echo "t_clock = $&t_clock"
echo "difference_at_clock = $&difference_at_clock"
echo "common_at_clock = $&common_at_clock"
wrdata {data} inner v({core}.latch_n) v({core}.latch_p) v({core}.clock)
.endc
.end
"""

PREAMP = """* preamp held released, small signal
.include {header}
.include {netlist}
{circuit}
.control
set num_threads=1
op
ac dec 20 {low} {high}
let gain = mag(v({outp}) - v({outn}))
wrdata {gain_data} gain
noise v({outp},{outn}) Vdifference dec 20 {low} {high}
setplot noise1
wrdata {noise_data} onoise_spectrum
.endc
.end
"""

LATCH = """* latch input pair at its integration operating point
.include {header}
.subckt latch_input int_n int_p outp outn clock vss
{devices}
.ends latch_input
Xpair int_n int_p outp outn clock 0 latch_input
Vclock clock 0 {{vdd}}
Vdifference difference 0 dc 0 ac 1
Vcommon common 0 {common}
Ep outp common difference 0 0.5
En outn common difference 0 -0.5
Vdrain_n int_n 0 {inner}
Vdrain_p int_p 0 {inner}
Hsense_n sense middle Vdrain_n 1
Hsense_p middle 0 Vdrain_p -1
.control
set num_threads=1
noise v(sense) Vdifference dec 20 {low} {high}
setplot noise1
wrdata {noise_data} inoise_spectrum
.endc
.end
"""

DIFFERENTIAL_INPUTS = """Vdifference difference 0 dc {vdiff} ac 1
Vcommon common 0 {{0.875*vref}}
Ep inp common difference 0 0.5
En inn common difference 0 -0.5"""

SOURCE_INPUTS = """Vinp source_p 0 {{0.875*vref + {vdiff}/2}}
Vinn source_n 0 {{0.875*vref - {vdiff}/2}}
Rsharep source_p inp 1k
Rsharen source_n inn 1k
Cdacp inp 0 9.5p
Cdacn inn 0 9.5p"""


def read_columns(path):
    """wrdata output as an array of (x, y) column pairs; fails on a missing or empty file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    return data


def integrate_density(frequency, density, weight=None):
    """rms of a noise density in V/sqrt(Hz), optionally weighted by a power transfer."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if weight is not None:
        power = power * weight
    if np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(power)) or np.any(power < 0):
        raise ValueError("noise density must be finite and on rising frequencies")
    return math.sqrt(np.trapezoid(power, frequency))


def integrator_weight(frequency, duration):
    """Power transfer of an average over a window, normalised to one at DC."""
    return np.sinc(np.asarray(frequency, dtype=float) * duration) ** 2


def settling_factor(time, tau):
    """Input-referred noise at time t over its settled value, for a first-order preamp released at 0.

    The output noise power builds as 1 - exp(-2t/tau) and the gain as 1 - exp(-t/tau).
    """
    if time <= 0 or tau <= 0:
        raise ValueError("time and time constant must be positive")
    x = time / tau
    return math.sqrt(-math.expm1(-2 * x)) / -math.expm1(-x)


def bandwidth_of(frequency, gain):
    """Low-frequency gain and the -3 dB frequency of a low-pass magnitude response."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    dc = gain[0]
    below = np.nonzero(gain < dc / math.sqrt(2))[0]
    if dc <= 0 or below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point inside the swept band")
    k = below[0]
    edge = np.interp(math.log(dc / math.sqrt(2)), [math.log(gain[k]), math.log(gain[k - 1])],
                     [math.log(frequency[k]), math.log(frequency[k - 1])])
    return dc, math.exp(edge)


def first_fall(time, wave, level, after):
    """First time after `after` at which wave falls through level."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    index = np.nonzero((time > after) & (wave < level))[0]
    if index.size == 0:
        raise SimulationError("latch did not regenerate inside the transient")
    k = index[0]
    return float(np.interp(level, [wave[k], wave[k - 1]], [time[k], time[k - 1]]))


def transient(folder, header, netlist, root, vdd, vdiff):
    name = "noise_transient_" + ("p" if vdiff > 0 else "n")
    data = folder / f"{name}.dat"
    circuit = CIRCUIT.format(comparator=root / COMPARATOR, inputs=SOURCE_INPUTS.format(vdiff=vdiff),
                             strobe="Vstrobe strobe 0 pulse(0 {vdd} 2n 100p 100p 15n 31.25n)")
    deck = folder / f"{name}.sp"
    deck.write_text(TRANSIENT.format(header=header, netlist=netlist, circuit=circuit, half=vdd / 2,
                                     data=data.name, core=CORE, outp=OUTP, outn=OUTN))
    figures = run(deck)
    for key in ("t_release", "t_clock", "difference_at_clock", "common_at_clock"):
        if key not in figures:
            raise SimulationError(f"{deck}: no {key}")
    waves = read_columns(data)
    time = waves[:, 0]
    inner, latch_n, latch_p = waves[:, 1], waves[:, 3], waves[:, 5]
    regenerate = min(first_fall(time, latch_n, 0.9 * vdd, figures["t_clock"]),
                     first_fall(time, latch_p, 0.9 * vdd, figures["t_clock"]))
    middle = (figures["t_clock"] + regenerate) / 2
    figures["integration"] = regenerate - figures["t_clock"]
    figures["inner_at_middle"] = float(np.interp(middle, time, inner))
    return figures


def preamp_noise(folder, header, netlist, root):
    gain_data, noise_data = folder / "noise_preamp_gain.dat", folder / "noise_preamp.dat"
    circuit = CIRCUIT.format(comparator=root / COMPARATOR, inputs=DIFFERENTIAL_INPUTS.format(vdiff=0),
                             strobe="Vstrobe strobe 0 {vdd}")
    deck = folder / "noise_preamp.sp"
    deck.write_text(PREAMP.format(header=header, netlist=netlist, circuit=circuit, low=BAND[0], high=BAND[1],
                                  gain_data=gain_data.name, noise_data=noise_data.name, outp=OUTP, outn=OUTN))
    run(deck)
    response = read_columns(gain_data)
    gain, edge = bandwidth_of(response[:, 0], response[:, 1])
    spectrum = read_columns(noise_data)
    output_rms = integrate_density(spectrum[:, 0], spectrum[:, 1])
    return gain, 1 / (2 * math.pi * edge), output_rms


def latch_devices(netlist):
    """Lines of the latch tail and input pair, taken from the comparator as simulated."""
    lines, inside = {}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "comparator"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] in LATCH_DEVICES:
            lines[words[0]] = line
    missing = [name for name in LATCH_DEVICES if name not in lines]
    if missing:
        raise SimulationError(f"comparator in {netlist} has no {', '.join(missing)}")
    return "\n".join(lines[name] for name in LATCH_DEVICES)


def latch_noise(folder, header, netlist, common, inner, duration):
    noise_data = folder / "noise_latch.dat"
    deck = folder / "noise_latch.sp"
    deck.write_text(LATCH.format(header=header, devices=latch_devices(netlist), common=common, inner=inner,
                                 low=BAND[0], high=BAND[1], noise_data=noise_data.name))
    run(deck)
    spectrum = read_columns(noise_data)
    return integrate_density(spectrum[:, 0], spectrum[:, 1], integrator_weight(spectrum[:, 0], duration))


def sampling_noise(folder, header, netlist, root):
    source = root / SAMPLING_DECK
    if not source.is_file():
        raise SimulationError(f"{source} is missing")
    title, _, body = source.read_text().partition("\n")
    deck = folder / SAMPLING_DECK.name
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{inline_project(body, root)}")
    figures = run(deck)
    if "sampling_input_mv" not in figures:
        raise SimulationError(f"{deck} printed no sampling_input_mv")
    return figures["sampling_input_mv"]


def resistor_is_noisy(folder, header, temperature):
    """kT/C of a poly resistor into 1 pF, against the expected value."""
    deck = folder / "noise_resistor.sp"
    deck.write_text(f"""* poly resistor noise
.include {header}
Vdrive drive 0 dc 0 ac 1
Xresistor drive node 0 sky130_fd_pr__res_high_po w=0.69 l=40
Cload node 0 1p
.control
noise v(node) Vdrive dec 20 1 100g
setplot noise2
echo "resistor_noise = $&onoise_total"
.endc
.end
""")
    measured = run(deck).get("resistor_noise", 0.0)
    expected = math.sqrt(1.380649e-23 * (temperature + 273.15) / 1e-12)
    return abs(measured / expected - 1) < 0.1


def measure(folder, header, netlist, root, vdd, temperature):
    """Input-referred noise and its parts, in mV, at the corner that the header sets."""
    if not resistor_is_noisy(folder, header, temperature):
        raise SimulationError("res_high_po shows no thermal noise in .noise")

    # decision time and gain reached then
    high = transient(folder, header, netlist, root, vdd, INPUT_STEP / 2)
    low = transient(folder, header, netlist, root, vdd, -INPUT_STEP / 2)
    decision_time = high["t_clock"] - high["t_release"]
    gain_at_decision = (high["difference_at_clock"] - low["difference_at_clock"]) / INPUT_STEP

    # preamp, settled and then scaled to the decision time
    settled_gain, tau, output_rms = preamp_noise(folder, header, netlist, root)
    preamp_rms = output_rms / settled_gain * settling_factor(decision_time, tau)

    # latch input pair over its integration window, through the preamp gain
    latch_rms = latch_noise(folder, header, netlist, high["common_at_clock"], high["inner_at_middle"],
                            high["integration"])
    latch_referred = latch_rms / gain_at_decision

    node_rms = math.hypot(preamp_rms, latch_referred)
    sampling_mv = sampling_noise(folder, header, netlist, root)
    input_mv = math.hypot(1e3 * node_rms / SHARING_GAIN, sampling_mv)

    figures = {
        "input_mv": input_mv,
        "comparator_node_mv": 1e3 * node_rms,
        "preamp_node_mv": 1e3 * preamp_rms,
        "latch_node_mv": 1e3 * latch_referred,
        "latch_input_mv": 1e3 * latch_rms,
        "preamp_gain_at_decision": gain_at_decision,
        "preamp_settled_gain": settled_gain,
        "decision_time_ns": 1e9 * decision_time,
        "preamp_tau_ns": 1e9 * tau,
        "decision_over_tau": decision_time / tau,
        "latch_integration_ns": 1e9 * high["integration"],
        "sampling_input_mv": sampling_mv,
    }
    return figures
