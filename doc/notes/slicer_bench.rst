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
the trim DAC and its mirror included. The measurement code is in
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
at codes +16, -16, +31 and -31 start with 128 mV, because a seed's range can be
twice its nominal value, and end with 1 mV and 0.5 mV. A search that ends at
the edge of its reach fails the bench.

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
range.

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

The figures below are from the schematic, each from one run of
``python3 benches/slicer.py --corner CORNER --table lanemodel/corners/slicer_residual.json``
at the corner named, with ``--jobs 2``. The run at each corner wrote the
corner's entry of the table.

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
     - 5.69
     - 5.31
     - 5.31
     - at most 12
   * - ``trim_range_mv``
     - 45.45
     - 61.95
     - 42.57
     - at least 40
   * - ``before_sigma_mv``
     - 22.88
     - 23.57
     - 23.33
     - recorded
   * - ``before_worst_mv``
     - -37.19
     - -40.63
     - -37.32
     -
   * - ``step_min_mv``
     - 1.384
     - 1.450
     - 1.250
     - 1.45 design target
   * - ``range_asymmetry_mv``
     - -13.13
     - -17.88
     - +11.63
     -
   * - ``cal_fail``
     - 0
     - 0
     - 0
     -
   * - ``sampling_ps``
     - 1.49
     - 0.92
     - 1.07
     -
   * - ``cpu_s``
     - 535
     - 441
     - 496
     - 600 budget

The slicer meets the residual and trim range rows at every corner, and no
seed's final check reports a calibration failure. The offsets before trim have
a sigma of about 23 mV, and the largest of the 20 is about 40 mV. The ranges
of the seeds run from 43 to 122 mV, and the smallest range (42.6 mV, seed 6
at ff) still covers the largest offset. After the table was written,
``signoff sim signoff/imphase.toml slicer --corner CORNER`` gave the same
figures and met rows ``slicer_residual``, ``slicer_samples``,
``slicer_trim_range`` and ``slicer_table`` (0 mV from the table) at every
corner, in 441, 447 and 477 CPU s at tt, ss and ff.

The largest residuals are 1.5 to 3 average steps of their seeds rather than
half a step, because the small banks still mismatch by a fraction of a unit. Seed 20 at tt, with an
average step of 3.5 mV, decided low at code +2 and ended at code +1, which
trips at -5.69 mV, so its step from code +1 to +2, where bank 1 replaces bank
0, is at least 5.7 mV.

The first design, with mirrors of 1 to 10 fins, gave a residual of 18.07,
10.81 and 22.69 mV, a smallest range of 12.06, 17.94 and 7.94 mV and 3, 2 and
3 calibration failures at tt, ss and ff, with the same offsets before trim
(``doc/notes/slicer.rst``).

Trim weight fault
-----------------

``tests/faults/trim_weight.patch`` is a deliberate test bug. Bank 4 of the
trim DAC is written as a copy of bank 2 with only its names and gates
changed, so its current devices have 64 fins instead of 256 and code 31
gives 19 units instead of 31. The figures below are those of the first
design, whose bank 4 had 16 fins and the fault 4. The fault was applied with
``git apply`` to a copy of the project, and the bench was run there at each
corner (``python3 benches/slicer.py --corner CORNER``, schematic), against
the table of the first design. On the widened banks the fault was run with
``signoff sim signoff/imphase.toml slicer --corner tt`` in a patched copy of
the project: the smallest trim range fell from 45.45 mV to 29.44 mV, so row
``slicer_trim_range``, which the widened banks meet, fails, and the
configuration aims the fault at that row. Rows ``slicer_residual`` and
``slicer_table`` were still met in that run.

.. list-table::
   :header-rows: 1

   * - Figure with the fault
     - tt
     - ss
     - ff
   * - ``residual_mv``
     - 22.69
     - 18.82
     - 25.19
   * - ``trim_range_mv``
     - 7.94
     - 12.94
     - 5.44
   * - ``step_min_mv``
     - 0.074
     - 0.176
     - 0.074
   * - ``cal_fail``
     - 6
     - 5
     - 6
   * - ``table_difference_mv``
     - 4.626
     - 8.002
     - 2.501
   * - ``cpu_s``
     - 475
     - 472
     - 451

On the first design the fault failed ``slicer_trim_range`` and
``slicer_residual`` at every corner, which that design missed as well, and it
moved the residual 2.5 to 8.0 mV away from the committed table.
