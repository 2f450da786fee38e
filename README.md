# Bazlo

Bazlo is an integer-N charge-pump PLL that clocks a 2 Gb/s half-rate serializer lane on SKY130. It multiplies a 62.5 MHz single-ended reference by 12, 14 or 16 to give 750, 875 or 1000 MHz in both polarities, from 1.71 to 1.89 V and -40 to 125 C. Two detector/pump cells share one loop filter. Cell A compares rising reference edges with rising feedback edges and cell B compares falling edges, so the loop is updated at 125 MHz and the main control-line ripple moves from 62.5 to 125 MHz. A duty-cycle corrector squares the reference to 50 % so that the falling edges carry the same phase information as the rising ones. The oscillator is a three-stage current-starved ring with an eight-band MIM bank. Every analog block is a hand-written transistor netlist on the SKY130 PDK.

```
           +-----+ ref_p  +-------+  up_a, dn_a  +--------+
ref_in --->| dcc |------->| pfd A |------------->| pump A |--+
 (pad)     |     |------->| pfd B |------------->| pump B |--+--> filter --> vctrl --> v2i --> ring --+--> out_buffer --> clk_p, clk_n
           +-----+ ref_n  +-------+  up_b, dn_b  +--------+  |      |  ^                      |       |
              |              ^   ^                    pump_buffer hold |                  band[2:0]  |
              | ref_clk    fb_p  fb_n                 bias       window_monitor --> vctrl_low, vctrl_high
              v              |   |                                                                   |
        control logic <------+---+------ fb_clk ------ divider (/6, /7, /8 TSPC, then static /2) <---+
```

## Results

Figures from the schematic (transistor netlists with junction areas and estimated wire loads), at the typical corner (tt, 1.8 V, 27 C) unless stated. The run that made each figure is named. No block is drawn yet, so no figure comes from an extracted layout. `signoff/pending` lists every row that is not met and every part of the specification that is not built.

| Figure | Limit | Result | Run and corner | Source |
|---|---|---|---|---|
| Closed loop reaches and holds lock, ratio 16 | locked | locked; within 50 ps after 0.89 us from 0.94 ns | `loop`, tt | schematic |
| Power in lock at 1 GHz, buffer and corrector included | at most 18 mW | 2.68 mW | `loop`, tt | schematic |
| Static phase error in lock, cell A and cell B | | -25 ps and -38 ps | `loop`, tt | schematic |
| vctrl ripple in lock at 62.5 and 125 MHz | | 0.044 mV and 0.0071 mV | `loop`, tt | schematic |
| Model against transistors on the 1 ns phase step | at most 20 % | 15.7 % | `loop`, tt | model and schematic |
| Closed-loop bandwidth and phase margin at 1 GHz, ratio 16 | 1.5 to 4.5 MHz, at least 45 deg | 2.8 MHz, 55.1 deg | `loop`, tt | model |
| Duty at the detector inputs, 40 and 60 % in, 8 mismatch samples | 50 +- 1 % | worst 0.47 % off (ss, 60 %) | `dcc`, tt, ss, ff | schematic |
| Lowest frequency over 0.57 to 1.13 V | at most 750 MHz | 651 to 690 MHz at tt; 1021 MHz at ff (missed) | `osc`, every corner, -40 and 125 C | schematic |
| Highest frequency over 0.57 to 1.13 V | at least 1000 MHz | 1324 to 1371 MHz at tt; 962 MHz at ss (missed) | `osc`, every corner, -40 and 125 C | schematic |
| Band overlap over 0.57 to 1.13 V | at least 15 % | 18.0 % at tt, -40 C; a gap at 125 C (missed) | `osc`, every corner, -40 and 125 C | schematic |
| Bandwidth and margin over bands and ratios, lock time, jitter, spur | | not built | | |

The whole loop on transistors took 20 minutes of one core at tt for its 2.5 us run, and 22 minutes with the block runs before it, in the clean-clone CI run. The full `signoff run` took 36 minutes on 8 cores in the clean-clone CI run.

## Commands

```
make lock    # the closed transistor loop at typical, and doc/plots/lock_transient.png
make test    # the unit tests, then signoff run on every configuration in signoff/
```

Both install the Python packages of `requirements.txt` first. `make osc CORNER=ss`, `make dcc CORNER=ff`, `make model CORNER=tt` and `make logic` run one bench at one corner while designing, and `make plots` redraws the tuning curves at tt, ss and ff at both temperature ends.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. `signoff run signoff/bazlo.toml` runs every bench at every corner and judges the locked limits. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| SKY130A under `$PDK_ROOT` | device models (`libs.tech/combined`) and the sky130_fd_sc_hd netlists of the serializer load |
| OpenVAF | compiles the Verilog-A oscillator and divider of the behavioural loop |
| Icarus Verilog 13 | the logic bench, the reset test, and `bazlo_ctrl` inside ngspice through `d_cosim` |
| Yosys with `read_slang` | synthesis check of `bazlo_ctrl` (no latch, no error) |
| Python 3.11 | measurement code, bench scripts, the loop transfer function and plots (numpy, scipy, matplotlib, pytest) |

## Layout

| Path | Contents |
|---|---|
| `cells/` | one leaf block a file, and `bazlo.spice`, the top that connects them |
| `rtl/`, `tb/` | the control logic `bazlo_ctrl` and its self-checking bench and reset test |
| `benches/` | the command benches `osc.py`, `loop.py` (also the `model` bench) and `logic.py`, the deck `dcc.sp`, block benches (`pump.sp`, `divider.sp`, `window_monitor.sp`), the power-up deck and the shared clock-pin load `clock_pin.spice` |
| `model/` | measurement code (`measure.py`, `oscillator.py`), the behavioural ngspice loop (`behavioural.py`, `oscillator.va`, `ctrl_cosim.sv`), the loop transfer function (`transfer.py`), the older Python event loop (`loop_model.py`), ngspice runner and plots |
| `signoff/` | configuration, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | tests of the measurement code, the bench scripts and the model, with `tests/cases` and the planted faults in `tests/faults` |
