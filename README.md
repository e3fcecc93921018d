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

RESULTS_TABLE

## Running it

On a fresh machine with the tools below, this sets up Python and runs the main job, the whole transistor lane at the typical corner:

    make lane

and this runs the tests (the same command that `.ci/run` calls):

    make test

`make signoff` runs every bench at every corner, and `make plots` redraws the plots in `doc/img/`. `CORNER=ss make lane` runs the lane at another corner.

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
