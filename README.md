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

Nothing of the lane is drawn on ASAP7, so every transistor figure below comes from the schematic. Model figures are estimates of the bit-by-bit model at the parameters that its bench measured on the schematic at the same corner. The logic is drawn: bench `flow` places, routes and times it in the kit's stock OpenROAD flow. The sign-off itself is whatever `signoff run signoff/imphase.toml` prints, and `signoff/pending` lists what is still open. The figures below are those of a run of `.ci/run` on a clean clone at commit e413875, with every bench at every corner and at `wire_scale` 2 where a row asks for it, unless a table names another run. That run ended `SIGNOFF OPEN` in 36 minutes 55 seconds of wall time on eight cores (26 minutes of benches, 8.5 of faults): every row of the specification and of the project was met or is on the pending list (`code_step` at ss and `path_duty`), and all five planted faults were caught. In it, bench `lane` replayed the transistor demux outputs through the shipped `rtl/deser.sv` and `rtl/bang_bang.sv` at every corner and counted no stray edge sample (rows `edge_strays` and `edge_words`), and bench `model` launched E0's and E1's edge outputs at the delays that its launch run measured at each corner. CPU seconds depend on the machine: bench `lane` took 1,519 CPU s at tt in this run and 644 s in the clean-clone run at commit 90c71dd on another machine, so compare CPU seconds within one run only. Bench `flow` took 1,098 CPU s, within its 1,800 s budget for the first time, and stays on the pending list (`flow-cpu`) because earlier runs took up to 3,008 s. The CPU of every bench run is in the table below.

### Every row

Each row of the specification and of the project's own configuration, with its figure at each corner of that run (`2x` is `wire_scale` 2), its limit, where the figure comes from and whether it is met. `signoff/pending` gives the reason for every row that is missed.

| Row | Meaning | tt | ss | ff | tt, 2x | ss, 2x | ff, 2x | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| `flow_violations` | routing violations of the logic in the kit's stock OpenROAD flow | 0 |  |  |  |  |  | at most 0 violations | routed logic | met |
| `flow_setup_slack` | worst setup slack of the routed logic at the slow and fast corners with a 5 % derate | 0.0192 |  |  |  |  |  | at least 0 ns | routed logic | met |
| `flow_hold_slack` | worst hold slack of the routed logic at the slow and fast corners with a 5 % derate | 0.0095 |  |  |  |  |  | at least 0 ns | routed logic | met |
| `prbs_tt` | PRBS7 bit errors at 16 Gb/s through the channel, every data-path block as transistors | 0 |  |  |  |  |  | at most 0 bits | schematic | met |
| `prbs` | PRBS7 bit errors at 16 Gb/s through the channel, every data-path block as transistors | 0 | 0 | 0 |  |  |  | at most 0 bits | schematic | met |
| `prbs_bits` | bits compared with those sent, after the lane has settled (two PRBS7 periods) | 264 | 264 | 264 |  |  |  | at least 254 bits | schematic | met |
| `energy` | supply energy per bit of the transistor lane, interpolators and clock buffers included | 0.3548 |  |  |  |  |  | at most 1 pJ/bit | schematic | met |
| `margin_agreement` | model against transistors on the sampling margin, same corner and codes | 0.38 | 2.39 | 0.22 |  |  |  | at most 20 % | schematic against model | met |
| `phase_codes` | codes measured on transistors, interpolator and delay buffer together | 256 | 256 | 256 |  |  |  | at least 256 codes | schematic | met |
| `phase_turns` | phase advance from code 0 through code 255 and back to code 0 | 0.9994 | 1.001 | 0.9997 |  |  |  | at least 0.99, at most 1.01 periods | schematic | met |
| `phase_step` | largest step between adjacent codes, in either direction, the wrap from 255 to 0 included | 1.832 | 1.891 | 1.488 |  |  |  | at most 2.2 ps | schematic | met |
| `phase_inl` | largest integral nonlinearity over the 256 codes, in degrees of the 8 GHz period | 2.999 | 6.384 | 4.422 |  |  |  | at most 16 deg | schematic | met |
| `phase_step_2x` | largest phase step with every wire load doubled |  |  |  | 1.64 | 1.808 | 1.89 | at most 2.2 ps | schematic | met |
| `phase_inl_2x` | largest integral nonlinearity with every wire load doubled |  |  |  | 4.098 | 8.175 | 3.272 | at most 16 deg | schematic | met |
| `slicer_residual` | largest slicer offset left after trim, over the mismatch samples | 6.689 | 8.064 | 9.314 |  |  |  | at most 12 mV | schematic | met |
| `slicer_samples` | mismatch samples in the slicer bench, each with its own fixed seed | 20 | 20 | 20 |  |  |  | at least 20 samples | schematic | met |
| `slicer_trim_range` | smaller of the two offset-trim ranges, positive and negative, input-referred | 135 | 129.9 | 146.4 |  |  |  | at least 40 mV | schematic | met |
| `lock_slips` | cycle slips of the model at +300 ppm and at -300 ppm after lock | 0 | 0 | 0 |  |  |  | at most 0 slips | model estimate | met |
| `lock_errors` | bit errors of the model at +300 ppm and at -300 ppm after lock | 0 | 0 | 0 |  |  |  | at most 0 bits | model estimate | met |
| `lock_bits` | bits checked by the model after lock, both signs of offset together | 16,000,000 | 16,000,000 | 16,000,000 |  |  |  | at least 2e+06 bits | model estimate | met |
| `cold_training` | cold training, offset calibration then CDR acquisition, worst case | 0.7235 | 0.7235 | 0.7235 |  |  |  | at most 5 us | model estimate | met |
| `resume` | resume to error-free after up to 100 us idle at +-300 ppm, bias start-up from transistors included | 97 | 96.5 | 97 |  |  |  | at most 300 ns | model estimate | met |
| `resume_stretch` | resume to error-free, stretch goal | 97 | 96.5 | 97 |  |  |  | at most 150 ns | model estimate | met (stretch) |
| `ctle_eye_height` | differential eye height at the CTLE output, PRBS7 through the channel |  | 297.4 |  |  |  |  | at least 60 mV | schematic | met |
| `ctle_eye_width` | eye width at the CTLE output at zero differential, PRBS7 through the channel |  | 0.9296 |  |  |  |  | at least 0.5 UI | schematic | met |
| `channel_loss` | insertion loss of the package and route model at 8 GHz | 6.148 |  |  |  |  |  | at least 6, at most 6.3 dB | schematic | met |
| `logic_failures` | failing cases of the self-checking logic bench around the model | 0 |  |  |  |  |  | at most 0 cases | RTL | met |
| `logic_reset_unknowns` | outputs of the logic that are unknown after reset in Icarus | 0 |  |  |  |  |  | at most 0 outputs | RTL | met |
| `slicer_before_sigma` | slicer offset before trim, sigma over the mismatch samples | 25.07 | 25.72 | 25.51 |  |  |  | at most 15 mV | schematic | missed (stretch, gates nothing) |
| `bias_startup` | bias start-up from the pd release on transistors, every line on the lane's own loads, within the default bias wait | 6.805 | 8.339 | 4.551 |  |  |  | at most 10 ns | schematic (the lane's own bias tree) | met (stretch) |
| `flow_derate` | smallest derate of the cell and net delays that the routed logic's timing applied at the slow and fast corners, read back from OpenSTA | 5 |  |  |  |  |  | at least 5 % | routed logic | met |
| `path_spacing` | data-to-edge spacing error from threshold mismatch of refbuf and both phase paths, 3 sigma about the mean over 12 fixed seeds and six codes, the larger of the pairs D0 to E0 and D1 to E1 | 3.958 |  |  |  |  |  | at most 4 ps | schematic | met |
| `path_duty` | duty error from threshold mismatch, the rise of each complement clock (D1, E1) less half a period after its true clock, 3 sigma about the mean over 12 fixed seeds and six codes, the larger path; the loop splits it between D0 and D1, so the mask's 1.0 ps duty row bears 2.0 ps | 3.663 |  |  |  |  |  | at most 2 ps | schematic | missed |
| `path_mismatch_seeds` | fixed seeds of the path mismatch bench that ran to the end | 12 |  |  |  |  |  | at least 12 seeds | schematic | met |
| `code_step` | largest distance of a rising sampling-clock edge from both the old and the new phase when the phase code steps by 1 or 8 across a quadrant boundary from its register while the clocks run |  | 2.889 | 2.114 |  |  |  | at most 2.2 ps | schematic | missed |
| `release_margin` | smallest distance of a divider reset hop's arrival from the nearer capturing clock edge, over every flip-flop-to-flip-flop hop of the release chain (inside each demux and between demuxes), on both phase paths |  | 38.3 | 19.8 |  |  |  | at least 15 ps | schematic | met |
| `release_margin_2x` | smallest distance of a divider reset hop's arrival from the nearer capturing clock edge with every wire load doubled |  |  |  |  | 19.5 | 22.4 | at least 15 ps | schematic | met |
| `release_map` | demux outputs whose bit-map position (offset and lag) after the release of the chain differs from imphase/bitmap.py |  | 0 | 0 |  |  |  | at most 0 outputs | schematic | met |
| `release_map_2x` | demux outputs whose bit-map position after the release differs from imphase/bitmap.py with every wire load doubled |  |  |  |  | 0 | 0 | at most 0 outputs | schematic | met |
| `cal_residual` | largest slicer offset left by calibration on the model, the far end sending PRBS7 through the CTLE's calibration leak | 5.917 | 7.46 | 5.734 |  |  |  | at most 12 mV | model estimate | met |
| `idle_current` | supply current of the idle lane (pd, park and div_rst high) as a share of its mean active supply current over the compared bits | 0.156 | 0.33 | 0.141 |  |  |  | at most 2 % | schematic | met |
| `edge_strays` | stray edge samples (an edge sample between two equal data bits that differs from them) counted by the shipped deser.sv and bang_bang.sv over the compared words of the transistor lane, against the logic's default stray_limit of 2 in a 32-word lock window | 0 | 0 | 0 |  |  |  | at most 2 samples | schematic through the RTL | met |
| `edge_words` | 16-bit words of the transistor lane, every sample of each inside the compared window, counted by the replay of its demux outputs into deser.sv and bang_bang.sv (two or three in each of the three segments of 88 bits, as the word boundaries fall) | 6 | 6 | 9 |  |  |  | at least 6 words | schematic through the RTL | met |
| `setup_left` | setup time left at the first demux flip-flops, slicer clock moved later, 1 mV at the slicer | 70 | 72.5 | 70 |  |  |  | at least 0 ps | schematic | met |
| `hold_left` | hold time left at the first demux flip-flops, slicer clock moved earlier, 210 mV at the slicer | 50 | 46 | 52 |  |  |  | at least 0 ps | schematic | met |
| `setup_left_2x` | setup time left at the first demux flip-flops with every wire load doubled |  |  |  | 70 | 70 | 70 | at least 0 ps | schematic | met |
| `hold_left_2x` | hold time left at the first demux flip-flops with every wire load doubled |  |  |  | 50 | 44 | 52 | at least 0 ps | schematic | met |
| `slicer_table` | distance of the measured worst slicer residual from its entry in lanemodel/corners/slicer_residual.json, which the model's lock runs use | 0 | 0 | 0 |  |  |  | at most 0.5 mV | schematic | met |
| `trim_settle` | within the logic's default bias wait: worst over the 20 seeds and codes +31 and -31 of the time from pd falling to the last time the differential trim voltage lay more than a quarter step from its final value, parked slicers on a pd-released nb_trim line | 4.984 | 5.564 | 3.641 |  |  |  | at most 10 ns | schematic | met |
| `untrimmable` | probability that an offset before trim lies beyond the trim range in its direction, from a normal fitted to the 20 offsets before trim and one to each direction's range, summed over both directions | 2.71e-07 | 1.58e-06 | 2.1e-08 |  |  |  | at most 1e-05 probability | schematic | met |
| `trim_midscale` | code 16's share of the trim range less a binary DAC's 16/31, in steps of the range over 31, lowest over the 20 seeds and both signs; the trim pair's compression raises the share, and bank 4 with the weight of bank 2 puts it about 7 steps below while the trim range stays far above row slicer_trim_range | 0.434 | 0.79 | -0.015 |  |  |  | at least -3 steps | schematic | met |
| `model_duty` | duty error that the model's lock runs apply (duty_error_s in lanemodel/params.py) less the 3 sigma duty error of the larger path that the mismatch bench measures in the same run | 0.037 |  |  |  |  |  | at least 0 ps | schematic against the model's constant | met |
| `model_spacing` | data-to-edge spacing error that the model's lock runs apply (spacing_error_s in lanemodel/params.py) less the 3 sigma spacing error of the larger pair that the mismatch bench measures in the same run | 0.0424 |  |  |  |  |  | at least 0 ps | schematic against the model's constant | met |
| `model_offset_sigma` | spread of the slicer offsets before trim that the model draws (offset_before_trim_rms_v in lanemodel/params.py) less the sample sigma of the offsets before trim over the slicer bench's 20 seeds in the same run | 1.533 | 0.884 | 1.088 |  |  |  | at least 0 mV | schematic against the model's constant | met |
| `model_tt_set` | largest relative difference of any parameter of lanemodel/corners/tt.json, the typical set that the logic bench runs on, from the model bench's own measurement, a list judged by its largest difference over its largest magnitude | 4.13e-05 |  |  |  |  |  | at most 0.01 % | schematic against lanemodel/corners/tt.json | met |

### CPU of each bench

Every bench prints its own CPU seconds (`cpu_s`, the bench and every process it waited for), and `.ci/run` lists them after the sign-off. The figures are those of the clean-clone run named above, where signoff started the benches in the order of their first rows, eight runs at a time, and each run may start several ngspice processes of one thread each.

| Bench | Runs in CI | CPU s a run | Budget a run |
|---|---|---|---|
| `flow` | once, started first | 1,098 | 1,800 (met in this run, missed in earlier ones, pending `flow-cpu`) |
| `lane` | tt, ss, ff | 1,519, 1,445, 1,654 | 4,000 |
| `phase` | tt, ss, ff, each at `wire_scale` 1 and 2 | 390 to 484 | 1,500 |
| `slicer` | tt, ss, ff | 216, 206, 237 | 600 |
| `model` | tt, ss, ff | 305, 283, 317 | 600 |
| `ctle` | ss | 76 | 300 |
| `channel` | once | 2 | |
| `logic` | once | 69 | 300 |
| `mismatch` | tt | 491 | 1,200 |
| `codestep` | ss, ff | 166, 184 | 600 |
| `timing` | tt, ss, ff, each at `wire_scale` 1 and 2 | 66 to 123 | 300 |
| `release` | ss, ff, each at `wire_scale` 1 and 2 | 159 to 184 | 600 |

The runs add up to 12,150 CPU s. The benches took 26 minutes of wall time in CI and the faults 8.5 minutes, each fault rerunning the benches of its row at every corner (the layout fault only re-times the routed logic).

### Transistor lane

Each column is the run of bench `lane` at its corner in the clean-clone run named above, on the schematic (`signoff sim signoff/imphase.toml lane --corner CORNER` repeats one). The bench measures the model's parameters at its corner, trains the RTL on the model with nominal slicers, and then runs the whole transistor lane at the data code and trims that the logic found, in three segments of 88 bits side by side.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Data code and trims found on the model | 22, all trims 0 | 229, all trims 0 | 191, all trims 0 | |
| PRBS7 bits compared | 264 | 264 | 264 | at least 254 |
| Bit errors in those bits | 0 | 0 | 0 | 0 |
| Supply energy per bit | 0.355 pJ | 0.284 pJ | 0.464 pJ | at most 1.0 pJ (tt) |
| Smallest differential at the data sampling instants, transistors | 151.0 mV | 143.4 mV | 145.3 mV | |
| The same on the model, at the same codes and bits | 150.4 mV | 146.8 mV | 145.6 mV | |
| Margin error of the model | 0.38 % | 2.39 % | 0.22 % | at most 20 % |
| Largest data-clock crossing difference, model against transistors | 0.162 ps | 0.085 ps | 0.129 ps | at most 2 ps |
| Stray edge samples through `rtl/deser.sv` and `rtl/bang_bang.sv`, in the words replayed | 0 in 6 words | 0 in 6 words | 0 in 9 words | at most 2 (project row) |
| Idle supply current (`pd`, `park`, `div_rst` high), `ibias` included: `vdd` current plus the 20 uA/`res_scale` that the bench drives into `ibias` and `pd` shunts to `vss` | 32.7 uA | 39.3 uA | 39.3 uA | |
| Idle `vdd` current, `ibias` not counted, as a share of the mean active `vdd` current | 0.156 % | 0.330 % | 0.141 % | at most 2 % (project row) |
| CPU of the bench | 1,519 s | 1,445 s | 1,654 s | 4,000 s budget |

These runs compare 264 bits a corner, which shows that the lane carries data at every corner and proves no low error rate. The lane's start at each corner is described in `doc/notes/lane.rst`, and the agreement with the model in `doc/notes/model_agreement.rst`.

### Model estimates

Each column is the run of bench `model` at its corner in the clean-clone run named above (`signoff sim signoff/imphase.toml model --corner CORNER` repeats one). The bench measures its parameters on the schematic at the corner (pulse response, slicer delay, noise and trim step, clock delays, divider latency, the launch times of both edge demuxes, bias start-up) and closes the RTL, built with Verilator, around the model. Every figure is a model estimate. The model assumes the CTLE output noise that its parameter runs measured (1.10, 1.10 and 1.04 mV rms at tt, ss and ff, without the slicer's own noise), 0.3 ps rms of random jitter at the transmitter, 0.2 ps at the reference and 0.2 ps in each clock path, and a random divider start at every start. Its slicer offsets before trim are drawn with 26.6 mV rms, above the largest spread that bench `slicer` measures, and are not clipped, so an offset beyond a slicer's trim range ends its calibration with `cal_fail`. Its lock runs take each corner's worst measured slicer residual in the harmful direction (6.69, 8.06 and 9.31 mV at tt, ss and ff, from `lanemodel/corners/slicer_residual.json`, which bench `slicer` generates), a data-to-edge spacing error of 4.0 ps on both edge clocks and a duty error of 3.7 ps on both complement clocks, each sign of each in its own run. Rows `model_duty`, `model_spacing` and `model_offset_sigma` hold these three constants at or above what benches `mismatch` and `slicer` measure in the same run, and row `model_tt_set` holds the committed typical parameter set, on which the logic bench runs, to the model bench's own measurement at tt. The table holds the figures of the clean-clone CI run named above.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bits checked after lock, at +300 and -300 ppm, spacing error +4 and -4 ps, duty error +3.7 and -3.7 ps | 16,000,000 | 16,000,000 | 16,000,000 | at least 2,000,000 |
| Bit errors and cycle slips in those bits | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| Smallest data margin in the lock runs | 135.1 mV | 111.9 mV | 128.8 mV | |
| Worst cold training, 12 seeded starts at 0 and ±300 ppm | 0.724 us | 0.724 us | 0.724 us | at most 5 us |
| Largest offset left by calibration, far end sending | 5.92 mV | 7.46 mV | 5.73 mV | at most 12 mV (project row) |
| Worst resume after 10 and 100 us idle at ±300 ppm, woken at 0.45, 0.5 and 0.55 UI of drift and at seeded phases, bias start-up included | 97 ns | 96.5 ns | 97 ns | at most 300 ns (150 ns stretch) |
| Bias start-up from the `pd` release on the lane's own bias tree, trim voltages at codes ±31 included | 6.81 ns | 8.34 ns | 4.55 ns | 10 ns (stretch row, the default bias wait) |
| CPU of the bench | 305 s | 283 s | 317 s | 600 s budget |

A run of 16,000,000 bits with no error bounds the error rate below about 2e-7 at 95 % confidence under these assumptions, and says nothing about lower rates.

### Phase paths, slicers and timing

These benches run in CI at the corners shown, and the figures below are those of the clean-clone CI run named above, on the schematic (signoff runs each bench at its corner, and at `wire_scale` 2 for the rows that ask for it).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Codes measured, both phase paths (`phase`) | 256 | 256 | 256 | 256 |
| Phase advance over 256 codes and back | 0.9994 | 1.0007 | 0.9997 | 0.99 to 1.01 periods |
| Largest step between adjacent codes, wrap included | 1.832 ps | 1.891 ps | 1.488 ps | at most 2.2 ps |
| The same with every wire load doubled | 1.640 ps | 1.808 ps | 1.890 ps | at most 2.2 ps |
| Largest INL | 3.00 deg | 6.38 deg | 4.42 deg | at most 16 deg |
| The same with every wire load doubled | 4.10 deg | 8.18 deg | 3.27 deg | at most 16 deg |
| Data-to-edge spacing error over 256 codes, nominal paths | 0.092 ps | 0.384 ps | 0.087 ps | |
| CPU of a sweep, four segments, wire_scale 1 and 2 | 449 and 449 s | 445 and 390 s | 484 and 444 s | 1,500 s budget |
| Slicer residual after trim, worst of 20 seeds (`slicer`) | 6.69 mV | 8.06 mV | 9.31 mV | at most 12 mV |
| Smallest trim range of 20 seeds | 135.0 mV | 129.9 mV | 146.4 mV | at least 40 mV |
| Smallest trim step of 20 seeds | 3.53 mV | 3.01 mV | 3.88 mV | |
| Probability of an untrimmable offset (normal fits to the offsets and to each direction's range) | 2.7e-7 | 1.6e-6 | 2.1e-8 | at most 1e-5 (project row `untrimmable`) |
| Coverage of positive and negative offsets | 5.07 and 5.28 sigma | 4.71 and 4.97 sigma | 5.57 and 5.65 sigma | |
| Trim voltages at codes ±31 within a quarter step after `pd` falls, worst of 20 seeds | 4.98 ns | 5.56 ns | 3.64 ns | at most 10 ns (project row `trim_settle`) |
| Offset before trim, sigma of 20 seeds | 25.07 mV | 25.72 mV | 25.51 mV | 15 mV (stretch row) |
| CPU of the slicer bench | 216 s | 206 s | 237 s | 600 s budget |
| Setup time left at the first demux flip-flops, 1 mV at the slicer (`timing`) | 70.0 ps | 72.5 ps | 70.0 ps | at least 0 (project row) |
| The same with every wire load doubled | 70.0 ps | 70.0 ps | 70.0 ps | at least 0 (project row) |
| Hold time left, 210 mV at the slicer | 50 ps | 46 ps | 52 ps | at least 0 (project row) |
| The same with every wire load doubled | 50 ps | 44 ps | 52 ps | at least 0 (project row) |
| Largest edge distance from both phases, code steps of 1 and 8 (`codestep`) | not run | 2.89 ps | 2.11 ps | at most 2.2 ps (project row, missed at ss) |
| CPU of the code-step bench | | 166 s | 184 s | 600 s budget |

The slicer bench draws every device's threshold with sigma(Vth) = 30 mV/sqrt(nfin) from fixed seeds. The slicer's offset trim is a current DAC whose full scale is set by resistor ratios and one degenerated threshold rather than by weak-inversion mirrors, so its range spreads little over the seeds, covers the offsets before trim with the probability above, and settles well inside the 10 ns bias wait (`doc/notes/slicer.rst`). With every wire load doubled at ss, outside CI, the bench stops on a slicer that has not decided when it is read, and before the precharge devices were widened that probability was 1.24e-4 (pending `slicer-bench-ss-2x`). The path mismatch bench (`mismatch`, 12 fixed seeds of `refbuf` and both paths at tt, their clocks loaded by the slicer and demux clock load parts, 278 CPU s) gives 3.49 ps (D0 to E0) and 3.96 ps (D1 to E1) of data-to-edge spacing error at 3 sigma, against the project row of 4.0 ps, and 3.66 ps of duty error against the 2.0 ps that the mask bears (project row `path_duty`, missed).

The setup and hold time left at the first demux flip-flops are 5 to 18 ps above the run at commit b90d59c, since the release chain and the clock load part were rebuilt. No run has yet shown whether the flip-flops gained that time or the bench now judges later captures of its divider, which starts at another clock cycle with the new chain, so take the earlier, smaller figures as the design's until it is shown.

How each margin moves when every wire load doubles, and the runs at the crossed corners, are in `doc/wire_loads.rst` and `doc/notes/crossed_corners.rst`.

### Logic and blocks

| Figure | Value | Limit | Run |
|---|---|---|---|
| Failing cases of the logic bench (28 cocotb cases around the model, one a listed miss, traffic after lock and the release retries among them) | 0 | 0 | bench `logic`, measured tt parameters |
| Logic outputs unknown after reset in Icarus | 0 | 0 | the same run |
| Routing violations of the logic in the kit's stock OpenROAD flow | 0 | 0 | bench `flow`, routed logic |
| Worst setup and hold slack at the slow and fast corners, 5 % derate | 19.2 ps and 9.5 ps | at least 0 | the same run |
| Channel insertion loss at 8 GHz | 6.148 dB | 6.0 to 6.3 dB | bench `channel` |
| CTLE output eye height and width at ss | 297.4 mV and 0.930 UI | at least 60 mV and 0.5 UI | bench `ctle` at ss, schematic |
| Half opening over ±12.2 ps and ±16.2 ps about the lock point at ss | 121.0 and 103.5 mV | 20 mV design target | the same run |
| Trip point of the nominal slicer at trim code +31 and -31, no mismatch | +187.7 and -187.7 mV | | `make params` at tt, schematic (`lanemodel/corners/tt.json`) |

The model's training trace and margin scan at tt, and the margin scans at tt, ss and ff (`make model-plots`, on the parameter sets in `lanemodel/corners/`, model estimates with noise and jitter off):

![Cold training on the model at tt](doc/img/model_training_tt.png)

![Margin scan on the model at tt](doc/img/model_margin_scan_tt.png)

![Margin scans on the model at tt, ss and ff](doc/img/model_margin_scan_corners.png)

At the lane codes that the logic finds on the model (22, 230 and 191 at tt, ss and ff, the codes of the transistor lane above), the model's margin is 151.0, 147.3 and 145.7 mV, and it stays positive from -60 to +60, -56 to +56 and -62 to +60 codes (`python3 -m lanemodel.plots --corners ...`, 6 CPU s, noise and jitter off). The three parameter sets were generated by `make params` on the present schematic (the lane codes on them are 22, 229 and 191).

The eye at the CTLE output, drawn by `make plots` from a lane run at tt made before the lane ran on trained codes, and the channel's loss:

![CTLE output eye, lane at tt](doc/img/eye_ctle_tt.png)

![Channel insertion loss](doc/img/channel_loss.png)

The logic routed by the kit's stock OpenROAD flow (metal 2 to metal 7, drawn by `make flow-image` from the layout that bench `flow` routed in the clean-clone run at commit b90d59c):

![Routed logic](doc/img/flow_layout.png)

## Running it

On a fresh machine with the tools below, this sets up Python, builds the logic into the model with Verilator and runs the main job, the whole transistor lane at the typical corner on the codes trained on the model:

    make lane

and this runs the tests (the same command that `.ci/run` calls):

    make test

Two test cases are listed misses, marked as expected failures so that they do not fail CI, and each fails CI if it ever passes. In the logic bench, case `calibration_offset_beyond_range` (D0 at +300 mV and E1 at -300 mV) expects no lock, but with the trim range of about ±186 mV both slicers end 114 mV from their offsets, which the eye still carries, so the lane locks with `cal_fail` set (case `calibration_offset_beyond_range_and_eye`, at ±500 mV, gives no lock). In `make test`, printed as `xfailed`: with the model's offset spread of 26.6 mV, calibration on the model without the far end's leak ends seed 1's slicer E1 1.90 mV from its offset, one code short of the nearest trip point, against the test's bound of 1.8 mV (`tests/test_lanemodel_scenarios.py`).

`make model` runs the model bench (parameters measured on transistors, then lock, cold training and resume of the logic on the model), `make logic-bench` the cocotb cases of the logic around the model, and `make logic` the logic's lint, synthesis, reset and unit checks. `CORNER=ss make lane` runs a bench at another corner. `make signoff` runs every bench at every corner, `make params` writes the model's parameters at every corner, `make plots` redraws the eye and channel plots (it runs the lane again) and `make model-plots` the training trace and margin scan.

To run the model on your own channel, given as its pulse response at the pads or as an ngspice deck of the channel, use `python3 -m lanemodel --corner tt --pulse FILE` or `--deck FILE` (or `make model-channel CORNER=tt PULSE=FILE`), as `doc/model.rst` (Running the model on your channel) describes. `make flow` runs the logic through the kit's stock OpenROAD flow (`doc/notes/flow.rst`).

The datasheet, `doc/datasheet.rst`, gives the ports, modes, register map, timing and results for integrating the lane.

`make phase`, `make slicer`, `make codestep`, `make timing`, `make release` and `make mismatch` run the benches of the phase paths, the slicers, the code steps, the slicer-to-demux timing, the divider release chain and the path mismatch outside signoff, and `make crossed` runs each block's shortest benches at the four crossed corners (`doc/notes/crossed_corners.rst`). Four runs are too long for CI and run as make targets, with their results recorded in `doc/notes/` and `doc/wire_loads.rst`: `make dividers WIRE_SCALE=1` and `WIRE_SCALE=2` (the divider release sweep at ss and ff, while bench `release` holds the chain's margins in CI), `make lane-wire2` (the lane at ss with every wire load doubled), `make ctle-cal` (the CTLE's calibration switches with the transmitter sending) and `make second-lane CORNER=tt` (two lanes' clock paths on one reference and supply network, `doc/notes/second_lane.rst`).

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
| OpenROAD flow scripts under `$FLOW_HOME` | the kit's stock flow that places, routes and times the logic (bench `flow`) |
| Python 3.11 | benches, measurements, the model and tests |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | leaf blocks and the lane netlist |
| `rtl/` | the lane logic in SystemVerilog, top `rx_logic` (register map in `doc/logic.rst`) |
| `lanemodel/` | the bit-by-bit lane model, its Verilator harness, the measured parameter sets and the command that runs it on a user's channel |
| `flow/` | the logic's OpenROAD flow: configuration, constraints (`rx_logic.sdc`), the timing script at both corners and the script that draws the routed logic |
| `benches/` | command benches run by `signoff` (`channel.py`, `lane.py`, `ctle.py`, `model.py`, `logic.py`, `phase.py`, `slicer.py`, `timing.py`, `release.py`, `mismatch.py`, `codestep.py`, `flow.py`), the two-lane bench outside CI (`second_lane.py`), bench parts (`parts/`), design testbenches (`design/`) and the behavioural stand-ins used to bring the lane up (`standins/`) |
| `imphase/` | measurements, the model's parameter runs, the lane's start, the phase code decode, the bit map and the bench plumbing |
| `tests/` | short tests of every measurement the project writes, the logic's checks (`logic/`), the cocotb cases (`logic_bench/`), planted faults (`faults/`) and test inputs (`cases/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, conventions, design review, logic and model descriptions, design notes and plots |

## Open items

`signoff/pending` lists every row of the specification that is not met yet, and every part that is not built yet, each with its reason. CI prints it after the sign-off run.
