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
ENABLE_AT = 0.2e-9
ENABLE_EDGE = 80e-12
MAX_STEP = 20e-12
RELTOL = 1e-3
SETTLE_WINDOW = 2e-9
SETTLE_TOLERANCE = 2e-3
SETTLE_LIMIT = 60e-9
TOP_SETTLE_LIMIT = 90e-9
STEP_DWELL = 3e-9
FIRST_VCTRL = 0.6
VI_OFFSET = 0.28
TOP_FB_PERIODS = 3.25
LOCK_TOLERANCE = 5e-3
LOCK_PERIODS = 8.5
SEARCH_STEPS = 8
RUN_STOP = 1e-6
LOWEST_VCTRL = 0.05
COLUMNS = ["time", "v(clk_out)", "v(fb)", "v(vctrl)"]
DATA_FILE = "vco_output.txt"
# every line that the deck's control script reports starts with this
TAG = "vco_output:"


def frequency_lines(name, start, stop):
    """Control lines that set name to clk_out's mean frequency over start..stop, or to 0 with fewer than two edges.

    The edges are counted on the saved points, so that meas is only asked for rises that exist.
    """
    return f"""
let {name} = 0
let before_start = floor(mean(rising*(later lt {start}))*(count - 1) + 0.5)
let before_stop = floor(mean(rising*(later lt {stop}))*(count - 1) + 0.5)
let first_rise = before_start + 1
let final_rise = before_stop
if final_rise > first_rise
  meas tran edge_first when v(clk_out)=$&half rise=$&first_rise
  meas tran edge_final when v(clk_out)=$&half rise=$&final_rise
  let {name} = (final_rise - first_rise)/(edge_final - edge_first)
end"""


def deck_body(settings, max_step=MAX_STEP):
    vdd = settings["vdd"]
    enable = f"pwl(0 0 {ENABLE_AT:.4e} 0 {ENABLE_AT + ENABLE_EDGE:.4e} {{vdd}})"
    circuit = model.supplies() + model.vco_circuit(enable=enable, ibias="{ibias_ua*1e-6}")
    return circuit + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_out fb vctrl

let half = {vdd / 2:.6f}
let vmax = {vdd:.6f}
let offset = {VI_OFFSET * vdd:.6f}
let target = {settings["target"]:.6e}
let window = {SETTLE_WINDOW:.4e}
let vnext = {FIRST_VCTRL:g}
let vprevious = 0
let fprevious = 0
let steps = 1
let level_start = {ENABLE_AT:.4e}
let checkpoint = level_start + 3*window
let limit = {SETTLE_LIMIT:.4e}
let lock_start = 0
let top_start = 0

* phases: lock search, lock window, settling at vdd, top window, done
let phase = 0
alter vctrl dc = $&vnext
stop when time > $&checkpoint
tran 2p {RUN_STOP:.3e} 0 {max_step:.3e}

while phase < 4
  let count = length(time)
  let now = time[count - 1]
  let above = v(clk_out) gt half
  let rising = (above[1,count-1] - above[0,count-2]) gt 0.5
  let later = time[1,count-1]
  let first_start = now - 3*window
  let second_start = now - 2*window
  let third_start = now - window
{indent(frequency_lines("ffirst", "first_start", "second_start"), 2)}
{indent(frequency_lines("fsecond", "second_start", "third_start"), 2)}
{indent(frequency_lines("flate", "third_start", "now"), 2)}
  * settled when three windows in a row agree: two alone also agree at the turn of an overshoot
  let settled = 0
  let steady = 0
  if ffirst > 0
    if fsecond > 0
      if flate > 0
        if abs(flate/fsecond - 1) < {SETTLE_TOLERANCE:g}
          let steady = 1
          if abs(fsecond/ffirst - 1) < {SETTLE_TOLERANCE:g}
            let settled = 1
          end
        end
      end
    end
  end
  let near = 0
  if steady = 1
    if abs(fsecond/target - 1) < {LOCK_TOLERANCE:g}
      if abs(flate/target - 1) < {LOCK_TOLERANCE:g}
        let near = 1
      end
    end
  end
  let waited = now - level_start
  let move_to_top = 0

  * a phase moves on at most once a checkpoint, so they are taken last to first
  if phase = 3
    echo "{TAG} window top $&top_start $&now"
    let phase = 4
  end

  * at vdd the amplifier is pinned and the frequency only creeps up, with no overshoot to wait out
  if phase = 2
    let ready = steady
    if waited > limit
      if flate = 0
        echo "{TAG} reason no clk_out edges at vctrl = vdd"
        let phase = 4
      else
        echo "{TAG} reason clk_out still moves by more than {SETTLE_TOLERANCE * 100:g}% in {SETTLE_WINDOW * 1e9:g} ns at vctrl = vdd, top window taken as it stands"
        let ready = 1
      end
    end
    if ready = 1
      let top_start = now
      let checkpoint = now + {TOP_FB_PERIODS * DIVIDE:g}/flate
      let phase = 3
    end
  end

  if phase = 1
{indent(frequency_lines("flock", "lock_start", "now"), 4)}
    if abs(flock/target - 1) < {LOCK_TOLERANCE:g}
      echo "{TAG} window lock $&lock_start $&now"
      let move_to_top = 1
    else
      echo "{TAG} note clk_out left the target in the lock window, at $&flock Hz"
      let phase = 0
      let level_start = now
      let steps = steps + 1
    end
  end

  if phase = 0
    if near = 1
      let lock_start = now
      let checkpoint = now + {LOCK_PERIODS:g}/flate
      let phase = 1
      echo "{TAG} note lock at $&vnext V after $&steps steps"
    else
      * a level that creeps past the limit is taken as it stands, and the search goes on from it
      let ready = settled
      if waited > limit
        let ready = 1
        if flate = 0
          let ready = 0
          echo "{TAG} reason no clk_out edges at vctrl = $&vnext V"
          let move_to_top = 1
        end
      end
      if ready = 1
        if steps >= {SEARCH_STEPS}
          echo "{TAG} reason no lock point within {SEARCH_STEPS} search steps"
          let move_to_top = 1
        else
          * the first step scales the current above the V-to-I offset, the later ones are secants
          let vsecant = offset + (vnext - offset)*target/flate
          let stuck = 0
          if steps > 1
            if flate = fprevious
              let stuck = 1
            else
              let vsecant = vnext + (target - flate)*(vnext - vprevious)/(flate - fprevious)
            end
          end
          if stuck = 1
            echo "{TAG} reason clk_out does not follow vctrl between $&vprevious and $&vnext V"
            let move_to_top = 1
          else
            let vprevious = vnext
            let fprevious = flate
            let vnext = vsecant
            if vnext > vmax
              let vnext = vmax
            end
            if vnext < {LOWEST_VCTRL:g}
              let vnext = {LOWEST_VCTRL:g}
            end
            let steps = steps + 1
            echo "{TAG} note step $&steps from $&vprevious V at $&fprevious Hz to $&vnext V"
            alter vctrl dc = $&vnext
            let level_start = now
            let checkpoint = now + {STEP_DWELL:.4e} + 3*window
          end
        end
      end
    end
  end

  if move_to_top = 1
    alter vctrl dc = $&vmax
    let phase = 2
    let level_start = now
    let limit = {TOP_SETTLE_LIMIT:.4e}
    let checkpoint = now + {STEP_DWELL:.4e} + 3*window
  end

  if now > {RUN_STOP - 2 * SETTLE_LIMIT:.3e}
    echo "{TAG} reason the run reached its end"
    let phase = 4
  end
  if phase < 4
    if checkpoint < now + window/2
      let checkpoint = now + window
    end
    delete all
    stop when time > $&checkpoint
    resume
  end
end

wrdata {DATA_FILE} v(clk_out) v(fb) v(vctrl)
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


def figures(table, report, vdd, target):
    """top_ghz, fb_ratio, lock_vctrl_v, lock_ghz and duty_pct, and the reasons for any figure set to 0."""
    half = vdd / 2
    time = table["time"]
    clk = measure.rising_edges(time, table["v(clk_out)"], half)
    fb = measure.rising_edges(time, table["v(fb)"], half)
    windows = report["windows"]
    reasons = list(report["reasons"])
    result = {"fb_ratio": 0.0, "duty_pct": 0.0}

    if "top" in windows:
        start, stop = windows["top"]
        top = measure.edge_frequency(clk, start, stop)
        if top == 0:
            raise BenchError("the top window has fewer than two clk_out edges")
        result["top_ghz"] = top / 1e9
        result["fb_ratio"] = measure.divided_ratio(clk, fb, start, stop, DIVIDE)
        if result["fb_ratio"] == 0:
            reasons.append("no fb edges at vctrl = vdd")
    elif not reasons:
        raise BenchError("no top window and no reason for it")

    if "lock" in windows:
        start, stop = windows["lock"]
        held = table["v(vctrl)"][(time >= start) & (time <= stop)]
        if held.size == 0 or held.max() - held.min() > 1e-6:
            raise BenchError("vctrl is not held over the lock window")
        result["lock_vctrl_v"] = float(held.mean())
        lock = measure.edge_frequency(clk, start, stop)
        if abs(lock / target - 1) > LOCK_TOLERANCE:
            raise BenchError(f"clk_out runs at {lock / 1e9:.5g} GHz in the lock window, off the target")
        result["lock_ghz"] = lock / 1e9
        result["duty_pct"] = measure.duty_cycle(time, table["v(clk_out)"], half, start, stop)
    elif not reasons:
        raise BenchError("no lock window and no reason for it")
    return result, reasons


def read_run(folder, vdd, target):
    """Figures, reasons and the number of saved points from a run's log and data file."""
    report = read_report(os.path.join(folder, "vco_output.log"))
    table = measure.read_table(os.path.join(folder, DATA_FILE), COLUMNS)
    result, reasons = figures(table, report, vdd, target)
    return result, reasons, table["time"].size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step of the run")
    parser.add_argument("--reltol", type=float, default=RELTOL, help="ngspice's relative tolerance")
    arguments = parser.parse_args()

    settings = loop.run_settings(CELLS)
    text = "\n".join(["vco output chain from enable", ".param ibias_ua = 10", f".include {settings['header']}",
                      f".include {settings['netlist']}", f".option reltol={arguments.reltol:g}",
                      deck_body(settings, arguments.max_step), ".end", ""])
    model.fresh(os.path.join(settings["dir"], DATA_FILE))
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
