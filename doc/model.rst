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
margin at them, six cold trainings, lock over 2,000,000 bits at +300 and at
-300 ppm, twelve resumes after 10 and 100 µs of idle, and the figures below,
and writes them to ``results.json`` in the run folder. ``--bits`` sets the bits
after lock, ``--seeds`` the seeds of training and resume, and
``--register 0x01=20`` writes a register after reset (here the bias wait, in
``clk_ctl`` cycles). The whole run takes about 45 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bits``
     - bits compared after lock, both runs together
   * - ``errors``
     - bits of the logic's words that differ from the bits sent, both runs
   * - ``slips``
     - data decisions whose TX bit does not follow the previous one by exactly one, both runs
   * - ``train_us``
     - longest time from ``lane_en`` rising to ``locked``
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
     - time to ``locked`` and the errors after it
   * - ``lock(params, ppm, bits, residual_v, seed)``
     - bits, errors and slips after lock, with the residual in the harmful direction
   * - ``resume(params, ppm, idle_s, seed)``
     - resume time, bias wait and drift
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

   T_p(k) = t_{ref}(k) + D_p(k) + j_p(k)

where *D*\ :sub:`p` follows the code map *d*\ :sub:`p`\ (*c*) by the change of
the delay folded into ±T/2, so that a clock moves smoothly through the period
as the code moves. The data pins take the data code *c*, the edge pins the
edge path's own code (*c* + 64 from the logic). A new code reaches the
crossings that come later than its change plus 100 ps.

The code map is a fit of the tangent law to the delays measured at a few codes.
The cells of ``spice/pi.sp`` (9, 8, 7, 6, 6, 6, 5, 5, 5, 5, 6, 6, 6, 7, 8, 9
fins) put *w*\ :sub:`Q` fins on Q and *w*\ :sub:`I` on I, the sign bits give
*s*\ :sub:`I` and *s*\ :sub:`Q`, and the interpolator's phase is that of the
phasor

.. math::

   s_I w_I + s_Q\, g\, w_Q\, e^{-j(\pi/2 + \epsilon)}, \qquad
   d_p(c) = t_p + T\,\varphi(c) + b_{c \bmod 4} \pmod T

with *g* the Q to I amplitude ratio, ε the quadrature skew and *b* the delay
buffer's steps (*b*\ :sub:`0` = 0). With *g* = 1 and ε = 0 the phase within a
quadrant is atan(*w*\ :sub:`Q`/*w*\ :sub:`I`). The fit uses scipy's
least squares on the residuals folded into ±T/2, frees a buffer step only where
a measured code has that value of ``code[1:0]``, and frees *g* and ε only when
the codes outnumber the other parameters. The run prints the fit residual at
the measured codes.

Each slicer decides at its clock crossing plus the measured sample delay,
τ = *T*\ :sub:`p`\ (*k*) + *t*\ :sub:`s`, against the trip point of its trim
code, found by linear interpolation of the measured trip points:

.. math::

   q = \left[\, v(\tau) + n(\tau) + o_p - v_{trip}(trim_p) > 0 \,\right]

*o*\ :sub:`p` is the slicer's own offset. A positive trim raises the trip point.

The demux outputs are packed exactly as ``imphase/bitmap.py`` gives them: the
output at serial offset *o* with lag *L* holds the decision at *o* - 8\ *L* UI
from the bit on ``dq0``. ``ck2g_d`` rises 90 ps after the ``ck_dp`` crossing of
cycle *k*\ :sub:`0` + 4\ *m* (capture *m*), ``ck2g_e`` rises 406.25 ps after
``ck2g_d``, and both fall two cycles after they rise. ``dq`` takes the values of
capture *m* + 1 40 ps after ``ck2g_d`` rises for capture *m*, and ``eq`` 77 ps
after ``ck2g_e`` rises, 17 ps before the next ``ck2g_d``. ``clk_ctl`` runs at
1 GHz, locked to the reference at a seeded phase, so it slides against ``rclk``
as the code moves. The logic sees every edge in time order and is evaluated
after each.

The clocks run while ``pd`` is low, the bias has had ``bias_startup_s`` since
``pd`` fell, and ``park`` is low. The dividers start ``divider_latency_s``
after ``div_rst`` falls (or after the clocks start, if later), plus a random
part of one reference period that decides which cycle they start on. The first
two captures after a start carry random bits. ``park``, ``pd`` or ``div_rst``
rising stops the dividers.

Noise and jitter are drawn from a hash of the seed and the index of the bit,
cycle or decision, so a decision recomputed after a control change sees the
same draw, and every run repeats exactly.

Parameters
----------

The parameters of one corner are a JSON table, made by the short transistor
runs of ``imphase/parameters.py`` at that corner and checked by
``lanemodel.params``, which refuses a missing field, an unknown field, a
non-finite number, a sample time outside (0, UI/8], codes out of range or not
rising, a delay outside [0, 125 ps) and trim codes that do not reach both
ends.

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
     - ``clock``: ``refbuf`` and both paths at eight codes
   * - ``divider_latency_s``
     - ``div_rst`` falling to the first ``ck2g_d`` rise
     - ``divider``: the release of the demux dividers
   * - ``bias_startup_s``
     - ``pd`` falling to every tail within 1 % of its final current
     - ``bias``: the bias block with its line loads from the ``pd`` release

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
   * - Slicer residual in the lock runs
     - 12 mV, harmful direction
     - the specification's limit, until the slicer mismatch bench reports one
   * - Slicer offsets before trim
     - 10 mV rms, seeded, within ±40 mV
     - until the slicer mismatch bench reports the spread
   * - Latency of a code to the clock pins
     - 100 ps
     - the CMOS part of the clock path at tt
   * - ``ck2g`` after its clock, ``dq`` and ``eq`` after ``ck2g``
     - 90, 40 and 77 ps
     - the demux benches (``eq`` at ss, the latest)
   * - Divider start
     - a random cycle within one period, every start
     - the divider release sweep

The harmful direction of the residual is chosen on the noise-free PRBS7 eye.
Every slicer's effective threshold is set to ±12 mV, and for each of the 16
combinations of signs the loop's balance phases (where the early and late votes
of the edge slicers balance) are found, and the data margin
min *a*\ :sub:`n`\ (*v*\ :sub:`n` - threshold) is taken at the worst of them.
The combination with the smallest margin, for the worse data slicer and then
for the other, is used. In the lock runs the slicers calibrate from their
seeded offsets, and when ``cal`` falls every slicer's offset is replaced so that
its threshold is exactly that signed residual.

Errors are counted on the logic's words against the bits sent, with the
alignment fixed by the first words and searched again only when a word has
more than four errors (a realignment). Slips are counted on the model's own
decisions: the TX bit whose eye centre is nearest each data decision must step
by exactly one from one decision to the next. A resume is timed from
``idle_req`` falling to the first word of the error-free run that ends the
record, which must be at least 1,024 words long. Because whole UI of drift
change nothing, each resume shortens its idle by less than the time that
drifts one UI, so that the phase found at wake is half a UI away for the
first seed and a seeded fraction of a UI for the others.

What the model leaves out
-------------------------

The model does not contain the waveforms of the clocks (an edge is an
instant), the slicers' metastability, aperture and kickback beyond the measured
sample delay, the duty cycle of the clocks beyond the measured delays of
``ck_dp`` and ``ck_dn``, any nonlinearity of the CTLE (the output is linear in
the symbols), the slicers' own noise unless ``noise_rms_v`` includes it, supply
and substrate noise, a second lane, device mismatch (the
residual stands for it), the bias settling (the clocks are absent until the
bias is within 1 %), and the clock during a code change, which the
``codestep`` bench covers. The transmitter's jitter moves each bit's whole
pulse.

The library starts every flip-flop at one, and the model raises ``rst_n`` before it
asserts it, so every asynchronous reset inside sees a falling edge and the phase
pins start at codes 0 and 64. The planning of the events is
``lanemodel.loop.Schedule``, which the logic's cocotb bench
(``tests/logic_bench/``) drives as well.

Results on the synthetic set
----------------------------

No corner has measured parameters yet. The synthetic set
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
   * - Lock at +300 and -300 ppm, 12 mV harmful residual
     - 2,000,000 bits each (4,000,000 together), 0 errors, 0 slips
   * - Resume after 10 and 100 µs at ±300 ppm, 3 seeds each
     - at most 23.6 ns, bias wait 11 ns against 1.9 ns of start-up
   * - CPU of the whole run
     - 42 s

.. figure:: img/model_training_synthetic.png

   Cold training at +300 ppm, seed 1: data code (unwrapped) and trims against
   time, with start-up, calibration, acquisition and lock shaded. From the
   model on the synthetic set, run as above.

.. figure:: img/model_margin_scan_synthetic.png

   Smallest signed margin of the data decisions against the phase offset from
   the lane code, noise and jitter off. From the model on the synthetic set,
   run as above.

Tests
-----

``tests/test_lanemodel_*.py`` check the model against known answers: a single
pulse gives back *h* at the sampling instant, the fit recovers planted
tangent-law parameters, every code's pins decode back to it, +300 ppm moves the
bit boundaries by -0.61 codes a cycle and the trained code follows at that rate,
the bit map round-trips through ``imphase/bitmap.py``, a harmful residual lowers
the margin, an edge word one UI early or late never reports lock, and a bias
start-up longer than the logic's bias wait shows in the resume time. Bad parameters, illegal pins, a missing Verilator and a failed
build raise errors.
