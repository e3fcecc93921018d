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
   This is still open.

Results
-------

The figures below are from the schematic. Delays run from the input crossing
at ``vdd/2`` to the output crossing, edges are 20 to 80 %, and the supply
current is that of one ``dcdb`` at 8 GHz. The bench drives four copies, one per
code, from inverter chains with 20 ps pulse edges behind 1 kOhm. Deck
``dcdb_steps.sp`` loads each output with 1.5 fF for the slicer pin, 2 fF for the
demux pin and 10 fF of wire. Deck ``dcdb_tb.sp`` loads it with a real slicer
and demux and the same wire.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``dcdb_steps.sp`` tt
     - ss
     - ff
   * - Mean step (ps)
     - 0.500
     - 0.559
     - 0.456
   * - Steps, rising edges (ps)
     - 0.506, 0.509, 0.505
     - 0.587, 0.573, 0.552
     - 0.443, 0.464, 0.478
   * - Steps, falling edges (ps)
     - 0.485, 0.493, 0.501
     - 0.558, 0.546, 0.539
     - 0.425, 0.451, 0.472
   * - Delay, code 0 to code 3, rising (ps)
     - 31.3 to 32.9
     - 45.1 to 46.8
     - 22.5 to 23.9
   * - Input edges, rise and fall (ps)
     - 10.7, 8.7
     - 18.4, 13.8
     - 6.5, 5.7
   * - Output edges, rise and fall (ps)
     - 10.3, 10.2
     - 17.7, 16.5
     - 6.1, 6.3
   * - High time less 62.5 ps, input (ps)
     - 0.46
     - -0.10
     - 0.70
   * - High time less 62.5 ps, output, code 0 (ps)
     - 0.61
     - 0.26
     - 0.54
   * - Supply current (uA)
     - 270
     - 279
     - 264

.. list-table::
   :header-rows: 1

   * - Figure
     - ``dcdb_tb.sp`` tt
     - ss
     - ff
   * - Mean step (ps)
     - 0.501
     - 0.560
     - no operating point
   * - Steps, rising edges (ps)
     - 0.508, 0.512, 0.506
     - 0.589, 0.574, 0.553
     - no operating point
   * - Steps, falling edges (ps)
     - 0.487, 0.494, 0.499
     - 0.559, 0.547, 0.539
     - no operating point
   * - Delay, code 0 to code 3, rising (ps)
     - 30.7 to 32.3
     - 43.7 to 45.4
     - no operating point
   * - Output edges at the slicer pin, rise and fall (ps)
     - 9.8, 9.5
     - 16.2, 14.9
     - no operating point
   * - High time less 62.5 ps, input (ps)
     - 0.46
     - -0.12
     - no operating point
   * - High time less 62.5 ps, ``outp`` and ``outn``, code 0 (ps)
     - 0.74, 0.74
     - 0.43, 0.50
     - no operating point
   * - Supply current (uA)
     - 258
     - 258
     - no operating point
The steps for ``outn`` equal those for ``outp`` to 1 fs. Because the paths are
identical, the rising edges of ``outp`` and ``outn`` stay half a period apart
to 1 fs with the lumped loads and to 0.04 ps with the real ones, so the high
time error above matters only for how long a slicer evaluates.
