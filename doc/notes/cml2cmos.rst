CML to CMOS converter
=====================

``cml2cmos`` turns the interpolator's differential output (0.55 V common mode,
about 0.2 V peak on each side of the difference) into the two complementary
rail-to-rail clocks that ``dcdb`` takes. The signal passes five steps:

1. A DC-coupled ``nmos_slvt`` pair with 1 kOhm loads takes the interpolator
   output.
2. A second pair, ``nmos_lvt`` with 1.25 kOhm loads, sharpens the edges.
3. 8 fF capacitors couple the second pair's outputs into two inverters.
4. Each inverter holds its own input at its own trip point through a 25 kOhm
   resistor from its output.
5. A 1-fin cross-coupled pair keeps the two sides complementary, and a driver
   on each side feeds ``dcdb``.

The converter has no bias line. Each pair's tail is a resistor, so the tail
current follows ``1/res_scale`` as the load resistors do, and the swing stays
the same at every corner.

The AC coupling is what keeps the mismatch low. The coupling capacitors take
out the offset of both pairs, and each inverter biases itself at its own trip
point instead of at a replica's. Everything that is left from the pairs is the
part of their offset that the limiting has turned into timing. One-device
runs of the block bench shift each transistor by 20 mV in turn and scale the
edge's shift to 30 mV/sqrt(nfin). In these runs the 128-fin first pair moved
the rising edge of ``outp`` by 0.13 ps for each device at 1 sigma. The same
pair with DC coupling all the way to the output moved it by 0.27 ps with
twice the fins.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``inp``, ``inn``
     - in
     - interpolator output, 300 Ohm source, 0.15 V below ``vdd`` in common mode
   * - ``outp``, ``outn``
     - out
     - complementary clocks, ``outp`` high while ``inp`` is above ``inn``
   * - ``park``
     - in
     - high: ``outp`` at ``vss``, ``outn`` at ``vdd``, every tail and inverter off
   * - ``vdd``, ``vss``
     - supply
     -

Sizing
------

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - first pair
     - ``nmos_slvt``, 128 fins each
     - 3.75 mV offset sigma. ``slvt`` leaves the tail at 0.43 V, so the pair
       stays out of triode with a 0.2 V swing at 0.55 V input common mode.
   * - first loads and tail
     - 1 kOhm, 1.75 kOhm and a 16-fin switch
     - 0.2 V swing at 203 uA
   * - second pair
     - ``nmos_lvt``, 48 fins each
     - ``lvt`` puts the tail at 0.36 V, which leaves room for a 0.25 V swing
       from a 0.6 V input common mode
   * - second loads and tail
     - 1.25 kOhm, 1.5 kOhm and a 16-fin switch
     - 0.25 V swing at 195 uA
   * - coupling capacitors
     - 8 fF
     - large against the inverter's gate, and small enough to settle within
       700 ps of the release of ``park``
   * - feedback resistors
     - 25 kOhm
     - the triangle that the output's square wave puts on the input stays
       below the input swing
   * - self-biased inverters
     - ``lvt``, 24 n and 36 p fins
     - The n device's pull strength sets most of the edge spread that remains.
       36 p fins put the trip point near ``vdd/2``.
   * - inverter footers and headers
     - 24 n and 36 p fins
     - as wide as the inverter, so their drop is small
   * - cross-coupled pair
     - 1 fin
     - a stronger pair adds its own mismatch
   * - drivers
     - 10 n and 16 p fins
     - 3.6 ps edges into ``dcdb``. The p to n ratio centres the high time of
       the clock pins between ss and ff.
   * - park clamps
     - 2 fins
     - nothing fights them in park

The first pair loads each interpolator output with 6.8 fF, the Miller part
included (AC analysis at 8 GHz, tt, differential drive). The previous
converter loaded it with 0.45 fF. The level sweep of ``imphase.phase`` at tt
(500 ps a level, 814 CPU seconds) shows that the extra load costs nothing.
The smallest step rose from 1.48 to 1.66 ps, the largest from 3.02 to
3.38 ps, and the INL fell from 5.5 to 2.8 degrees, because the limiting pairs
no longer let the converter's delay follow the interpolator's amplitude.

At the operating point with 0.2 V between the inputs, the first pair draws
203 uA, the second 195 uA and the whole converter 750 uA. The inverters then
sit at their trip point. While the clock runs they are away from it for most
of each period, and the converter draws 571 uA at tt.

Park
----

``park`` turns off both tails, the footers and the headers of both inverters,
and pulls the input of the ``outp`` driver to ``vdd`` and that of the ``outn``
driver to ``vss``. Nothing drives against the two clamps. The feedback
resistors then take each inverter's input to its clamped output, so no node
floats and no current flows but leakage. The parked state does not depend on
the input. It holds with the interpolator's output at exactly zero, with the
interpolator's tails off and with its output held apart either way.

After ``park`` falls, the tails turn on, the second pair's outputs drop from
``vdd`` to their common mode, and the inverters re-bias through the feedback
resistors. At tt the delay of ``outp`` is within 0.1 ps of its final value
575 ps after the release and within 0.02 ps after 700 ps, and its high time
within 0.12 and 0.03 ps.

The same re-biasing follows any jump of the interpolator's phase, because the
time average of each inverter's output moves for a period. In the nominal
phase paths at tt, after jumps of 30 to 64 codes, the high times were still up
to 0.4 ps from their settled values with four periods a code and up to
0.13 ps with five. A step of one code moves the average far less. For this
reason ``benches/design/phase_mismatch.py`` holds each code for five
periods.

Figures
-------

All figures are from the schematic. The block bench is
``benches/design/cml2cmos_tb.sp``, run with
``python3 -m imphase.spice benches/design/cml2cmos_tb.sp --corner CORNER``. It
drives the converter from a sine source through the interpolator's 300 Ohm
loads, with 40 fF of shaping and 20 fF for the drains of the interpolator's
pairs. The converter drives a ``dcdb`` with every leg on, and the ``dcdb``
drives its slicer and demux clock pins and 10 fF of wire. Delays run from the
input's differential crossing, high times are at ``vdd/2``, edges are 20 to
80 %, and currents are averaged over four periods from 1.5 ns.

.. list-table:: ``cml2cmos_tb.sp``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Input slope at the crossing (mV/ps)
     - 8.58
     - 6.99
     - 10.07
   * - Delay to ``outp`` (ps)
     - 19.6
     - 28.1
     - 13.1
   * - Delay to the ``dcdb`` output (ps)
     - 49.9
     - 71.2
     - 35.2
   * - ``outp`` edges, rise and fall (ps)
     - 3.58, 3.62
     - 5.99, 5.74
     - 2.44, 2.60
   * - ``outp`` swing (V)
     - -0.008 to 0.711
     - -0.002 to 0.671
     - -0.010 to 0.748
   * - High time less 62.5 ps, ``outp`` and ``outn`` (ps)
     - 0.69, 0.69
     - 0.20, 0.20
     - 0.99, 0.99
   * - High time less 62.5 ps, ``dcdb`` outputs (ps)
     - 0.05, 0.06
     - -0.33, -0.33
     - 0.15, 0.15
   * - Converter supply current (uA)
     - 571
     - 476
     - 760
   * - ``dcdb`` supply current (uA)
     - 271
     - 279
     - 265
   * - Two converters and two ``dcdb`` (mW)
     - 1.18
     - 1.00
     - 1.51
   * - Parked ``outp`` and ``outn`` (V)
     - 0.000, 0.700
     - 0.000, 0.665
     - 0.000, 0.735
   * - Parked converter current (uA)
     - 0.019
     - 0.49
     - 0.001

The two converters and two delay buffers stay within the 1.4 mW of the power
plan at tt. At ff they draw 1.51 mW.

The same bench was run at four crossings of process, temperature and supply,
with the header of the named process and its resistor and capacitor scale.

.. list-table:: ``cml2cmos_tb.sp`` at crossings
   :header-rows: 1

   * - Crossing
     - Delay to ``outp`` (ps)
     - High time less 62.5 ps, ``outp`` (ps)
     - High time less 62.5 ps, ``dcdb`` output (ps)
     - Converter current (uA)
   * - ss, -40 C, 0.665 V
     - 25.9
     - 0.82
     - 0.25
     - 378
   * - ss, -40 C, 0.735 V
     - 22.6
     - 0.81
     - 0.37
     - 474
   * - ff, 125 C, 0.665 V
     - 16.0
     - 0.36
     - -0.22
     - 747
   * - ff, 125 C, 0.735 V
     - 15.0
     - 0.30
     - -0.26
     - 910

``benches/design/cml2cmos_park.sp`` takes the operating point of four parked
converters, each loaded by a parked ``dcdb``: inputs at 0.15 V below ``vdd``
with no difference, both inputs at ``vdd`` with the ``dcdb`` bias line pulled
low, and inputs 0.3 V apart either way. At tt, ss and ff every ``outp`` and
every ``dcdb`` output is within 0.1 mV of ``vss``, every ``outn`` within
0.1 mV of ``vdd``, and each converter draws 0.019 uA at tt, 0.47 uA at ss and
0.0012 to 0.0017 uA at ff.

The real phase paths were run nominal at codes 0, 96, 160 and 224 with
``python3 benches/design/phase_mismatch.py --seeds 0 --codes 0,96,160,224``.
This is ``refbuf`` and both paths with the measured clock pin loads, five
periods a code. The table gives the worst over the four codes.

.. list-table:: Nominal phase paths, worst over codes 0, 96, 160 and 224 (ps)
   :header-rows: 1

   * - Corner
     - High time less 62.5 ps, any clock pin
     - Spacing error, D0 to E0 and D1 to E1
     - CPU (s)
   * - tt
     - 0.32
     - -0.09, 0.15
     - 80
   * - ss
     - -0.80
     - -0.17, 0.21
     - 76
   * - ff
     - 0.25
     - -0.02, -0.02
     - 86

At ss the high time is -0.31 ps at code 0, which follows the settling period.
The codes after a jump reach -0.80 ps, so part of that figure is the
re-biasing that is still under way.

In the mismatch run of ``refbuf`` and both paths (12 seeds, tt, see
``phase_mismatch.rst``), 3 sigma of the data-to-edge spacing error is 3.5 ps
between D0 and E0 and 4.0 ps between D1 and E1, and of the duty error 3.3 to
4.4 ps. With only the converters mismatched (5 seeds, codes 0 and 64) the
spacing error has a sigma of 0.18 and 0.34 ps, against 3.15 and 3.30 ps for
the previous converter.

Design failures
---------------

Interim park on the previous converter
   The first ``park`` pulled the AC-coupled inputs of the previous converter's
   gain inverters to opposite rails with 1-fin switches. Its outputs were
   defined, but the shared replica still burned about 35 uA at ff. It was
   replaced by the design above.

DC-coupled pairs into mirror-loaded stages
   A 200-fin first pair and a 64-fin second pair fed two pairs with pmos
   mirror loads, and then inverters and a 2-fin and 3-fin cross-coupled pair.
   The mirror outputs swung from 0.24 to 0.69 V, so the inverters switched
   near the bottom of the swing, and both outputs were high 2.5 ps too long
   at tt and 4.1 ps too long at ss. In the one-device runs the rising edge of
   ``outp`` spread by 1.5 ps at 1 sigma. The 8-fin mirror output device alone
   gave 0.71 ps and the 3-fin latch device gave 0.51 ps. A mirror output
   slews, so a current error moves its crossing by a share of the whole
   transition. Mirrors were dropped from the signal path.

Folded outputs into transimpedance inverters
   The second pair's currents, folded through pmos and nmos mirrors, drove two
   inverters with 20 kOhm feedback resistors. The high time at the ``dcdb``
   output was within 1.4 ps at every corner. But each 8-fin mirror moved the edge by 1.0 to 1.4 ps at
   1 sigma, and the whole converter by 2.7 ps. At the crossing each mirror
   carries half the tail, so a gain error of some 15 % meets a current that
   changes across the whole tail in about 10 ps.

Level-shifted pair into latched inverters
   A second pair with divider loads brought the common mode down to 0.38 V,
   so inverters could take it directly, and a 2-fin and 3-fin latch forced the
   two sides complementary. The high time at the ``dcdb`` output was within
   0.25 ps at every corner. But the latch's hysteresis made the edge depend
   on the strength of every device in it, and the one-device runs gave 3.5 ps
   at 1 sigma.

Coupled inverters with capacitive feedback
   A 1.5 fF feedback capacitor across each coupled inverter was meant to keep
   it linear. Its gain stayed below two, so the drivers switched on a 0.34 V
   swing. The inverter's own n device then moved the edge by 1.2 ps at
   1 sigma. Without the capacitor the inverter limits, and its bias still
   follows its own trip point through the feedback resistor.

Slow settling with 10 fF coupling
   10 fF coupling capacitors with 30 kOhm feedback took 900 ps after the
   release of ``park`` to bring the edge within 0.05 ps. 8 fF with 25 kOhm
   takes 700 ps.

Open items
----------

- The converter settles over about four periods after a large jump of the
  phase code. The ``codestep`` bench, with steps of 1 and 8 codes, has not
  been run with it.
- The mismatch runs vary transistor thresholds only. The load resistors of
  both pairs and the coupling capacitors enter them as perfectly matched.
- At ff the two converters and two delay buffers draw 1.51 mW.
