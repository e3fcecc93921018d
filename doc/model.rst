Lane model
==========

The lane model (``lanemodel/``) simulates one lane at one corner bit by bit,
closed around the real logic. The transmitter, the CTLE output, the four
slicers, the two phase paths and the demuxes are equations whose parameters
come from transistor benches at that corner. The logic is ``rtl/*.sv`` itself,
compiled with Verilator and driven event by event. The model trains the logic,
which gives the phase code and trims that the transistor lane runs with, and it
gives the figures that only long runs can give: cold training time, errors and
slips under ±300 ppm, and the resume time after idle. Every rate it gives is an
estimate under the noise and jitter stated below, and a run proves nothing
beyond its bit count.

Running it
----------

You run the model on a parameter file of one corner with::

    python3 -m lanemodel PARAMS.json --run build/run/model/tt --plots build/run/model/tt

It prints the fit of the code map, the lane's code and trims with the model's
margin at them, six cold trainings, eight lock runs of 2,000,000 bits (+300 and
-300 ppm, each with the edge clocks 4 ps late and 4 ps early and with the
complement clocks 3.7 ps late and 3.7 ps early), twelve resumes
after 10 and 100 µs of idle, and the figures below, and writes them to
``results.json`` in the run folder. ``--bits`` sets the bits of each lock run,
``--seeds`` the seeds of training and resume, and ``--register 0x01=20`` writes
a register after reset (here the bias wait, in ``clk_ctl`` cycles).
``--corner tt`` runs the corner's own set in ``lanemodel/corners/`` in place
of a file. The whole run takes about 150 to 180 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bits``
     - bits compared after lock, the eight lock runs together
   * - ``errors``
     - bits of the logic's words that differ from the bits sent, the eight lock runs
   * - ``slips``
     - data decisions whose TX bit does not follow the previous one by exactly one, the eight lock runs
   * - ``train_us``
     - longest time from ``lane_en`` rising to ``locked``, unfinished when a
       calibration ends with ``cal_fail``
   * - ``cal_residual_mv``
     - largest \|threshold\| that the trims leave on any slicer, with the far end
       sending PRBS7 through calibration
   * - ``train_errors``
     - errors in the 65,536 bits after each cold lock
   * - ``resume_ns``
     - longest time from ``idle_req`` falling to the first word after which 1,024 words are error-free
   * - ``bias_startup_ns``
     - the measured bias start-up that the resume times include
   * - ``bias_covered``
     - whether the logic's bias wait (``pd`` falling to ``park`` falling) is at least the start-up

The same runs are Python functions in ``lanemodel.scenarios``, for a bench
to call:

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``train_for_lane(params, tx_start_s, pattern_offset)``
     - data code and trims found with nominal slicers at 0 ppm on the lane deck's timing
   * - ``margin(params, code, trims, bits, tx_start_s, pattern_offset)``
     - smallest ``|v|`` at the data decision instants over the given TX bits, and the
       rising crossings of ``ck_dp``
   * - ``cold_training(params, ppm, seed)``
     - time to ``locked``, ``cal_fail``, the thresholds after trim and the
       errors after lock
   * - ``lock(params, ppm, bits, residual_v, seed, spacing_s, duty_s)``
     - bits, errors and slips after lock, with the residual in the harmful direction,
       the edge clocks ``spacing_s`` late and the complement clocks ``duty_s`` late
   * - ``resume(params, ppm, idle_s, seed, drift_ui)``
     - resume time, bias wait, drift over the frozen loop, and the data
       samples' phase at its release, aimed at ``drift_ui`` from the lock point
   * - ``margin_scan``, ``training_trace``
     - the data of the two plots below

The lane deck's timing is TX bit *n* starting at 50 ps + *n* UI and ``ri_p``
crossing 0.45 V rising at 16.7 ps + *k* 125 ps. ``train_for_lane`` takes the
data code as the time-weighted circular mean of the code over 4,096 words after
lock, because the loop dithers by several codes.

The logic is built on first use into ``build/logic/liblogic.so`` (Verilator
``--cc`` with ``-O2 -fPIC``, with ``lanemodel/harness.cpp``) under a file
lock, and rebuilt when any ``rtl/*.sv`` or the harness is newer than the
library. A missing Verilator or a failed build raises an error.

Running the model on your channel
---------------------------------

You can run the model on a channel of your own at any corner of
``lanemodel/corners/``. Give the channel either as its pulse response at the
lane's pads or as an ngspice deck::

    python3 -m lanemodel --corner tt --pulse my_pads_pulse.txt --run build/run/model/mine
    python3 -m lanemodel --corner tt --deck my_channel.sp --run build/run/model/mine

``make model-channel CORNER=tt PULSE=my_pads_pulse.txt`` (or ``DECK=``) does
the same into ``build/run/model-channel/tt``, with the plots. The command runs
the CTLE on transistors with your channel and then the whole model run of
Running it above. It needs ngspice and the ASAP7 kit in ``$PDK_ROOT``, and
takes about 230 CPU s from a deck and 250 CPU s from a pulse response at tt.
``--code N`` adds the model's margin at data code *N* (0 to 255) with the
trained trims and centres the margin scan there. A parameter file in place of
``--corner`` works as well, and the pulse runs are then made at the corner
that the file names.

Where your channel enters
~~~~~~~~~~~~~~~~~~~~~~~~~

Of the runs that make a corner's parameters (Parameters below), only
``pulse``, ``pulse_cal`` and ``noise`` contain the channel. The sample delay,
trim table, code map, divider latency and bias start-up do not depend on it.
The command therefore repeats those runs at the corner with your channel in
place of ``benches/parts/channel.sp``, fits ``pulse`` and ``pulse_cal`` as the
parameter runs do, and keeps every other parameter of the corner as it is. The
``pulse`` run loads the CTLE with the four clocked slicers, as the corner's own
run does.

The CTLE is run on transistors, not represented by a linear response, because
it compresses at the swings that a short channel delivers. On the project's
channel its main cursor is 1.21 times the peak at the pads (183.0 mV against
151.1 mV). On an ideal channel, two lossless 200 ps lines
(``tests/cases/channel_ideal.sp``), it is only 1.09 times (245.0 mV against
225.0 mV), although that channel passes more of the frequencies that the CTLE
boosts. A linear response fitted on the project's channel would overstate the
eye of a low-loss channel. Both figures are from the example runs below at tt,
the ideal channel's from ``python3 -m lanemodel --corner tt --deck
tests/cases/channel_ideal.sp``.

.. list-table:: How the two forms of a channel are run
   :header-rows: 1

   * -
     - Deck (``--deck``)
     - Pulse response (``--pulse``)
   * - ``pulse`` and ``pulse_cal`` runs
     - the parameter runs' deck with your subcircuit between the bench
       transmitter and ``rx_term``
     - the same deck with the transmitter and channel replaced by a source
       behind 50 Ω at each pad, which gives the PRBS7 that your pulse response
       builds by superposition
   * - Noise at the slicer input
     - the ``noise`` run with your channel as the source impedance
     - the corner's own ``noise_rms_v``, measured on the project's channel
   * - Termination at the corner (``res_scale``, ``cap_scale``)
     - in the run
     - in the run, as a channel that ends in 50 Ω sees it
   * - Reflections between the channel and the lane's input
     - in the run
     - those of a channel that ends in 50 Ω

A source behind 50 Ω gives your pulse response *v* at the pads into the
termination alone when its open-circuit voltage is *e* = 2\ *v* +
*Z*\ :sub:`0` *C* d\ *v*/d\ *t*, with *Z*\ :sub:`0` = 50 Ω and *C* = 158 fF
(pad and CTLE wire). The CTLE's own input then loads the pads as it would. The
source is sampled every 2 ps.

Each pulse is fitted over 16 UI from 110 ps before the peak at the pads, where
the parameter runs place it on the project's channel (pads peak at 259.5 ps,
window from 150 ps). A channel with more than 1 ns of delay has whole
nanoseconds taken out of its pulse, which moves no bit against the reference
and changes no figure of the model.

The pulse response
~~~~~~~~~~~~~~~~~~

The file holds two numbers a line, the time in seconds and ``padp - padn`` in
volts, separated by spaces, tabs or a comma. Blank lines and lines that begin
with ``#`` or ``*`` are skipped. The response must meet these rules:

* It is sampled every 0.5 ps, within 0.1 % of a step, and time zero is the
  start of the bit at the transmitter (the middle of its first edge).
* It is the response to one bit sent from rest: the transmitter steps from its
  middle level to the level of a 1 for one UI and back.
* It is taken across the pads with the lane's termination at tt in place
  (``spice/rx_term.sp``: 50 Ω from each pad to the common mode and 150 fF
  from each pad to ground, with 8 fF of CTLE wire behind its 1 Ω strap) and
  nothing else on them.
* Its largest value is positive and between 1 and 500 mV, its first value is
  within 2 % of the peak, and its last UI is within 2 % of the peak, so the
  record holds the whole response.

The model's own runs use the bench transmitter: 0.45 Vppd into 100 Ω, 25 ps
edges (0 to 100 %), 50 Ω and 150 fF a side, no equalization. If your
transmitter differs in swing, edges or equalization, put it in the pulse
response, because the model takes whatever reaches the pads. You can write the
pulse response of a deck with::

    python3 -m lanemodel.channel my_channel.sp --out my_pads_pulse.txt

``tests/cases/channel_pads_tt.txt`` is the project's channel written this way.

The deck
~~~~~~~~

The deck defines ``.subckt channel inp inn outp outn``: four ports, the
transmitter side's p and n and then the receiver side's p and n, as
``benches/parts/channel.sp`` does. It may define further subcircuits and
include other files, and a relative include is found from the deck's own
folder. The deck sits between the bench transmitter and ``rx_term`` at the
corner, exactly where the project's channel sits in the parameter runs. A
first passive run of one bit into the termination at tt gives the pads pulse,
which places the fit window and is written to the run folder. It lasts 1.5 ns
after the bit and is repeated for 3 and 6 ns while the response has not
settled. A lossless ``T`` line runs far faster with ``rel=10``, as in the
project's channel.

Results and errors
~~~~~~~~~~~~~~~~~~

The run folder holds these files:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``parameters.json``
     - the corner's parameters with ``pulse``, ``pulse_cal`` and, from a deck,
       ``noise_rms_v`` on your channel, and a ``source`` that says so. You can
       repeat the model run on it with ``python3 -m lanemodel
       build/run/model/mine/parameters.json`` without the transistor runs.
   * - ``pads_pulse.txt``
     - the pads pulse that was used, in the format above
   * - ``results.json``
     - the figures of Running it, with a ``channel`` entry that holds the pads
       peak, the fit window, the fit errors and the CPU of the pulse runs
   * - ``model_training_*.png``, ``model_margin_scan_*.png``
     - with ``--plots``

The command prints a line for the channel with the peak at the pads, the peak
at the CTLE output and the fit's rms error over the run and near the eye
centre. A large error near the eye centre means that the CTLE is far from
linear in the symbols on your channel, and the model's pulse is then only an
approximation there.

Bad input stops the command before anything is written, with exit status 2 and
a message that begins ``lanemodel:``. It refuses a missing file, a pulse
response that is not sampled every 0.5 ps or not uniformly, a line that is not
two finite numbers, a response that is cut off, too small or too large, or
negative at its peak (``padp`` and ``padn`` swapped), a deck without a
subcircuit ``channel`` of four ports ended by ``.ends``, a phase code outside 0
to 255, an unknown corner, and giving both ``--pulse`` and ``--deck``. A
failed ngspice run also writes nothing, and the message names the run and the
first line of its log that voids it. ``tests/test_lanemodel_channel.py`` checks
each of these.

What the model assumes and leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On your channel the model assumes what it assumes on the project's channel
(Stated assumptions below): random jitter of 0.3, 0.2 and 0.2 ps rms in the
transmitter, the reference and each clock path, a 12 mV slicer residual in the
harmful direction, spacing errors of ±4 ps and duty errors of ±3.7 ps, ±300 ppm
as a phase ramp, and slicer offsets of 26.6 mV rms before trim. The noise is as
in the table above. The bit map is the lane's own (``imphase/bitmap.py``), so
the bits of your channel reach ``dq`` and ``eq`` as they do on the project's.

It does not capture crosstalk, common-mode signals or mode conversion (the
pads are driven differentially), jitter of your transmitter beyond the
0.3 ps rms, or intersymbol interference later than about 14 UI after the main
cursor, which the 16-UI window leaves to the fit's dc term and error. From a
pulse response it does not capture the noise of your channel or the
reflections of a channel that does not end in 50 Ω. The items under What the
model leaves out below hold as well.

Example on the project's own channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs put the project's own channel through both forms at tt, against the
corner's own set:

.. code-block:: none

    python3 -m lanemodel --corner tt --deck benches/parts/channel.sp --run build/run/model/deck-tt --plots build/run/model/deck-tt
    python3 -m lanemodel --corner tt --pulse tests/cases/channel_pads_tt.txt --run build/run/model/pulse-tt --plots build/run/model/pulse-tt
    python3 -m lanemodel --corner tt --run build/run/model/own-tt

.. list-table:: Model estimates at tt, pulse runs on the schematic
   :header-rows: 1

   * - Figure
     - ``--deck``
     - ``--pulse``
     - corner's own set
   * - Main cursor at the CTLE output
     - 183.0 mV at 251.1 ps
     - 180.9 mV at 251.1 ps
     - 183.1 mV at 251.1 ps
   * - Largest difference of the pulse from the corner's, rms
     - 1.62 mV, 0.20 mV
     - 3.79 mV, 0.50 mV
     -
   * - Lane code and trims, model margin over 288 bits
     - 22, all 0, 150.0 mV
     - 22, all 0, 148.9 mV
     - 22, all 0, 152.8 mV
   * - Cold training, ±300 ppm, 3 seeds each
     - 0.724 µs, 0 errors in 65,536 bits after each lock
     - 0.724 µs, 0 errors
     - 0.724 µs, 0 errors
   * - Lock, 8 runs of 2,000,000 bits
     - 0 errors, 0 slips, smallest data margin 128.7 mV
     - 0 errors, 0 slips, smallest data margin 127.8 mV
     - 0 errors, 0 slips, smallest data margin 128.9 mV
   * - Resume after 10 and 100 µs, ±300 ppm, 3 seeds each
     - at most 22.5 ns
     - at most 33.0 ns
     - at most 22.1 ns
   * - CPU
     - 226 s (48 s of ngspice)
     - 250 s (78 s of ngspice)
     - 153 s

They are model estimates with 1.10 mV rms of noise at the slicer input and
0.3, 0.2 and 0.2 ps rms of random jitter in the transmitter, the reference and
each clock path, with the other assumptions above, and a run proves nothing
beyond its bit count. The deck's pulse differs from the corner's because the
bench's slicer clock chain (``BENCH_CLOCK`` in ``imphase/spice.py``) was
resized after the corner's set was measured. Run before the resizing, the same
``pulse`` run came within 0.02 mV of the corner's. The pulse response
is a further 2.2 mV from the deck at worst. Most of it is in the dc term
(-0.71 against -1.28 mV), most likely because the pads pulse ends at 1.5 ns
and the slow tail of the channel's skin loss after it is missing from the
superposed pads. The longest resume from a pulse response is the first seed
at -300 ppm, which wakes with its data samples on the crossings and takes
11 ns longer than on the other two sets.

On the ideal channel, ``python3 -m lanemodel --corner tt --deck
tests/cases/channel_ideal.sp`` gives lane code 250 with a model margin of
164.6 mV, cold training in 0.724 µs, 0 errors and 0 slips in the eight lock
runs with a smallest data margin of 141.7 mV, and resumes within 22.1 ns, in
223 CPU s. These are model estimates with the same jitter and assumptions and
1.09 mV rms of noise from the deck's own noise run.

Failures met
~~~~~~~~~~~~

A linear CTLE response
  The first design combined your pads pulse with a linear CTLE response, a
  310 ps impulse response fitted by least squares from the project's pads
  pulse to the tt pulse (1.5 mV worst error). On the ideal channel it gave a
  main cursor of 341 mV where the transistor run gives 245 mV (both with the
  slicers' capacitive load at tt), because the CTLE compresses. The transistor
  runs above are the fix.

Pads forced by ideal sources
  The first pulse-response runs forced the pads voltage with ideal sources. On
  the project's channel they came 5.9 mV from the deck's pulse at the main
  cursor, because the CTLE's input no longer loaded the pads. The 50 Ω source
  with *e* = 2\ *v* + *Z*\ :sub:`0` *C* d\ *v*/d\ *t* brought it within
  2.1 mV (slicers' capacitive load at tt).

A slow ideal line
  Without ``rel=10`` the pads run of ``tests/cases/channel_ideal.sp`` took
  2.7 CPU s, against 0.07 s with it.

Equations
---------

Time zero is the boundary that starts TX bit 0. The transmitter sends PRBS7
(``imphase/prbs.py``), symbol *a*\ :sub:`n` = ±1 for bit *n*, and rests at its
middle level (*a*\ :sub:`n` = 0) before bit 0. A frequency offset is a phase
ramp of the bit boundaries:

.. math::

   t_n = t_{tx} + \frac{n\,UI}{1 + ppm \cdot 10^{-6}} + j_n

A positive ``ppm`` is a transmitter faster than the reference, whose bit
boundaries arrive 0.61 codes (0.30 ps) earlier every 1 ns cycle at +300 ppm,
so the loop's code falls by that much each cycle. The CTLE output is the sum of
shifted pulse responses, *h* linear between its samples and zero outside them:

.. math::

   v(t) = v_{dc} + \sum_n a_n\, h(t - t_n)

With ``cal`` high every slicer sees the leak response ``pulse_cal`` in place
of ``pulse``.

The reference crosses at *t*\ :sub:`ref`\ (*k*) = *t*\ :sub:`0` + *kT* +
*j*\ :sub:`ref`\ (*k*), *T* = 125 ps. Clock pin *p* (``ck_dp``, ``ck_dn``,
``ck_ep``, ``ck_en``) crosses at

.. math::

   T_p(k) = t_{ref}(k) + D_p(k) + j_p(k) + s_p + u_p

where *D*\ :sub:`p` follows the code map *d*\ :sub:`p`\ (*c*) by the change of
the delay folded into ±T/2, so that a clock moves smoothly through the period
as the code moves. The data pins take the data code *c*, the edge pins the
edge path's own code (*c* + 64 from the logic). A new code reaches the
crossings that come later than its change plus 100 ps. *s*\ :sub:`p` is the
data-to-edge spacing error of the two paths, a fixed *s* on ``ck_ep`` and
``ck_en`` and zero on ``ck_dp`` and ``ck_dn``. *u*\ :sub:`p` is the duty error
of the clocks, a fixed *u* on the complement pins ``ck_dn`` and ``ck_en`` and
zero on ``ck_dp`` and ``ck_ep``, so that D1 and E1 rise *u* later than half a
period after D0 and E0. Both are zero unless a run gives them
(``Link(spacing_s=..., duty_s=...)``), and a value that is not a finite number
within a quarter UI is refused.

The code map *d*\ :sub:`p`\ (*c*) is an interpolation law fitted to the delays
that the parameter run measures at ten codes, as described under Code map
below.

Each slicer decides at its clock crossing plus the measured sample delay,
τ = *T*\ :sub:`p`\ (*k*) + *t*\ :sub:`s`, against the trip point of its trim
code, found by linear interpolation of the measured trip points:

.. math::

   q = \left[\, v(\tau) + n(\tau) + o_p - v_{trip}(trim_p) > 0 \,\right]

*o*\ :sub:`p` is the slicer's own offset. A positive trim raises the trip point
of a correct slicer. A trip table that falls with the code is a trim DAC with
its sign swapped, and the model keeps it, so that calibration on the model
meets the same fault as the circuit.

The transmitter keeps sending through calibration, so each trim search decides
on the leak as well as on the offset. What the trims leave is each slicer's
threshold *v*\ :sub:`trip`\ (*trim*\ :sub:`p`) - *o*\ :sub:`p`, which a perfect
calibration makes zero. An offset beyond the trip points of codes -31 and +31
is kept as drawn. Its search then ends at the last code with the final check
still leaning the same way, and the logic sets ``cal_fail``, as it would on the
circuit.

The demux outputs are packed exactly as ``imphase/bitmap.py`` gives them: the
output at serial offset *o* with lag *L* holds the decision at *o* - 8\ *L* UI
from the bit on ``dq0``. ``ck2g_d`` rises 90 ps after the ``ck_dp`` crossing of
cycle *k*\ :sub:`0` + 4\ *m* (capture *m*), ``ck2g_e`` rises 406.25 ps after
``ck2g_d``, and both fall two cycles after they rise. ``dq`` takes the values of
capture *m* + 1 40 ps after ``ck2g_d`` rises for capture *m*.

E0 launches its half of ``eq`` on ``ck2g_e`` and E1 on its own ``ck2g``,
which rises 187.5 ps (1.5 periods) later because E1's divider leaves reset
that much after E0's. A launch holds what the bit map gives at the first
``ck2g_d`` capture after its launching edge e, capture
*m* + 1 + ⌊(406.25 ps + e) / 500 ps⌋: *m* + 1 for E0 and *m* + 2 for E1. The
outputs of each half change at their own delay δ after ``ck2g_e`` rises, the
``eq_after_ck2g_e_s`` of the parameters, which must lie between the half's
launching edge and its next one. In the parameter run ``launch`` on the
schematic, E0's outputs change 48, 74 and 31 ps after ``ck2g_e`` rises at tt,
ss and ff, before the next ``ck2g_d``, and E1's 216, 229 and 208 ps after it,
after the next ``ck2g_d``. Each launch sets the whole ``eq`` byte, with the
other half as that half's latest change left it. ``clk_ctl`` runs at
1 GHz, locked to the reference at a seeded phase, so it slides against ``rclk``
as the code moves. The logic sees every edge in time order and is evaluated
after each.

The clocks run while ``pd`` is low, the bias has had ``bias_startup_s`` since
``pd`` fell, and ``park`` is low. The dividers start ``divider_latency_s``
after ``div_rst`` falls (or after the clocks start, if later), plus a random
part of one reference period that decides which cycle they start on. The first
two captures after a start carry random bits, counted by the capture that a
launch holds. ``park``, ``pd`` or ``div_rst`` rising stops the dividers. After
the stop, E1 still launches for a ``ck2g_e`` rise that came before it.

Noise and jitter are drawn from a hash of the seed and the index of the bit,
cycle or decision, so a decision recomputed after a control change sees the
same draw, and every run repeats exactly.

Code map
--------

The code map gives the delay from a rising reference crossing to the next
rising crossing of each clock pin, for every code of that pin's own path. It
is one interpolation law for all four pins, with an offset *t*\ :sub:`p` and
three delay-buffer steps *b*\ :sub:`p` for each pin:

.. math::

   d_p(c) = t_p + T\,\varphi(c) + \rho\,\frac{L}{16} + b_{p,\,c \bmod 4} \pmod T

where *L* is the level (``code[5:2]``), *b*\ :sub:`p,0` = 0 and φ is the
interpolator's phase as a fraction of the period. Each quadrant runs from the
edge of the input that leads it (I rising in quadrant 0, Q rising in 1, I
falling in 2, Q falling in 3) to the edge of the next input, a span Δ of
π/2 + ε in the even quadrants and π/2 - ε in the odd ones. The leading input
carries *w*\ :sub:`A` fins and the trailing one *w*\ :sub:`B`, the fins of
cells 0 to *L* - 1 of ``spice/pi.sp`` (9, 8, 7, 6, 6, 6, 5, 5, 5, 5, 6, 6, 6,
7, 8, 9). The output crosses zero a phase *x* after the leading edge, where

.. math::

   a_A\,p(x) + a_B\,p(x - \Delta) = 0, \qquad
   p(x) = \sin x + h \sin 3x + k\,(\cos 3x - \cos x), \qquad
   a = A\,w^{\gamma}

and *A* is 1 for I and *g* for Q. With *h* = *k* = 0, γ = 1, *g* = 1 and
ε = 0 this is the tangent law, atan(*w*\ :sub:`Q`/*w*\ :sub:`I`), to which the
cells are sized. ``lanemodel.clock.interpolator_phase`` finds the root by
Newton steps from the tangent law's root, with a bisection wherever a step
leaves [0, Δ].

.. list-table:: Law parameters, from the schematic, parameter runs of the table below
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - ss
     - ff
   * - *g*
     - amplitude of Q over I
     - 1.0000
     - 1.0005
     - 0.9998
   * - ε (deg)
     - lag of Q beyond a quarter period
     - -0.05
     - -0.03
     - -0.10
   * - *h*
     - third harmonic of a pair's output, in phase with the fundamental
     - +0.012
     - -0.048
     - +0.114
   * - *k*
     - third harmonic in quadrature, which moves the crest of each half-cycle
     - +0.009
     - -0.006
     - +0.002
   * - γ
     - exponent of a pair's cell current in its drive
     - 0.93
     - 0.87
     - 0.91
   * - ρ (ps)
     - delay gained from level 0 to level 16 of a quadrant
     - -1.42
     - -0.60
     - -1.48

Why the law bends
~~~~~~~~~~~~~~~~~

The figures here are from the dense runs described under Results, from the
schematic.

The reference lines are not the cause. At the interpolator inputs I and Q
agree in amplitude within 0.03 % and lie 90.00 to 90.02 degrees apart at every
code of every corner, and their third harmonic is 7.3 % (tt), 5.6 % (ss) and
9.4 % (ff) of the fundamental. *g* and ε therefore stay near 1 and 0 on the
schematic. They are kept because mismatch and layout move them.

The interpolator's pairs bend the law. The fundamental at their gates is
217 mV (tt), 163 mV (ss) and 279 mV (ff) of differential amplitude. At ff the
80-fin pairs switch hard and their currents are nearly square, so the output
stays near the leading input: the steps of the interpolator output are 1.2 to
1.5 ps near the ends of a quadrant and 3.2 ps in its middle (*h* > 0). At ss
the pairs are driven less and the output pole rounds their sum into a
triangular wave, whose steps are 2.3 to 3.0 ps near the ends and 1.3 ps in the
middle (*h* < 0). The step into level 0 is larger still (see ρ below). That is why levels 3 to 5 sat 3 ps late at ss and 2 to 3 ps
early at ff against a line through the other codes of the old parameter run.
The converter's own delay moves by up to 0.47 ps (tt), 0.22 ps (ss) and 0.89 ps
(ff) with the level, and *h* and *k* take it in with the interpolator. γ below 1 means that a pair's drive grows more slowly than its
cell current, so the side with few cells counts for more than its fins. The
runs do not tell whether the pairs' transconductance or the cells' output
resistance causes it.

Both reference lines come earlier through each quadrant and return at level 0,
by 0.69 ps (tt), 0.41 ps (ss) and 0.81 ps (ff) at level 14, most likely because
the gate loads of the two interpolators on them change with the level. ρ holds
this and a further part from the interpolator itself (-1.42 ps at tt against
about -0.8 ps on the lines), and the step into level 0 of a quadrant is 0.8 to
1.4 ps larger than the step out of it.

Fit
~~~

``lanemodel.clock.fit_pins`` fits the law and every pin's offset and steps
together, by least squares on the residuals folded into ±T/2, from the tangent
law with each offset at the circular mean. One law serves the four pins
because both paths hang on the same reference lines through the same netlists,
and a complement pin sees the law half a period later (both sign bits flip).
The edge pins take the edge path's codes (data code + 64), so one run covers
two quadrants. A step is fitted only where a measured code has that value of
``code[1:0]``, and keeps T/256 a step otherwise. The law's parameters are freed
in the order *g*, ε, *h*, γ, ρ, *k*, each only where the measured codes leave
one interpolator setting over and, with it, still fix the delay at every code
within three times the error of one measured delay. On the old code list,
which held no level 0, that factor was 6 to 9 for ρ, so ρ stayed at zero. The model prints the law and each
pin's residual at the measured codes.

Codes of the parameter run
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Data code
     - Level of quadrant 1
     - Held (periods)
   * - 124
     - 15
     - 4, after 600 ps
   * - 112
     - 12
     - 4
   * - 107, 106, 105
     - 10, delay steps 3, 2 and 1
     - 3, 2, 2
   * - 104
     - 10
     - 4
   * - 96, 84, 72
     - 8, 5, 2
     - 4 each
   * - 64
     - 0
     - 4

The codes give the law level 0, both ends and the middle of quadrant 1
(quadrant 2 for the edge path). They run downwards within the quadrant, so no
sign bit changes and no code waits for a quadrant crossing to settle. A code
before a split jump is read half a period before the jump, so it is held for
four periods. The run takes 35 periods, three fewer than the list it replaced.

Results
~~~~~~~

The dense runs hold the clock deck of ``imphase.parameters`` over 76 data codes
in one transient (226 periods): every level of every quadrant with
``code[1:0]`` = 0, held for three periods (six after a quadrant boundary and
four for the first code), and every delay step at levels 5, 10, 2 and 13 of
quadrants 0 to 3, held for two. The edge path runs at code + 64 as in the lane.
The parameter runs are the same deck with the codes above. Both used one copy
of the leaf netlists taken before the converter's final redesign (``park`` in
``cml2cmos`` and ``dcdb`` already in place), and read delays from the reference
source's nominal crossings. The converter changes the delays but not the
interpolator's law, and the lane bench checks the map at its trained code at
every corner on the present netlists. You can repeat a dense run with::

    python3 benches/design/codemap_dense.py --corner ss --out build/run/codemap/dense-ss

.. list-table:: Code map from the parameter run against the dense run, from the schematic (ps)
   :header-rows: 1

   * - Corner
     - Pin
     - Residual at the run's codes, rms / worst
     - Error at the dense run's 76 codes, rms / worst
   * - tt
     - ``ck_dp``, ``ck_dn``
     - 0.013 / 0.027, 0.018 / 0.041
     - 0.047 / 0.151, 0.046 / 0.159
   * - tt
     - ``ck_ep``, ``ck_en``
     - 0.017 / 0.041, 0.015 / 0.027
     - 0.049 / 0.159, 0.046 / 0.166
   * - ss
     - ``ck_dp``, ``ck_dn``
     - 0.019 / 0.041, 0.010 / 0.019
     - 0.059 / 0.123, 0.057 / 0.130
   * - ss
     - ``ck_ep``, ``ck_en``
     - 0.011 / 0.022, 0.014 / 0.026
     - 0.060 / 0.122, 0.057 / 0.118
   * - ff
     - ``ck_dp``, ``ck_dn``
     - 0.043 / 0.101, 0.044 / 0.102
     - 0.056 / 0.126, 0.057 / 0.125
   * - ff
     - ``ck_ep``, ``ck_en``
     - 0.043 / 0.105, 0.043 / 0.107
     - 0.054 / 0.111, 0.054 / 0.108

The code map from the parameter run is within 0.17 ps of the dense run at
every code, pin and corner. The law fitted to all 76 codes of a dense run
leaves 0.043 / 0.126 ps (tt),
0.056 / 0.135 ps (ss) and 0.047 / 0.130 ps (ff) rms / worst, so the ten codes
come as close as the law can. What is left holds the delay steps, which vary by
up to 0.06 ps (tt, ff) and 0.12 ps (ss) from level to level, and the readings
themselves: the same codes read in the two runs differ by up to 0.06 ps at tt
and ff and 0.12 ps at ss, where a code held for three periods still moves when
it is read. The parameter runs cost 235 (tt), 209 (ss) and 227 (ff) CPU s, the
dense runs 1,329, 1,047 and 1,178 CPU s.

.. list-table:: Worst error of each law over the four pins, from the schematic (ps)
   :header-rows: 1

   * - Law
     - Fitted to the dense run, tt / ss / ff
     - Parameter run against the dense run, tt / ss / ff
   * - tangent, *g*, ε
     - 1.11 / 2.14 / 1.63
     - 1.08 / 3.16 / 2.99
   * - with *h*
     - 0.82 / 0.51 / 0.78
     - 0.83 / 0.47 / 0.83
   * - with *h*, γ
     - 0.49 / 0.46 / 0.70
     - 0.48 / 0.44 / 0.66
   * - with *h*, γ, ρ
     - 0.25 / 0.18 / 0.13
     - 0.28 / 0.24 / 0.16
   * - with *h*, γ, ρ, *k*
     - 0.13 / 0.14 / 0.13
     - 0.17 / 0.13 / 0.13

Failures met
~~~~~~~~~~~~

The tangent law with *g* and ε
  The first code map fitted the tangent law with a Q gain and a skew to each
  pin on its own. On the first parameter sets it left 0.48 to 0.54 ps rms at
  tt, 1.3 to 1.4 ps at ss and 0.9 ps at ff at its own codes, and against the
  dense runs 1.3 ps (tt), 3.9 ps (ss) and 3.3 ps (ff) worst. The pairs bend the
  law with their drive, which a gain and a skew cannot follow. The law above
  is the fix.

The old code list
  Codes 40 to 43 and levels 3, 5, 12 and 14 of quadrants 1 to 3 hold no
  level 0, so the fit cannot tell ρ from the offsets. The law above on those
  parameter sets, with ρ held at zero, came within 0.86 ps (tt), 0.34 ps (ss)
  and 0.90 ps (ff) of the dense runs, worst at the level-0 codes. The codes
  above, with level 0 and both ends of a quadrant, are the fix.

Three periods before a split jump
  A first list held codes 72, 84 and 96 for three periods. Each is followed by
  a split jump, whose first half comes half a period before the next code, so
  ``ck_dp`` was read 1.5 periods after its code and came 0.13 to 0.21 ps from
  the dense run at ss (``shortH29-ss``). Four periods brought it within
  0.09 ps (``shortH33-ss``).

Starting at code 64
  The same list started at code 64, where one pair of each interpolator
  carries no current, and the operating point at ff failed (time step too
  small at the first time point, node ``nb_ref``, ``shortH33-ff``). The run
  now starts at level 15 and goes down.

Parameters
----------

The parameters of one corner are a JSON table, made by the short transistor
runs of ``imphase/parameters.py`` at that corner and checked by
``lanemodel.params``, which refuses a missing field, an unknown field, a
non-finite number, a sample time outside (0, UI/8], codes out of range or not
rising, a clock delay outside [0, 125 ps), a launch delay outside
(0, 500 ps), trim codes that do not reach both ends and trip points that do
not move one way with the code.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
     - Run at the corner
   * - ``pulse``
     - CTLE output for one symbol, ``t0_s``, ``dt_s``, ``h_v``, ``dc_v``
     - ``pulse``: PRBS7 from rest through the bench transmitter, the channel,
       ``rx_term`` and ``ctle`` loaded by four slicers, fitted by least squares
   * - ``pulse_cal``
     - the same with ``cal`` high and the far end sending
     - ``pulse_cal``: the same deck with ``cal`` high
   * - ``sample_delay_s``
     - decision instant after the clock crossing
     - ``sampling``: the slicer's effective sampling instant
   * - ``noise_rms_v``
     - noise at the slicer input
     - ``noise``: ``.noise`` of the termination and CTLE at the CTLE output
   * - ``trim``
     - trip point of the nominal slicer at each measured trim code
     - ``trim``: each slicer finds its trip point by successive approximation
   * - ``clock``
     - delay from ``ri_p`` rising to each clock pin at a few data codes
     - ``clock``: ``refbuf`` and both paths at ten codes of quadrant 1
   * - ``divider_latency_s``
     - ``div_rst`` falling to the first ``ck2g_d`` rise
     - ``divider``: the release of the demux dividers
   * - ``bias_startup_s``
     - ``pd`` falling to every tail within 1 % of its final current
     - ``bias``: the bias block with its line loads from the ``pd`` release
   * - ``eq_after_ck2g_e_s``
     - ``ck2g_e`` rising to the outputs of E0 and of E1 changing, each the
       mean of its rising and falling changes
     - ``launch``: the lane's four demuxes and release latch on four clocks
       through the delay buffer's driver, each input a 1 ns square wave,
       ``div_rst`` released once and three E1 launches read

Stated assumptions
------------------

These are set in ``lanemodel/params.py``, each with its source, and used as
they stand until a bench measures them.

.. list-table::
   :header-rows: 1

   * - Assumption
     - Value
     - Source
   * - Random jitter of the transmitter, reference and each clock path
     - 0.3, 0.2 and 0.2 ps rms
     - the slicer mask budget
   * - Noise
     - ``noise_rms_v`` of the parameters
     - the parameters
   * - Frequency offset
     - a phase ramp of the bit boundaries
     - the specification's ±300 ppm
   * - Slicer residual in the lock runs of bench ``model``
     - each corner's worst \|residual\| over the 20 seeds of the slicer bench,
       harmful direction
     - ``lanemodel/corners/slicer_residual.json``, generated by the slicer
       bench. A missing table, corner or field stops the bench before its
       first run, and nothing falls back to 12 mV.
   * - Slicer residual in ``python3 -m lanemodel``
     - 12 mV, harmful direction
     - the specification's limit
   * - Data-to-edge spacing error in the lock runs
     - 4.0 ps on both edge clocks, late in one run and early in another
     - the mask's allowance for path mismatch. Row ``model_spacing`` holds it
       at or above the 3 σ spacing error of the larger pair that bench
       ``mismatch`` measures in the same run (12 fixed seeds of ``refbuf``
       and both paths at tt, ``doc/notes/phase_mismatch.rst``)
   * - Duty error in the lock runs
     - 3.7 ps on both complement clocks, late in one run and early in another
     - the 3 σ duty error of the larger path in bench ``mismatch`` (3.66 ps,
       12 fixed seeds at tt, ``doc/notes/phase_mismatch.rst``), which row
       ``model_duty`` holds it at or above in every run. It is more than the
       2.0 ps that the mask's 1.0 ps duty row bears (the loop splits a duty
       error between D0 and D1), and row ``path_duty`` stays open.
   * - Slicer offsets before trim
     - 26.6 mV rms, seeded, unclipped
     - above the 25.07, 25.72 and 25.51 mV that bench ``slicer`` measures at
       tt, ss and ff over its 20 seeds (runs at commit e1f5954, outside CI),
       held at or above that bench's figure at every corner by row
       ``model_offset_sigma``. The trims are searched on the nominal slicer's
       trim table (±187.7 mV at tt). An
       offset beyond it is kept, and its calibration ends with ``cal_fail``.
   * - Far end during calibration
     - sending PRBS7, seen through ``pulse_cal``
     - the open calibration switches of the CTLE
   * - Latency of a code to the clock pins
     - 100 ps
     - the CMOS part of the clock path at tt
   * - ``ck2g`` after its clock, ``dq`` after ``ck2g_d``
     - 90 and 40 ps
     - the demux benches
   * - Divider start
     - a random cycle within one period, every start
     - the divider release sweep

The harmful direction of the residual is chosen on the noise-free PRBS7 eye.
Every slicer's effective threshold is set to ± the residual, and for each of the 16
combinations of signs the loop's balance phases (where the early and late votes
of the edge slicers balance) are found, and the data margin
min *a*\ :sub:`n`\ (*v*\ :sub:`n` - threshold) is taken at the worst of them.
The combination with the smallest margin, for the worse data slicer and then
for the other, is used. In the lock runs the slicers calibrate from their
seeded offsets, and when ``cal`` falls every slicer's offset is replaced so that
its threshold is exactly that signed residual. That replacement would hide a
failed calibration, so a lock run returns ``cal_fail``, and bench ``model``
counts no bits for a lock run in which it is set.

The loop centres the edge samples on the crossings, so a spacing error moves
the data samples off the eye centre by its whole value, and the eye's shape
decides which sign costs more. The lock runs therefore take the spacing error
with both signs at each frequency offset. Both edge clocks take the same sign,
because opposite signs on E0 and E1 would partly cancel in the loop's votes.
The balance phases that choose the residual's signs are found with each edge
sample half a UI plus the spacing error after its data sample.

A duty error moves D1 and E1 together against D0 and E0. The loop then sees
E0 and E1 a duty error apart and sets the data clocks where their votes
balance, which splits the error between D0 and D1. On
``lanemodel/corners/tt.json``, with both complement clocks 4 ps late and then
4 ps early against a run without duty error (``make_lane(duty_s=...)``, seed
5, 3,000 cycles after 1,000 words of lock), the mean decision instant of each
data slicer moved by 0.43 to 0.57 of the duty error, D0 one way and D1 the
other, at 0, +300 and -300 ppm alike. A duty error therefore costs each data
sample half its value, on top of the spacing error. The lock runs take each
sign of the duty error with each sign of the spacing error at each frequency
offset, and the balance phases that choose the residual's signs place the odd
bits' samples (D1 and E1) the duty error late.

Errors are counted on the logic's words against the bits sent, with the
alignment fixed by the first words and searched again only when a word has
more than four errors (a realignment). Slips are counted on the model's own
decisions: the TX bit whose eye centre is nearest each data decision must step
by exactly one from one decision to the next. A resume is timed from
``idle_req`` falling to the first word of the error-free run that ends the
record, which must be at least 1,024 words long. The loop is frozen from the
``rclk`` edge at which the synchronised hold stops the phase accumulator (the
second after the ``clk_ctl`` edge that drops ``locked``) to the edge at which
its release lets the accumulator step again, and the transmitter drifts
against the held sampling phase over all of that time, not only while the
dividers stand. The release comes as long after the restart of ``ck2g_d`` as
the rise of ``cal`` came after it in the cold training, because the same
``clk_ctl`` edge ends the wait for ``rclk`` in both, and the model finds it
within one ``rclk`` cycle of the logic's own ``hold_r``. Because whole UI of
drift change nothing, each resume shortens its idle by less than the time that
drifts one UI, so that the data samples wake a chosen fraction of a UI from
where the locked loop held them. The aim includes the held code's own distance
from that lock point, so the bang-bang dither at the freeze does not move the
wake. A resume returns the drift over the frozen time and, from the model's
own clock crossings, the data samples' phase at the release and their
distance from the crossings, which are where the edge samples sat in lock.

What the model leaves out
-------------------------

The model does not contain the waveforms of the clocks (an edge is an
instant), the slicers' metastability, aperture and kickback beyond the measured
sample delay, any nonlinearity of the CTLE (the output is linear in
the symbols), the slicers' own noise unless ``noise_rms_v`` includes it, supply
and substrate noise, a second lane, device mismatch (the
residual, the spacing error and the duty error stand for it, each as stated
above), the bias settling (the
clocks are absent until the bias is within 1 %), and the clock during a code change, which the
``codestep`` bench covers. The transmitter's jitter moves each bit's whole
pulse.

The library starts every flip-flop at one, and the model raises ``rst_n`` before it
asserts it, so every asynchronous reset inside sees a falling edge and the phase
pins start at codes 0 and 64. The planning of the events is
``lanemodel.loop.Schedule``, which the logic's cocotb bench
(``tests/logic_bench/``) drives as well.

Results on the synthetic set
----------------------------

Bench ``model`` measures its parameters at each corner in its own run, and
``lanemodel/corners/tt.json`` holds one measured tt set for the logic bench
and the plots (results in ``doc/notes/model_benches.rst``). The synthetic set
``tests/cases/lanemodel_synthetic_tt.json`` (written by
``tests/cases/lanemodel_synthetic.py``, nothing in it measured) has a 0.15 V
main cursor 255 ps after the bit boundary with a few per cent of ISI, clock
delays on the tangent law, a 2 ps sample delay, 1 mV of noise and 1.8 mV a
trim step. The figures below are from the model on that set, run
``python3 -m lanemodel tests/cases/lanemodel_synthetic_tt.json``, and are
not results of the design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Lane code and trims (tt timing)
     - 246, all trims 0
   * - Model margin at the lane code, 288 bits
     - 133.1 mV
   * - Cold training, ±300 ppm, 3 seeds each
     - 0.725 µs, 0 errors in 65,536 bits after each lock
   * - Lock at +300 and -300 ppm, 12 mV harmful residual, spacing error +4 and -4 ps,
       duty error +3.7 and -3.7 ps
     - 2,000,000 bits each (16,000,000 together), 0 errors, 0 slips,
       smallest data margin 101.6 mV (spacing +4 ps, duty +3.7 ps, at +300 and
       at -300 ppm)
   * - Resume after 10 and 100 µs at ±300 ppm, 3 seeds each
     - at most 23.6 ns, bias wait 11 ns against 1.9 ns of start-up
   * - CPU of the whole run
     - 174 s

.. figure:: img/model_training_tt.png

   Cold training at 0 ppm, seed 1, on the parameters measured on the schematic
   at tt (``lanemodel/corners/tt.json``), drawn by ``make model-plots``
   (``python3 -m lanemodel.plots lanemodel/corners/tt.json --out doc/img``).
   The data code is unwrapped from its reset value 0, and start-up,
   calibration, acquisition and lock are shaded. Calibration ends with the
   trims of D0, D1, E0 and E1 at 6, 8, 0 and -5 against seeded offsets
   drawn with 26.6 mV rms (+42.5, +55.1, -2.0 and -36.1 mV), which leaves
   thresholds of -2.17, -1.31, 1.39 and 2.47 mV, and the logic locks
   0.724 µs after ``lane_en`` at code 209 (-47 unwrapped). This is a model
   estimate with 1.10 mV rms of noise at the slicer input and 0.3, 0.2 and
   0.2 ps rms of random jitter in the transmitter, the reference and each
   clock path.

.. figure:: img/model_margin_scan_tt.png

   Smallest signed margin a\ :sub:`n` (v\ :sub:`n` - trip) of the data
   decisions over 254 PRBS7 bits against the phase offset from the lane code
   22 (trims 0), from the same run on ``lanemodel/corners/tt.json``. The top
   axis converts codes at the nominal 0.49 ps a code. It is a model estimate
   with noise and jitter off. The margin is 151.0 mV at the lane code and stays positive
   from -60 to +60 codes (about ±29 ps). The dashed line is 7.03 times the
   set's 1.10 mV rms of noise, the margin at which that noise alone gives
   about one error in 10\ :sup:`12` decisions. The 0.3, 0.2 and 0.2 ps rms of
   jitter are not applied.

Tests
-----

``tests/test_lanemodel_*.py`` check the model against known answers: a single
pulse gives back *h* at the sampling instant, the code map recovers a planted
law from the parameter run's codes and reduces to the tangent law for
sinusoidal inputs, every code's pins decode back to it, +300 ppm moves the
bit boundaries by -0.61 codes a cycle and the trained code follows at that rate,
the bit map round-trips through ``imphase/bitmap.py``, a harmful residual lowers
the margin, a spacing error moves the edge sampling instants by exactly its
value and the data instants not at all, the loop then moves the data clock the
other way by about as much, an edge word one UI early or late never reports
lock, and a bias start-up longer than the logic's bias wait shows in the resume time. Bad parameters, illegal pins, a missing Verilator and a failed
build raise errors.

``tests/test_lanemodel_channel.py`` checks the command on your channel. Every
refused input of Results and errors above stops it with a message and no run
folder. An ideal channel of two lossless 200 ps lines gives a pads pulse of
area 0.225 V times 62.5 ps within 0.2 %, a peak of 225 mV within 0.5 % and its
50 % point at 207.7 ps within 0.5 ps (200 ps of line and the two pad poles).
The project's channel given as ``tests/cases/channel_pads_tt.txt`` gives, with
the slicers' capacitive load in place of the clocked slicers to keep the test
short, a pulse within 5 mV of ``lanemodel/corners/tt.json`` at every sample
(0.8 mV rms) and a model margin at code 22 within 3 mV of the corner's.
