Slicer mismatch bench
=====================

The slicer's offset is taken out by its 6-bit trim, which calibration sets by
one search a slicer. Bench ``slicer`` measures what the trim leaves over 20
fixed mismatch seeds, together with the trim range and step that each seed
gets, at tt, ss and ff. The nominal netlist has no offset, so only the seeds
show whether the range covers the offsets and whether the search ends where it
should.

Bench
-----

Bench ``slicer`` (``benches/slicer.py``) is a command bench on the cell
``slicer``. It cuts the slicer out of ``$SIGNOFF_NETLIST`` (out of ``spice/``
outside signoff), and every run includes ``$SIGNOFF_HEADER``. For each of
seeds 1 to 20 it writes a copy of the slicer in which every transistor has its
own threshold shift ``delvtrand``, drawn from a normal of sigma
σ(Vth) = 30 mV/√(nfin) by ``numpy.random.default_rng(seed)`` in the order of
the netlist (``imphase.mismatch.draw``). Every shifted device is in the copy,
the trim DAC and its reference included. The measurement code is in
``imphase/slicer_offset.py`` and ``tests/test_slicer_offset.py`` tests it.

Every slicer sees the lane's surroundings:

* each input through 160 Ohm with 12 fF at the pin, at the CTLE common mode of
  the corner (0.50 V at tt, 0.47 V at ss, 0.53 V at ff),
* its clock from a chain sized as the delay buffer's output stage (1 kOhm and
  three inverters, the last 20 and 25 fins), which drives two slicers, 10 fF
  of wire and two demux clock pins,
* ``q`` loaded with 4 fF and ``qb`` with 0.15 fF,
* its own ``nb_trim`` line, a 2-fin diode on 20 uA/``res_scale`` (10 uA a
  fin, as the bias block's line), which carries no mismatch,
* ``park`` high at the operating point, released 10 ps into the run while the
  clocks are low, so every latch starts reset.

A demux clock pin takes 0.134 fC on a rail-to-rail edge at tt
(``benches/parts/demux_clock_load.sp`` driven by an ideal edge), and the
bench carries it as 0.19 fF. The devices themselves cost a third of the run
time.

Trip points are found by successive approximation in one noiseless transient,
one decision a clock period, as in the model's trim table. Each slicer's
differential input is the voltage on a 1 pF bench capacitor, which an update
pulse after each decision moves down when ``q`` was high and up when it was
low. The first two clock edges see zero input. The search at code 0 (the
offset before trim) and at the final code (the residual) starts with 64 mV and
ends with 0.125 mV, and the last decision halves the last step. The searches
at codes +16 and -16 start with 128 mV and end with 1 mV, and those at codes
+31 and -31 start with 160 mV and end with 0.625 mV, because a seed's offset
adds to a range of up to about 235 mV. A search that ends at the edge of its
reach fails the bench.

The trim search follows the sequencer (``rtl/sequencer.sv``) with one decision
a step, each on a zero differential input at the common mode:

#. at code 0, a low ``q`` sets the sign bit (a negative code), and the top
   magnitude bit is set,
#. steps 1 to 5 clear the bit under test unless ``q`` still leans the way the
   sign says, and set the next bit,
#. a final check at the final code reports a calibration failure when the
   code is +31 or -31 and ``q`` still leans the way of the sign.

Each step is its own transient, which starts from the operating point at the
step's code, so the trim voltages have settled as they have after the
sequencer's settling time. The decision is that of the second clock edge.
The decision at code 0 is the first decision of the code 0 search, and the
final check is the first decision of the residual search.

The trim range is the trip point at code +31 less that at code 0, and that at
code 0 less that at code -31, both input-referred. A step is the change of the
trip point between codes 0 and +-16 or +-16 and +-31 divided by the code
difference, and ``step_min_mv`` is the smallest over the four segments and the
seeds. The range asymmetry of a seed is its positive range less its negative
range. The middle share of a seed is code 16's share of its range in each
direction less 16/31, in steps of the range over 31, the lower of the two
directions. The trim pair's compression raises it, and a bank 4 that is too
weak lowers it, while the end codes, which carry every bank, cannot show a
wrong weight inside the DAC.

The probability that a slicer cannot be trimmed is taken from normals fitted
to the 20 offsets before trim and to each direction's 20 ranges (sample mean
and sigma). An offset is the trip point at code 0, so a positive offset needs
a negative code and is covered by the negative range. The probability is

    P = Q((m_neg - m_o) / sqrt(s_o² + s_neg²)) + Q((m_pos + m_o) / sqrt(s_o² + s_pos²))

where Q is the upper tail of the standard normal, m and s are the fitted means
and sigmas of the offsets (o) and of the positive and negative ranges, and the
two arguments are the coverage of positive and of negative offsets in sigma.

Trim settling after ``pd`` falls is measured on every seed at codes +31 and -31
in three unclocked runs. The slicers are parked with the clock low, four to an
``nb_trim`` line, which a 2-fin device holds at ``vss`` until ``pd`` falls 1 ns
into the 25 ns run, as the bias block's ``Nofftrim`` does, and which is fed
from an ideal 20 uA/``res_scale``. The settling time is the time after ``pd``
falls from which the differential trim voltage ``v(vtb) - v(vta)`` stays within
a quarter of a step (its final value over 31) of its value at the end of the
run. The last 5 ns of the run must lie within a twentieth of a step of that
value, the final value must have the code's sign, and a run that is still
moving fails the bench. The bias block's own start-up is not in this figure
(``doc/notes/slicer.rst``, Trim settling).

The sampling instant is measured on the nominal slicer by a second search that
moves a 20 mV differential step across the clock edge, with time steps of
at most 0.5 ps. It is the delay from the clock crossing at ``vdd/2`` at the slicer
pin to the step at the pins that is decided half-way.

The largest time step is 2 ps, and each ngspice run carries five slicers on
one thread. A deck of 120 slicers, with the demux clock load devices, ran for
more than 900 CPU s before it was stopped, against 23 s for a deck of five.
``--jobs N`` runs N decks side by side.

Figures
-------

The bench prints one line a seed and these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``samples``
     - seeds measured
   * - ``residual_mv``
     - largest \|residual\| over the seeds
   * - ``residual_worst_mv``
     - the same residual with its sign
   * - ``trim_range_mv``
     - smallest of the positive and negative ranges over the seeds
   * - ``before_sigma_mv``
     - sample sigma of the offsets before trim
   * - ``before_worst_mv``
     - largest offset before trim, with its sign
   * - ``step_min_mv``
     - smallest step over the segments and seeds
   * - ``range_asymmetry_mv``
     - largest range asymmetry, with its sign
   * - ``midscale_lsb``
     - middle share of largest magnitude over the seeds, with its sign
   * - ``midscale_low_lsb``
     - lowest middle share over the seeds
   * - ``coverage_positive_sigma``, ``coverage_negative_sigma``
     - coverage of positive and of negative offsets by the fitted ranges, in sigma
   * - ``untrimmable``
     - probability that an offset lies beyond the range in its direction
   * - ``trim_settle_ns``
     - worst settling after ``pd`` falls over the seeds and codes +31 and -31
   * - ``cal_fail``
     - seeds whose final check reports a calibration failure
   * - ``sampling_ps``
     - sampling instant after the clock crossing, nominal slicer
   * - ``table_difference_mv``
     - distance of ``residual_mv`` from the corner's entry in
       ``lanemodel/corners/slicer_residual.json``
   * - ``model_sigma_excess_mv``
     - the spread that the model draws its offsets before trim from
       (``offset_before_trim_rms_v`` in ``lanemodel/params.py``) less
       ``before_sigma_mv``
   * - ``cpu_s``
     - CPU seconds of the bench and its ngspice runs

The model's lock runs use each corner's worst residual in the harmful
direction. Benches do not read each other's results, so the bench writes the
table ``lanemodel/corners/slicer_residual.json`` when you give
``--table FILE``. The table is generated, says so in its key ``source``, and
holds ``residual_mv`` and ``seeds`` for each corner. ``table_difference_mv``
holds the committed table to the measurement. The bench exits non-zero when
the table has no entry for its corner.

The model also draws the slicer offsets that its calibration starts from with
a fixed spread, ``offset_before_trim_rms_v`` in ``lanemodel/params.py``. The
bench reads that constant and prints it less its own ``before_sigma_mv`` as
``model_sigma_excess_mv``, which row ``model_offset_sigma`` holds at zero or
above at every corner, so a wider spread on the slicer fails the row until the
model follows it. ``signoff sim signoff/imphase.toml slicer --corner CORNER``
on the schematic, with two ngspice runs side by side, gave 0.724, 0.034 and
0.268 mV at tt, ss and ff (22.876, 23.566 and 23.332 mV measured) in 398.7,
440.5 and 414.3 CPU s, with every other figure as in the table below.

You run the bench as::

    make slicer CORNER=ss
    signoff sim signoff/imphase.toml slicer --corner ss
    python3 benches/slicer.py --corner ss --table lanemodel/corners/slicer_residual.json

Results
-------

The figures below are from the schematic of the resistor-referenced trim, each
from one run of
``python3 benches/slicer.py --corner CORNER --jobs 2 --table lanemodel/corners/slicer_residual.json``
at the corner named. The run at each corner wrote the corner's entry of the
table. ``model_sigma_excess_mv`` is given against the raised model spread of
26.6 mV. The runs printed it against the 23.6 mV before the raise (-1.450,
-2.877 and -1.566 mV).

The table is of the slicer before its precharge devices were widened to 6
and 3 fins (``doc/notes/slicer.rst``). With them, bench ``slicer`` in the
clean-clone CI run at commit 90c71dd gave a residual of 6.69, 8.06 and
9.31 mV, a smallest range of 135.0, 129.9 and 146.4 mV, offsets of 25.07,
25.72 and 25.51 mV rms, an untrimmable probability of 2.7e-7, 1.6e-6 and
2.1e-8, a settling of 4.98, 5.56 and 3.64 ns and no calibration failure at
tt, ss and ff, in 212, 186 and 210 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - ``samples``
     - 20
     - 20
     - 20
     - at least 20
   * - ``residual_mv``
     - 6.69
     - 7.94
     - 8.69
     - at most 12
   * - ``trim_range_mv``
     - 132.9
     - 120.6
     - 145.8
     - at least 40
   * - ``before_sigma_mv``
     - 25.05
     - 26.48
     - 25.17
     - recorded
   * - ``before_worst_mv``
     - -40.69
     - -47.57
     - -40.57
     -
   * - ``step_min_mv``
     - 3.280
     - 2.271
     - 3.946
     - 1.45 design target
   * - ``range_asymmetry_mv``
     - +22.50
     - -52.76
     - +31.26
     -
   * - ``midscale_lsb``
     - +3.51
     - +4.68
     - +1.29
     -
   * - ``midscale_low_lsb``
     - +0.30
     - +0.46
     - +0.01
     - at least -3
   * - ``coverage_positive_sigma``
     - 4.814
     - 4.527
     - 5.411
     -
   * - ``coverage_negative_sigma``
     - 4.997
     - 4.495
     - 5.493
     -
   * - ``untrimmable``
     - 1.03e-6
     - 6.46e-6
     - 5.11e-8
     - at most 1e-5
   * - ``trim_settle_ns``
     - 4.98
     - 5.56
     - 3.64
     - at most 10
   * - ``cal_fail``
     - 0
     - 0
     - 0
     -
   * - ``sampling_ps``
     - 1.07
     - -0.15
     - 0.97
     -
   * - ``model_sigma_excess_mv``
     - 1.550
     - 0.123
     - 1.434
     - at least 0
   * - ``cpu_s``
     - 154.3
     - 149.6
     - 190.3
     - 600 budget

The fitted ranges and offsets behind the probability are below (mV, mean and
sample sigma over the 20 seeds, smallest and largest in brackets).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset before trim
     - Positive range
     - Negative range
   * - tt
     - +1.15 and 25.05
     - 184.5 and 27.4 (132.9 to 223.7)
     - 182.7 and 28.2 (144.3 to 233.7)
   * - ss
     - -0.34 and 26.48
     - 174.4 and 28.2 (120.7 to 214.7)
     - 176.9 and 28.8 (130.7 to 219.0)
   * - ff
     - +1.44 and 25.17
     - 195.7 and 25.6 (145.8 to 227.3)
     - 194.5 and 25.3 (157.4 to 233.5)

After the table was written, ``signoff sim signoff/imphase.toml slicer
--corner CORNER -j 2`` gave the same figures and met rows ``slicer_residual``,
``slicer_samples``, ``slicer_trim_range``, ``slicer_table``, ``trim_settle``,
``untrimmable``, ``trim_midscale`` and ``model_offset_sigma`` at every corner,
in 169.6, 143.4 and 176.3 CPU s at tt, ss and ff. The stretch row
``slicer_before_sigma`` (at most 15 mV) is missed, as it was before, now by
more.

No seed's final check reports a calibration failure. The ranges still spread by 13 to 16 % of their
mean over the seeds, from the gain of the trim and input pairs rather than from
the trim current (``doc/notes/slicer.rst``, Design failures), so the
probability is met by a mean range about seven times the offset sigma, with
the least coverage (4.50 sigma) at ss. Settling after ``pd`` falls takes 3.3 to
5.6 ns over all seeds and both codes. The offset before trim rose from about
23 mV to 25 to 26.5 mV, because the trim pair is larger, and the model's
spread was raised to 26.6 mV to cover it.

The residual is at most one step near code 0 (5 to 9 mV), because the trim
pair's gain is highest at balance. The bench takes 150 to 190 CPU s a corner,
of which the settling runs take about 30 s.

The mirror design before it (Ntref, Nptref and Ntrim mirrors in weak
inversion) gave a residual of 5.69, 5.31 and 5.31 mV, a smallest range of
45.45, 61.95 and 42.57 mV, offsets of 22.88, 23.57 and 23.33 mV rms and 535,
441 and 496 CPU s at tt, ss and ff. Its ranges ran from 43 to 122 mV, so a
normal fitted to them put the probability of an untrimmable offset far above
1e-5.

With every wire load doubled
---------------------------

``signoff sim signoff/imphase.toml slicer --corner ss --at wire_scale=2 -j 2``
(schematic, 125.6 CPU s) now runs to the end. It gives a residual of 7.53 mV,
a smallest range of 107.7 mV, no calibration failure and a settling of
5.84 ns, but an offset sigma of 27.16 mV (worst -64.1 mV) and ranges that
spread more (asymmetry up to -89.2 mV), so the probability of an untrimmable
offset is 1.24e-4 (coverage 3.76 and 3.95 sigma) and the model's 26.6 mV
falls 0.56 mV short. No row runs the slicer bench with doubled loads, so
these figures gate nothing. Table and residual rows are met.

That run had the precharge devices of 4 and 2 fins. With 6 and 3 fins, the
same command stops, because a slicer on its trip point has not decided 280 ps
after its clock edge (``q`` at 0.69 of the supply), where the bench reads each
decision, so the present slicer has no figure with doubled loads at ss.

Trim weight fault
-----------------

``tests/faults/trim_weight.patch`` is a deliberate test bug. Bank 4 of the
trim DAC is written as a copy of bank 2 with only its names and gates changed,
so its device has 16 fins instead of 64 and its resistor 125 kOhm instead of
31.25 kOhm, and code 31 carries 19 units instead of 31. The range then falls
to about 19/31 of its design value, which stays far above the 40 mV of row
``slicer_trim_range``, so the configuration aims the fault at row
``trim_midscale``. Code 16 carries 4 of the 19 units, so its share of the
range falls about 9.5 steps below 16/31, against the row's -3 steps.

The fault was applied with ``patch -p1`` to a copy of the project, and the
bench was run there at tt (``python3 benches/slicer.py --corner tt --jobs 2``,
schematic, 152.8 CPU s, against the committed table).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Design
     - With the fault
   * - ``midscale_low_lsb``
     - +0.30
     - -9.79
   * - ``trim_range_mv``
     - 132.9
     - 92.9
   * - ``untrimmable``
     - 1.03e-6
     - 2.85e-5
   * - ``residual_mv``
     - 6.69
     - 5.94
   * - ``step_min_mv``
     - 3.280
     - 1.364
   * - ``table_difference_mv``
     - 0
     - 0.751
   * - ``cal_fail``
     - 0
     - 0

With the fault, rows ``trim_midscale``, ``untrimmable`` and ``slicer_table``
fail at tt, and ``slicer_residual`` and ``slicer_trim_range`` are still met.

``tests/faults/trim_sign.patch``, aimed at bench ``model`` and row
``cold_training``, swaps the gates of the two sign switches, so a positive
code lowers the trip point. It applies to the present netlist
(``patch -p1 --dry-run`` on a copy) but was not run on it.
