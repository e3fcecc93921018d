Phase interpolator path
=======================

The clock of each phase path comes from the shared reference buffer
(``refbuf``), through an interpolator (``pi``) and a converter (``cml2cmos``)
into the delay buffer. The design testbench ``benches/design/phase_sweep.sp``
holds the reference source (``benches/parts/refclk.sp``), ``refbuf`` with both
paths on it, each ``pi`` driving its ``cml2cmos``, and each ``cml2cmos``
loaded by a real ``dcdb`` with all three legs on. The wire loads are those of
the lane (15 fF on each reference line, 6 fF from ``refbuf`` to each ``pi``,
2 fF from ``pi`` to ``cml2cmos``, 10 fF on each ``dcdb`` clock). The deck is
written by ``python3 -m imphase.phase --deck`` and run with
``python3 -m imphase.phase --corner tt``.

The sweep steps both paths through the 64 interpolator levels in one
transient. The edge path runs 16 levels ahead of the data path. After 1 ns of
settling each level is held for four reference periods and the last one is
measured. The delay of a level is taken from the rising differential crossing
of the reference pins to the next rising differential crossing of the
``cml2cmos`` outputs. The step from level 63 wraps to level 0 one period
later. The INL is the distance of each level from the line of slope
125 ps / 64 through the mean, in degrees. The duty-cycle error is the worst of
the differential high time and of each output's high time at ``vdd/2``, less
62.5 ps.

refbuf
------

Each of the I and Q buffers is an ``nmos_slvt`` pair of 40 fins on a 55-fin
tail from ``nb_ref`` (0.5 mA), with 750 Ohm loads and 10 fF on each drain. A
300 Ohm resistor from each drain to its output makes a second pole near 9 GHz
with the gates and wire of the two interpolators. The outputs sit at a common mode near 0.51 V with 0.37 V of
switched swing, so the interpolator pairs switch fully at every level.

The first cut had 400 Ohm loads and a single pole. Its outputs were
triangle-like (third harmonic 0.14 of the fundamental at tt), and 0.19 V of
swing left the interpolator pair that carried most of the current short of full
switching while the pair with one cell switched fully. The minority pair was
weighted too heavily, and the level steps ran from 3.98 ps at the quadrant ends
to 1.07 ps in the middle. Raising the load to 750 Ohm (same current, 0.37 V
swing) brought the steps of half a quadrant to 2.35 to 1.68 ps. The ladder
lowered the third harmonic from 0.14 to 0.08 but moved the steps little.

The refbuf output pole also turns the interpolators' gate load into phase. A
pair's gate capacitance falls as its tail current falls, so the I and Q lines
shift against each other with the codes of both paths. With 160-fin pairs the
last level of each quadrant was 4.1 ps from the next quadrant's first level.
Smaller pairs in ``pi`` (below) are the fix.

pi
--

Each interpolator has one ``nmos_slvt`` pair for I and one for Q, resistor
loads of 300 Ohm and a 40 fF shaping capacitor on each output. The 16 cells
are ``nmos_lvt`` mirrors from ``nb_pi``, and each is steered to the I or Q
common source by two switches of twice its fins. The cell fins follow the
tangent law on a total of 104 fins (1.0 mA), rounded on the cumulative sums so
that no rounding error builds up:

.. list-table::
   :header-rows: 1

   * - Cell
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8 to 15
   * - Fins
     - 9
     - 8
     - 7
     - 6
     - 6
     - 6
     - 5
     - 5
     - mirror of 7 to 0

The rounding leaves the ideal phase of every level within 0.43 degrees of
n x 5.625 degrees.

The first cut placed the sign switches between the cells and two pairs for
each input. Those switches dropped 0.11 V at 1 mA, and the cells on the I side
ran at 0.135 V against 0.27 V on the Q side, which is a 17 % current error from
channel-length modulation. The sign bits now swap the pair inputs through
transmission gates, so the stack is a pair, a switch and a mirror, and the
cells sit above 0.25 V.

With 64-fin pairs and a 0.13 V input the pair carrying most of the current was
not fully switched (see refbuf). The pairs grew to 160 fins, which fixed the
regime but loaded the reference lines with a code-dependent capacitance. In a
quadrant sweep at tt the largest step fell from 3.76 ps at 160 fins to 2.91 ps
at 80 fins, and the smallest step rose from 1.21 to 1.48 ps. At 56 fins the
INL fell further but the smallest step dropped to 1.45 ps, so 80 fins were
kept.

Each code pin drives its Q switch (or its sign gates) directly and the I
switch through a local complement inverter. With 1-fin complement inverters
the complement edge lagged the pin by tens of ps at ss. When a pin fell, the
Q switch opened before the I switch closed, the cell was left without a path,
and the charge it drew when the I switch closed threw the next edge of the
interpolator output the wrong way. In a 4-code step from 188 to 192 at ss
(bench ``codestep`` deck, both paths stepping) the edge path's first ``ck_en``
edge landed 2.9 ps from both the old and the new phase. The complement
inverters of the thermometer and sign pins are now 4 fins, which closes the
I switch within a few ps of the pin, and the same step gave 1.0 ps. The
change adds no static current and moves no settled delay.

cml2cmos
--------

The converter in these sweeps is the first cut, which AC coupled each input by
8 fF into an inverter held at the trip point of a replica inverter through
20 kOhm. Its replica bias set most of the data-to-edge spacing error in the
12-seed mismatch run (8.3 to 9.8 ps at 3 sigma), and it had no defined state
at DC. The converter was redesigned with a DC-coupled two-pair front end,
self-biased inverters and a ``park`` input (see ``doc/notes/cml2cmos.rst`` for
its design, figures and failed attempts). The step, INL and duty-cycle figures
below are from the first cut and have not been rerun with the new converter.

The first cut biased each inverter by a 40 kOhm feedback resistor from its own
output with a 10 fF coupling capacitor. The bias settled with a time constant
near 400 ps, so the duty-cycle error still drifted in each 375 ps level window
(up to 1.27 ps on one output). With 20 kOhm and 5 fF the output's square wave,
integrated on the input node, put a 0.1 V triangle on the input and moved the
level steps by up to 0.5 ps. The replica bias took the output off the input.

The interpolator's amplitude falls by 20 % from level 0 to the middle of a
quadrant, as the tangent law requires. With a 2-fin n, 3-fin p input stage
against the cross-coupled pair, the converter delay followed the amplitude and
added 5.2 ps over half a quadrant. The 4-fin n, 6-fin p stage cut this to
2.4 ps, which still showed as a rise of about 0.5 ps in the first steps of each
quadrant and a fall of 0.5 ps in the last.

Figures
-------

All figures are from the schematic, with ``benches/design/phase_sweep.sp``
through ``imphase.phase``. Steps and INL are from the data path (the edge path
in parentheses where it differs). The duty-cycle error is given as the worst
level away from a quadrant boundary, and in parentheses the worst level that
follows a change of a sign bit. The ss and ff rows and the first tt row come
from the deck with three periods a level (375 ps), in which the first level of
a quadrant had not settled after the sign change.

.. list-table::
   :header-rows: 1

   * - Corner, window
     - Smallest step (ps)
     - Largest step (ps)
     - INL (deg)
     - Duty-cycle error (ps)
     - ``refbuf`` (mA)
     - each ``pi`` (mA)
     - each ``cml2cmos`` (mA)
     - CPU (s)
   * - tt, 375 ps
     - 1.48
     - 3.23 (3.64)
     - 5.6
     - 0.97 (1.75)
     - 0.98
     - 0.97
     - 0.066
     - 488
   * - tt, 500 ps
     - 1.48
     - 3.02 (3.33)
     - 5.5
     - 0.89 (1.66)
     - 0.98
     - 0.97
     - 0.067
     - 518
   * - ss, 375 ps
     - 1.41
     - 4.19 (4.44)
     - 5.5
     - 2.3 (3.4)
     - 0.81
     - 0.78
     - 0.067
     - 320
   * - ff, 375 ps
     - 1.09
     - 3.24
     - 6.2
     - 0.93 (1.02)
     - 1.24
     - 1.25
     - 0.077
     - 349

The currents scale with ``1/res_scale`` through the bias lines, as the
conventions set. The differential duty-cycle error away from the boundaries
is at most 0.41 ps at every corner. With four periods a level the first level
of a quadrant still shows up to 1.66 ps of duty-cycle error at tt, so the sign
change has not settled even then. The single-ended error at ss (2.3 ps)
comes from the driver inverters, whose p to n balance was set at tt.

Slicer clock load
-----------------

The phase bench, the model's clock run and the path mismatch bench load each
sampling clock with ``benches/parts/slicer_clock_load.sp`` in place of a
whole slicer, beside the demux clock load part. The part holds the slicer
devices whose gates are on ``clk`` (``Ntail``, ``Natail`` and the four
precharge devices) and the StrongARM core nodes that they drive and that move
during evaluation. These are the input pair on the bench's ``dp`` and ``dn``,
the trim pair, both cross-coupled pairs and the inner wire loads of those
nodes, so the Miller charge on the clock follows the real edges. The trim-pair
gates sit on ``vc`` through ``Rta`` and ``Rtb``, where the trim DAC leaves
them at code 0, with the DAC's reference and every bank switched to the dump
into ``vc``, so that ``vc`` carries the DAC's full-scale current as in the
slicer. The SR latch, the output buffers, the enable and the steering
switches are left out, because the clock pin never sees them. The part has 26
transistors against the slicer's 61, each with the name, type and size that
it has in ``spice/slicer.sp``.

``tests/test_slicer_clock_load.py`` compares every element of the part with
the element of the same name in ``spice/slicer.sp`` (nodes, model, fins and
junction areas) and fails when the slicer has a device with its gate on
``clk`` that the part lacks. When you resize the slicer's core, that test
fails until the part follows.

``deck_text`` of ``imphase/phase_sweep.py`` places the part. With
``full_slicer=True`` it places whole slicers instead, parked through the
operating point as the paths are. ``path_lines`` keeps whole slicers unless
it is asked for the part, because the release chain bench, which places its
own demuxes, still uses them. A whole demux behind the part (the demux check
of the phase bench) takes its data input held low through 1 kOhm.

Check against whole slicers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's clock deck was run at tt once with whole slicers and once with
the part, at codes 5, 110 and 236, each held for three periods after 600 ps,
from the schematic netlists of ``spice/``::

    python3 -m imphase.parameters --corner tt --check-slicer-load --out build/run/params-tt

The part's delays were within 0.0003 ps of the whole slicers' at every code
and every clock pin (``ck_dp``, ``ck_dn``, ``ck_ep``, ``ck_en``), and after
600 ps the clock waveforms of the two decks lay within 0.45 mV of each other.
In two runs of the check the whole slicers took 13.6 and 17.3 CPU s and the
part 11.9 and 12.2 CPU s, and both printed a ``slicer_load_error_ps`` of
0.0003. The check exits non-zero when any delay is more than 0.1 ps off.

After the slicer took the resistor-referenced trim DAC and the larger trim
and cross-coupled pairs, the part followed it and the check at tt gave
0.0007 ps (whole slicers 11.1 CPU s, part 10.7 CPU s). At ff the deck with
whole slicers no longer finds its first time point (timestep too small at
``nb_ref``), while the part's deck runs, so the check was not repeated at ff.
With the slicer's precharge devices widened to 6 and 3 fins, the check at tt
gave 0.0010 ps (11.2 and 11.0 CPU s).

Cost and figures of the phase bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/phase.py --corner tt --jobs 2`` was run with whole slicers
and with the part, one after the other on the same machine, twice each, and
once each with ``--set wire_scale=2``. Figures are from the schematic.

.. list-table:: Bench phase with whole slicers and with the slicer clock load part, schematic
   :header-rows: 1

   * - Figure
     - tt, whole slicers
     - tt, part
     - tt wire_scale 2, whole slicers
     - tt wire_scale 2, part
   * - ``codes``
     - 256
     - 256
     - 256
     - 256
   * - ``turns``
     - 0.9994
     - 0.9994
     - 1.0000
     - 1.0000
   * - ``step_ps``
     - 1.8307
     - 1.8308
     - 1.6371
     - 1.6370
   * - ``inl_deg``
     - 2.9895
     - 2.9894
     - 4.0909
     - 4.0922
   * - ``spacing_error_ps``
     - 0.0921
     - 0.0921
     - 0.2066
     - 0.2065
   * - ``duty_error_ps``
     - 0.5317
     - 0.5316
     - 0.6873
     - 0.6864
   * - ``delay_0_ps``
     - 87.6412
     - 87.6413
     - 98.7473
     - 98.7485
   * - ``cpu_s``
     - 186.1, 190.3
     - 150.6, 131.3
     - 196.1
     - 159.9

The rows ``phase_codes``, ``phase_turns``, ``phase_step`` and ``phase_inl``
(and their doubled-wire rows) are met in every run. With the part no figure
moved by more than 0.0001 ps or 0.0001 degrees at tt, and by at most
0.0013 ps or 0.0013 degrees with doubled wires. The part cut the bench's CPU
time by 19 to 31 % at tt and by 18 % with doubled wires, against 28 % fewer
transistors in the deck (576 against 800). These runs cost far less than the same bench in CI (1,388
to 1,561 CPU s a corner), so the CI cost with the part is an estimate, about
1,000 to 1,200 CPU s a corner against the 1,500 s budget.

With the part, ``python3 benches/phase.py --corner ss --jobs 2`` gave 256
codes, 1.0007 turns, a largest step of 1.8889 ps and 6.36 degrees of INL in
127.3 CPU s, and ``--corner ff`` gave 256 codes, 0.9997 turns, 1.5058 ps and
4.39 degrees in 143.6 CPU s. Both meet the rows. Those corners were not run
with whole slicers here, nor with doubled wires.

The phase bench's own check of the demux clock load part
(``python3 benches/phase.py --corner tt --codes 5-12 --check-demux``) now runs
with the slicer clock load part in both of its decks. It gave a largest
difference of 0.0003 ps in delay and 0.0004 ps in high time against whole
demuxes, and took 96.3 CPU s with its probe run.

Open failures
-------------

The smallest step fails the 1.46 ps floor at ss (1.41 ps) and at ff
(1.09 ps, levels 11 to 14 of every quadrant), and the INL is 5.5 to 6.2
degrees against the 4 degree design target. The steps still follow the
current regime of the interpolator pairs and the converter's amplitude to
delay conversion, which move with the corner. The single-ended duty-cycle error
at ss (2.3 ps) is over 1 ps. A change of a sign bit disturbs both paths for
more than two periods, because the transmission gates switch on the shared
reference lines.
