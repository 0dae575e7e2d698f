# Achring

Achring is a charge-pump clock multiplier IP on IHP SG13G2 for the transmit side of Gigabit Ethernet and 10G optical-module transceivers. It multiplies a 125 MHz or 156.25 MHz reference by 8, giving 1.0 GHz or 1.25 GHz into the serializer's 50 fF clock load, from 1.08 to 1.32 V and −40 to 85 °C. Its VCO is a current-starved ring whose starving mirrors are sized for a linear control-voltage-to-frequency curve, and a band pin adds starving legs and scales the pump current so that the loop bandwidth is the same in both ranges.

```
ref ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► VCO ──► buffer ──► clk_out (50 fF)
         ▲              ▲ band, ibias  ▲ dummy    │              ▲ band            │
         │              pump buffer ◄──┴──────────┘ (follows vctrl)                │
         └── fb ◄─────── TSPC ÷8 (Johnson) ◄────────────────────────────── tap ◄──┘
                 early, late ──► lock_detect (SystemVerilog) ──► lock
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads), in the loop, vco, pump, buffer and noise benches of `signoff run signoff/pll.toml`. The loop figures are from the whole loop on transistors, from a preset 2% below target, over 100 reference cycles with the lock detector in d_cosim. No figure comes from the model or an extracted layout yet.

| Figure | Band 0 (1.0 GHz) | Band 1 (1.25 GHz) | Limit | Run |
|---|---|---|---|---|
| Settling from the preset | 27 cycles | 36 cycles | 70 cycles | loop, tt |
| Static phase offset | −25.6 ps | −28.3 ps | ±50 ps | loop, tt |
| Period deviation in lock | 0.019% | 0.050% | 1.5% | loop, tt |
| Frequency error in lock | 0.0007% | 0.0012% | ±0.5% | loop, tt |
| Lock detected (reference edge) | 1 (19) | 1 (19) | 1 | loop, tt |
| Supply power in lock | 0.71 mW | 0.83 mW | 2.0 mW (band 1) | loop, tt |
| vctrl at target, 1.08 / 1.32 V | 0.658 / 0.548 V | 0.725 / 0.572 V | 0.40 to 0.80 V | vco, tt |
| Pump up/down mismatch, 1.2 V | 1.12% | 1.15% | 8% | pump, tt, nominal |
| Pump buffer phase margin | 81.0° at 1.32 V, 81.2° at 1.08 V | | 60° | buffer, tt |
| Phase noise at 1 MHz, estimate | | −78.0 dBc/Hz | −85 dBc/Hz (stretch) | noise, tt |

Over the four corners the loop settles in 25 to 41 cycles with offsets of −7.3 to −28.3 ps everywhere except slow and hot at 1.08 V (`ss_hot`), where the VCO cannot reach the high band's target and the low band needs vctrl = 0.875 V and does not settle. The VCO's range at 1.08 V is the open problem of this circuit. Every unmet row stands in `signoff/pending` with its best figure, and `doc/notes.rst` records the runs and the design failures met on the way.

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
| `rtl/lock_detect.sv` | lock detector |
| `benches/` | ngspice decks, the loop bench `loop.py` and its measurements `measure.py` |
| `tests/` | measurement tests, the lock detector's testbench, and their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |

## Building and testing

`make` runs the loop at the typical corner in both bands and prints its figures. `make test` is the test command that CI runs through `.ci/run`: it builds the lock detector, runs the measurement tests and the lock detector's testbench, and runs `signoff run` on every configuration in `signoff/`.

The project needs ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog 13, Python 3 with NumPy, and `signoff`, the sign-off command installed on the machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. Rows not yet met stand in `signoff/pending` with their best figure, and `signoff run` ends in SIGNOFF OPEN while any does.
