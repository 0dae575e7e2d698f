# Achring

Achring is a charge-pump clock multiplier IP on IHP SG13G2 for the transmit side of Gigabit Ethernet and 10G optical-module transceivers. It multiplies a 125 MHz or 156.25 MHz reference by 8, giving 1.0 GHz or 1.25 GHz into the serializer's 50 fF clock load, from 1.08 to 1.32 V and −40 to 85 °C. Its VCO is a current-starved ring whose starving mirrors are sized for a linear control-voltage-to-frequency curve. Its V-to-I device is driven by an amplifier of its own (`vco_amp`) that forces vctrl across a polysilicon resistor network against 0.28 vdd, so the control current carries no threshold and falls as the supply rises, which keeps vctrl at target between 0.46 and 0.74 V over process, supply, temperature and band. A band pin adds starving legs and scales the pump current so that the loop bandwidth is the same in both ranges. The VCO, its amplifier, the charge pump and the pump buffer are drawn (`layout/core.py`) and simulated from their extracted netlists.

```
ref ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► vco_amp ► VCO ──► buffer ──► clk_out (50 fF)
         ▲              ▲ band, ibias  ▲ dummy    │                        ▲ band            │
         │              pump buffer ◄──┴──────────┘ (follows vctrl)                          │
         └── fb ◄─────── TSPC ÷8 (Johnson) ◄──────────────────────────────────────── tap ◄──┘
                 early, late ──► lock_detect (SystemVerilog) ──► lock
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads), from the CI run of `signoff run signoff/pll.toml` on this version (benches loop, vco, pump, buffer and noise). The loop figures are from the whole loop on transistors, from a preset 2% below target, over 100 reference cycles with the lock detector in d_cosim. No figure comes from the model or an extracted layout yet.

| Figure | Band 0 (1.0 GHz) | Band 1 (1.25 GHz) | Limit | Run |
|---|---|---|---|---|
| Settling from the preset | 24 cycles | 31 cycles | 70 cycles | loop, tt |
| Static phase offset | −17.9 ps | −17.3 ps | ±50 ps | loop, tt |
| Period deviation in lock | 0.018% | 0.049% | 1.5% | loop, tt |
| Frequency error in lock | 0.0008% | 0.0025% | ±0.5% | loop, tt |
| Lock detected (reference edge) | 1 (19) | 1 (19) | 1 | loop, tt |
| Supply power in lock | 0.79 mW | 0.92 mW | 2.0 mW (band 1) | loop, tt |
| vctrl at target, 1.08 / 1.32 V | 0.562 / 0.493 V | 0.601 / 0.515 V | 0.40 to 0.80 V | vco, tt |
| Pump up/down mismatch, worst of 320 fixed-seed samples | 2.66% | 2.55% | 8% | pump, every corner, 1.08 and 1.32 V |
| Pump buffer phase margin, worst | 78.2° | | 60° | buffer, every corner, 1.08 and 1.32 V |
| Phase noise at 1 MHz, an estimate from .noise | | −80.0 dBc/Hz | −85 dBc/Hz (stretch) | noise, tt |

Over the four corners the loop locks in both bands, settles in 22 to 48 cycles and holds its period within 0.066%. The static phase offset is −17.3 to +0.3 ps everywhere except slow and hot at 1.08 V (`ss_hot`), where it is −65.1 ps in band 0 and −76.3 ps in band 1. vctrl at target lies between 0.40 and 0.80 V in 12 of the 16 corner, supply and band cases, and spreads from 0.371 V (ff_hot, 1.32 V) to 0.822 V (ss_cold, 1.08 V). Every unmet row stands in `signoff/pending` with its best figure, and `doc/notes.rst` records the runs and the design failures met on the way.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ref | input | reference clock, CMOS levels |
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
| `benches/` | ngspice decks, the loop bench `loop.py`, its measurements `measure.py`, the extracted netlist's finger merge `netlist.py`, and the crossing corners `crossings.toml` |
| `tests/` | tests of the measurements, the finger merge and the rules script, the lock detector's testbench, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (`pll.toml` for the whole circuit, one of kind analog for each drawn cell), the locked limits and the pending list |
| `doc/` | design notes, the design review, and a picture of each drawn cell |

## Building and testing

`make` builds the drawn cells' GDS under `build/gds/` and runs the loop at the typical corner in both bands. `make test` is the test command that CI runs through `.ci/run`: it builds the lock detector and the GDS, runs the tests of the measurements, the finger merge and the rules script, the lock detector's testbench and the rules script on every drawn cell, and runs `signoff run` on every configuration in `signoff/`. `make crossings` (each block's shortest bench at the crossings of the ranges), `make loop-mismatch` (the loop with eight mismatch samples) and `make startup` (the loop from enable) are not part of CI.

The project needs ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog 13, Python 3 with NumPy, KLayout's Python module (`/opt/eda/bin/python3` or the `klayout` package), and `signoff`, the sign-off command installed on the machine, which runs DRC, LVS and extraction on the drawn cells and judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows not yet met stand in `signoff/pending` with their best figure, and `signoff run` ends in SIGNOFF OPEN while any does.
