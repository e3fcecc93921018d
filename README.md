# imphase

imphase is the receive half of a 16 Gb/s NRZ port for a many-lane switch die, designed at transistor level on the ASAP7 predictive PDK and run at 0.7 V ±5 % from -40 to 125 °C. A lane takes the differential signal at its pads through a 50 Ω termination and one source-degenerated CTLE stage to four StrongARM slicers, each followed by a 1:4 demux, and delivers the data and edge samples to the logic at 2 GHz. The sampling clocks come from a half-rate bang-bang CDR whose phase is set by a CML phase interpolator followed by a 2-bit current-starved delay buffer, so the 125 ps period of the shared 8 GHz reference is divided into 256 codes of 0.49 ps.

```
 TX bench - AC caps - channel -+ padp +  rx_term - ctle -+- slicer D0 - demux -+
 (0.45 Vppd, 15 ps, 50 ohm)    + padn +   (vcm_in)       +- slicer D1 - demux -+ dq[7:0], ck2g_d
                                                         +- slicer E0 - demux -+ eq[7:0], ck2g_e
 ref I/Q 8 GHz - refbuf -+- pi - cml2cmos - dcdb - ck_d -+  slicer E1 - demux -+
                         +- pi - cml2cmos - dcdb - ck_e
 ibias, pd - bias - (tails, trim reference)
```

Every block of the data path is a hand-written SPICE subcircuit in `spice/`, one block a file, and `spice/rx_lane.sp` connects them with their wire loads. The circuit conventions (device and junction rule, scaling of resistors, capacitors and wire loads with the corner, bias lines, phase code) are in `doc/conventions.rst`.

## Results

Nothing of the lane is drawn on ASAP7, so every transistor figure below comes from the schematic. Model figures are estimates of the bit-by-bit model at the parameters that its bench measured on the schematic at the same corner. The sign-off itself is whatever `signoff run signoff/imphase.toml` prints, and `signoff/pending` lists what is still open. A whole run of `.ci/run` on a clean clone, with every bench at every corner and both planted faults, ended SIGNOFF OPEN after 33 min 31 s of wall time on eight cores. In that run, with the benches side by side, bench `lane` took 2,951, 2,780 and 3,260 CPU s and bench `model` 392, 366 and 435 CPU s at tt, ss and ff, and its figures were those of the tables below.

### Transistor lane

Each column is one run of `signoff sim signoff/imphase.toml lane --corner CORNER` on the schematic. The bench measures the model's parameters at its corner, trains the RTL on the model with nominal slicers, and then runs the whole transistor lane at the data code and trims that the logic found, in three segments of 88 bits side by side.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Data code and trims found on the model | 22, all trims 0 | 230, all trims 0 | 191, all trims 0 | |
| PRBS7 bits compared | 264 | 264 | 264 | at least 254 |
| Bit errors in those bits | 0 | 0 | 0 | 0 |
| Supply energy per bit | 0.353 pJ | 0.283 pJ | 0.462 pJ | at most 1.0 pJ (tt) |
| Smallest differential at the data sampling instants, transistors | 150.9 mV | 143.3 mV | 145.2 mV | |
| The same on the model, at the same codes and bits | 152.8 mV | 146.8 mV | 144.9 mV | |
| Margin error of the model | 1.22 % | 2.44 % | 0.20 % | at most 20 % |
| Largest data-clock crossing difference, model against transistors | 0.155 ps | 0.075 ps | 0.130 ps | at most 2 ps |
| Idle supply current (`pd`, `park`, `div_rst` high) | 32.3 uA | 35.1 uA | 41.0 uA | |
| Idle current as a share of the active current | 0.401 % | 0.516 % | 0.408 % | at most 2 % (project row) |
| CPU of the bench | 2,489 s | 2,820 s | 2,838 s | 4,000 s budget |

These runs compare 264 bits a corner, which shows that the lane carries data at every corner and proves no low error rate. The lane's start at each corner is described in `doc/notes/lane.rst`, and the agreement with the model in `doc/notes/model_agreement.rst`.

### Model estimates

Each column is one run of `signoff sim signoff/imphase.toml model --corner CORNER`. The bench measures its parameters on the schematic at the corner (pulse response, slicer delay, noise and trim step, clock delays, divider latency, bias start-up) and closes the RTL, built with Verilator, around the model. Every figure is a model estimate. The model assumes the CTLE output noise that its parameter runs measured (1.10, 1.10 and 1.04 mV rms at tt, ss and ff, without the slicer's own noise), 0.3 ps rms of random jitter at the transmitter, 0.2 ps at the reference and 0.2 ps in each clock path, a slicer residual of 12 mV in the harmful direction in the lock runs, a data-to-edge spacing error of 4.0 ps with each sign in the lock runs, and a random divider start at every start.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bits checked after lock, at +300 and -300 ppm, spacing error +4 and -4 ps | 8,000,000 | 8,000,000 | 8,000,000 | at least 2,000,000 |
| Bit errors and cycle slips in those bits | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| Smallest data margin in the lock runs | 130.9 mV | 118.5 mV | 128.5 mV | |
| Worst cold training, 12 seeded starts at 0 and ±300 ppm | 0.724 us | 0.724 us | 0.724 us | at most 5 us |
| Largest offset left by calibration, far end sending | 2.00 mV | 2.90 mV | 1.80 mV | at most 12 mV (project row) |
| Worst resume after 10 and 100 us idle at ±300 ppm, bias start-up included | 97 ns | 129 ns | 129 ns | at most 300 ns (150 ns stretch) |
| Bias start-up from the `pd` release, transistors | 1.862 ns | 2.817 ns | 1.192 ns | |
| CPU of the bench | 316 s | 290 s | 358 s | 600 s budget |

A run of 8,000,000 bits with no error bounds the error rate below about 4e-7 at 95 % confidence under these assumptions, and says nothing about lower rates.

### Logic and blocks

| Figure | Value | Limit | Run |
|---|---|---|---|
| Failing cases of the logic bench (20 cocotb cases around the model) | 0 | 0 | `signoff sim signoff/imphase.toml logic --corner tt`, measured tt parameters |
| Logic outputs unknown after reset in Icarus | 0 | 0 | the same run |
| Channel insertion loss at 8 GHz | 6.148 dB | 6.0 to 6.3 dB | bench `channel` |
| CTLE output eye height and width at ss | 297.9 mV and 0.929 UI | at least 60 mV and 0.5 UI | `signoff sim signoff/imphase.toml ctle --corner ss`, schematic |
| Half opening over ±12.2 ps and ±16.2 ps about the lock point at ss | 119.4 and 102.4 mV | 20 mV design target | the same run |
| Slicer trim range | +57.4 and -57.8 mV | at least 40 mV each way | `benches/design/slicer_trip.sp` at tt, schematic |
| Data-to-edge spacing error at 3 sigma, 12 seeds at tt | 3.5 ps (D0 to E0), 4.0 ps (D1 to E1) | 4 ps design target | `make mismatch`, schematic |

The model's training trace and margin scan at tt (`make model-plots`, on `lanemodel/corners/tt.json`, model estimates):

![Cold training on the model at tt](doc/img/model_training_tt.png)

![Margin scan on the model at tt](doc/img/model_margin_scan_tt.png)

The eye at the CTLE output, drawn by `make plots` from a lane run at tt made before the lane ran on trained codes, and the channel's loss:

![CTLE output eye, lane at tt](doc/img/eye_ctle_tt.png)

![Channel insertion loss](doc/img/channel_loss.png)

## Running it

On a fresh machine with the tools below, this sets up Python, builds the logic into the model with Verilator and runs the main job, the whole transistor lane at the typical corner on the codes trained on the model:

    make lane

and this runs the tests (the same command that `.ci/run` calls):

    make test

`make model` runs the model bench (parameters measured on transistors, then lock, cold training and resume of the logic on the model), `make logic-bench` the cocotb cases of the logic around the model, and `make logic` the logic's lint, synthesis, reset and unit checks. `CORNER=ss make lane` runs a bench at another corner. `make signoff` runs every bench at every corner, `make params` writes the model's parameters at every corner, `make plots` redraws the eye and channel plots (it runs the lane again) and `make model-plots` the training trace and margin scan.

Four runs are too long for CI and run as make targets, with their results recorded in `doc/notes/`: `make phase` (all 256 codes of both phase paths, about 5,600 CPU s at tt), `make mismatch` (the 12-seed mismatch run of `refbuf` and both paths), `make dividers` (the divider release sweep at ss and ff) and `make ctle-cal` (the CTLE's calibration switches with the transmitter sending).

## Tools

The project needs these tools on the machine, and installs only its Python packages (numpy, scipy, numba, matplotlib, pytest, cocotb, pinned in `requirements.txt`) into `build/venv`:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs the benches in `signoff/imphase.toml` at every corner and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG cards (`models/ngspice`) and the compiled model (`models/osdi/bsimcmg.osdi`) |
| Verilator 5 and g++ | the logic inside the model (`build/logic/liblogic.so`), its lint and the cocotb cases |
| Icarus Verilog | the reset test of the logic with `rclk` held still |
| Yosys with `read_slang` | synthesis check of the logic |
| Python 3.11 | benches, measurements, the model and tests |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | leaf blocks and the lane netlist |
| `rtl/` | the lane logic in SystemVerilog, top `rx_logic` (register map in `doc/logic.rst`) |
| `lanemodel/` | the bit-by-bit lane model, its Verilator harness and the measured tt parameter set |
| `benches/` | command benches run by `signoff` (`channel.py`, `lane.py`, `ctle.py`, `model.py`, `logic.py`), bench parts (`parts/`), design testbenches (`design/`) and the behavioural stand-ins used to bring the lane up (`standins/`) |
| `imphase/` | measurements, the model's parameter runs, the lane's start, the phase code decode, the bit map and the bench plumbing |
| `tests/` | short tests of every measurement the project writes, the logic's checks (`logic/`), the cocotb cases (`logic_bench/`), planted faults (`faults/`) and test inputs (`cases/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | conventions, design review, logic and model descriptions, design notes and plots |

## Open items

`signoff/pending` lists every row of the specification that is not met yet, and every part that is not built yet, each with its reason. CI prints it after the sign-off run.
