Delay buffer
============

``dcdb`` divides each 1.95 ps interpolator level into four codes of 0.49 ps
(125 ps / 256). Each of its two paths, ``inp`` to ``outp`` and ``inn`` to
``outn``, has two current-starved inverters and then a pre-driver and a driver,
so the path does not invert. Both halves of every starved inverter are starved,
and a rising output edge passes the n half of the first stage and the p half of
the second, while a falling edge passes the other two. Each edge therefore sees
one n half and one p half, and both edges move by nearly the same step.

Every starved half has a base leg that is always on and three switched legs,
each a mirror device in series with a switch. The n legs mirror ``nb_dl`` at
10 uA a fin. A 2-fin mirror on ``nb_dl`` feeds a 2-fin p diode, which gives
``pb_dl`` for the p legs at the same 10 uA a fin. A high ``dl[k]`` turns leg k on
in every half, and the logic turns on ``3 - code[1:0]`` legs, filling from
``dl0``. Code 0 runs all legs and is the earliest, and code 3 runs the base legs
only and is the latest.

The delay goes as the inverse of the starving current, so a leg switched off at
a high current moves the edge less than one switched off near the base current.
The legs grow from ``dl0`` to ``dl2`` to keep the three steps equal:

.. list-table::
   :header-rows: 1

   * - Half
     - Base fins
     - ``dl0`` fins
     - ``dl1`` fins
     - ``dl2`` fins
   * - first stage, n
     - 13
     - 1
     - 1
     - 2
   * - first stage, p
     - 12
     - 1
     - 1
     - 2
   * - second stage, n and p
     - 12
     - 1
     - 2
     - 3

One leg fin in both stages moves an edge by about 0.25 ps, so the leg sizes
alone cannot trim the step finer than half a step. The extra base fin in the
first n half trims the rising step down to the falling one, and the 5-fin n and
4-fin p input devices set the drain capacitance of the starved nodes, which
scales every step.

Each driver (20 n and 25 p fins behind a 5 n, 6 p pre-driver) drives the clock
pins of one slicer and one demux and 10 fF of wire. A 1-fin cross-coupled pair
between the two pre-driver outputs holds the outputs together.

Park
----

While ``park`` is high the buffer holds both clock outputs at ``vss``, so every
slicer it drives rests in precharge, and no node is left between off devices
that lead to opposite rails, whether or not ``pd`` has turned the legs off.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - While ``park`` is high
   * - rail clamps, one on each of the eight starved rails
     - 1 each
     - n rails at ``vss`` and p rails at ``vdd``, so each starved stage is a
       plain inverter and every leg and switch node sits at its rail
   * - footer under both pre-drivers and the cross-coupled pair
     - 40
     - off, so neither pre-driver can pull its output low
   * - pull-ups on the pre-driver outputs
     - 1 each
     - ``cp`` and ``cn`` at ``vdd``, so ``outp`` and ``outn`` at ``vss``
   * - ``park`` inverter
     - 2 n, 2 p
     - drives the footer, the pull-ups and the p clamps

The clamps sit in parallel with the legs and agree with them, and the pull-ups
pull against nothing once the footer is off, so no device fights another in
either state. The bias lines are never switched, so nothing has to settle after
release. With ``park`` released 30 ps into the transient, the figures 600 ps
later equal those of a buffer whose ``park`` was always low to within 0.002 ps
(``dcdb_steps.sp`` at ss). Parked with the bias on, the outputs sit 1.2 uV
above ``vss`` at tt, 57 uV at ss and 23 nV at ff.

The footer is the only park device in the clock path. It adds 0.9 ps to the
rising output edge and 0.2 ps to the falling one at tt, so the outputs are high
0.7 ps less than before. The rail clamps add 1 fin of drain to rails of about
20 fins and change the mean step by less than 1 %.

Design failures
---------------

Title lines parsed as devices
   A block file or a deck whose first line is plain text fails, because the
   runner puts the corner header first and the first line of every later file
   is read as a netlist line (``Delay buffer ...`` became a diode). Begin the
   title line of the block and of its benches with ``*``.

Equal legs gave unequal steps
   With three 1-fin legs on a 12-fin base the steps were 0.28, 0.34 and
   0.42 ps (mean 0.35 ps), smallest where the current is highest. The legs were
   made unequal as in the table above and the input devices were enlarged from
   4 to 5 n fins, which raised the mean to 0.50 ps and brought the steps within
   0.03 ps of each other.

A larger base lost the starving
   Doubling the base to 24 fins with 3, 4 and 6-fin legs, to get a finer leg
   step, gave only 0.17 ps a code. At that current the input edge, and not the
   starving current, sets the delay. The base stays at 12 fins and is trimmed by
   one fin in one half instead.

Slow and lopsided output edges
   An 8-fin driver behind a 3-fin pre-driver gave edges of 27 ps rising and
   22 ps falling (20 to 80 %) and a rising delay 2.5 ps longer than the falling
   one, so the outputs were high for 2.1 ps less than half a period. The driver
   was raised to 16 n and 20 p fins with a 5 n, 6 p pre-driver, giving 12 ps
   edges at tt. A 17th n fin moved the high time by 0.5 ps and left 0.9 ps of
   error at ss, so the n to p ratio stays at 4 to 5.

Slow edges at ss
   With the real slicer and demux, the 16 n, 20 p driver gave 18.0 ps rising and
   16.6 ps falling edges at ss. The driver was raised to 20 n and 25 p fins,
   which gives 10 ps at tt and moves the steps by less than 0.01 ps.

Strong cross-coupling
   A 3-fin cross-coupled pair raised every step by 5 % and added 0.4 ps of
   duty-cycle error at tt and 0.6 ps at ss, because it fights the pre-drivers.
   The pair is 1 fin.

Real clock loads would not find an operating point
   With the slicer and demux in the bench, the tt operating point failed
   (timestep too small) after the slicer changed. The bench sets
   ``.option rshunt=1e12`` as the slicer bench does. This fixed tt and ss, but
   the ff operating point still fails with the real loads (gmin and source
   stepping both fail), so the ff figures come from ``dcdb_steps.sp`` only.
   With ``park`` every load's clock sits at ``vss`` at the operating point, and
   the tt operating point failed again while the demux resets were tied low.
   The bench now holds the demux dividers in reset at the operating point and
   releases them at 200 ps, as the lane does, which fixed tt and ss. The ff
   operating point still fails, for the demux as in the lane notes.

Park by switching the p legs off
   The first park pulled ``pb_dl`` to ``vdd`` and held the four starved outputs
   low with 1-fin clamps, so no clamp fought a leg. After release the 20 fF on
   ``pb_dl`` had to discharge through the 20 uA mirror, and 350 ps later the
   mean step was still 0.69 ps at tt (0.49 ps settled). Splitting the leg gates
   from ``pb_dl`` with a transmission gate cut the recovery to about 0.5 ns at
   ss, but with the p legs off every p rail and leg node sat between two off
   devices, and ``dcdb_steps.sp`` found no operating point at ff at codes 2 and
   3, where the switched legs are off too. The legs now stay biased and the
   rails are clamped instead.

Footer per pre-driver
   A 10-fin footer under each pre-driver added 3.0 ps to the rising output edge
   at tt and 4.1 ps at ss and cut the high time by 2.6 and 3.6 ps. One 40-fin
   footer shared by both pre-drivers, which pull down half a period apart, costs
   0.9 ps and 1.2 ps. A 6-fin pre-driver n behind it brought the rising edge back
   but left the outputs high 1.1 ps over half a period at tt, so the pre-driver
   stays at 5 fins.

Results
-------

The figures below are from the schematic. Delays run from the input crossing
at ``vdd/2`` to the output crossing, edges are 20 to 80 %, and the supply
current is that of one ``dcdb`` at 8 GHz. The bench drives four copies, one per
code, from inverter chains with 20 ps pulse edges behind 1 kOhm. Deck
``dcdb_steps.sp`` loads each output with 1.5 fF for the slicer pin, 2 fF for the
demux pin and 10 fF of wire. Deck ``dcdb_tb.sp`` loads it with a real slicer
and demux and the same wire. Both decks take their operating point parked,
release ``park`` from 10 to 30 ps through 1 kOhm and measure from 625 ps, and
``dcdb_tb.sp`` also holds the demux dividers in reset until 200 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``dcdb_steps.sp`` tt
     - ss
     - ff
   * - Mean step (ps)
     - 0.496
     - 0.555
     - 0.451
   * - Steps, rising edges (ps)
     - 0.503, 0.507, 0.502
     - 0.587, 0.572, 0.548
     - 0.441, 0.461, 0.471
   * - Steps, falling edges (ps)
     - 0.479, 0.488, 0.496
     - 0.552, 0.540, 0.533
     - 0.421, 0.445, 0.465
   * - Delay, code 0 to code 3, rising (ps)
     - 32.2 to 33.7
     - 46.3 to 48.0
     - 23.1 to 24.5
   * - Input edges, rise and fall (ps)
     - 10.7, 8.7
     - 18.4, 13.8
     - 6.5, 5.7
   * - Output edges, rise and fall (ps)
     - 10.5, 10.2
     - 18.0, 16.6
     - 6.3, 6.4
   * - High time less 62.5 ps, input (ps)
     - 0.46
     - -0.10
     - 0.70
   * - High time less 62.5 ps, output, code 0 (ps)
     - -0.11
     - -0.75
     - -0.01
   * - Supply current (uA)
     - 270
     - 280
     - 265

.. list-table::
   :header-rows: 1

   * - Figure
     - ``dcdb_tb.sp`` tt
     - ss
     - ff
   * - Mean step (ps)
     - 0.497
     - 0.556
     - no operating point
   * - Steps, rising edges (ps)
     - 0.507, 0.510, 0.501
     - 0.588, 0.573, 0.549
     - no operating point
   * - Steps, falling edges (ps)
     - 0.482, 0.489, 0.493
     - 0.553, 0.541, 0.533
     - no operating point
   * - Delay, code 0 to code 3, rising (ps)
     - 31.7 to 33.2
     - 45.0 to 46.7
     - no operating point
   * - Output edges at the slicer pin, rise and fall (ps)
     - 10.2, 9.7
     - 16.8, 15.1
     - no operating point
   * - High time less 62.5 ps, input (ps)
     - 0.45
     - -0.12
     - no operating point
   * - High time less 62.5 ps, ``outp`` and ``outn``, code 0 (ps)
     - 0.07, 0.07
     - -0.53, -0.52
     - no operating point
   * - Supply current (uA)
     - 263
     - 262
     - no operating point

Against the same decks without ``park`` on this machine, the rising delay grew
by 0.86 ps at tt and 1.20 ps at ss, the falling delay by 0.15 and 0.20 ps, and
the mean step fell by 0.004 ps at both corners.

The steps for ``outn`` equal those for ``outp`` to 1 fs. Because the paths are
identical, the rising edges of ``outp`` and ``outn`` stay half a period apart
to 1 fs with the lumped loads and to 0.04 ps with the real ones, so the high
time error above matters only for how long a slicer evaluates.
