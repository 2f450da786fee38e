# Bazlo

Bazlo is an integer-N charge-pump PLL that clocks a 2 Gb/s half-rate serializer lane on SKY130. It multiplies a 62.5 MHz single-ended reference by 12, 14 or 16 to give 750, 875 or 1000 MHz in both polarities, from 1.71 to 1.89 V and -40 to 125 C. Two detector/pump cells share one loop filter, and their current is set by a loop gain calibration that measures the oscillator gain of the chosen band. Cell A compares rising reference edges with rising feedback edges and cell B compares falling edges, so the loop is updated at 125 MHz and the main control-line ripple moves from 62.5 to 125 MHz. A duty-cycle corrector squares the reference to 50 % so that the falling edges carry the same phase information as the rising ones. The oscillator is a three-stage current-starved ring with an eight-band MIM bank. Every analog block is a hand-written transistor netlist on the SKY130 PDK.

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

Figures from the clean-clone CI run of revision 6fb12d3 (GAIN_TARGET 52; `signoff run` on `signoff/bazlo.toml` and `signoff/ring.toml`, every bench at every corner, the oscillator rows at each corner's two temperature ends), with the drift margins from `benches/drift.py` on that run's `osc` logs. Schematic means the transistor netlists with junction areas and estimated wire loads, and ring extracted that the drawn ring's capacitance-only extraction stands in for its schematic; model means the behavioural ngspice loop fitted to block runs at the same corner. The `loop` bench uses the specification's two runs, because the whole transistor loop takes over 30 minutes a corner: a settling run under `bazlo_ctrl` with every block on transistors but the oscillator and divider, which are behavioural and fitted at the corner, then ten reference cycles of the whole loop on transistors from the settled state. The static phase error is read by `make static` in a further 40 cycles after the settling run with the offset current that the behavioural ring sees held; no row judges it, so CI leaves it out. The ring with its band bank is the one drawn block (`layout/ring.tcl`); every other block is simulated from its schematic. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high), ff (1.89 V, -40 C, passives low). `signoff/pending` lists every row that is not met and every part of the specification that is not built.

| Figure | Limit | Result | Bench, corners | Source |
|---|---|---|---|---|
| Lowest frequency in the judged window | at most 750 MHz | 542 to 695 MHz | `osc`, tt, ss, ff at -40 and 125 C | schematic, ring extracted |
| Highest frequency in the judged window | at least 1000 MHz | 1044 to 1607 MHz | `osc`, tt, ss, ff at -40 and 125 C | schematic, ring extracted |
| Least band overlap | at least 15 % | 20.8 % (ss, 125 C) | `osc`, tt, ss, ff at -40 and 125 C | schematic, ring extracted |
| Closed-loop bandwidth, every band and ratio, calibrated code | 1.5 to 4.5 MHz | 2.09 to 2.87 (tt), 2.89 to 3.44 (ss), 1.64 to 2.37 MHz (ff) | `model`, tt, ss, ff | model, fed by the extracted ring |
| Least phase margin | at least 45 deg | 54.3 (tt), 52.5 (ss), 47.4 deg (ff) | `model`, tt, ss, ff | model, fed by the extracted ring |
| Cold start to lock, calibration included, worst ratio | at most 10 us | 8.42 (tt), 7.70 (ss), 8.42 us (ff) | `model`, tt, ss, ff | model, fed by the extracted ring |
| Duty at the detector inputs, 40 and 60 % in, 8 mismatch samples | 50 +- 1 % | worst 0.98 % off (ss, 60 % in), on the corrector with its Vgs-over-R floor reference (clean-clone CI run of 292be8b) | `dcc`, tt, ss, ff | schematic |
| Closed loop reaches and holds lock under the logic, ratio 16 | locked | locked at tt, ss and ff; the logic's own `locked` output high at ss and ff, still low at the end of the run at tt (in the clean-clone CI run of 292be8b, with the new corrector, low at tt and ff and high at ss) | `loop`, tt, ss, ff | schematic with the ring extracted, and model |
| Model against the settling run on the phase step | at most 20 % | 3.9 % (tt), 9.1 % (ss), 4.0 % (ff), the oscillator replay included | `loop`, tt, ss, ff | model, and schematic with the ring extracted |
| Power in lock at 1 GHz | at most 18 mW | 4.27 mW | `loop`, tt | schematic, ring extracted |
| Margin of a searched band to the window after the drift from -40 to 125 C | inside the window | +51.1 mV (tt), +167.7 mV (ss), +119.5 mV (ff) | `drift` on the `osc` runs | schematic, ring extracted |
| Bandwidth at one temperature end with the code found at the other | 1.5 to 4.5 MHz | 1.58 to 3.63 (tt), 1.68 to 3.74 (ss), 1.63 to 3.62 MHz (ff) | `drift` on the `osc` and `model` runs | model |
| Static phase error, cell A and cell B, offset current held (outside CI) | | +16.6 and +9.7 ps (tt, `make static` on 52d6e48); +8.8 and +10.4 ps (ss) and +5.1 and +1.0 ps (ff) in the clean-clone CI run of 6fb12d3, when CI still ran the static run | `loop` with `LOOP_STATIC=1` | schematic and model |
| Phase error at the end of the settling run, 3.2 us after reset | | +15.8 and +13.2 ps (tt), +3.9 and +6.7 ps (ss), -20.2 and -25.9 ps (ff), with vctrl moving -1.0, +0.5 and -2.2 mV/us | `loop`, tt, ss, ff | schematic and model |
| Highest frequency of the drawn ring's band 7 at the window top | at least 1000 MHz | 1046 to 1611 MHz, least at ss, 125 C | `ring` (`signoff/ring.toml`), tt, ss, ff at -40 and 125 C | extracted |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0 of 472 checks, 0 | `logic` | RTL |
| Reference spur at 62.5 MHz, 8 mismatch samples | at most -35 dBc | -61.55 (tt), -61.78 (ss), -59.78 dBc (ff), every one of the 24 runs through (signoff sim on revisions 224cde4 and 3b41eec) | `spur`, tt, ss, ff | schematic, ring extracted |
| Routing and antenna violations of the stock OpenROAD flow | 0 | 0 | `flow` | routed layout |
| Worst setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | +0.182 and +0.100 ns (signoff sim on be712f8) | `flow` | routed layout |
| Jitter | | not built | | |

## Commands

```
make lock    # the loop bench at typical, and doc/plots/lock_transient.png
make test    # the unit tests, the ring layout, signoff run on every configuration in signoff/, the drift check on its osc and model runs, the CPU total and the most ngspice processes at once
```

Both install the Python packages of `requirements.txt` first. Every target that runs signoff shares the machine's cores: signoff runs JOBS bench runs at once (5 of 8 cores, at least 1), and a command bench runs any deck beyond its first on a token from a pool of the remaining cores (`BAZLO_POOL`), so that no more ngspice processes run than there are cores. `make osc CORNER=ss`, `make dcc CORNER=ff`, `make model CORNER=tt`, `make logic` and `make flow` (the stock OpenROAD flow on `bazlo_ctrl` and its slack at the slow and fast corners) run one bench at one corner while designing, `make full` runs the whole transistor loop at tt, ss and ff, `make static CORNER=tt` runs the `loop` bench with the static run that reads the phase offsets with the offset current held (outside `make test`, because no row judges it), `make pump-check` checks the top-code pump current at tt against its design value, `make plots` redraws the tuning curves at tt, ss and ff at both temperature ends, `make crossings` runs each block's shortest bench at the crossings of `benches/crossings.toml` and writes `doc/crossings.rst` (outside `make test`), `make layout` draws the ring in Magic under `build/layout/`, and `make layout-plot` redraws `doc/plots/ring_layout.png` from it.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. `signoff run signoff/bazlo.toml` runs every bench at every corner and judges the locked limits, and `signoff run signoff/ring.toml` signs off the drawn ring (DRC, LVS, extraction and its own row). Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | every simulation, one thread a run |
| SKY130A under `$PDK_ROOT` | device models (`libs.tech/combined`) and the sky130_fd_sc_hd netlists of the serializer load |
| OpenVAF | compiles the Verilog-A oscillator and divider of the behavioural loop |
| Magic 8.3 | draws the ring from `layout/ring.tcl`; signoff also runs its DRC and extraction |
| KLayout | signoff's second DRC deck, and the layout picture (Python module, `$PYTHON_EXE`) |
| Icarus Verilog 13 | the logic bench, the reset test, and `bazlo_ctrl` inside ngspice through `d_cosim` |
| Yosys with `read_slang` | synthesis check of `bazlo_ctrl` (no latch, no error) |
| Python 3.11 | measurement code, bench scripts, the loop transfer function and plots (numpy, scipy, matplotlib, pytest) |

## Layout

| Path | Contents |
|---|---|
| `cells/` | one leaf block a file, and `bazlo.spice`, the top that connects them |
| `layout/` | the Magic script that draws the ring, and the script that draws its picture |
| `rtl/`, `tb/` | the control logic `bazlo_ctrl` and its self-checking bench and reset test |
| `benches/` | the command benches `osc.py`, `loop.py` (also the `model` bench), `spur.py`, `logic.py` and `ring.py` (the drawn ring alone); the modules they share: `block_runs.py` (the block runs that set the model), `osc_decks.py` (the oscillator bench's decks), `detector_pair.py` (both detector/pump cells at a pump code, fed by the corrector's drivers and the divider's edges), `loop_base.py` (loop decks, lock figures and the model comparison) and `settling.py` (the settling, static and replay runs); the drift check `drift.py` on the `osc` runs, the deck `dcc.sp`, block benches (`pump.sp`, `divider.sp`, `window_monitor.sp`), the loop bench's block decks (`pump_current.sp`, `filter_values.sp`, `v2i.sp`, `settle.sp`, `bias_settling.sp`, `tuning.sp`), the detector deck `detector.sp` of `make crossings`, the crossings (`crossings.py`, `crossings.toml`), the power-up deck, the shared clock-pin load `clock_pin.spice`, the pump check `pump_check.py`, and the CPU and process counts of `make test` (`cpu_time.py`, `process_count.py`) |
| `model/` | measurement code (`measure.py`, `oscillator.py`), the behavioural ngspice loop (`behavioural.py`, `oscillator.va`, `ctrl_cosim.sv`), the loop transfer function (`transfer.py`), the older Python event loop (`loop_model.py`), ngspice runner and plots |
| `signoff/` | configuration, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | tests of the measurement code, the bench scripts and the model, with `tests/cases` and the planted faults in `tests/faults` |
