Model parameter benches
=======================

The lane model takes from transistors every figure that the specification
does not fix: the CTLE's pulse response with and without ``cal``, the
slicer's sampling instant, the noise at the slicer input, the trim table, the
delay to every slicer clock pin at a few phase codes, the divider release
latency and the bias start-up. ``imphase/parameters.py`` writes one short
deck for each, runs them two at a time (one ngspice process and one thread
each, every run in its own folder), checks every log and returns the
parameter dict that ``lanemodel/params.py`` loads. The ``model`` and ``lane``
benches call ``imphase.parameters.measure`` with the header and netlist that
signoff gives them, so each bench measures its own corner and reads no other
bench's results.

Outside signoff you run every deck of a corner with::

    python3 -m imphase.parameters --corner ss

It works in ``build/run/params/ss``, prints each figure and the CPU seconds
of each run, checks the dict with ``lanemodel.params.load`` and writes
``parameters-ss.json``. ``--netlist FILE`` takes the leaf netlists from one
file instead of ``spice/``, ``--runs trim,sampling`` runs a subset and writes
no file, and ``--check-demux-load`` repeats the check of the demux clock load
described below.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Figure
   * - ``pulse``
     - bench transmitter (PRBS7, 0.45 Vppd, 15 ps edges, 50 Ohm, 150 fF pad,
       100 nF coupling), ``benches/parts/channel.sp``, ``rx_term``, ``ctle``,
       ``bias``, four slicers clocked as in ``benches/ctle.py``
     - ``pulse``
   * - ``pulse_cal``
     - the same with ``cal`` high, the slicers replaced by their input load
     - ``pulse_cal``
   * - ``sampling``
     - one slicer behind 160 Ohm, its clock through a chain sized as the
       ``dcdb`` driver with 10 fF and a demux clock load
     - ``sample_delay_s``
   * - ``noise``
     - ``.noise`` of the transmitter's source resistors, the channel,
       ``rx_term``, ``ctle`` with its load and ``bias``
     - ``noise_rms_v``
   * - ``trim``
     - seven slicers side by side, trim codes -31, -16, -1, 0, +1, +16, +31
     - ``trim``
   * - ``clock``
     - ``benches/parts/refclk.sp``, ``refbuf`` and both phase paths, each
       ``dcdb`` output with one slicer and one demux clock load
     - ``clock``
   * - ``divider``
     - the D0 demux on a clock driven like the ``dcdb`` output
     - ``divider_latency_s``
   * - ``bias``
     - the lane's bias tree, built from ``spice/rx_lane.sp`` by
       ``imphase/bias_startup.py`` (``doc/notes/bias.rst``)
     - ``bias_startup_s``

Every deck carries the wire loads of ``rx_lane`` (8 fF on each CTLE input,
12 fF on each CTLE output, 10 fF on each clock, 5 fF on each bias line,
0.15 fF on local nets). Control pins are driven through 1 kOhm.

Pulse response
~~~~~~~~~~~~~~

The pulse run starts from rest. The transmitter sits at its middle level
until bit 0 starts at 50 ps and no coupling capacitor holds a charge offset,
so the CTLE output is the sum of the responses to the symbols sent since
then. The run stops 36 UI after 150 ps (2.45 ns) with a largest step of 1 ps.
The differential output is sampled on a 0.5 ps grid and fitted by least
squares to::

    v(t) = dc + sum_n a_n h(t - 50 ps - n UI),  a_n = +1 or -1 for bit n,

with h taken on 2000 points from 150 ps over 16 UI and zero outside. The
symbol matrix is the same for every phase of the grid, so the fit is one
least-squares solve with 125 right-hand sides, and the dc term is shared by
all phases. The fit error is printed over the whole run and over the phases
within 12.2 ps of the most open phase, where the lane's data slicers sample.
Near that phase the error is under 1 mV rms. The largest errors, 18 to 25 mV,
sit at the zero crossings, because an edge after a long run is shaped
differently from one after a single bit, which no linear response holds.

The calibration run holds ``cal`` high with the transmitter still sending,
the case in which the open series switches leak the far end into the CTLE
gates. The sum of \|h\| at its worst phase is the largest output that the leak
can give. At ss it is 14.9 mV, against 14.2 mV seen over one PRBS7 period by
``benches/ctle.py --cal``.

Slicer load
^^^^^^^^^^^

The four clocked slicers were compared at tt with capacitors in their place,
over the same pulse run. Away from the clock edges 1.5 fF on each output
matched best (0.06 to 0.2 mV rms, against 0.2 to 0.4 mV for 0.5 fF and up to
4.5 mV for 6 fF). Within about 10 ps after each clock edge the clocked run
differs by 3.3 mV rms (4.8 mV worst), the kickback of the four slicers, and
with the ``benches/ctle.py`` clocks these edges fall near the eye centre. The
pulse run therefore keeps the clocked slicers. The calibration run, which
only has to resolve the leak, takes 1.5 fF on each output in their place.

Sampling instant
~~~~~~~~~~~~~~~~

A differential step of 20 mV (5 ps edge, held for 35 ps, back to -20 mV
while the clock is low) comes every period at a position that a successive
approximation moves across the clock edge. After two periods of warm-up,
eight decisions move it by 12.8 ps, then 6.4 ps, down to 0.1 ps, later when
``q`` saw the step and earlier when it did not, and the ninth decision halves
the last step, so the instant is found within 0.05 ps. The search is held
as a voltage on a bench capacitor (1 V a ps) that a behavioural source
charges once a period from ``q``. The figure is the time from the clock's
rising crossing of vdd/2 to the step's zero crossing at the slicer pins,
measured in the last period. The run covers 11 periods (1.39 ns) with a
largest step of 0.5 ps.

With the clock chain and the 0.35 V threshold of
``benches/design/slicer_sampling.sp`` the search gives 1.82 ps at tt and
0.70 ps at ss, where that deck's 81-period sweep gives 1.9 and 0.79 ps within
its 0.25 ps half step. The sweep costs 50 CPU s at ss and the search 10 to
14 s.

Noise
~~~~~

``noise_rms_v`` is the differential output noise of the CTLE, which is the
slicer input, integrated from 1 MHz to 100 GHz. It holds the thermal and
flicker noise of the transmitter's 50 Ohm source resistors, the channel's
resistors, the termination and common-mode divider, every CTLE device and
load resistor, and the bias block through ``nb_ctle``. It does not hold the
slicer's own noise: a clocked latch needs a periodic noise analysis, which
ngspice does not have, so the model must add that noise as a stated
assumption. The integral still grows above 20 GHz because the CTLE output
pole is high (at ss 0.74 mV to 20 GHz, 0.96 mV to 50 GHz, 1.10 mV to
100 GHz). 100 GHz is at least the noise bandwidth of a sampler whose aperture
is 5 ps or longer, so the figure is an upper bound for the CTLE's part.

Trim table
~~~~~~~~~~

Seven slicers at trim codes -31, -16, -1, 0, +1, +16 and +31 each search
their trip point by successive approximation, one decision a clock period.
Each slicer's differential input is the voltage on a 1 pF bench capacitor
behind 160 Ohm and 12 fF, and an update pulse after every decision moves it
by 51.2 mV, then 25.6 mV, down to 0.1 mV, down when ``q`` was high and up
when it was low. The first clock edge sees -25 mV, so every search starts
from ``q`` low. The eleventh decision halves the last step, which gives the
trip point within 0.05 mV of where the search ends. The slicers take their
``nb_trim`` from the real bias block and their clocks from the same driver
chain as the sampling run. The sign of the table is measured, never assumed,
so a trim DAC with a swapped sign shows as a negative step
(``imphase.parameters.trim_slope``).

The trip point depends on the slicer's recent decisions by about
+-0.45 mV. Between -0.45 and +0.45 mV at code 0 the slicer decides against
its previous decision, so a search that starts from 0 mV ends at -0.45 or
+0.45 mV depending on which way its first decision went, and neighbouring
codes move by the same amount. The trim nodes, which the trim pair kicks at
every decision and which recover with 12.5 kOhm and 40 fF (0.5 ns), are the
likely cause. The table is therefore good to about 0.5 mV, well inside the
3 mV residual target. The bisection of ``benches/design/slicer_trip.sp``
forces ``q`` low before every decision and takes ``nb_trim`` from an ideal
bench line, which the bias block undercuts by 1.1 % at ss. At ss its trip
points lie 0.1 to 0.9 mV from the search at codes up to +-4 and up to 1.7 mV
at +-16 and +-31, and it costs 361 CPU s against 21 to 31 s.

Clock delays
~~~~~~~~~~~~

The clock run uses the phase bench's deck (``deck_text`` of
``imphase/phase_sweep.py``, ``doc/notes/phase_bench.rst``): ``refbuf`` and both
phase paths with the wire loads of ``rx_lane``, the same bias lines and slicer
inputs, and the edge path at code + 64. Each ``dcdb`` output drives one
``slicer_clock_load`` (``benches/parts/slicer_clock_load.sp``), the StrongARM
core that a slicer clock pin drives, and one ``demux_clock_load``
(``benches/parts/demux_clock_load.sp``): the
demux's divider clock buffer and the clock inverter of its second synchroniser
flip-flop, each with the gates that its output drives. The operating point
is taken with ``park`` high on the paths and the slicers, and ``park`` is
released through 1 kOhm with a 20 ps edge at the start. The deck uses the KLU
solver. Only the codes, their times and the 1 ps largest step are the clock
run's own.

The data codes are 124, 112, 107, 106, 105, 104, 96, 84, 72 and 64 (levels
15, 12, 10, 8, 5, 2 and 0 of quadrant 1, every delay step at level 10), taken
downwards so that no sign bit changes. The Code map section of ``doc/model.rst``
gives the reasons for this list and the fit's errors against dense runs. For each code and each of ``ck_dp``,
``ck_dn``, ``ck_ep`` and ``ck_en`` the delay runs from the latest rising
crossing of ``ri_p`` through 0.45 V to the last rising crossing of vdd/2
before the next code, or the first half of a split jump, is applied, in
[0, 125 ps). Only rises a period or more after their own code was applied
are read.

The clocks move for a few periods after a jump into another quadrant (by up
to 1 ps at ss, shrinking by about 0.4 a period), and the converter measured
before the one of these netlists took about 2 ns after the ``park`` release.
The run therefore gives the first code 600 ps and four periods, every code
before a split jump and level 0 four periods, the codes one step on two and
code 107 three. Every jump of more than four codes is split into two halves
applied half a period apart, so that one half stretches a high half-cycle and
the other a low one. The run prints ``clock_drift_ps``, the largest change of
a read delay from the rise before it. The run lasts 4.98 ns with a largest
step of 1 ps.

A check run held code 76 for 16 periods after a jump from 43 (across the
quadrant boundary) and for eight after a jump from 70 (within quadrant 1).
Both settled to the same delay within 0.01 ps at tt and ss (``ck_dp``
124.24 ps at tt, 29.94 ps at ss, ``ck_dn`` 61.74 and 92.44 ps), and the
clock run read 124.24 and 29.98 ps at that code after its six periods.

Check of the demux clock load
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The same deck at tt with whole demuxes (held in reset) in place of the load
part, at codes 5, 110 and 236 held for two periods after 600 ps, gave delays
within 0.001 ps of the load part at every pin and code (largest waveform
difference 0.17 mV). The whole demuxes took 199 CPU s and the load part
94 CPU s for the 1.35 ns run. ``python3 -m imphase.parameters --corner tt
--check-demux-load`` repeats the check in ``build/run/params/tt/demux-load``,
with three periods a code, which the split jumps need. Both of its decks tie
the slicers' ``park`` low, because with whole demuxes the operating point
fails while the slicers are parked. The phase bench repeats the check on its
own timing (``doc/notes/phase_bench.rst``).

Divider latency and bias start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider run clocks the D0 demux at 8 GHz through 1 kOhm and a chain sized
as the ``dcdb`` driver with 10 fF, holds its data input low, and loads its
outputs as the lane does. ``div_rst`` falls at 622.5 ps through 1 kOhm with
a 20 ps edge, about halfway between two rising clock edges. The run starts
from zero (``uic``), because the flip-flops have no unique operating point
at ff, and stops at 1.2 ns. The latency runs from ``div_rst`` crossing
vdd/2 to the first rising crossing of ``ck2g``. A release at another phase
moves it by whole clock periods, which the model draws at every start.

The bias run holds the bias block with every instance of ``rx_lane`` that
takes a bias line, their wires and the termination, with ``park`` high and
trim codes +31 and -31 on two slicers each. ``pd`` falls at 1 ns. The
start-up is the last time that any consumer's supply current is more than
1 % from its final value or any trim voltage difference more than a quarter
step from its own (``doc/notes/bias.rst``).

Results
-------

Figures from the schematic, ``python3 -m imphase.parameters --netlist
build/run/params/final/cells.spice`` at each corner, with the leaf netlists
of 06:32 UTC (``park`` in ``cml2cmos`` and ``dcdb``). Delays of the pulse are
from the transmitter's bit boundary.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Main cursor of ``pulse`` (mV at ps)
     - 181.1 at 251.5
     - 172.3 at 260.5
     - 167.3 at 244.0
   * - Sum of \|h\| at the worst phase, ``pulse`` (mV)
     - 209.5
     - 202.8
     - 189.1
   * - ``pulse`` dc (mV)
     - -1.31
     - -1.32
     - -1.27
   * - ``pulse`` fit error, rms and worst (mV)
     - 2.36, 24.5
     - 1.96, 20.7
     - 2.27, 18.4
   * - ``pulse`` fit error within 12.2 ps of the most open phase, rms and worst (mV)
     - 0.80, 3.28
     - 0.73, 6.29
     - 0.98, 5.07
   * - Sum of \|h\| at the worst phase, ``pulse_cal`` (mV)
     - 0.374
     - 14.85
     - 0.004
   * - ``pulse_cal`` fit error, rms and worst (mV)
     - 0.021, 0.056
     - 0.55, 1.48
     - 0.0003, 0.0007
   * - ``sample_delay_s`` (ps)
     - 1.73
     - 1.38
     - 1.21
   * - ``noise_rms_v`` (mV)
     - 1.096
     - 1.104
     - 1.040
   * - Trip points at codes -31, -16, -1, 0 (mV)
     - -58.06, -32.26, -2.15, -0.45
     - -59.76, -34.11, -2.15, -0.50
     - -59.46, -33.06, -2.15, -0.25
   * - Trip points at codes +1, +16, +31 (mV)
     - +2.15, +32.26, +58.16
     - +2.15, +34.16, +59.76
     - +2.15, +33.06, +59.46
   * - Trim step, least squares (mV a code)
     - 1.905
     - 1.971
     - 1.949
   * - ``ck_dp`` at codes 40, 43, 76 and 248 (ps)
     - 105.89, 107.49, 124.24, 81.81
     - 9.08, 10.84, 29.98, 110.02
     - 84.47, 85.92, 99.75, 60.03
   * - ``clock_drift_ps``
     - 0.23
     - 0.35
     - 0.37
   * - ``divider_latency_s`` (ps), release after a rising clock edge (ps)
     - 416.7, 87.2
     - 455.9, 79.6
     - 391.0, 93.0
   * - ``bias_startup_s`` (ns)
     - 1.86
     - 2.82
     - 1.19

The whole tables are in ``build/run/params/final/CORNER/parameters-CORNER.json``.
The delay steps at level 10 of quadrant 0 are 0.53 to 0.54 ps at tt, 0.58 to
0.59 ps at ss and 0.45 to 0.51 ps at ff. Against a line through codes 40
and 112 the codes at levels 3 and 5 after each quadrant crossing lie 0.7 to
0.8 ps late at tt, 3.1 to 3.4 ps late at ss and 2.3 to 3.1 ps early at ff, and
the check run above
shows that this is the interpolator's level pattern, not settling. The code
map that ``lanemodel/clock.py`` fits to these delays (tangent law with gain
and skew, plus the delay steps) leaves 0.48 to 0.54 ps rms at tt, 0.89 to
0.94 ps at ff and 1.3 to 1.4 ps (2.6 ps worst) at ss, because gain and skew
cannot follow that pattern.

CPU seconds
~~~~~~~~~~~

Each run's own ngspice process, on a machine shared with other work, for the
runs of the table above. The same deck varies by up to 20 % from run to run
with the load on the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - ``clock``
     - 256.7
     - 238.8
     - 272.9
   * - ``pulse``
     - 53.5
     - 43.2
     - 46.5
   * - ``trim``
     - 30.1
     - 28.3
     - 30.1
   * - ``divider``
     - 16.0
     - 17.4
     - 16.9
   * - ``sampling``
     - 13.5
     - 13.9
     - 11.9
   * - ``pulse_cal``
     - 4.0
     - 5.4
     - 4.2
   * - ``bias``
     - 3.1
     - 3.9
     - 3.4
   * - ``noise``
     - 0.3
     - 0.3
     - 0.3
   * - All runs
     - 377.2
     - 351.0
     - 386.1

The clock run costs 45 to 51 CPU s per simulated ns at every corner, for the
same number of time points, so ss is not the slowest corner here. Each
period held in the clock run costs 5 to 6.5 s. Built by the phase bench's
deck function with the KLU solver, the clock run took 190.7 CPU s at tt
(``python3 benches/model.py --corner tt``, schematic) and gave the same delays
within 0.01 ps at every code and pin as the run before that change.

Model bench
-----------

Bench ``model`` (``benches/model.py``) makes the runs above at its corner on
the header and netlist that signoff gives it, and then closes the logic around
the model with that table. It runs lock at +300 and -300 ppm, each with the
edge clocks 4 ps late and 4 ps early, over 2,000,000 bits a run with the 12 mV
residual in the harmful direction, cold training from
four seeded starts at 0, +300 and -300 ppm, and resume after 10 and 100 µs of
idle at ±300 ppm. Each idle and offset has three resumes of seed 1 that wake
with the data samples 0.45, 0.5 and 0.55 UI from where the locked loop held
them (0.5 is on the bit crossings) and four seeded resumes that wake at a
phase drawn from the seed, 28 resumes in all. You run it as signoff does
with::

    signoff sim signoff/imphase.toml model --corner ss

Outside signoff, ``python3 benches/model.py --corner ss --params FILE`` runs the
model part alone on a parameter file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bits``, ``errors``, ``slips``
     - bits compared after lock, their errors and the slips, the four lock runs
       together
   * - ``train_us``
     - longest time from ``lane_en`` rising to ``locked`` over the cold
       trainings
   * - ``train_failures``
     - cold trainings that did not lock within 20 µs or whose calibration
       ended with ``cal_fail``
   * - ``cal_residual_mv``
     - largest \|trip(trim) - offset\| of any slicer after cold training, with
       the far end sending PRBS7 through calibration
   * - ``cal_residual_quiet_mv``
     - the same with the far end silent, for comparison
   * - ``resume_ns``
     - longest time from ``idle_req`` falling to locked and error-free, over
       the resumes on and around the crossings and the seeded ones
   * - ``resume_failures``
     - resumes that did not finish within their 3 µs run
   * - ``bias_startup_ns``
     - the bias start-up of the parameter runs, which the resume times include
   * - ``seeds_beyond_range``
     - seeds whose offsets before trim put a slicer beyond the trim range of
       the corner's trim table, each named in the log with its offsets
   * - ``tt_set_difference_pct``
     - at tt alone, the largest relative difference of any parameter of
       ``lanemodel/corners/tt.json`` from this run's own measurement, named in
       the log
   * - ``params_cpu_s``, ``model_cpu_s``, ``cpu_s``
     - CPU seconds of the parameter runs, of the model and of the whole bench

Every run that fails gives a finite figure that fails its row, so that a fault
shows as a failed row and never as a missing value. A training fails when it
does not lock within its 20 µs run, and also when its calibration ends with
``cal_fail``, because the logic then goes on to acquisition with the trims it
has and may still lock. A failed training counts as the whole 20 µs in
``train_us``. A lock run without lock counts no bits, and so does a lock run
whose calibration sets ``cal_fail``, because its residual hook would otherwise
stand in for trims that did not cancel the offsets. A resume that does not
finish, or whose cold training never locked, counts as its whole 3 µs run. The
bench exits with an error only when a figure is not a finite number.

Calibration with the far end sending
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``cal`` high the CTLE's input gates are tied to ``vcm_in`` through series
switches, and the open switches still pass part of the far end's signal (design
review L7). The model takes this leak from the ``pulse_cal`` run. While ``cal``
is high every slicer sees the leak response to the symbols sent in place of the
pulse response, and the cold trainings keep the transmitter sending PRBS7
through calibration. Each trim search therefore decides on the leak as well as
on the slicer's offset, and ``cal_residual_mv`` is what the trims leave. The
bench repeats the trainings with the leak response set to zero to give
``cal_residual_quiet_mv``.

Calibration moves each trim bit by the majority of 64 decisions, so a leak that
is as often positive as negative at the sampling instant moves the result
little. At ss, where the leak reaches 13.9 mV at its worst phase, the trims
leave at most 2.90 mV, against 2.33 mV with the far end silent. Sixteen seeds
(48 trainings, 192 trim searches) give 2.95 and 2.39 mV, from
``python3 -m imphase.parameters --corner ss --out DIR`` and then
``python3 benches/model.py --corner ss --params DIR/parameters-ss.json --seeds 16
--bits 16000``. At tt and ff the leak is under 0.4 mV and the two figures are
equal. What is left is mostly the trim step (1.90 to 1.97 mV) and the 0.45 mV
by which the trip point follows the slicer's previous decision. Calibration
with the far end sending therefore meets the 12 mV residual that the lock runs
assume, and the switches need no more isolation for it. Row ``cal_residual``
holds ``cal_residual_mv`` to 12 mV at every corner.

Results
~~~~~~~

Each column is ``signoff sim signoff/imphase.toml model --corner CORNER`` on
the schematic with ``park`` in the slicer. Every figure is a model estimate
under the jitter and noise that ``doc/model.rst`` states. At ff, where the whole
lane has no operating point, every parameter deck converges as it stands.
These runs were made before the lock runs took the spacing error, so each
column counts two lock runs. The next section gives tt and ss with it.

.. list-table:: Bench ``model``, the logic on the model with parameters from the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``bits`` / ``errors`` / ``slips``
     - 4,000,000 / 0 / 0
     - 4,000,000 / 0 / 0
     - 4,000,000 / 0 / 0
   * - Smallest data margin in the lock runs (mV)
     - 133.4
     - 127.5
     - 128.7
   * - ``train_us`` / ``train_failures``
     - 0.7235 / 0
     - 0.7235 / 0
     - 0.7235 / 0
   * - ``cal_residual_mv`` / ``cal_residual_quiet_mv``
     - 2.00 / 2.00
     - 2.90 / 2.33
     - 1.80 / 1.80
   * - ``resume_ns`` / error-free from (ns)
     - 97 / 22.1
     - 129 / 27.5
     - 129 / 24.0
   * - ``bias_startup_ns``
     - 1.862
     - 2.817
     - 1.192
   * - ``params_cpu_s`` / ``model_cpu_s`` / ``cpu_s``
     - 304.1 / 57.2 / 361.4
     - 293.3 / 55.0 / 348.5
     - 304.1 / 58.5 / 362.8

Every cold training locks 0.7235 µs after ``lane_en``, because the sequencer's
waits, the calibration steps and the gears have fixed lengths. The slowest
resume at ss and ff (129 ns, against 95.5 to 97 ns for the others) is the
100 µs idle at -300 ppm from seed 3, where ``locked`` rises late while the
words are error-free from 22 ns.

Spacing error in the lock runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch run of ``refbuf`` and both paths (``phase_mismatch.rst``) gives
3.5 ps (D0 to E0) and 4.0 ps (D1 to E1) of data-to-edge spacing error at 3 σ at
tt. The lock runs now delay both edge clocks by 4.0 ps in one run and advance
them by 4.0 ps in another at each frequency offset, so the loop, which centres
the edge samples on the crossings, holds the data samples 4 ps early or late in
the eye. Each column below is ``signoff sim signoff/imphase.toml model --corner
CORNER`` with the four lock runs. The margins without the spacing error are
``lanemodel.scenarios.lock`` with ``spacing_s=0`` on the same parameters
(``lanemodel/corners/tt.json`` at tt, which gives the bench's four margins
exactly, and the table that the ss run wrote). Every figure is a model
estimate under the jitter and noise that ``doc/model.rst`` states.

.. list-table:: Bench ``model`` with the spacing error, from the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``bits`` / ``errors`` / ``slips``
     - 8,000,000 / 0 / 0
     - 8,000,000 / 0 / 0
     - 8,000,000 / 0 / 0
   * - Smallest data margin at +300 ppm, spacing +4, 0 and -4 ps (mV)
     - 137.2, 133.6, 131.6
     - 129.4, 130.0, 122.0
     - 128.6, not run, 130.0
   * - Smallest data margin at -300 ppm, spacing +4, 0 and -4 ps (mV)
     - 137.2, 133.4, 130.9
     - 130.6, 127.5, 118.5
     - 128.5, not run, 130.3
   * - ``train_us`` / ``resume_ns`` / ``cal_residual_mv``
     - 0.7235 / 97 / 2.00
     - 0.7235 / 129 / 2.90
     - 0.7235 / 129 / 1.80
   * - ``params_cpu_s`` / ``model_cpu_s`` / ``cpu_s``
     - 236.8 / 79.1 / 316.1
     - 220.2 / 69.6 / 290.0
     - 275.4 / 82.8 / 358.4

The edge clocks early (-4 ps) are the harmful sign at both corners. The data
samples then sit 4 ps later in the eye, on the side where it closes faster, and
lose 2.0 to 2.5 mV of data margin at tt and 8.0 to 9.0 mV at ss. The lock holds
with 118.5 mV left at ss. Each lock run costs 13 to 21 CPU s, and the two added
runs raised ``model_cpu_s`` from 57.2 to 79.1 s at tt and from 55.0 to 69.6 s
at ss, so the bench stays within its 600 CPU s with 2,000,000 bits a run. At ff the
edge clocks late (+4 ps) cost more, and the lock holds with 128.5 mV left. The
ff margins without the spacing error were not run.

Duty error and the measured residual in the lock runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock runs now move both complement clocks (D1, E1) by the 2.0 ps duty
error that the mask holds (``phase_mismatch.rst``), late in one run and early
in another, for each sign of the spacing error at each frequency offset: eight
runs of 2,000,000 bits. The residual of each corner is read from
``lanemodel/corners/slicer_residual.json``, which the slicer bench generates,
and the bench stops before its first run when the table or the corner is
missing. The run below used a table of 12 mV at every corner in the run
folder, not measured, so that it compares with the runs above: ``python3
benches/model.py --corner tt --jobs 1 --residuals TABLE``, from the
schematic.

.. list-table:: Bench ``model`` at tt with the duty error, 12 mV residual, schematic
   :header-rows: 1

   * - Figure
     - Value
   * - ``bits`` / ``errors`` / ``slips``
     - 16,000,000 / 0 / 0
   * - Smallest data margin, spacing +4 ps, duty +2 and -2 ps (mV)
     - 137.6, 138.0 at +300 ppm; 136.9, 136.1 at -300 ppm
   * - Smallest data margin, spacing -4 ps, duty +2 and -2 ps (mV)
     - 130.8, 131.6 at +300 ppm; 129.3, 129.0 at -300 ppm
   * - ``train_us`` / ``resume_ns`` / ``cal_residual_mv``
     - 0.7235 / 97 / 2.00
   * - ``params_cpu_s`` / ``model_cpu_s`` / ``cpu_s``
     - 290.4 / 179.9 / 470.5

Each lock run costs 16 to 21 CPU s, and the first about 36 s because numba
compiles the link again after a change to it, so the four added runs raise
``model_cpu_s`` by about 100 s, and the bench stays within its 600 CPU s at
tt. The early edge clocks (-4 ps) stay the harmful sign, and the duty error
costs at most 1.9 mV of data margin against the runs above. The mismatch
bench measures 3.66 ps of duty error at 3 sigma at tt, more than the 2.0 ps
that the runs apply. The same eight lock runs on the parameters of an earlier
run at tt, with ±3.7 ps in place of the duty allowance
(``lanemodel.scenarios.lock`` with ``duty_s``), gave 16,000,000 bits with no
error or slip and a smallest data margin of 128.9 mV.

The model now applies the measured figure, rounded up to 3.7 ps, in place of
the 2.0 ps that the mask holds, so its lock runs cover the paths as measured.
The runs in this section were made with 2.0 ps, and the figures of the lock
runs at 3.7 ps come from the bench runs of the results table in the README.

With the slicer bench's table in place, which holds tt alone so far (18.065 mV,
the worst of 20 seeds), ``python3 benches/model.py --corner tt --jobs 1`` gave
16,000,000 bits with no error or slip, a smallest data margin of 124.0 mV
(+300 ppm, spacing -4 ps, duty +2 ps), ``train_us`` 0.7235, ``resume_ns`` 97
and 470.4 CPU s (312.2 of them in the parameter runs). At ss and ff the bench
stops before its first run until the table has those corners. These are model
estimates under the jitter and noise that ``doc/model.rst`` states.

Unclipped offsets and the typical set
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offsets before trim were once clipped at ±40 mV, so no cold training met an
offset that its trim could not cancel. They are now drawn unclipped, and the
bench logs each seed's four offsets against the trim range of the corner's
trim table before the cold trainings. An offset beyond the trip points of codes
-31 and +31 drives its search to the last code, the final check still leans the
same way, and the logic sets ``cal_fail``. The cold training then counts as its
whole 20 µs run, its threshold shows in ``cal_residual_mv``, and a lock run
with ``cal_fail`` counts no bits. ``tests/test_lanemodel_scenarios.py`` holds a
slicer at +70 mV and at -70 mV against the synthetic set's 55.8 mV range and
checks that ``cal_fail`` is reported.

At tt the bench also compares its own parameters with
``lanemodel/corners/tt.json``, on which the logic bench runs, and prints the
largest relative difference as ``tt_set_difference_pct`` with the name of its
parameter in the log. Both come from the same decks. Every parameter agrees
exactly but the CTLE noise, which ngspice prints to 7 digits under ``make
params`` and to 11 within signoff (signoff's start-up file sets ``numdgt``), a
difference of 4.1e-5 %. Row ``model_tt_set`` holds the figure to 0.01 %, about
200 times that rounding, so a set that no longer matches the schematic fails
it. The set is not stale, and it was not regenerated.

Each column is ``signoff sim signoff/imphase.toml model --corner CORNER`` on
the schematic with these changes. Every figure is a model estimate under the
jitter and noise that ``doc/model.rst`` states.

.. list-table:: Bench ``model`` with unclipped offsets, from the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Trim range of the corner's trim table (mV)
     - ±80.96
     - ±85.86
     - ±81.16
   * - ``seeds_beyond_range`` (seeds 1 to 4)
     - 0
     - 0
     - 0
   * - Trim of D0 for seed 2 (+70.18 mV), threshold left (mV)
     - +26, -0.58
     - +23, -0.53
     - +25, -1.86
   * - ``train_us`` / ``train_failures``
     - 0.7235 / 0
     - 0.7235 / 0
     - 0.7235 / 0
   * - ``cal_residual_mv``
     - 4.12
     - 4.76
     - 2.92
   * - ``bits`` / ``errors`` / ``slips``
     - 16,000,000 / 0 / 0
     - 16,000,000 / 0 / 0
     - 16,000,000 / 0 / 0
   * - ``tt_set_difference_pct``
     - 4.1e-5 (``noise_rms_v``)
     -
     -
   * - ``cpu_s``
     - 422.5
     - 351.5
     - 357.9

The largest offsets of the bench's seeds, +70.18 mV (seed 2, D0) and
+48.92 mV (seed 1, D1), lie within the trim table of every corner, so no
calibration fails. Both were clipped to +40 mV before. At ff
``cal_residual_mv`` fell from the 3.05 mV of the clean-clone CI run to
2.92 mV, because those two slicers are now trimmed from their drawn offsets,
while tt and ss gave the figures of that run. Note that the model trims every
slicer on the nominal slicer's table. Bench ``slicer`` measures ranges under
mismatch as small as 42.57 mV (ff), so an offset of 70 mV could end with
``cal_fail`` on such a slicer, which the model does not draw.

Swapped trim sign
~~~~~~~~~~~~~~~~~

``tests/faults/trim_sign.patch`` is a deliberate test bug that swaps the gates
of the slicer's four trim sign switches, so a positive code lowers the trip
point. The trim run measures the sign rather than assuming it, the parameter
loader keeps the falling table, and the bench says so before its runs.
Calibration then moves every offset the wrong way. Each column below is
``signoff sim signoff/imphase.toml model --corner CORNER`` on a copy of the
project with the patch applied.

.. list-table:: Bench ``model`` with the trim sign swapped, from the schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``trim_step_mv``
     - -1.9025
     - -1.9711
     - -1.9493
   * - ``train_us`` / ``train_failures``
     - 20 / 12
     - 20 / 12
     - 20 / 12
   * - ``cal_residual_mv``
     - 87.8
     - 89.5
     - 89.2
   * - ``bits`` / ``errors`` / ``slips``
     - 4,000,000 / 0 / 0
     - 4,000,000 / 0 / 0
     - 4,000,000 / 0 / 0
   * - ``resume_ns``
     - 97
     - 352
     - 97
   * - ``cpu_s``
     - 376.0
     - 289.8
     - 335.3

Every search ends at code +31 or -31 with ``cal_fail`` set, and the thresholds
after trim lie between 58 and 90 mV. Every training still locks after
0.7235 µs with no errors after lock, because the eye is wide enough for such
thresholds, so only the ``cal_fail`` status shows the fault. That is why a
failed calibration fails its training. Row ``cold_training`` fails at every
corner. At ss the resumes that keep those trims also lock late (352 ns at
+300 ppm, seed 1), so rows ``resume`` and ``resume_stretch`` fail there too.
The lock runs set each threshold to the harmful residual when ``cal`` falls,
so their rows hold.

Resume at its worst case
~~~~~~~~~~~~~~~~~~~~~~~~

A resume is hardest when the loop wakes with its data samples on the bit
crossings, because the votes then carry no direction until the phase has
moved. The loop is frozen from the ``rclk`` edge at which the synchronised hold
stops the phase accumulator, about 4 ns after ``idle_req`` rises, to the edge
at which its release lets it step again, 7.0 to 7.5 ns after ``ck2g_d``
restarts. The transmitter drifts against the held sampling phase over all of
that time, so each resume shortens its idle by less than one UI of drift to
wake at the phase that it aims at. The log prints, for every resume, the idle,
the frozen time, the drift over it, and the data samples' phase at the release
from the lock point and from the crossings, read from the model's own clock
crossings.

The figures below are from ``signoff sim signoff/imphase.toml model --corner
CORNER -j 1 --out build/run/model-CORNER`` at commit eac8d81, outside CI,
and are model estimates under the jitter and noise that ``doc/model.rst``
states, on parameters measured on the schematic in the same run. The resumes
that aim at the crossings woke 0.001 to 0.004 UI from them, and those aimed at
0.45 and 0.55 UI woke 0.044 to 0.056 UI from them.

.. list-table:: Resume after 10 and 100 µs at ±300 ppm, model on the schematic's parameters
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``resume_ns`` (``resume`` at most 300 ns, ``resume_stretch`` at most
       150 ns)
     - 96.5
     - 96.5
     - 97.0
   * - Slowest resume (the first of those that tie)
     - 100 µs, -300 ppm, seed 2
     - 100 µs, -300 ppm, seed 3
     - 10 µs, -300 ppm, seed 3
   * - Resumes woken on the crossings, lock / error-free from (ns)
     - 95.5 / 30.0 to 35.0
     - 95.5 / 29.1 to 32.0
     - 96.0 / 30.4 to 31.0
   * - ``resume_error_free_ns``
     - 35.0
     - 32.0
     - 31.0
   * - CPU s of the 28 resumes / ``model_cpu_s`` / ``cpu_s``
     - 11.5 / 170.6 / 240.8
     - 9.7 / 141.8 / 207.0
     - 8.3 / 121.6 / 172.1

Every resume locks 95.5 to 97 ns after ``idle_req`` falls, whatever its wake
phase, because the resume gears (16, 8 and 8 ns) and the lock window after
them have fixed lengths and the fast gears pull the phase in from a crossing
well within them. Waking on a crossing shows only in the errors before lock:
the words are error-free from 29.1 to 35.0 ns, against 20.9 to 28.5 ns for
every other wake. The slowest resume of the clean-clone run at e82cb49 (129 ns at ss and
ff, 100 µs at -300 ppm from seed 3, with ``locked`` rising late) did not come
back, and that resume locked after 96.5 ns at ss and 97.0 ns at ff in these
runs. No resume reached 100 ns, so rows ``resume`` and ``resume_stretch`` are
met at tt, ss and ff.

Failures met
------------

Resume drift counted while the dividers stood
   The model counted the drift of an idle from the rise of ``div_rst`` to the
   restart of ``ck2g_d``, but the loop is frozen from the hold, about 7 ns
   earlier, to its release, about 7 ns later. At ±300 ppm the 14 ns left
   out are about 4 ps (0.07 UI), so a resume aimed at half a UI woke inside
   the eye, and the dither of the held code about the lock point (0.02 UI rms
   at tt) moved it further. The model now counts the drift from the freeze to the release, aims
   at the data samples' phase at the release including the held code's
   offset from the lock point, and checks that phase from its own clock
   crossings (``tests/test_lanemodel_scenarios.py``).


Bisection trim search over the budget
   ``slicer_trip.sp`` runs eleven transients of 0.41 ns for 13 slicers and
   took 361 CPU s at ss. The trim run now searches all slicers in one
   transient, one decision a clock period.

Search read before the slicer decided
   With the clock rising 70 ps into the period at ss, ``q`` settled up to
   121 ps into it, after the first read at 115 ps, and some update pulses met
   ``q`` while it changed. The clock now rises 40 to 54 ps into the period,
   ``q`` is read at 134 ps, and a final ``q`` between 20 and 80 % of vdd (a
   slicer still deciding, so on its trip point) leaves the search where it
   is.

Trip point at code 0 on either side of zero
   At tt the same search gave -0.45 mV with a 1 ps step and +0.45 mV with a
   2 ps step, because its first decision at 0 mV went either way and the
   slicer's decision history moves the trip point by about +-0.45 mV. The
   first clock edge now sees -25 mV, so every search starts from ``q`` low,
   and the table states its 0.5 mV uncertainty.

Sampling sweep over the budget
   ``slicer_sampling.sp`` moves its step by 0.5 ps a period over 81 periods
   (50 CPU s at ss). A successive approximation of eight steps reaches
   0.05 ps in 11 periods.

Kickback of the clocked slicers
   Capacitors in place of the slicers left the pulse 3.3 mV rms away from
   the clocked run near the clock edges, where the eye is judged, so the
   pulse run keeps the clocked slicers.

KLU and the noise analysis
   KLU gives wrong ``.noise`` results, so the noise deck sets ``.options
   sparse`` (the log confirms Sparse 1.3).

Clock delays read before they settled
   With two periods a code the tt delays were up to 0.5 ps (after a
   10 ps jump) from those two periods later, and with the earlier converter
   three periods left errors up to 1.7 ps after quadrant crossings at ss.
   Split jumps, the path through the quadrant boundary and six periods after
   every crossing bring the read within 0.05 ps of the settled delay.

No clock rise in the last period
   At ss a clock still settling rose 126 ps after the rise before, once
   just before and once just after a window's last period, so that period
   held no rise. The run now reads the last rise before the next code.

Rise moved by the next code
   The last rise of a window was up to 0.9 ps later than the one before when
   it came after the first half of the next jump had been applied. The read
   now ends when that first half is applied.

Delay steps lost in the code-map fit
   Eight codes, two a quadrant with every value of ``code[1:0]`` twice, gave
   the model's fit delay steps of 2 to 9 ps instead of about 0.5, 1.0 and
   1.5 ps, because each step was seen only at codes far apart. Codes 40 to
   43 now give all four steps at one level, one code apart.

Singular matrix in the demux clock load
   The pass devices of ``demux_clock_load``, with source and drain on one
   rail, show a singular matrix at their inner drain node during gmin
   stepping at tt and ss. Stepping completes and the check against whole
   demuxes agrees within 0.001 ps, so the part is kept.

Calibration failure read as a pass
   The first model bench took ``train_us`` from the time to lock alone. The
   logic goes on to acquisition after ``cal_fail``, so a training whose
   calibration failed but which still locked counted as a pass, and a training
   that never locked printed ``inf``, which signoff reads as no value. A failed
   training now counts as its whole 20 µs run, and every other run that fails
   gives a finite figure as well.

Swapped trim table refused
   ``lanemodel.params`` refused a trim table that did not rise with the code,
   so a trim DAC with its sign swapped stopped the bench before any training
   and gave no figure. The loader now refuses only a table that does not move
   one way with the code, and the bench prints a line when the table falls.
