Slicer-to-demux timing
======================

``benches/timing.py`` measures how much later, and how much earlier, the
slicer's decision could reach the first demux flip-flops before they take a
wrong bit. Signoff runs it at tt, ss and ff with its header and leaf netlists,
and at ``wire_scale`` 2 through the rows with ``at = {wire_scale = 2.0}``.
Outside signoff you run it as::

    python3 benches/timing.py --corner ss --set wire_scale=2

or as ``make timing CORNER=ss WIRE_SCALE=2``. Both write the decks, the leaf
netlists and one folder a run into ``build/run/timing-ss``. ``--set`` takes
any header parameter, ``temp`` and ``vdd`` included.

Circuit
-------

In the lane each slicer and its demux hang on one clock net from a ``dcdb``
output, with 10 fF of wire, and the slicer's ``q`` reaches the demux's ``d``
over 3 fF. The first stage of the demux is two flip-flops on ``d``: ``fa``
(``Xfa``) samples on the rising edge of ``c4`` and ``fb`` (``Xfb``) on the
rising edge of ``c4b``, the 1-fin complement output of the divider flip-flop.
``c4`` toggles after a falling edge of ``clk``, so each of them takes the bit
that the slicer decided on the rising edge half a period or more before.
D0 and E0 sit on the true outputs of the delay buffers and D1 and E1 on the
complements, whose drivers are the same (20 and 25 fins). Every pair is
therefore the same circuit on its own clock, and one bench covers the D0 and
the D1 kind.

The deck holds one slicer and one demux from the leaf netlists, each on a
clock net of its own. Each net is driven from its own pulse source through
1 kOhm and three inverters sized as the ``dcdb`` output stage (2/3, 5/6 and
20/25 fins), and carries 10 fF of wire. So that each driver sees the lane's
whole load, the slicer's net also drives ``benches/parts/demux_clock_load.sp``
and the demux's net a second slicer, which has input pins of its own so that
its kickback never reaches the slicer under test. ``q`` carries 3 fF, each
demux output 5 fF and 0.5 fF of logic input, and every wire load follows
``wire_scale``. The slicer, at trim code 0, is driven through 160 Ohm with
12 fF at each pin, at the CTLE common mode of the corner. ``park`` and
``div_rst`` come from register sources through 1 kOhm, and ``div_rst`` falls
10 ps before the demux clock starts. The trim bias line is a bench diode of 2
fins fed with 20 uA/``res_scale``. With no shift both nets are alike, and the
deck is the lane's circuit.

Method
------

The slicer's clock source, and its input with it, is delayed against the demux
clock by a shift. A positive shift brings the decision to ``d`` later, as a
slower slicer would. A negative one brings the next decision earlier, as a
faster slicer would. The setup time left is the largest positive shift at
which every capture is still right, and the hold time left the largest
negative one.

Setup is searched with 1 mV at the slicer input and hold with 210 mV. A bit at
the mask's half height of 13 mV reaches the latch with as little as the mask's
3 mV share for sensitivity and kickback, once the residual and the noise have
taken their shares, so 1 mV gives a slower decision than the mask allows for.
It is also the input of the slicer's own clock-to-q figure
(``doc/notes/slicer.rst``). The fastest decision, which eats into hold, comes
with the largest input, the CTLE's peak output of about 210 mV
(``doc/notes/ctle.rst``).

The decisions repeat 0, 1, 1, 0. ``fa`` takes the odd decisions and ``fb`` the
even ones, so ``d`` changes before every capture of ``fa`` and after every
capture of ``fb``, and each flip-flop takes a 1 and then a 0. ``fa`` samples
earlier and limits setup, ``fb`` samples later and limits hold, and both are
checked for a rising and a falling ``q``. Data that toggles every period
gives each flip-flop one bit value only. A setup run ends when ``fa`` has
made two captures, and a hold run when ``fb`` has. Every capture in the run
is judged, whichever flip-flop makes it.

The bit that a capture must hold is the decision of the last demux clock edge
at least half a period before its sampling edge. The flip-flop's output is
read 70 ps after its clock crosses ``vdd/2``, and a level between 30 and 70 %
of ``vdd`` then counts as wrong, so a capture that resolves late is a
failure. If the divider starts a period late, the run is made once more one
period longer.

Each search runs the zero shift first, which must capture right, and then
five bisection steps, between 0 and 80 ps for setup and between 0 and 64 ps
for hold. The far end is run only when no step came out wrong, and must then
capture wrong. The resolution is 2.5 ps for setup and 2 ps for hold, and the
printed figure is the largest shift found right, so it lies at most one
resolution below the edge. The bench exits non-zero when a run fails, when
the zero shift captures wrong or when an edge lies outside its search.

The solver step is limited to 2 ps, with points printed every 0.5 ps. On an
earlier version of the deck at ss, whose second slicer shared the input pins,
runs at shifts of 61 and 62 ps (1 mV) and -28 and -29 ps (210 mV) gave the
same captures as with a 0.5 ps limit, and clock-to-q moved by 0.3 ps, for
40 % of the CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``setup_left_ps``
     - largest shift of the slicer clock later at which every capture is right, 1 mV
   * - ``hold_left_ps``
     - largest shift of the slicer clock earlier at which every capture is right, 210 mV
   * - ``setup_resolution_ps``, ``hold_resolution_ps``
     - bisection step at the end of each search
   * - ``clock_to_q_ps``
     - slowest delay from ``clk`` to ``q``, both at ``vdd/2``, over the decisions that move ``q``, 1 mV, no shift
   * - ``clock_to_q_fast_ps``
     - the same at 210 mV
   * - ``fa_clock_ps``, ``fb_clock_ps``
     - from the demux clock edge whose bit the flip-flop takes to its ``c4`` or ``c4b`` edge, no shift
   * - ``cpu_s``
     - CPU time of the bench and its ngspice runs

Figures
-------

All figures are from the schematic, one bench run a column, each made with
``python3 benches/timing.py --corner CORNER`` and ``--set wire_scale=2`` for
the doubled wire loads. In every run ``fa`` failed first on setup and ``fb``
first on hold. The edge lies between the figure and the figure plus one
resolution. CPU time was measured on a shared, loaded machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, ``wire_scale`` 2
     - ss, ``wire_scale`` 2
     - ff, ``wire_scale`` 2
   * - Setup time left (ps)
     - 62.5
     - 60.0
     - 62.5
     - 60.0
     - 52.5
     - 62.5
   * - Hold time left (ps)
     - 38.0
     - 28.0
     - 44.0
     - 36.0
     - 22.0
     - 44.0
   * - Clock-to-q, 1 mV (ps)
     - 41.6
     - 59.8
     - 30.3
     - 50.1
     - 76.7
     - 35.1
   * - Clock-to-q, 210 mV (ps)
     - 33.7
     - 47.6
     - 24.5
     - 41.7
     - 61.1
     - 29.1
   * - ``c4`` after the demux clock (ps)
     - 102.1
     - 117.5
     - 91.9
     - 110.1
     - 132.8
     - 96.5
   * - ``c4b`` after the demux clock (ps)
     - 113.6
     - 134.3
     - 100.2
     - 123.6
     - 150.4
     - 105.9
   * - CPU (s)
     - 236
     - 179
     - 194
     - 229
     - 161
     - 181

The setup time left is within 4 ps of the ``c4`` delay less clock-to-q in
every run, so the flip-flop's own setup time is close to zero. Clock-to-q at
1 mV matches ``slicer_dynamic.sp`` (41.8, 60.3 and 30.4 ps) to 0.6 ps. At ss with doubled wire loads the slicer's clock-to-q grows by 17 ps,
but ``c4`` arrives 15 ps later as well, so 52.5 ps of setup time is left.

Crossed corners
---------------

These runs are outside CI, one bench run each, with the corner's header and
the values given replacing its own.

.. list-table::
   :header-rows: 1

   * - Corner and values
     - Setup left (ps)
     - Hold left (ps)
     - Clock-to-q, 1 / 210 mV (ps)
     - ``c4`` / ``c4b`` (ps)
     - CPU (s)
   * - ss, ``temp=-40``
     - 62.5
     - 34.0
     - 50.3 / 41.1
     - 111.4 / 125.3
     - 225
   * - ff, ``vdd=0.665``, ``temp=125``
     - 62.5
     - 38.0
     - 39.4 / 30.8
     - 99.5 / 110.5
     - 161
   * - ff, ``res_scale=1.2``, ``cap_scale=1.2``
     - 62.5
     - 44.0
     - 32.6 / 26.9
     - 94.2 / 103.1
     - 226
   * - ss, ``res_scale=0.8``, ``cap_scale=0.8``
     - 62.5
     - 30.0
     - 54.6 / 43.0
     - 113.1 / 128.7
     - 138

Each was run as ``python3 benches/timing.py --corner ss --set temp=-40``, with
the corner and ``--set`` values of its row. Every crossed corner leaves at
least 62.5 ps of setup time and 30 ps of hold time, more than ss does at
``wire_scale`` 1. The least time left in any run is at ss with doubled wire
loads, 52.5 ps of setup and 22 ps of hold.

Bench failures
--------------

No operating point at ff
   With the bias block on the trim line, the first deck stopped at ff with
   "timestep too small" at ``ibias``, and with a bench diode in its place at
   ``nb_trim``, after gmin and source stepping failed. The demux flip-flops
   are bistable with the clock low, which ``doc/notes/demux.rst`` gives as
   the cause of the same failure in its own benches.
   1 GOhm from every node to ground (``.option rshunt=1e9``, as in
   ``benches/ctle.py``) gives one, and draws under 1 nA a node.

One bit value a flip-flop
   The first version toggled the data every period, so ``fa`` took only 0s
   and ``fb`` only 1s. With the release moved one period earlier, each took
   the other value, and at tt the setup edge moved from between 63 and
   64.5 ps to beyond 64.5 ps. At tt a falling ``q`` is the harder case for
   ``fa``, and a bench that saw one value only could have missed it at
   another corner. The decisions now repeat 0, 1, 1, 0, and each judged
   flip-flop takes both values.
