"""The VCO's output chain: fb against clk_out at the top of the tuning range, and clk_out's duty cycle in lock."""

import argparse
import os
import sys

import loop
import measure
import model
import netlist

BenchError = loop.BenchError
CELLS = ["vco", "vco_amp", "divider"]
DIVIDE = 8
MAX_STEP = 20e-12
RELTOL = 1e-3

# Each run starts from the operating point at its vctrl, where the bias has settled and the ring
# sits at its metastable point. A dip of enable to 0.45 vdd kicks the ring into oscillation and
# leaves the bias as it was: a full low pulse pulls the amplifier off its point for about 9 ns, and
# a start from enable low takes over 20 ns and at vdd creeps for over 150 ns.
ENABLE_FALL = 0.2e-9
ENABLE_EDGE = 40e-12
ENABLE_DIP = 0.45
# clk_out is within 0.1% of its final frequency 3.5 ns after the dip
WINDOW_START = 3.5e-9

# lock search
FIRST_VCTRL = 0.6
LOCK_TOLERANCE = 5e-3
SEARCH_STEPS = 6
LOWEST_VCTRL = 0.05

# measurement windows, in periods of the target
TOP_FB_PERIODS = 3.25
LOCK_PERIODS = 8.5

COLUMNS = ["time", "v(clk_out)", "v(fb)", "v(vctrl)"]
TOP_FILE = "vco_output_top.txt"
LOCK_FILE = "vco_output_lock.txt"
# every line that the deck's control script reports starts with this
TAG = "vco_output:"


def frequency_lines(name, start):
    """Control lines that set name to clk_out's mean frequency from start to the end of the run, or to 0
    with fewer than two edges there. The edges are counted on the saved points, so that meas is only
    asked for rises that exist."""
    return f"""let count = length(time)
let above = v(clk_out) gt half
let rising = (above[1,count-1] - above[0,count-2]) gt 0.5
let later = time[1,count-1]
let {name} = 0
let first_rise = floor(mean(rising*(later lt {start}))*(count - 1) + 0.5) + 1
let final_rise = floor(mean(rising)*(count - 1) + 0.5)
if final_rise > first_rise
  meas tran edge_first when v(clk_out)=$&half rise=$&first_rise
  meas tran edge_final when v(clk_out)=$&half rise=$&final_rise
  let {name} = (final_rise - first_rise)/(edge_final - edge_first)
end"""


def enable_dip():
    bottom = ENABLE_FALL + ENABLE_EDGE
    return (f"pwl(0 {{vdd}} {ENABLE_FALL:.4e} {{vdd}} {bottom:.4e} {{{ENABLE_DIP:g}*vdd}} "
            f"{bottom + ENABLE_EDGE:.4e} {{vdd}})")


def deck_body(settings, max_step=MAX_STEP):
    vdd = settings["vdd"]
    target = settings["target"]
    circuit = model.supplies() + model.vco_circuit(enable=enable_dip(), ibias="{ibias_ua*1e-6}")
    top_span = WINDOW_START + TOP_FB_PERIODS * DIVIDE / target
    lock_span = WINDOW_START + LOCK_PERIODS / target
    return circuit + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_out fb vctrl

* vectors made before the first analysis live in the const plot and outlast every tran
let half = {vdd / 2:.6f}
let vmax = {vdd:.6f}
let target = {target:.6e}
let edge_first = 0
let edge_final = 0
let ftop = 0
let flock = 0
let vnext = {FIRST_VCTRL:g}
let vprevious = 0
let fprevious = 0
let vsecant = 0
let steps = 0
let searching = 1

* top
alter vctrl dc = $&vmax
tran 2p {top_span:.4e} 0 {max_step:.3e}
wrdata {TOP_FILE} v(clk_out) v(fb) v(vctrl)
{frequency_lines("ftop", WINDOW_START)}
echo "{TAG} window top {WINDOW_START:.4e} {top_span:.4e}"
if ftop = 0
  echo "{TAG} reason no clk_out edges at vctrl = vdd"
end

* lock search from {FIRST_VCTRL:g} V, by secants, the first one against the top
let vprevious = vmax
let fprevious = ftop
while searching > 0
  if vnext > vmax
    let vnext = vmax
  end
  if vnext < {LOWEST_VCTRL:g}
    let vnext = {LOWEST_VCTRL:g}
  end
  let steps = steps + 1
  alter vctrl dc = $&vnext
  tran 2p {lock_span:.4e} 0 {max_step:.3e}
{indent(frequency_lines("flock", WINDOW_START), 2)}
  echo "{TAG} note step $&steps at $&vnext V, $&flock Hz"
  let searching = 0
  if flock = 0
    echo "{TAG} reason no clk_out edges at vctrl = $&vnext V"
  else
    if abs(flock/target - 1) < {LOCK_TOLERANCE:g}
      wrdata {LOCK_FILE} v(clk_out) v(fb) v(vctrl)
      echo "{TAG} window lock {WINDOW_START:.4e} {lock_span:.4e}"
    else
      if steps >= {SEARCH_STEPS}
        echo "{TAG} reason no lock point within {SEARCH_STEPS} search steps"
      else
        if flock = fprevious
          echo "{TAG} reason clk_out does not follow vctrl between $&vprevious and $&vnext V"
        else
          if fprevious = 0
            let vsecant = vnext + 0.2
          else
            let vsecant = vnext + (target - flock)*(vnext - vprevious)/(flock - fprevious)
          end
          let vprevious = vnext
          let fprevious = flock
          let vnext = vsecant
          let searching = 1
        end
      end
    end
  end
end
echo "{TAG} done"
.endc
"""


def indent(text, spaces):
    return "\n".join(" " * spaces + line if line else line for line in text.splitlines())


def read_report(path):
    """Windows and reasons that the deck's control script wrote to the ngspice log."""
    try:
        with open(path, errors="replace") as handle:
            lines = [line.strip() for line in handle if line.strip().startswith(TAG)]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    report = {"windows": {}, "reasons": []}
    done = False
    for line in lines:
        words = line[len(TAG):].split()
        if words[:1] == ["reason"] and len(words) > 1:
            report["reasons"].append(" ".join(words[1:]))
        elif words[:1] == ["note"]:
            continue
        elif words[:1] == ["window"]:
            if len(words) != 4 or words[1] not in ("top", "lock"):
                raise BenchError(f"{path}: unreadable window line: {line}")
            try:
                report["windows"][words[1]] = (float(words[2]), float(words[3]))
            except ValueError as error:
                raise BenchError(f"{path}: unreadable window line: {line}") from error
        elif words == ["done"]:
            done = True
        else:
            raise BenchError(f"{path}: unreadable line: {line}")
    if not done:
        raise BenchError(f"{path}: the control script did not finish")
    for name, (start, stop) in report["windows"].items():
        if not 0 <= start < stop:
            raise BenchError(f"{path}: the {name} window runs from {start:g} to {stop:g} s")
    return report


def figures(top, lock, report, vdd, target):
    """top_ghz, fb_ratio, lock_vctrl_v, lock_ghz and duty_pct from the top and lock runs' tables, and the
    reasons for any figure set to 0. lock may be None when the search found no lock point."""
    half = vdd / 2
    windows = report["windows"]
    reasons = list(report["reasons"])
    result = {"fb_ratio": 0.0, "duty_pct": 0.0}

    if "top" not in windows:
        raise BenchError("no top window")
    start, stop = windows["top"]
    clk = measure.rising_edges(top["time"], top["v(clk_out)"], half)
    top_frequency = measure.edge_frequency(clk, start, stop)
    if top_frequency > 0:
        fb = measure.rising_edges(top["time"], top["v(fb)"], half)
        result["top_ghz"] = top_frequency / 1e9
        result["fb_ratio"] = measure.divided_ratio(clk, fb, start, stop, DIVIDE)
        if result["fb_ratio"] == 0:
            reasons.append("no fb edges at vctrl = vdd")
    elif "no clk_out edges at vctrl = vdd" not in reasons:
        raise BenchError("the top window has fewer than two clk_out edges, and the deck saw some")

    if "lock" in windows:
        if lock is None:
            raise BenchError("a lock window without its table")
        start, stop = windows["lock"]
        time = lock["time"]
        held = lock["v(vctrl)"][(time >= start) & (time <= stop)]
        if held.size == 0 or held.max() - held.min() > 1e-6:
            raise BenchError("vctrl is not held over the lock window")
        result["lock_vctrl_v"] = float(held.mean())
        clk = measure.rising_edges(time, lock["v(clk_out)"], half)
        frequency = measure.edge_frequency(clk, start, stop)
        if abs(frequency / target - 1) > LOCK_TOLERANCE:
            raise BenchError(f"clk_out runs at {frequency / 1e9:.5g} GHz in the lock window, off the target")
        result["lock_ghz"] = frequency / 1e9
        result["duty_pct"] = measure.duty_cycle(time, lock["v(clk_out)"], half, start, stop)
    elif not reasons:
        raise BenchError("no lock window and no reason for it")
    return result, reasons


def read_run(folder, vdd, target):
    """Figures, reasons and the number of saved points from a run's log and data files."""
    report = read_report(os.path.join(folder, "vco_output.log"))
    top = measure.read_table(os.path.join(folder, TOP_FILE), COLUMNS)
    lock = None
    if "lock" in report["windows"]:
        lock = measure.read_table(os.path.join(folder, LOCK_FILE), COLUMNS)
    result, reasons = figures(top, lock, report, vdd, target)
    points = top["time"].size + (0 if lock is None else lock["time"].size)
    return result, reasons, points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step of the run")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice's relative tolerance")
    arguments = parser.parse_args()

    settings = loop.run_settings(CELLS)
    # with the ring at its metastable point, the operating point at ff_hot and vctrl = 0.45 V failed
    # gmin and source stepping with the configuration's 10 Gohm shunts, and converges with 1 Gohm
    text = "\n".join(["vco output chain restarted by enable", ".param ibias_ua = 10", f".include {settings['header']}",
                      f".include {settings['netlist']}", f".option reltol={arguments.reltol:g} rshunt=1e9",
                      deck_body(settings, arguments.max_step), ".end", ""])
    for name in (TOP_FILE, LOCK_FILE):
        model.fresh(os.path.join(settings["dir"], name))
    cpu = loop.run_ngspice(settings, "vco_output", text)
    result, reasons, points = read_run(settings["dir"], settings["vdd"], settings["target"])
    for reason in reasons:
        print(reason)
    for name in ("top_ghz", "fb_ratio", "lock_vctrl_v", "lock_ghz", "duty_pct"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    print(f"accepted_points = {points}")
    print(f"cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, netlist.NetlistError, OSError) as error:
        print(f"vco_output bench failed: {error}", file=sys.stderr)
        sys.exit(1)
