# Achring

Achring is a charge-pump clock multiplier IP on IHP SG13G2 for the transmit side of Gigabit Ethernet and 10G optical-module transceivers. It multiplies a 125 MHz or 156.25 MHz reference by 8, giving 1.0 GHz or 1.25 GHz into the serializer's 50 fF clock load, from 1.08 to 1.32 V and −40 to 85 °C. Its VCO is a current-starved ring whose starving mirrors are sized for a linear control-voltage-to-frequency curve. Its V-to-I device is driven by an amplifier of its own (`vco_amp`) that forces vctrl across a polysilicon resistor network against 0.28 vdd, so the control current carries no threshold and falls as the supply rises, which keeps vctrl at target between 0.46 and 0.74 V over process, supply, temperature and band. The pump current follows the ring's own current: a sink in the VCO bias copies the legs' unit current into the pump's diode, so Icp falls where the ring needs less current and Kvco is high, and the loop's crossover spreads 2.7× over the corners instead of 4.3×. One feed unit from ibias and a start-up boost below about 0.4 V of vctrl let the loop start from a discharged filter. A band pin adds starving legs and scales the pump current so that the loop bandwidth is the same in both ranges. Each ring node drives one small inverter and a second one inside its stage, so the ring stays evenly loaded while clk_out and the divider's clock keep their swing and duty cycle up to the VCO's top in every mismatch sample. The VCO's supplies are drawn on Metal5 and TopMetal1 from one pin each, with the bias diodes and the starving legs on the same rail point, and are checked once with wire resistance extracted. The VCO, its amplifier, the charge pump and the pump buffer are drawn (`layout/core.py`) and simulated from their extracted netlists.

```
ref ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► vco_amp ► VCO ──► buffer ──► clk_out (50 fF)
         ▲              ▲ band, ibias  ▲ dummy    │                        ▲ band            │
         │              pump buffer ◄──┴──────────┘ (follows vctrl)                          │
         └── fb ◄─────── TSPC ÷8 (Johnson) ◄──────────────────────────────────────── tap ◄──┘
                 early, late ──► lock_detect (SystemVerilog) ──► lock

track: VCO bias ──► charge pump's diode (a copy of the legs' unit current)
```

## Results

The VCO, its amplifier, the charge pump and the pump buffer are drawn; every figure below says whether it comes from the extracted layout (those cells' transistors with their extracted capacitance, the PFD, filter and divider as schematic, the top level's wire loads) or from the schematic, and names its run. The loop figures are from the whole loop on transistors, from a preset 2% below target, over 100 reference cycles, with the lock detector in d_cosim fed from the loop run's waveforms. The model figures come from the real-number model (`model/pll_model.sv`), whose parameters the `model` bench takes from block simulations of the extracted cells at the same corner. Unless a row says otherwise, each figure comes from the last CI run (`.ci/run` in a fresh clone at commit 6d8320a, `signoff run` on every configuration). The datasheet (`doc/datasheet.md`) is generated from the same run.

| Figure | Band 0 (1.0 GHz) | Band 1 (1.25 GHz) | Limit | Source and run |
|---|---|---|---|---|
| Settling from the preset, tt | 27 cycles | 35 cycles | 70 cycles | extracted, CI run, `loop` |
| Settling, all four corners | 22 to 37 cycles | 28 to 53 cycles | 70 cycles | extracted, CI run, `loop` |
| Static phase offset, tt, ref with 80 ps edges (0 to 100%) from 200 Ω | −2.5 ps | −1.1 ps | ±50 ps | extracted, CI run, `loop` |
| Static phase offset, all four corners, ref as above | −2.8 to −1.4 ps | −9.2 to +7.6 ps | ±50 ps | extracted, CI run, `loop` |
| Static phase offset over 8 mismatch samples, tt, ref as above | | −12.0 to +4.9 ps (mean −1.8 ps) | ±50 ps | extracted, `make loop-mismatch` at commit 5a54f24 (before the VCO's rails, output chain and the tracking pump), relative tolerance 1e-4 |
| Period deviation in lock | 0.057 to 0.123% | 0.102 to 0.289% | 1.5% | extracted, CI run, `loop` |
| Model settling from the same preset, tt | 30 cycles (11.1% from the transistors) | 38 cycles (8.6%) | 70 cycles, agreement 20% | model, CI run, `model` |
| Lock time from enable with the filter discharged, all four corners | 0.988 to 1.820 µs (tt 1.324 µs) | 1.194 to 2.301 µs (tt 1.578 µs) | 3.0 µs | model, CI run, `model` |
| Lock time from enable, ss_hot, transistors | | 2.563 µs (lock asserted at 2.454 µs) | no row | extracted, `signoff sim signoff/pll.toml startup --corner ss_hot --at band=1` on the circuit of commit 11144b8 |
| Lock time from enable, tt, transistors | 1.060 µs (lock asserted at 0.988 µs) | | no row | extracted, `make startup` at commit a4aaa87 (before the VCO's rails, output chain and the tracking pump) |
| Loop phase margin with the V-to-I's response, all four corners | 55.5 to 70.8° | 54.9 to 71.7° | 50° | model, CI run, `model` |
| Loop gain margin with the V-to-I's response (project's row) | 7.9 to 14.8 dB | 8.2 to 18.9 dB | 6 dB (aim 10 dB) | model, CI run, `model` |
| Loop crossover with the V-to-I's response | 3.66 to 7.20 MHz | 2.62 to 6.94 MHz | no row (aim: spread of 2× or less) | model, CI run, `model` |
| Frequency error in lock | at most 0.0014% | at most 0.0081% | ±0.5% | extracted, CI run, `loop` |
| Lock detected (reference edge of the first rise) | 1 (19) at every corner | 1 (19) at every corner | 1 | extracted, CI run, `loop` |
| Supply power in lock, tt | | 1.29 mW | 2.0 mW (band 1) | extracted, CI run, `loop` |
| vctrl at target, 16 cases | 0.460 to 0.734 V over corners, supplies and bands (tt: 0.538 / 0.528 V at 1.08 / 1.32 V in band 0, 0.574 / 0.546 V in band 1) | | 0.40 to 0.80 V | extracted, CI run, `vco` |
| Tuning curve's slope from 0.6 to 0.8 V over that from 0.4 to 0.6 V, 16 cases | 0.53 to 0.83 (table in the datasheet) | | no row | extracted, CI run, `vco` |
| vctrl at target with wire resistance, each corner's own supply | | 0.550 (tt), 0.722 (ss_cold), 0.743 (ss_hot), 0.504 V (ff_hot), within 10.6 mV of capacitance alone | 0.40 to 0.80 V (project's row) | extracted with resistance, CI run, `signoff/vco_rc.toml` |
| vctrl at the lock frequency over 8 fixed-seed samples at ss_cold and ss_hot (project's row) | | 0.676 to 0.767 V | 0.40 to 0.80 V | extracted, CI run, `vco_output` |
| Divider at the VCO's top, 8 fb / clk_out at vctrl = vdd | | 0.9998 to 1.0001 over 8 fixed-seed samples at ss_cold and ss_hot, 1.0001 (tt), 1.0000 (ff_hot) | 0.99 to 1.01 (project's row) | extracted, CI run, `vco_output` |
| clk_out duty cycle at the lock frequency | | 47.4 to 51.8% over 8 fixed-seed samples at ss_cold and ss_hot, 49.4% (tt), 49.7% (ff_hot) | 45 to 55% (project's row) | extracted, CI run, `vco_output` |
| Pump up/down mismatch, worst of 320 fixed-seed samples | 4.33% (ff_hot, band 0, 1.08 V) | | 8% | extracted, CI run, `pump` |
| Pump buffer phase margin, worst | 77.6° (ff_hot, 1.32 V) | | 60° | extracted, CI run, `buffer` |
| VCO amplifier phase margin, worst (project's row), loop broken at the inverting input pair's gates by double injection | 63.4° (ss_cold, 1.32 V), met; 60.4° over 8 fixed-seed samples at 1.32 V and 60.2° with wire resistance as well, each run once (see the notes) | | 60° | extracted, CI run, `vco_amp` |
| Net pump charge as an offset (project's stretch row), worst of 0.40, 0.60 and 0.80 V | +19.9 to +40.5 ps, all at 0.40 V | +31.9 to +57.6 ps, all at 0.40 V | ±25 ps | extracted, CI run, `pump_charge` |
| Phase noise at 1 MHz, an estimate from .noise | | −83.7 dBc/Hz at tt, −77.6 at ff_hot | −85 dBc/Hz (stretch) | extracted, CI run, `noise` |
| Lock detector testbench around the model | 11 checks, no failure | | no failure, 4 checks | RTL and model, CI run, `logic` |
| Unknown outputs after reset, Icarus | none in 5711 checks | | none | RTL, CI run, `logic` |
| Lock detector routed, slow and fast corners, 5% derate | setup slack 3.82 ns, hold slack 0.122 ns, no routing violation | | 0 ns, no violation | routed lock detector, CI run, `flow` |

The phase and gain margins include the V-to-I's own response: the `model` bench measures it with an .ac of the extracted VCO and amplifier at the lock vctrl and the run's corner, and the real-number model runs vctrl through a filter fitted to it. The last CI run took 26.0 minutes of wall time and 169.8 CPU-minutes on 8 cores and ended with exit code 0: `signoff/charge_pump.toml`, `signoff/pll.toml`, `signoff/pump_buffer.toml`, `signoff/vco.toml` and `signoff/vco_rc.toml` all end in SIGNOFF PASS, with every planted fault caught (C1 at a tenth and a decoupling capacitor on the amplifier's output by `phase_margin`, the lock detector's fb-activity condition dropped by `logic_failures`, the second inverter of every VCO stage returned to its starved source by `clk_duty_nominal`, and the pump's cascode bias and missing ties by `pump_mismatch`, DRC and the rules script). The gain margin misses its aim of 10 dB at ff_hot, and the crossover spreads 2.7× against an aim of 2×. The phase noise stretch row is missed at tt and ff_hot, and the project's stretch row `pump_charge_offset` at 0.40 V of vctrl at every corner (below every lock point, where the tracking pump's current is lowest) and at one crossing outside the corners; all are listed in `signoff/pending`. The design notes (`doc/notes.rst`) record the runs and the design failures.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ref | input | reference clock, CMOS levels, with edges of 80 ps or less (0 to 100%) from 200 Ω or less, as in the `loop` bench. A slower edge moves the static phase offset, which fails the specification's 50 ps at ss_cold with 300 ps edges |
| band | input | 0 for 1.0 GHz, 1 for 1.25 GHz, changed while enable is low |
| enable | input | 1 runs the loop, 0 stops the VCO, discharges the filter and resets PFD and divider |
| ibias | input | 10 µA into the pin, ±10% |
| clk_out | output | buffered VCO clock, 50 fF load |
| fb | output | divided clock, 50% duty |
| early, late | output | divider phases one VCO period before and after the rising edge of fb |

The lock detector (`rtl/lock_detect.sv`) sits beside `pll` and takes ref, fb, early, late and enable. Its output `lock` rises after 16 consecutive reference edges that find fb's rising edge within one VCO period, and falls on one miss or when the reference stops.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top `pll.spice` |
| `layout/core.py` | the drawn core: `vco`, `vco_amp`, `charge_pump` and `pump_buffer`, each a cell of its own, from the kit's PCells |
| `layout/rules.py` | LU.b and the wide-metal spacing rules measured on a GDS |
| `rtl/lock_detect.sv` | lock detector |
| `model/` | the real-number model of the loop (`pll_model.sv`) and the top that the model bench runs |
| `flow/` | the OpenROAD flow's configuration, constraints and slack script for the lock detector |
| `benches/` | ngspice decks, the loop bench `loop.py`, its measurements `measure.py`, the VCO's output-chain bench `vco_output.py`, the VCO amplifier's loop-gain bench `vco_amp.py` (its loop broken at the inverting input pair's gates on a copy of the extracted cell, by double injection), the extracted netlist's finger merge `netlist.py`, `merged.py`, which runs a plain deck with the fingers merged (and, for the pump's benches, a first deck `pump_track.sp` whose VCO track currents the pump's deck takes as a table), the model bench `model.py`, the logic bench `logic.py`, the flow bench `flow.py`, and the crossing corners `crossings.toml` |
| `tests/` | tests of the measurements, the output-chain bench's readout, the amplifier bench's readout, the finger merge, the merged-deck runner, the rules script, the model and its bench, the logic and flow readouts and the datasheet generator; the lock detector's testbenches (RTL alone, around the model, reset); their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (`pll.toml` for the whole circuit, one of kind analog for each drawn cell, and `vco_rc.toml`, the VCO with wire resistance extracted), the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.md`, generated by `datasheet.py`), its plots (`plots.py`), design notes, the design review, and a picture of each drawn cell |

## Building and testing

`make` builds the drawn cells' GDS under `build/gds/` and runs the loop at the typical corner in both bands. `make test` is the test command that CI runs through `.ci/run`: it builds the lock detector and the GDS, runs the tests of the measurements, the amplifier bench's readout, the finger merge, the merged-deck runner, the rules script, the logic and flow readouts, the datasheet generator and the model (compiled in Icarus and Verilator), the lock detector's RTL testbench and the rules script on every drawn cell, runs `signoff run` on every configuration in `signoff/`, and then runs the datasheet generator on that run's values (into `build/datasheet.md`). The `model`, `logic` and `flow` benches run inside `signoff run`. `make datasheet` writes `doc/datasheet.md` from the checkout's own `signoff run`, and `make plots` makes the datasheet's plots from a loop run and the model's runs, and the pictures of the drawn cells from their GDS. `make crossings` (each block's shortest bench at the crossings of the ranges), `make loop-mismatch` (the loop with eight mismatch samples), `make startup` (the loop from enable), `make plots`, `make flow` and `make logic` are not part of CI.

The project needs ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog 13, Verilator 5 (with `--timing`), OpenROAD with the OpenROAD flow scripts and their ihp-sg13g2 platform (`$FLOW_HOME`, by default `/opt/orfs/flow`), Python 3.11 with NumPy, KLayout's Python module (`/opt/eda/bin/python3` or the `klayout` package), matplotlib for `make plots` only, and `signoff`, the sign-off command installed on the machine, which runs DRC, LVS and extraction on the drawn cells and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows not yet met stand in `signoff/pending` with their best figure, and `signoff run` ends in SIGNOFF OPEN while any does.
