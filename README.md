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

Every figure below comes from the schematic (no block is drawn on ASAP7) and names the run that made it. The sign-off itself is whatever `signoff run signoff/imphase.toml` prints, and `signoff/pending` lists what is still open.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| Channel insertion loss at 8 GHz | 6.148 dB | 6.0 to 6.3 dB | none (off the die) | bench `channel` in the CI run |
| PRBS7 bits compared, whole transistor lane | 288 | at least 254 | tt | bench `lane` in the CI run, four segments of 72 bits |
| Bit errors in those bits | 0 | 0 | tt | the same run |
| Supply energy per bit, whole lane | 0.312 pJ/bit | at most 1.0 pJ/bit | tt | the same run |
| Smallest differential at the data slicers' sampling instants | 150.2 mV | none yet | tt | the same run, instants 1.92 ps after the clock crossings |
| CPU of the lane bench | 2,971 s | 900 s budget | tt | the same run, on a machine shared with the other benches |
| PRBS7 bits compared and errors | 288 and 0 | at least 254 and 0 | ss | bench `lane` in the CI run |
| Supply energy per bit | 0.251 pJ/bit | none at ss | ss | the same run |
| Smallest differential at the sampling instants | 143.1 mV | none yet | ss | the same run |
| Whole lane at ff | no operating point | | ff | bench `lane` in the CI run (see `doc/notes/lane.rst`) |
| CTLE output eye height | 294.2 mV | at least 60 mV | ss | bench `ctle` in the CI run |
| CTLE output eye width | 0.930 UI | at least 0.5 UI | ss | the same run |
| Half opening over ±12.2 ps about the lock point | 117.7 mV | 20 mV design target | ss | `benches/ctle.py --corner ss` |
| Slicer trim range | +57.4 and -57.8 mV | at least 40 mV each way | tt | `benches/design/slicer_trip.sp`, nominal slicer |
| Bias start-up to 1 % | 1.86 ns | 60 ns | tt | `benches/design/bias_tb.sp` |
| Mean step of the delay buffer | 0.501 ps | 0.49 ps nominal | tt | `benches/design/dcdb_tb.sp` |

The CI run is `signoff run signoff/imphase.toml` as `.ci/run` calls it on a clean clone, and its verdict was SIGNOFF OPEN. The 288 bits at tt and at ss show that the lane carries data there. A run this short proves no low error rate. Every open row is in `signoff/pending`.

The eye at the CTLE output from the lane run, and the channel's loss:

![CTLE output eye, lane at tt](doc/img/eye_ctle_tt.png)

![Channel insertion loss](doc/img/channel_loss.png)

## Running it

On a fresh machine with the tools below, this sets up Python and runs the main job, the whole transistor lane at the typical corner:

    make lane

and this runs the tests (the same command that `.ci/run` calls):

    make test

`make signoff` runs every bench at every corner, and `make plots` redraws the plots in `doc/img/` (it runs the lane again). `CORNER=ss make lane` runs the lane at another corner.

Three sweeps are too long for CI and run as make targets, with their results recorded in `doc/notes/`: `make phase` (all 256 codes of both phase paths, about 5,600 CPU s at tt), `make dividers` (the divider release sweep at ss and ff) and `make ctle-cal` (the CTLE's calibration switches with the transmitter sending).

## Tools

The project needs these tools on the machine, and installs only its Python packages (numpy, scipy, matplotlib, pytest) into `build/venv`:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: it runs the benches in `signoff/imphase.toml` at every corner and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG cards (`models/ngspice`) and the compiled model (`models/osdi/bsimcmg.osdi`) |
| Python 3.11 | benches, measurements and tests |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | leaf blocks and the lane netlist |
| `benches/` | command benches run by `signoff` (`channel.py`, `lane.py`), bench parts (`parts/`), design testbenches (`design/`) and the behavioural stand-ins used to bring the lane up (`standins/`) |
| `imphase/` | measurements, the phase code decode, the bit map and the bench plumbing |
| `tests/` | short tests of every measurement the project writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | conventions, design review, design notes and plots |

## Open items

`signoff/pending` lists every row of the specification that is not met yet, and every part that is not built yet, each with its reason. CI prints it after the sign-off run.
