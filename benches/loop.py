"""Whole loop from the preset: preset search, then 100 reference cycles with the lock detector."""

import argparse
import os
import re
import resource
import subprocess
import sys

import measure
import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pfd", "charge_pump", "pump_buffer", "loop_filter", "divider", "vco", "vco_amp"]
REF_EDGE = 80e-12
REF_SOURCE_OHMS = 200
CYCLES = 100
PRESET_FRACTION = 0.98
# a preset run: 11 ns with vctrl held, clk_out's frequency over 4 to 11 ns, when the ring and
# its amplifier have settled to within 2e-4 of the frequency over 6 to 16 ns
PRESET_STOP = 11e-9
PRESET_WINDOW = 4e-9
# the loop run's own largest step, so that the ring keeps its phase from the preset into the run
PRESET_STEP = 16e-12

# a failed operating point falls back to a transient one and leaves latches undefined,
# an .ic on a missing node is only a warning, and a lock detector that Icarus could not
# load leaves lock low without an error, so each of them stops the bench
FAILURE_SIGNS = ("timestep too small", "non-existent node", "Transient op started", "Unable to open input file")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def top_netlist():
    """The pll subcircuit with vctrl brought out, leaf includes dropped for the run's cells."""
    with open(os.path.join(ROOT, "circuits", "pll.spice")) as handle:
        text = handle.read()
    text = re.sub(r"(?im)^\.include\s+\S+\s*$", "", text)
    header = re.search(r"(?im)^\.subckt\s+pll\s+(.*)$", text)
    if not header:
        raise BenchError("circuits/pll.spice has no .subckt pll")
    return text.replace(header.group(0), header.group(0) + " vctrl", 1)


def deck(settings, body):
    return "\n".join([
        "whole loop on transistors",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".option reltol={settings['reltol']:g}",
        top_netlist(),
        body,
        ".end",
        "",
    ])


def common_circuit(settings, ref_delay, enable_at=None):
    ref_period = settings["ref_period"]
    if enable_at is None:
        enable = "venable enable 0 {vdd}"
    else:
        enable = f"venable enable 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + REF_EDGE:.4e} {{vdd}})"
    return f"""
vsupply vdd_in 0 {{vdd}}
rsupply vdd_in vdd 1
vground vss 0 0
vband band 0 {{band*vdd}}
{enable}
vbias_supply vdd_bias 0 {{vdd}}
iibias vdd_bias ibias 10u
ribias vdd_bias ibias 1meg

vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} {ref_period / 2 - REF_EDGE:.6e} {ref_period:.6e})
rref ref_src ref {REF_SOURCE_OHMS}

xpll vdd vss ref band enable ibias clk_out fb early late vctrl pll
cload clk_out vss 50f
"""


def initial_conditions(settings, vctrl):
    nodes = [f"v(vctrl)={vctrl:.6f}", f"v(xpll.xfilter.integ)={vctrl:.6f}"]
    high = settings["vdd"]
    for stage in range(1, 6):
        nodes.append(f"v(xpll.xvco.ring{stage})={high if stage % 2 == 0 else 0}")
    for bit in range(4):
        nodes.append(f"v(xpll.xdivider.q{bit})=0")
    return ".ic " + " ".join(nodes)


def run_ngspice(settings, name, text):
    path = os.path.join(settings["dir"], name + ".sp")
    log = os.path.join(settings["dir"], name + ".log")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=settings["dir"],
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(log, errors="replace") as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or any(sign in line for sign in FAILURE_SIGNS)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3]) or 'see ' + log}")
    return cpu


def preset_point(settings, vctrl, index):
    """clk_out frequency with vctrl held, and the first fb and ref crossings."""
    ref_delay = 1e-9
    body = common_circuit(settings, ref_delay) + f"""
vhold vctrl 0 {vctrl:.6f}
{initial_conditions(settings, vctrl)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_out fb ref
tran 1p {PRESET_STOP:.3e} 0 {PRESET_STEP:.3e}
wrdata preset{index}.txt v(clk_out) v(fb) v(ref)
.endc
"""
    run_ngspice(settings, f"preset{index}", deck(settings, body))
    table = measure.read_table(os.path.join(settings["dir"], f"preset{index}.txt"),
                               ["time", "v(clk_out)", "v(fb)", "v(ref)"])
    half = settings["vdd"] / 2
    clk = measure.rising_edges(table["time"], table["v(clk_out)"], half)
    fb = measure.rising_edges(table["time"], table["v(fb)"], half)
    ref = measure.rising_edges(table["time"], table["v(ref)"], half)
    if fb.size == 0 or ref.size == 0:
        raise BenchError(f"preset run at vctrl = {vctrl:.4f} V: fb or ref never rises")
    periods = measure.window_periods(clk, PRESET_WINDOW, PRESET_STOP)
    frequency = 1 / sum(periods) * len(periods)
    return frequency, fb[0], ref[0] - ref_delay


def preset_search(settings):
    target = PRESET_FRACTION * settings["target"]
    points = []
    runs = 0
    for vctrl in (0.45, 0.75):
        frequency, first_fb, ref_lag = preset_point(settings, vctrl, runs)
        points.append((vctrl, frequency))
        runs += 1

    # widen the bracket towards the rails; a target beyond a rail is run from that rail
    while not min(p[1] for p in points) <= target <= max(p[1] for p in points):
        if target < min(p[1] for p in points):
            edge = min(p[0] for p in points)
            vctrl = max(0.0, edge - 0.2)
        else:
            edge = max(p[0] for p in points)
            vctrl = min(settings["vdd"], edge + 0.2)
        if vctrl == edge:
            print("preset: target " + f"{target / 1e9:.4f} GHz lies outside the tuning range ("
                  + ", ".join(f"{f / 1e9:.4f} GHz at {v:.2f} V" for v, f in sorted(points))
                  + f"), so the loop starts from {vctrl:.2f} V")
            return vctrl, frequency, first_fb, ref_lag, runs
        frequency, first_fb, ref_lag = preset_point(settings, vctrl, runs)
        points.append((vctrl, frequency))
        runs += 1

    while runs < 9:
        low = max((p for p in points if p[1] <= target), key=lambda p: p[1])
        high = min((p for p in points if p[1] >= target), key=lambda p: p[1])
        vctrl = measure.interpolate_root([low, high], target) if low != high else low[0]
        frequency, first_fb, ref_lag = preset_point(settings, vctrl, runs)
        points.append((vctrl, frequency))
        runs += 1
        if abs(frequency / target - 1) < 5e-4:
            return vctrl, frequency, first_fb, ref_lag, runs
    raise BenchError("preset search did not reach 0.05% of its target in nine runs")


def loop_run(settings, vctrl, ref_delay, max_step, stop=None, enable_at=None):
    if stop is None:
        # half a period more, so the last reference edge has its fb edge
        stop = ref_delay + (settings["cycles"] + 0.5) * settings["ref_period"]
    body = common_circuit(settings, ref_delay, enable_at) + f"""
* the lock detector's input loads; the detector itself runs on this run's waveforms afterwards
cdetector_fb fb vss 2f
cdetector_early early vss 2f
cdetector_late late vss 2f

{initial_conditions(settings, vctrl)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref fb early late clk_out vctrl vsupply#branch
tran 1p {stop:.6e} 0 {max_step:.3e}
wrdata loop.txt v(ref) v(fb) v(early) v(late) v(clk_out) v(vctrl) i(vsupply)
.endc
"""
    cpu = run_ngspice(settings, "loop", deck(settings, body))
    table = measure.read_table(os.path.join(settings["dir"], "loop.txt"),
                               ["time", "v(ref)", "v(fb)", "v(early)", "v(late)", "v(clk_out)", "v(vctrl)",
                                "i(vsupply)"])
    lock_time, lock = detector_run(settings, table, stop)
    return table, lock_time, lock, cpu


def detector_run(settings, table, stop):
    """The SystemVerilog lock detector in d_cosim, fed with the loop run's ref, fb, early and late.

    Bridges in the loop run itself made ngspice take about 60% more time points, so the detector
    runs afterwards: each input is the loop signal's crossing of vdd/2, at the interpolated time,
    and the detector drives nothing in the loop.
    """
    vdd = settings["vdd"]
    initial, events = measure.logic_events(
        table["time"], [table["v(ref)"], table["v(fb)"], table["v(early)"], table["v(late)"]], vdd / 2)
    state = {0: "0s", 1: "1s"}
    # enable starts high and falls, because Icarus takes no reset from an input that is low from time 0
    enable_events = [(140e-12, 0), (440e-12, 1)]
    lines = [(0.0, initial, 1)]
    enable = 1
    merged = sorted([(when, "signal", levels) for when, levels in events]
                    + [(when, "enable", level) for when, level in enable_events], key=lambda item: item[0])
    levels = initial
    for when, kind, value in merged:
        if kind == "signal":
            levels = value
        else:
            enable = value
        # d_source takes each time once, in increasing order: a change at the same time joins the line before
        if when == lines[-1][0]:
            lines[-1] = (when, levels, enable)
        else:
            lines.append((when, levels, enable))
    with open(os.path.join(settings["dir"], "detector_in.txt"), "w") as handle:
        handle.write("* time ref fb early late enable, each a crossing of vdd/2 in the loop run\n")
        for when, levels, enable_level in lines:
            # every digit of the time, so that two crossings a fraction of a ps apart stay in order
            handle.write(f"{when:.15e} " + " ".join(state[level] for level in levels)
                         + f" {state[enable_level]}\n")

    body = f"""lock detector on the loop run's waveforms
.param vdd={vdd:.4f}
* ngspice lowercases these lines, so the files are named relative to the run folder, where ngspice runs
.model inputs d_source(input_file="detector_in.txt")
ainputs [ref_d fb_d early_d late_d enable_d] inputs
.model detector d_cosim simulation="ivlng" sim_args=["{os.path.basename(settings['vvp'])}"] delay=1e-12
adetector [ref_d fb_d early_d late_d enable_d] [lock_d] detector
.model to_analog dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=20e-12 t_fall=20e-12)
abridge_out [lock_d] [lock] to_analog
rlock lock 0 1meg
.control
set wr_singlescale
set wr_vecnames
save lock
tran 10p {stop:.6e}
wrdata detector.txt v(lock)
.endc
.end
"""
    run_ngspice(settings, "detector", body)
    detector = measure.read_table(os.path.join(settings["dir"], "detector.txt"), ["time", "v(lock)"])
    return detector["time"], detector["v(lock)"]


def figures(settings, table, lock_time, lock):
    half = settings["vdd"] / 2
    time = table["time"]
    ref = measure.rising_edges(time, table["v(ref)"], half)
    fb = measure.rising_edges(time, table["v(fb)"], half)
    clk = measure.rising_edges(time, table["v(clk_out)"], half)
    if ref.size < settings["cycles"]:
        raise BenchError(f"only {ref.size} reference edges in the run")
    window = min(30, ref.size - 1)
    start, stop = ref[-window - 1], ref[-1]
    result = {
        "settle_cycles": measure.settle_cycles(ref, fb, settings["ref_period"]),
        "phase_offset_ps": measure.phase_offset(ref, fb, window) * 1e12,
        "phase_offset_70_85_ps": measure.mean_phase_error(ref[70:85], fb) * 1e12,
        "phase_offset_85_100_ps": measure.mean_phase_error(ref[85:100], fb) * 1e12,
        "period_deviation_pct": measure.period_deviation(clk, start, stop),
        "frequency_error_pct": measure.frequency_error(clk, start, stop, settings["target"]),
        "lock_detected": 1 if lock[-1] > 0.75 * settings["vdd"] else 0,
        "power_mw": measure.mean_power(time, -table["i(vsupply)"], settings["vdd"], start, stop) * 1e3,
        "initial_phase_error_ps": measure.phase_errors(ref[:1], fb)[0] * 1e12,
        "peak_phase_error_ps": measure.peak_phase_error(ref, fb) * 1e12,
        "lock_rise_edge": measure.lock_rise_edge(ref, lock_time, lock, 0.75 * settings["vdd"]),
        "vctrl_end_v": float(table["v(vctrl)"][-1]),
        "accepted_points": int(time.size),
    }
    return result


def startup(settings, max_step, duration):
    """Loop from enable with the filter discharged; prints whether and when it settles."""
    enable_at = 2e-9
    table, lock_time, lock, cpu = loop_run(settings, 0.0, enable_at + settings["ref_period"] / 2, max_step,
                                           stop=duration, enable_at=enable_at)
    half = settings["vdd"] / 2
    time = table["time"]
    ref = measure.rising_edges(time, table["v(ref)"], half)
    fb = measure.rising_edges(time, table["v(fb)"], half)
    settle = measure.settle_cycles(ref, fb, settings["ref_period"])
    rise = measure.lock_rise_edge(ref, lock_time, lock, 0.75 * settings["vdd"])
    print(f"startup_cycles_run = {ref.size}")
    if settle is None:
        print("startup_lock_time_us: not settled within the run")
    else:
        print(f"startup_lock_time_us = {(ref[settle] - enable_at) * 1e6:.4g}")
    if rise is None:
        print("startup_lock_detect_us: lock never rose")
    else:
        print(f"startup_lock_detect_us = {(ref[rise - 1] - enable_at) * 1e6:.4g}")
    print(f"startup_vctrl_end_v = {table['v(vctrl)'][-1]:.4g}")
    print(f"accepted_points = {time.size}")
    print(f"cpu_s = {cpu:.4g}")


def run_settings(blocks=CELLS):
    """The run's corner, band and files, with the netlist's parallel fingers merged outside a mismatch sample."""
    band = int(float(environment("SIGNOFF_BAND")))
    ref_frequency = 125e6 * (1 + 0.25 * band)
    settings = {
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "dir": os.path.abspath(environment("SIGNOFF_DIR")),
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "band": band,
        "ref_period": 1 / ref_frequency,
        "target": 8 * ref_frequency,
    }
    with open(settings["netlist"]) as handle:
        cells = handle.read()
    for cell in blocks:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\b", cells):
            raise BenchError(f"{settings['netlist']} has no subcircuit {cell}")
    with open(settings["header"]) as handle:
        sampled = "_mismatch" in handle.read()
    if not sampled:
        # parallel fingers as one device each; a mismatch sample keeps every finger
        merged, removed = netlist.merge_parallel(cells)
        settings["netlist"] = os.path.join(settings["dir"], "cells_merged.spice")
        with open(settings["netlist"], "w") as handle:
            handle.write(merged)
        print(f"merged_fingers = {removed}")
    return settings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", type=float, default=16e-12, help="largest time step of the loop run")
    # 1e-3 moves no loop figure by a tenth of its margin against 1e-4 at tt and ss_hot, for a quarter
    # less CPU, now that the loop run holds no XSPICE device (Design notes, "Tolerance trial without bridges")
    parser.add_argument("--reltol", type=float, default=1e-3, help="ngspice's relative tolerance in every run of the bench")
    parser.add_argument("--from-enable", type=float, metavar="SECONDS",
                        help="run this long from enable with the filter discharged, in place of the preset run")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the preset run")
    arguments = parser.parse_args()

    settings = run_settings()
    settings["cycles"] = arguments.cycles
    settings["reltol"] = arguments.reltol

    settings["vvp"] = os.path.join(settings["dir"], "lock_detect.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", settings["vvp"], os.path.join(ROOT, "rtl", "lock_detect.sv")],
                   check=True)

    if arguments.from_enable:
        startup(settings, arguments.max_step, arguments.from_enable)
        return

    vctrl, frequency, first_fb, ref_lag, runs = preset_search(settings)
    print(f"preset_vctrl_v = {vctrl:.5f}")
    print(f"preset_frequency_ghz = {frequency / 1e9:.5f}")
    print(f"preset_runs = {runs}")

    # the first rising edge of ref lands on the first rising edge of fb
    table, lock_time, lock, cpu = loop_run(settings, vctrl, first_fb - ref_lag, arguments.max_step)
    result = figures(settings, table, lock_time, lock)
    result["cpu_s"] = cpu

    for name, value in result.items():
        if value is None:
            print(f"{name}: not reached within the run")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, netlist.NetlistError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
