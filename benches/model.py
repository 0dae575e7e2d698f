"""Real-number model of the loop, with its parameters from block simulations at the run's corner."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

import loop
import measure
import netlist

ROOT = loop.ROOT
BenchError = loop.BenchError
DIVIDE = 8
TABLE_POINTS = 13
TUNING_RELTOL = 1e-3
PFD_PHASE = 300e-12
PFD_SMALL_PHASE = 30e-12
PRESET_FRACTION = loop.PRESET_FRACTION
CYCLES = loop.CYCLES
ENABLE_AT = 2e-9
LOCK_RUN = 4e-6
MODEL_SOURCES = [os.path.join(ROOT, "model", "pll_model.sv"), os.path.join(ROOT, "model", "model_top.sv")]

# the nets that drive the starving legs' gates; the response is read there, so a filter placed
# between the bias diodes and the legs must move these names to its far side
LEG_GATES = {"pgate": "xvco.pgate", "ngate": "xvco.ngate"}
VI_SWEEP = "dec 40 10k 2g"
INJECTION = 5e-6
# the ring's frequency still drifts by about 0.1% a period after 2 ns, but the injected runs
# drift with the baseline, so their frequency steps hold to 0.3% from the first period on
SENSITIVITY_STOP = 6e-9
SENSITIVITY_SETTLE = 2e-9
VI_FORMS = ((1, 2), (1, 3), (2, 3))
VI_FIT_TOLERANCE = 0.01
VI_KEYS = ("vi_b1", "vi_b2", "vi_a1", "vi_a2", "vi_a3")


def block_deck(settings, title, body):
    return "\n".join([title, f".include {settings['header']}", f".include {settings['netlist']}", body, ".end", ""])


def supplies():
    return """
vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0
vbias_supply vdd_bias 0 {vdd}
"""


def vco_circuit(enable="{vdd}", ibias="10u", vctrl="dc 0"):
    """The VCO, its amplifier and the divider as the top level wires them, vctrl from a source named vctrl."""
    return f"""
* bias from a copy of the pump's diode group
ibias vdd_bias nbias {ibias}
rbias vdd_bias nbias 1meg
xmn_bias1 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias2 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias3 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias4 nbias nbias vss vss sg13_lv_nmos w=10u l=8u
xmn_bias5 nbias nbias vss vss sg13_lv_nmos w=10u l=8u

vctrl vctrl 0 {vctrl}
vband band_src 0 {{band*vdd}}
rband band_src band 200
venable enable_src 0 {enable}
renable enable_src enable 200

xvco drive sense band enable nbias clk_out tap vdd vdd vss vco
xamp vctrl sense drive nbias vdd vss vco_amp
xdiv tap enable fb early late vdd vss divider
cload clk_out vss 50f

* the top level's wire loads
cw_vctrl vctrl vss 20f
cw_nbias nbias vss 15f
cw_drive drive vss 4f
cw_sense sense vss 4f
cw_tap tap vss 6f
cw_fb fb vss 12f
"""


def ring_start():
    return """.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0 v(xvco.ring4)={vdd} v(xvco.ring5)=0
.ic v(xdiv.q0)=0 v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0
"""


def fresh(path):
    """Remove an earlier copy of a file that ngspice appends to."""
    if os.path.exists(path):
        os.remove(path)
    return path


def read_blocks(path, columns):
    """Tables that ngspice appended to one wrdata file, one for each analysis."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    blocks = []
    for words in lines:
        if words == columns:
            blocks.append([])
        elif not blocks:
            raise BenchError(f"{path}: data before a header line")
        else:
            try:
                blocks[-1].append([float(word) for word in words])
            except ValueError as error:
                raise BenchError(f"{path}: unreadable value ({error})") from error
    tables = []
    for rows in blocks:
        data = np.array(rows)
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns):
            raise BenchError(f"{path}: a table with rows of unequal length or fewer than two rows")
        tables.append({name: data[:, index] for index, name in enumerate(columns)})
    return tables


# tuning curve

def tuning_curve(settings, volts):
    """clk_out frequency at each vctrl, with the divider and the clk_out load, vctrl held."""
    target = settings["target"]
    assignments = "\n".join(f"let points[{index}] = {value:.6f}" for index, value in enumerate(volts))
    last = len(volts) - 1
    body = supplies() + vco_circuit() + f"""
{ring_start()}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save clk_out

* from vdd down; each run lasts six and a half periods of the frequency that the last two runs point to,
* or of 0.6 of the last run's when the curve falls faster, with a largest step of a fiftieth of that period
* (20 to 80 ps). A run with fewer than five rising edges is repeated, long enough for the edges it saw.
* The fiftieth keeps the lock vctrl within 1.2 mV, the phase margin within 0.07 deg and the gain margin
* within 0.08 dB of a hundredth at tt and ff_hot in band 0.
let points = vector({len(volts)})
{assignments}
let index = {last}
let span = {0.4e-9 + 6.5 / target:.4e}
let largest = 20e-12
let tries = 0
let half = {settings['vdd'] / 2:.6f}
let frequency = 0
let previous = 0
let estimate = 0
let first = 0
let final = 0
while index >= 0
  let value = points[index]
  alter vctrl dc = $&value
  tran 2p $&span 0 $&largest
  let above = v(clk_out) gt half
  let samples = length(above)
  let rises = mean((above[1,samples-1] - above[0,samples-2]) gt 0.5)*(samples - 1)
  if rises < 5
    let tries = tries + 1
    let span = 0.4e-9 + (span - 0.4e-9)*6.5/(rises + 0.5)
    if tries > 3
      echo "error: fewer than five clk_out edges at vctrl = $&value"
      let index = -1
    end
  else
    wrdata tuning.txt v(clk_out)
    let last_rise = floor(rises + 0.5)
    meas tran first when v(clk_out)=$&half rise=2
    meas tran final when v(clk_out)=$&half rise=$&last_rise
    let frequency = (last_rise - 2)/(final - first)
    let estimate = 2*frequency - previous
    if previous = 0
      let estimate = 0.6*frequency
    end
    if estimate < 0.6*frequency
      let estimate = 0.6*frequency
    end
    let previous = frequency
    let span = 0.4e-9 + 6.5/estimate
    let largest = 0.02/estimate
    if largest < 20e-12
      let largest = 20e-12
    end
    if largest > 80e-12
      let largest = 80e-12
    end
    let tries = 0
    let index = index - 1
  end
end
.endc
"""
    # the loop bench's tolerance, which halves the time points of these runs
    body = f".option reltol={TUNING_RELTOL:g}\n" + body
    fresh(os.path.join(settings["dir"], "tuning.txt"))
    cpu = loop.run_ngspice(settings, "tuning", block_deck(settings, "vco tuning curve with its loads", body))
    path = os.path.join(settings["dir"], "tuning.txt")
    tables = read_blocks(path, ["time", "v(clk_out)"])
    if len(tables) != len(volts):
        raise BenchError(f"{path}: {len(tables)} runs for {len(volts)} vctrl points")
    frequencies = []
    for table in reversed(tables):
        edges = measure.rising_edges(table["time"], table["v(clk_out)"], settings["vdd"] / 2)
        # the first period leaves the ring's initial state out
        if edges.size < 5:
            raise BenchError("a tuning run has fewer than five clk_out edges")
        frequencies.append((edges.size - 2) / (edges[-1] - edges[1]))
    return np.array(frequencies), cpu


# pump currents

def track_circuit(vctrl):
    """The VCO and its amplifier at the pump's vctrl, whose track output sinks the pump's tracking current."""
    return f"""
venable_vco vco_on 0 {{vdd}}
xvco drive sense band vco_on nbias clk_vco tap_vco track_vco vdd vss vco
xamp {vctrl} sense drive nbias vdd vss vco_amp
vtrack track_vco track 0
cw_drive drive vss 4f
cw_sense sense vss 4f
"""


def pump_currents(settings, vctrl_stop, points):
    """Up and down output currents with vctrl held, each direction on alone, and the VCO's tracking current."""
    body = supplies() + f"""
.param upstate = 1
ibias vdd_bias ibias 10u
rbias vdd_bias ibias 1meg
vband band 0 {{band*vdd}}

* one direction held on, the other steered to dummy
vup up 0 {{upstate*vdd}}
vupb upb 0 {{(1-upstate)*vdd}}
vdn dn 0 {{(1-upstate)*vdd}}
vdnb dnb 0 {{upstate*vdd}}

vctrl out 0 0.6
xpump up upb dn dnb band ibias nbias out dummy track vdd vss charge_pump
xbuffer out dummy dummy nbias vdd vss pump_buffer
""" + track_circuit("out") + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save vctrl#branch vtrack#branch
alterparam upstate = 1
reset
dc vctrl 0 {vctrl_stop:.6f} {vctrl_stop / (points - 1):.6e}
wrdata pump.txt i(vctrl) i(vtrack)
alterparam upstate = 0
reset
dc vctrl 0 {vctrl_stop:.6f} {vctrl_stop / (points - 1):.6e}
wrdata pump.txt i(vctrl) i(vtrack)
.endc
"""
    fresh(os.path.join(settings["dir"], "pump.txt"))
    cpu = loop.run_ngspice(settings, "pump", block_deck(settings, "charge pump currents with vctrl held", body))
    path = os.path.join(settings["dir"], "pump.txt")
    tables = read_blocks(path, ["v-sweep", "i(vctrl)", "i(vtrack)"])
    if len(tables) != 2 or any(table["v-sweep"].size != points for table in tables):
        raise BenchError(f"{path}: expected two sweeps of {points} points")
    volts = tables[0]["v-sweep"]
    return volts, tables[0]["i(vctrl)"], -tables[1]["i(vctrl)"], -tables[0]["i(vtrack)"], cpu


# loop filter

def fit_filter(frequency, admittance):
    """R, C1 and C2 of a series R and C1 with a shunt C2, and a shunt conductance G (leakage, 24 nS
    at ff_hot), from the admittance at each frequency.

    Y (1 + s R C1) = G + s (G R C1 + C1 + C2) + s^2 R C1 C2 is linear in G, G R C1 + C1 + C2,
    R C1 C2 and R C1, solved by least squares with each frequency weighted by 1/|Y|.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 5 or frequency.shape != admittance.shape:
        raise BenchError("the filter fit needs five or more frequencies, each with its admittance")
    if not np.all(np.isfinite(admittance)) or np.any(admittance == 0) or np.any(frequency <= 0):
        raise BenchError("the filter's admittance is zero or not finite")
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(admittance)
    matrix = np.stack([np.ones_like(s), s, s * s, -admittance * s], axis=1) * weight[:, None]
    rhs = admittance * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    # columns scaled to unit length, because the unknowns span twenty decades
    scale = np.linalg.norm(stacked, axis=0)
    solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    conductance, first, product, tau = solution / scale
    total = first - conductance * tau
    if tau <= 0 or total <= 0 or product < 0:
        raise BenchError(f"the filter fit gave R C1 = {tau:.4g} s, C1 + C2 = {total:.4g} F, R C1 C2 = {product:.4g}")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0:
        raise BenchError(f"the filter fit gave C1 = {c1:.4g} F")
    r = tau / c1
    # the switches' leak must stay far below the zero's conductance, or the network is not this filter
    if not -1e-6 <= conductance * r <= 0.01:
        raise BenchError(f"the filter fit gave a shunt conductance of {conductance:.4g} S against R = {r:.4g} ohm")
    residual = np.abs(filter_admittance(frequency, r, c1, c2, conductance) / admittance - 1)
    if np.max(residual) > 0.05:
        raise BenchError(f"the filter's admittance departs {np.max(residual) * 100:.1f}% from the fitted R, C1, C2")
    return r, c1, c2, conductance


def filter_admittance(frequency, r, c1, c2, conductance=0.0):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return conductance + s * c2 + 1 / (r + 1 / (s * c1))


def filter_values(settings, vctrl):
    body = supplies() + f"""
vctrl vctrl 0 dc {vctrl:.6f} ac 1
venable enable 0 {{vdd}}
xfilter vctrl enable vdd vss loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vctrl#branch
ac dec 10 1e4 1e9
let conductance = -real(i(vctrl))
let susceptance = -imag(i(vctrl))
wrdata filter.txt conductance susceptance
.endc
"""
    cpu = loop.run_ngspice(settings, "filter", block_deck(settings, "loop filter admittance", body))
    table = measure.read_table(os.path.join(settings["dir"], "filter.txt"),
                               ["frequency", "conductance", "susceptance"])
    r, c1, c2, conductance = fit_filter(table["frequency"], table["conductance"] + 1j * table["susceptance"])
    return r, c1, c2, conductance, cpu


# v-to-i response

def gate_response(settings, vctrl):
    """vctrl to each leg gate, small signal about vctrl, as (frequency, {gate: complex transfer})."""
    gates = list(LEG_GATES.values())
    columns = [f"{name}_{part}" for name in LEG_GATES for part in ("real", "imag")]
    lets = "\n".join(f"let {name}_real = real(v({net}))\nlet {name}_imag = imag(v({net}))"
                     for name, net in LEG_GATES.items())
    body = supplies() + vco_circuit(vctrl=f"dc {vctrl:.6f} ac 1") + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(gates)}
op
print {' '.join(f'v({net})' for net in gates)}
ac {VI_SWEEP}
{lets}
wrdata vi_response.txt {' '.join(columns)}
.endc
"""
    cpu = loop.run_ngspice(settings, "vi_response", block_deck(settings, "vco v-to-i response to the leg gates", body))
    table = measure.read_table(os.path.join(settings["dir"], "vi_response.txt"), ["frequency"] + columns)
    transfers = {name: table[name + "_real"] + 1j * table[name + "_imag"] for name in LEG_GATES}
    return table["frequency"], transfers, cpu


def gate_sensitivities(settings, vctrl):
    """df/dV of clk_out at each leg gate, from a current pushed into each gate in turn, vctrl held.

    Pushing into pgate moves ngate too, because ngate is mirrored from pgate, so the two
    sensitivities come from solving the two runs together.
    """
    nets = list(LEG_GATES.values())
    sources = "\n* current into each leg gate, one run at a time\n" + \
        "\n".join(f"iinj_{name} vss {net} dc 0" for name, net in LEG_GATES.items()) + "\n"
    names = list(LEG_GATES)
    runs = [""]
    for index, name in enumerate(names):
        off = f"alter iinj_{names[index - 1]} dc = 0\n" if index else ""
        runs.append(off + f"alter iinj_{name} dc = {INJECTION:g}")
    transients = "\n".join(f"{alter}\ntran 2p {SENSITIVITY_STOP:.3e} 0 10p\n"
                           f"wrdata sensitivity.txt v(clk_out) {' '.join(f'v({net})' for net in nets)}"
                           for alter in runs)
    body = supplies() + vco_circuit(vctrl=f"dc {vctrl:.6f}") + sources + f"""
{ring_start()}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save clk_out {' '.join(nets)}
{transients}
.endc
"""
    body = f".option reltol={TUNING_RELTOL:g}\n" + body
    path = fresh(os.path.join(settings["dir"], "sensitivity.txt"))
    cpu = loop.run_ngspice(settings, "sensitivity", block_deck(settings, "vco leg gate sensitivities", body))
    tables = read_blocks(path, ["time", "v(clk_out)"] + [f"v({net})" for net in nets])
    if len(tables) != len(runs):
        raise BenchError(f"{path}: {len(tables)} runs for {len(runs)}")
    points = [window_point(settings, table, nets) for table in tables]
    base_frequency, base_levels = points[0]
    shifts = np.array([np.subtract(levels, base_levels) for _, levels in points[1:]])
    steps = np.array([frequency - base_frequency for frequency, _ in points[1:]])
    if abs(np.linalg.det(shifts)) < 1e-12:
        raise BenchError("the injected gates did not move independently")
    sensitivity = np.linalg.solve(shifts, steps)
    moves = {injected: dict(zip(names, row)) for injected, row in zip(names, shifts)}
    return dict(zip(names, sensitivity)), moves, cpu


def window_point(settings, table, nets):
    """clk_out frequency over whole periods after the settling time, and each gate's mean over those periods."""
    time = table["time"]
    edges = measure.rising_edges(time, table["v(clk_out)"], settings["vdd"] / 2)
    edges = edges[edges >= SENSITIVITY_SETTLE]
    if edges.size < 4:
        raise BenchError("a sensitivity run has fewer than four clk_out edges after settling")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    inside = (time > edges[0]) & (time < edges[-1])
    points = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    means = []
    for net in nets:
        samples = np.interp(points, time, table[f"v({net})"])
        means.append(float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (edges[-1] - edges[0])))
    return frequency, means


def combine_gates(transfers, sensitivities):
    """One response from vctrl to frequency, each gate's own response weighted by its share of Kvco.

    H = (wp Hp + wn Hn)/(wp + wn), with Hp and Hn each normalised to its value at the lowest
    frequency, and w = df/dV at the gate times dV/dvctrl of that gate at that frequency.
    """
    weights = {}
    normalised = {}
    for name, transfer in transfers.items():
        transfer = np.asarray(transfer, dtype=complex)
        if transfer.size < 2 or not np.all(np.isfinite(transfer)):
            raise BenchError(f"the {name} response has fewer than two points or a value that is not finite")
        first = transfer[0]
        if first.real == 0 or abs(first.imag) > 0.01 * abs(first.real):
            raise BenchError(f"the {name} response is not flat at its lowest frequency ({first:.4g})")
        normalised[name] = transfer / first
        weights[name] = float(sensitivities[name] * first.real)
    total = sum(weights.values())
    if total <= 0:
        raise BenchError("the leg gates' weights give a frequency that does not rise with vctrl")
    response = sum(weights[name] * normalised[name] for name in transfers) / total
    return response, weights


def response_at(frequency, response, omega):
    """H at omega in rad/s, interpolated on log frequency."""
    magnitude, phase = response_polar(frequency, response, omega)
    return magnitude * np.exp(1j * phase)


def response_polar(frequency, response, omega):
    """|H| and its unwrapped phase at omega in rad/s, each interpolated linearly on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    wanted = np.asarray(omega, dtype=float) / (2 * np.pi)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the V-to-I response needs two or more points in increasing frequency")
    if np.any(wanted < frequency[0] * (1 - 1e-9)) or np.any(wanted > frequency[-1] * (1 + 1e-9)):
        raise BenchError(f"{np.min(wanted) / 1e6:.4g} to {np.max(wanted) / 1e6:.4g} MHz lies outside the measured "
                         f"V-to-I response ({frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz)")
    position = np.log(frequency)
    where = np.log(np.clip(wanted, frequency[0], frequency[-1]))
    magnitude = np.exp(np.interp(where, position, np.log(np.abs(response))))
    phase = np.interp(where, position, np.unwrap(np.angle(response)))
    return magnitude, phase


def loop_margins(icp, kvco, r, c1, c2, divide, delay, frequency, response):
    """Margins of L(jw) H(jw), H measured at the given frequencies and interpolated between them.

    The phase is taken without wrapping, from L's closed form and H's unwrapped phase. Where |L H|
    falls through one more than once, the crossing with the least margin is reported.
    """
    if min(icp, kvco, r, c1) <= 0 or c2 < 0 or delay < 0:
        raise BenchError("loop gain needs positive Icp, Kvco, R and C1")
    frequency = np.asarray(frequency, dtype=float)
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)

    def gain(omega):
        return loop_gain(omega, icp, kvco, r, c1, c2, divide, delay) * response_at(frequency, response, omega)

    def phase(omega):
        loop_phase = -np.pi + np.arctan(omega * tau_zero) - np.arctan(omega * tau_pole) - omega * delay
        return loop_phase + response_polar(frequency, response, omega)[1]

    def refine(function, low, high):
        # function(low) > 0 > function(high)
        for _ in range(100):
            middle = math.sqrt(low * high)
            if function(middle) > 0:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    low, high = 2 * np.pi * frequency[0], 2 * np.pi * frequency[-1]
    grid = np.geomspace(low, high, 4000)
    magnitude = np.abs(gain(grid))
    if magnitude[0] < 1 or magnitude[-1] > 1:
        raise BenchError(f"the loop gain with the V-to-I response does not cross unity inside the measured "
                         f"{frequency[0] / 1e6:.4g} to {frequency[-1] / 1e6:.4g} MHz")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    crossings = [refine(lambda omega: abs(gain(omega)) - 1, grid[index], grid[index + 1]) for index in falls]
    margins = [math.degrees(phase(omega) + np.pi) for omega in crossings]
    worst = int(np.argmin(margins))
    crossover = crossings[worst]

    unwrapped = phase(grid)
    below = np.nonzero((unwrapped[:-1] > -np.pi) & (unwrapped[1:] <= -np.pi))[0]
    if below.size == 0:
        raise BenchError("the phase of the loop gain with the V-to-I response never reaches -180 degrees "
                         "inside the measured range")
    index = below[0]
    phase_crossover = refine(lambda omega: phase(omega) + np.pi, grid[index], grid[index + 1])
    vi = complex(response_at(frequency, response, crossover))
    return {"crossover": crossover, "phase_margin": margins[worst], "phase_crossover": phase_crossover,
            "gain_margin_db": -20 * math.log10(abs(gain(phase_crossover))), "vi_at_crossover": vi}


def rational_response(frequency, numerator, denominator):
    """(1 + b1 s + b2 s^2 ...)/(1 + a1 s + a2 s^2 ...), coefficients from s^1 up."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    top = 1 + sum(value * s ** (power + 1) for power, value in enumerate(numerator))
    bottom = 1 + sum(value * s ** (power + 1) for power, value in enumerate(denominator))
    return top / bottom


def fit_vi_response(frequency, response, crossover):
    """The lowest-order rational H that stays within VI_FIT_TOLERANCE of the measured response from
    a tenth of the crossover (in Hz) to three times it.

    Each form of VI_FORMS is fitted by Sanathanan-Koerner iteration (the linearised fit reweighted by
    the last denominator), each point weighted by 1/|H| so that the error is relative. Returns the
    numerator's and the denominator's coefficients from s^1 up and the largest relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size == 0 or frequency.shape != response.shape:
        raise BenchError("the V-to-I fit has no points, or frequencies and values of unequal length")
    if not np.all(np.isfinite(response)) or np.any(response == 0) or not math.isfinite(crossover) or crossover <= 0:
        raise BenchError("the V-to-I response or the crossover is zero or not finite")
    low, high = crossover / 10, 3 * crossover
    if low < frequency.min() or high > frequency.max():
        raise BenchError(f"the fit range {low / 1e6:.4g} to {high / 1e6:.4g} MHz around the crossover lies outside "
                         f"the measured {frequency.min() / 1e6:.4g} to {frequency.max() / 1e6:.4g} MHz")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2 * sum(VI_FORMS[-1]):
        raise BenchError(f"the fit range holds {inside.sum()} points, too few for the V-to-I fit")
    s = 2j * np.pi * frequency[inside]
    measured = response[inside]
    tried = []
    for zeros, poles in VI_FORMS:
        weight = 1 / np.abs(measured)
        for _ in range(30):
            columns = [s ** power for power in range(1, zeros + 1)] + \
                      [-measured * s ** power for power in range(1, poles + 1)]
            matrix = np.stack(columns, axis=1) * weight[:, None]
            rhs = (measured - 1) * weight
            stacked = np.vstack([matrix.real, matrix.imag])
            # columns scaled to unit length, because the coefficients span tens of decades
            scale = np.linalg.norm(stacked, axis=0)
            solution, *_ = np.linalg.lstsq(stacked / scale, np.concatenate([rhs.real, rhs.imag]), rcond=None)
            solution = solution / scale
            denominator = 1 + sum(value * s ** (power + 1) for power, value in enumerate(solution[zeros:]))
            weight = 1 / np.abs(denominator * measured)
        numerator, denominator = list(solution[:zeros]), list(solution[zeros:])
        error = float(np.max(np.abs(rational_response(frequency[inside], numerator, denominator) / measured - 1)))
        stable = np.all(np.roots([*denominator[::-1], 1]).real < 0)
        tried.append(f"{zeros} zeros and {poles} poles {error * 100:.2f}%" + ("" if stable else " unstable"))
        if stable and error <= VI_FIT_TOLERANCE:
            return numerator, denominator, error
    raise BenchError(f"no rational form fits the V-to-I response within {VI_FIT_TOLERANCE * 100:g}% over "
                     f"{low / 1e6:.4g} to {high / 1e6:.4g} MHz: " + ", ".join(tried))


# pfd reset pulse

def pfd_pulses(settings, vctrl, track):
    """Pulse widths with ref and fb aligned, and the net charge a cycle with fb apart, the pfd loaded by the pump.

    The VCO's tracking current at vctrl comes from a source, because the ring would run in this transient.
    """
    period = settings["ref_period"]
    edge = loop.REF_EDGE
    first = 2e-9
    stop = first + 2 * period - 0.8e-9
    window = (first + period - 0.9e-9, first + 2 * period - 0.9e-9)
    source = f"pulse(0 {{vdd}} {first:.4e} {edge} {edge} {period / 2 - edge:.6e} {period:.6e})"
    delayed = f"pulse(0 {{vdd}} {{{first:.4e}+phase}} {edge} {edge} {period / 2 - edge:.6e} {period:.6e})"
    phases = [PFD_PHASE, -PFD_PHASE, PFD_SMALL_PHASE, -PFD_SMALL_PHASE]
    assignments = "\n".join(f"let phases[{index}] = {value:.4e}" for index, value in enumerate(phases))
    body = supplies() + f"""
.param phase = 0
ibias vdd_bias ibias 10u
rbias vdd_bias ibias 1meg
vband band 0 {{band*vdd}}
venable enable 0 {{vdd}}
vref ref_src 0 {source}
rref ref_src ref {loop.REF_SOURCE_OHMS}
vfb fb_src 0 {delayed}
rfb fb_src fb {loop.REF_SOURCE_OHMS}

xpfd ref fb enable up upb dn dnb vdd vss pfd
xpump up upb dn dnb band ibias nbias vctrl dummy track vdd vss charge_pump
xbuffer vctrl dummy dummy nbias vdd vss pump_buffer
vctrl vctrl 0 {vctrl:.6f}
itrack track vss {track:.6e}

* the top level's wire loads
cw_up up vss 8f
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_dummy dummy vss 8f
cw_nbias nbias vss 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save up upb dn dnb vctrl#branch

* made before the first analysis, so that they outlast every tran
let phases = vector({len(phases)})
{assignments}
let index = 0
let charge = 0
let value = 0

* a largest step of 20 ps keeps the pulse widths within 0.6 ps and the late cut and span within 2 ps
* of a 10 ps run, and moves no margin, lock or settling figure at tt or ff_hot in band 0
tran 1p {stop:.4e} 0 20p
wrdata pfd.txt v(up) v(upb) v(dn) v(dnb)

* charge into vctrl over the second cycle, fb lagging (positive) or leading ref
while index < {len(phases)}
  let value = phases[index]
  alterparam phase = $&value
  reset
  tran 1p {stop:.4e} 0 20p
  let charge = 0
  meas tran charge integ vctrl#branch from={window[0]:.4e} to={window[1]:.4e}
  echo "pfd_charge $&value $&charge"
  let index = index + 1
end
.endc
"""
    cpu = loop.run_ngspice(settings, "pfd", block_deck(settings, "pfd pulses and charge with the pump", body))
    table = measure.read_table(os.path.join(settings["dir"], "pfd.txt"), ["time", "v(up)", "v(upb)", "v(dn)", "v(dnb)"])
    half = settings["vdd"] / 2
    time = table["time"]
    # each pair steers its current to vctrl from the on-edge of the out switch (upb falling, dn rising)
    # to the on-edge of the dummy switch (up falling, dnb rising); the second cycle is read
    start = first + period - 1e-9
    widths = []
    for on_signal, on_rising, off_signal, off_rising in (("v(upb)", False, "v(up)", False),
                                                         ("v(dn)", True, "v(dnb)", True)):
        on = crossings(time, table[on_signal], half, on_rising)
        off = crossings(time, table[off_signal], half, off_rising)
        on = on[on > start]
        if on.size == 0:
            raise BenchError(f"pfd run: {on_signal} never switches in the second cycle")
        off = off[off > on[0]]
        if off.size == 0:
            raise BenchError(f"pfd run: {off_signal} never ends the pulse")
        widths.append(off[0] - on[0])

    charges = {}
    with open(os.path.join(settings["dir"], "pfd.log"), errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0] == "pfd_charge":
                charges[round(float(words[1]) * 1e15)] = float(words[2])
    found = [charges.get(round(phase * 1e15)) for phase in phases]
    if None in found:
        raise BenchError("pfd run: a charge of the phase runs is missing from pfd.log")
    return widths[0], widths[1], dict(zip(phases, found)), cpu


def late_side(charges, icp):
    """On-time that the later input's pulse loses, from the charge with fb lagging and leading.

    The model's pfd gives Q(+p) - Q(-p) = 2 Icp (p + cut), so the cut is read at the large phase,
    and the span over which it grows from the cut that the small phase shows, growing linearly.
    """
    def cut(phase):
        return (charges[phase] - charges[-phase]) / (2 * icp) - phase

    full = cut(PFD_PHASE)
    small = cut(PFD_SMALL_PHASE)
    if full * small > 0:
        span = min(max(PFD_SMALL_PHASE * full / small, 1e-12), PFD_PHASE)
    else:
        span = PFD_PHASE
    return full, span, small


def crossings(time, value, threshold, rising):
    value = np.asarray(value, dtype=float)
    return measure.rising_edges(time, value if rising else -value, threshold if rising else -threshold)


# loop gain

def loop_gain(omega, icp, kvco, r, c1, c2, divide, delay):
    """L(jw) = Icp/(2 pi) Z(jw) 2 pi Kvco/(jw) / N exp(-jw delay), Kvco in Hz/V."""
    s = 1j * np.asarray(omega, dtype=float)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp / (2 * np.pi) * impedance * 2 * np.pi * kvco / s / divide * np.exp(-s * delay)


def phase_margin(icp, kvco, r, c1, c2, divide, delay):
    """Crossover in rad/s and phase margin in degrees, the phase taken without wrapping."""
    if min(icp, kvco, r, c1) <= 0 or c2 < 0 or delay < 0:
        raise BenchError("loop gain needs positive Icp, Kvco, R and C1")
    low, high = 1.0, 1e13
    if abs(loop_gain(low, icp, kvco, r, c1, c2, divide, delay)) < 1 or \
            abs(loop_gain(high, icp, kvco, r, c1, c2, divide, delay)) > 1:
        raise BenchError("the loop gain does not cross unity between 1 rad/s and 1e13 rad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, icp, kvco, r, c1, c2, divide, delay)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    margin = math.atan(crossover * tau_zero) - math.atan(crossover * tau_pole) - crossover * delay
    return crossover, math.degrees(margin)


def crossing_vctrl(volts, frequencies, target):
    """vctrl of the first rising segment of the tuning table that reaches target.

    Below about 0.3 V the amplifier leaves the ring at its floor, so the table may start flat.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    for index in range(volts.size - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= target <= high and high > low:
            return float(volts[index] + (target - low) / (high - low) * (volts[index + 1] - volts[index]))
    raise BenchError(f"the tuning table ({frequencies.min() / 1e9:.4f} to {frequencies.max() / 1e9:.4f} GHz) "
                     f"never rises through {target / 1e9:.4f} GHz")


def table_slope(volts, values, at):
    """Slope of a piecewise-linear table on the segment that holds at."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise BenchError("a table needs two or more points in increasing vctrl")
    if not volts[0] <= at <= volts[-1]:
        raise BenchError(f"{at:.4f} V lies outside the table")
    index = min(int(np.searchsorted(volts, at, side="right")) - 1, volts.size - 2)
    return float((values[index + 1] - values[index]) / (volts[index + 1] - volts[index]))


# parameter file

def write_params(path, settings, parameters, tables, source):
    lines = [f"# model parameters from {source} at corner {settings['corner']}, band {settings['band']}"]
    for name in ("vdd", "ref_period", "divide", "reset_pulse", "late_cut", "late_span", "r", "c1", "c2") + VI_KEYS:
        if name not in parameters:
            continue
        value = parameters[name]
        lines.append(f"{name} {value}" if isinstance(value, int) else f"{name} {value:.6e}")
    for name in ("tuning", "up", "down"):
        volts, values = tables[name]
        lines.append(f"{name} {len(volts)}")
        lines.extend(f"{volt:.6g} {value:.6e}" for volt, value in zip(volts, values))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# model runs

def build_model(folder):
    objects = os.path.join(folder, "model_obj")
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY",
               "--top-module", "model_top", "-Mdir", objects, "-o", "model_sim"] + MODEL_SOURCES
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError("verilator failed: " + result.stdout[-2000:])
    return os.path.join(objects, "model_sim")


def run_model(settings, name, ref_delay, stop, vctrl_initial=None, enable_at=None):
    """Edges of one model run: ref, fb, the enable edge and vctrl at the end."""
    edges_path = os.path.join(settings["dir"], name + "_edges.txt")
    command = [settings["model"], "+params=" + settings["params"], "+edges=" + edges_path,
               f"+ref_delay={ref_delay:.15e}", f"+stop={stop:.15e}"]
    if vctrl_initial is not None:
        command.append(f"+vctrl_initial={vctrl_initial:.9f}")
    if enable_at is not None:
        command.append(f"+enable_at={enable_at:.15e}")
    with open(os.path.join(settings["dir"], name + ".log"), "w") as log:
        result = subprocess.run(command, cwd=settings["dir"], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed ({result.returncode}), see {name}.log")
    return read_edges(edges_path)


def read_edges(path):
    edges = {"ref": [], "fb": [], "enable": [], "clamped": [], "end": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] not in edges or len(words) < 2:
                raise BenchError(f"{path}:{number}: unreadable line")
            try:
                edges[words[0]].append([float(word) for word in words[1:]])
            except ValueError as error:
                raise BenchError(f"{path}:{number}: {error}") from error
    if not edges["end"]:
        raise BenchError(f"{path}: the model run did not reach its stop time")
    return {name: np.array([row[0] for row in rows]) for name, rows in edges.items()}, edges["end"][0][1]


def model_figures(settings, params, preset_vctrl, initial_phase, lock_run, prefix=""):
    """Settling from the preset and, given a run length, lock time from enable, from model runs."""
    period = settings["ref_period"]
    settings = dict(settings, params=params)
    figures = {}

    # the first rising edge of ref lands on the model's first rising edge of fb, found in a run without ref
    edges, _ = run_model(settings, prefix + "first_fb", 1.0, 40e-9, vctrl_initial=preset_vctrl)
    if edges["fb"].size == 0:
        raise BenchError("the model gave no fb edge in 40 ns from the preset")
    ref_delay = edges["fb"][0] + initial_phase
    if ref_delay < 0:
        raise BenchError("the initial phase puts the first reference edge before time zero")
    edges, vctrl_end = run_model(settings, prefix + "preset", ref_delay, ref_delay + (CYCLES + 0.5) * period,
                                 vctrl_initial=preset_vctrl)
    figures["initial_phase_error_ps"] = measure.phase_errors(edges["ref"][:1], edges["fb"])[0] * 1e12
    figures["settle_cycles"] = measure.settle_cycles(edges["ref"], edges["fb"], period)
    figures["peak_phase_error_ps"] = measure.peak_phase_error(edges["ref"], edges["fb"]) * 1e12
    figures["phase_offset_ps"] = measure.phase_offset(edges["ref"], edges["fb"]) * 1e12
    figures["vctrl_end_v"] = vctrl_end
    figures["tuning_clamped_ns"] = clamped(edges)
    if lock_run is None:
        return figures

    # from enable with the filter discharged
    edges, vctrl_end = run_model(settings, prefix + "startup", ENABLE_AT + period / 2, lock_run, enable_at=ENABLE_AT)
    settle = measure.settle_cycles(edges["ref"], edges["fb"], period)
    figures["lock_time_us"] = None if settle is None else (edges["ref"][settle] - ENABLE_AT) * 1e6
    figures["startup_vctrl_end_v"] = vctrl_end
    figures["startup_tuning_clamped_ns"] = clamped(edges)
    return figures


def clamped(edges):
    """Time that the filtered vctrl spent held at an end of the tuning table, in ns."""
    if edges["clamped"].size != 1:
        raise BenchError("the model run gave no clamped time")
    return float(edges["clamped"][0]) * 1e9


def report(figures, suffix):
    for name, value in figures.items():
        if value is None:
            print(f"{name}{suffix}: not reached within the run")
        elif isinstance(value, int):
            print(f"{name}{suffix} = {value}")
        else:
            print(f"{name}{suffix} = {value:.5g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scale-icp-kvco", type=float, default=1.0,
                        help="scale the pump currents by this factor in the model runs")
    parser.add_argument("--initial-phase", type=float, default=0.0, metavar="SECONDS",
                        help="first reference edge this long after the first fb edge in the preset run")
    parser.add_argument("--lock-run", type=float, default=LOCK_RUN, metavar="SECONDS",
                        help="length of the run from enable")
    parser.add_argument("--sweep", action="store_true",
                        help="also run the preset at 0.75 and 1.25 of Icp Kvco and 1 ns either side of the first fb edge")
    arguments = parser.parse_args()
    start_cpu = resource.getrusage(resource.RUSAGE_SELF)
    start_children = resource.getrusage(resource.RUSAGE_CHILDREN)

    settings = loop.run_settings()

    # block simulations
    volts = np.linspace(0, settings["vdd"], TABLE_POINTS)
    frequencies, cpu_tuning = tuning_curve(settings, volts)
    print("tuning table in GHz: " + " ".join(f"{f / 1e9:.5f}" for f in frequencies))
    lock_vctrl = crossing_vctrl(volts, frequencies, settings["target"])
    preset_vctrl = crossing_vctrl(volts, frequencies, PRESET_FRACTION * settings["target"])
    pump_volts, up, down, track, cpu_pump = pump_currents(settings, settings["vdd"], TABLE_POINTS)
    track_lock = float(np.interp(lock_vctrl, pump_volts, track))
    r, c1, c2, conductance, cpu_filter = filter_values(settings, lock_vctrl)
    up_width, down_width, charges, cpu_pfd = pfd_pulses(settings, lock_vctrl, track_lock)
    vi_frequency, transfers, cpu_response = gate_response(settings, lock_vctrl)
    sensitivities, shifts, cpu_sensitivity = gate_sensitivities(settings, lock_vctrl)
    vi, weights = combine_gates(transfers, sensitivities)
    pulse = (up_width + down_width) / 2

    kvco = table_slope(volts, frequencies, lock_vctrl)
    icp = (np.interp(lock_vctrl, pump_volts, up) + np.interp(lock_vctrl, pump_volts, down)) / 2
    scale = arguments.scale_icp_kvco
    delay = settings["ref_period"] / 2
    crossover_static, margin_static = phase_margin(icp * scale, kvco, r, c1, c2, DIVIDE, delay)
    margins = loop_margins(icp * scale, kvco, r, c1, c2, DIVIDE, delay, vi_frequency, vi)
    numerator, denominator, fit_error = fit_vi_response(vi_frequency, vi, margins["crossover"] / (2 * math.pi))
    peak = int(np.argmax(np.abs(vi)))
    late_cut, late_span, small_cut = late_side(charges, icp)
    scalars = {"vdd": settings["vdd"], "ref_period": settings["ref_period"], "divide": DIVIDE,
               "reset_pulse": pulse, "late_cut": late_cut, "late_span": late_span, "r": r, "c1": c1, "c2": c2}
    coefficients = numerator + [0.0] * (2 - len(numerator)) + denominator + [0.0] * (3 - len(denominator))
    scalars.update(zip(VI_KEYS, coefficients))

    def params_file(name, factor):
        # a few nA of leakage against a rail reads as a negative current, which the table takes as none
        path = os.path.join(settings["dir"], name)
        source = "benches/model.py" + (f", pump currents scaled by {factor:g}" if factor != 1 else "")
        write_params(path, settings, scalars,
                     {"tuning": (volts, frequencies), "up": (pump_volts, np.clip(up, 0, None) * factor),
                      "down": (pump_volts, np.clip(down, 0, None) * factor)}, source)
        return path

    settings["params"] = params_file("model_params.txt", scale)

    print(f"kvco_ghz_per_v = {kvco / 1e9:.5g}")
    print(f"icp_ua = {icp * 1e6:.5g}")
    print(f"up_ua = {np.interp(lock_vctrl, pump_volts, up) * 1e6:.5g}")
    print(f"down_ua = {np.interp(lock_vctrl, pump_volts, down) * 1e6:.5g}")
    print(f"track_ua = {track_lock * 1e6:.5g}")
    print(f"icp_at_zero_ua = {(up[0] + down[0]) / 2 * 1e6:.5g}")
    print(f"r_kohm = {r / 1e3:.5g}")
    print(f"c1_pf = {c1 * 1e12:.5g}")
    print(f"c2_pf = {c2 * 1e12:.5g}")
    print(f"filter_conductance_ns = {conductance * 1e9:.4g}")
    print(f"reset_pulse_ps = {pulse * 1e12:.5g}")
    print(f"up_pulse_ps = {up_width * 1e12:.5g}")
    print(f"down_pulse_ps = {down_width * 1e12:.5g}")
    print(f"late_cut_ps = {late_cut * 1e12:.4g}")
    print(f"late_cut_small_ps = {small_cut * 1e12:.4g}")
    print(f"late_span_ps = {late_span * 1e12:.4g}")
    print(f"lock_vctrl_v = {lock_vctrl:.5g}")
    print(f"preset_vctrl_v = {preset_vctrl:.5g}")
    for name in LEG_GATES:
        print(f"vi_sensitivity_{name}_ghz_per_v = {sensitivities[name] / 1e9:.5g}")
        print(f"vi_slope_{name} = {transfers[name][0].real:.5g}")
        print(f"vi_weight_{name}_ghz_per_v = {weights[name] / 1e9:.5g}")
    for injected, moved in shifts.items():
        for name, shift in moved.items():
            print(f"vi_shift_{name}_by_{injected}_mv = {shift * 1e3:.4g}")
    print(f"vi_kvco_ghz_per_v = {sum(weights.values()) / 1e9:.5g}")
    print(f"vi_peak = {abs(vi[peak]):.4g}")
    print(f"vi_peak_mhz = {vi_frequency[peak] / 1e6:.4g}")
    print(f"vi_gain_at_crossover = {abs(margins['vi_at_crossover']):.4g}")
    print(f"vi_phase_at_crossover_deg = {math.degrees(np.angle(margins['vi_at_crossover'])):.4g}")
    print(f"vi_fit_zeros = {len(numerator)}")
    print(f"vi_fit_poles = {len(denominator)}")
    print(f"vi_fit_error_pct = {fit_error * 100:.3g}")
    print(f"crossover_static_mhz = {crossover_static / 2 / math.pi / 1e6:.5g}")
    print(f"phase_margin_static_deg = {margin_static:.5g}")
    print(f"crossover_mhz = {margins['crossover'] / 2 / math.pi / 1e6:.5g}")
    print(f"phase_margin_deg = {margins['phase_margin']:.5g}")
    print(f"phase_crossover_mhz = {margins['phase_crossover'] / 2 / math.pi / 1e6:.5g}")
    print(f"gain_margin_db = {margins['gain_margin_db']:.4g}")
    print(f"block_cpu_s = {cpu_tuning + cpu_pump + cpu_filter + cpu_pfd + cpu_response + cpu_sensitivity:.4g}")
    print(f"vi_cpu_s = {cpu_response + cpu_sensitivity:.4g}")
    print(f"tuning_cpu_s = {cpu_tuning:.4g}")
    print(f"pfd_cpu_s = {cpu_pfd:.4g}")

    settings["model"] = build_model(settings["dir"])
    figures = model_figures(settings, settings["params"], preset_vctrl, arguments.initial_phase, arguments.lock_run)
    report(figures, "")

    # Icp Kvco at 0.75 and 1.25, and the first reference edge 1 ns either side of the first fb edge
    if arguments.sweep:
        for factor in (0.75, 1.25):
            path = params_file(f"model_params_{factor:g}.txt", factor * scale)
            figures = model_figures(settings, path, preset_vctrl, arguments.initial_phase, arguments.lock_run,
                                    f"icp_kvco_{factor:g}_")
            swept = loop_margins(icp * factor * scale, kvco, r, c1, c2, DIVIDE, delay, vi_frequency, vi)
            figures["phase_margin_deg"] = swept["phase_margin"]
            figures["gain_margin_db"] = swept["gain_margin_db"]
            report(figures, f"_icp_kvco_{round(factor * 100)}")
        for phase, name in ((1e-9, "early"), (-1e-9, "late")):
            report(model_figures(settings, settings["params"], preset_vctrl, phase, None, f"fb_{name}_"),
                   f"_fb_{name}_1ns")

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (own.ru_utime + own.ru_stime - start_cpu.ru_utime - start_cpu.ru_stime
           + children.ru_utime + children.ru_stime - start_children.ru_utime - start_children.ru_stime)
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, netlist.NetlistError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
