Logic flow
==========

The lane logic (``rtl/``, top ``rx_logic``) goes through the kit's stock
OpenROAD flow for ASAP7 (OpenROAD-flow-scripts under ``$FLOW_HOME``):
synthesis in Yosys with ``read_slang``, floorplan, placement, clock tree,
global and detailed routing, fill and extraction. The routed layout is then
timed at the slow and fast corners with a 5 % derate, one corner in each
OpenSTA session. The flow's files are in ``flow/``:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/config.mk``
     - the flow's design configuration
   * - ``flow/rx_logic.sdc``
     - clocks, port delays, exceptions and derates, in ps and fF
   * - ``flow/Makefile``
     - targets ``routed``, ``timing``, ``gds`` around the stock flow
   * - ``flow/timing.tcl``
     - the timing of the routed layout at one corner
   * - ``flow/cts_pre.tcl``
     - the hook before the clock tree (see the design failures below)
   * - ``flow/layout_image.py``
     - ``doc/img/flow_layout.png`` from the flow's GDS

Running it
----------

You run the flow and read its figures with::

    make flow

which runs ``python3 benches/flow.py --run build/flow``. Under signoff the
same script is the command bench ``flow`` (``signoff sim
signoff/imphase.toml flow --corner tt``). The script empties its work folder,
runs ``make -f flow/Makefile routed`` and ``timing`` with six threads, and
prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``violations``
     - violations left by the detailed router plus antenna violations
   * - ``setup_slack_ns``
     - worst setup slack over the slow and fast corners, 5 % derate
   * - ``hold_slack_ns``
     - worst hold slack over both corners, 5 % derate
   * - ``cpu_s``
     - CPU seconds of the flow and the script

The router's count is read from its log and checked against the entries of
its DRC report. The slacks are read from ``timing_slow.rpt`` and
``timing_fast.rpt`` in the flow's report folder. A missing report, a line that
cannot be read, a count that disagrees with its slack or a step that stops
ends the bench with a non-zero exit (``imphase/flow.py``, tested in
``tests/test_flow.py``).

``make flow-image`` streams the GDS of the last ``make flow`` and draws
``doc/img/flow_layout.png`` with KLayout.

Configuration
-------------

Synthesis maps to the slow corner (``CORNER = WC``), and the flow repairs
timing at both corners (``CORNERS = slow fast`` with the kit's WC and BC NLDM
lists), with 10 ps of setup and hold margin. The cells are the kit's SLVT
cells and the adders are left to ABC, because with RVT cells and adders mapped
to ripple chains of full adders the logic missed 1 GHz at ss by about 700 ps
(see below). The core is placed at 40 % utilisation and a placement density of
0.6, and timing-driven global placement is off. Only the inputs are buffered,
and the flow does not clone clock inverters (see the design failures below).

The routed layout is timed by ``flow/timing.tcl``, which loads one corner's
Liberty alone (the kit's WC list for slow and BC list for fast), the final
database and its extracted SPEF, and the SDC. Each corner's report holds the
worst slacks, the counts of failing endpoints, the worst paths and the paths
of the edge word.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Period, waveform (ps)
   * - ``clk_ctl``
     - port
     - 1000
   * - ``ck2g_d``
     - port
     - 500
   * - ``ck2g_e``
     - port
     - 500, rising at 406.25
   * - ``rclk``
     - the inverter behind the toggle flip-flop of ``deser``, ``ck2g_d`` divided by 2
     - 1000
   * - ``rclk_pin``
     - the ``rclk`` port, the same clock forwarded with the word (routed
       timing only)
     - 1000

``ck2g_e`` rises 406.25 ps after ``ck2g_d`` because the E0 divider leaves reset
3.25 periods of the 8 GHz clock after D0's, so the edge word moves from
``ck2g_e`` to ``ck2g_d`` within 93.75 ps. 10 ps of uncertainty on that
transfer covers the spacing error of the two phase paths and the two
dividers' own delays.

The demux outputs settle 31 to 77 ps after their own ``ck2g`` rises (demux
bench, ff to ss), so ``dq`` has input delays of 30 ps (min) and 80 ps (max)
against ``ck2g_d`` and ``eq`` the same against ``ck2g_e``. At ss ``eq0`` to
``eq3`` change only 16.4 ps before ``ck2g_d`` rises, which is why the logic
captures ``eq`` on ``ck2g_e``. With the delays stated against ``ck2g_e`` the
routed logic is timed against that arrival, so a capture of ``eq`` on
``ck2g_d`` would show as a setup failure of about the same size. The hold
checks of both words are against the 30 ps minimum, after the clock tree's
own delay.

Other ports:

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Delay (ps), min and max
     - Reason
   * - register bus in, ``reg_rdata``, ``locked``, ``cal_fail``, ``idle``
     - ``clk_ctl``
     - 0, 500
     - half a period on either side
   * - ``pd``, ``park``, ``div_rst``, ``cal``, the trims
     - ``clk_ctl``
     - 0, 500
     - settled within half a period
   * - sign, thermometer and delay pins of both paths
     - ``rclk``
     - 0, 500
     - settled within half an ``rclk`` period of the ``ck2g_d`` edge on
       which ``rclk`` rises, since the loop delay of 4 to 5 cycles leaves
       no more
   * - ``word``
     - ``rclk_pin`` (``rclk`` inside the flow)
     - 0, 500
     - timed from the ``rclk`` pin that goes with it
   * - ``rst_n``, ``lane_en``, ``idle_req``
     - none
     - false path
     - each enters a two-flop synchroniser

Every input has a 25 ps edge and every output a 5 fF load. The crossings
between ``clk_ctl`` and the recovered clocks (both ways for ``rclk``, into
``ck2g_d`` and ``ck2g_e`` for the two resets) have no hold check and a
maximum delay of one period of the capturing clock, without clock latency, so
a Gray count stays a Gray count across. The pair register loads only on the
``ck2g_d`` edge where ``rclk`` falls, so its hold check against ``rclk`` is
moved by one ``ck2g_d`` period (``set_multicycle_path -hold 1 -start``).

Figures
-------

The figures below are from the routed logic of the stock flow (extracted
parasitics of the final layout), made by ``python3 benches/flow.py`` with the
configuration and SDC of this note on a shared machine, two threads. The
first run stopped at its own timing step, and the timing step and the report
reading were then run again on the same routed layout
(``make -f flow/Makefile FLOW_WORK=... timing``). A whole run of the bench
on the logic with its later change to the lock detector (traffic after lock,
``doc/logic.rst``) went from synthesis to the read reports with no step
repeated and gave the same violations and slacks, in 3,245 CPU s and 31
minutes of wall time on two threads. The same run on six threads routed the
same layout (1,601, 153, 82 and then 0 violations after the detailed router's
passes) with the same slacks, in 3,995 CPU s and 22.5 minutes on a loaded
machine, so the bench now runs six. In the clean-clone CI run at commit
e82cb49, on two threads, bench ``flow`` gave the same figures in 3,803 CPU s
and took 46 minutes, started 35 minutes into the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ps)
     - 10.9 (``eq_e`` to ``eq_d``, the edge word's transfer)
     - 45.4
   * - Worst hold slack (ps)
     - 10.5 (``eq`` pins to ``eq_e``)
     - 11.5
   * - Failing endpoints, setup and hold
     - 0, 0
     - 0, 0

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``violations`` (router and antenna)
     - 0 (0 and 0)
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - 0.0109, 0.0105
   * - Cells placed, after the flow's buffers
     - 6,866
   * - Global route wire length
     - 30,588 um
   * - CPU, whole flow
     - about 3,600 s, of which detailed routing 2,590 s
   * - Wall time
     - 34 minutes

The tightest setup path is the transfer of the edge word from ``ck2g_e`` to
``ck2g_d``: 93.75 ps less the 10 ps uncertainty, against the ``eq_e``
flip-flop's clock-to-output (48 ps at slow), one inverter and the ``eq_d``
setup time (18.5 ps). Both trees delay their clock by about 40 ps, ``ck2g_d``
by 4 ps more. The tightest hold check is ``eq`` into ``eq_e`` against the
30 ps minimum input delay.

The flow does not fit the plan's 900 CPU s for bench ``flow``. Detailed
routing leaves 1,601 violations after its first pass (end-of-line keep-out,
rechecks, shorts and spacing, mostly on M2 and M3), although global routing
uses only 11 % of the resources, and needs 22 minutes on two threads to reach
zero. A run at 25 % core utilisation and a placement density of 0.45 still
left 1,465 violations after the first pass, in 16 CPU minutes, so more room
alone does not bring the flow within its budget.

``doc/img/flow_layout.png`` shows the routing layers M2 to M7 of that layout,
drawn by ``flow/layout_image.py`` (``make flow-image``).

The fault ``tests/faults/flow_late_derate.patch`` writes the late derate as
1.5. With it, the timing step on the same routed layout gives a setup slack of
-33.5 ps at slow (the register read, and -31.0 ps on the edge word's transfer)
and hold slacks of -10.0 and -15.0 ps. A whole flow run with the fault
applied has not been made, and the fault is not in the configuration, because
it would rerun the whole flow after the other benches, which the CI's 90
minutes cannot hold.

Design failures
---------------

Generated clock on the divider's own output
   ``rclk`` was first created on the output pin of the toggle flip-flop, and
   the clock tree builder stopped on a segmentation fault. It is now created
   on the inverter behind the flip-flop, found in the SDC as the first cell
   other than a buffer on the way back from an ``rclk`` register's clock pin.

Cloning of clock inverters
   The flow clones the inverters of a clock tree next to their loads before it
   builds the tree. Cloning the inverter that carries ``rclk`` deleted the pin
   on which the clock is defined, and the tree builder again stopped on a
   segmentation fault. ``flow/cts_pre.tcl`` replaces that step with one that
   does nothing.

Clock ports with a transition and derates
   With a driving cell or an input transition on the clock ports while the
   derates were set, the tree builder stopped on a segmentation fault in its
   characterisation. The clock ports' 25 ps edge is therefore set only where
   the routed logic is timed (``::clock_tree_built``), and the flow itself
   sees ideal edges at those ports. Timing-driven global placement stopped on
   an assertion in the resizer's slack search in one of these runs, and it is
   off.

``rclk`` used as data
   The pair register's load enable was ``rclk`` itself, so the ``rclk`` net
   fed logic as well as clock pins. After the clock tree the repair reported
   setup misses of about 700 ps on ``pair_data`` and ``pair_edge`` and then
   stopped on an assertion in OpenSTA's required-time search. The enable is now
   a toggle flip-flop of its own beside ``rclk`` with the opposite reset value,
   so it always equals the inverse of ``rclk`` (``pair_load_n`` in
   ``rtl/deser.sv``), and the ``rclk`` net drives clock pins and the port
   alone. The logic's function is unchanged.

Buffer at the ``rclk`` port
   The flow buffers every port before placement. With a buffer at the ``rclk``
   output, the tree builder skipped the whole ``rclk`` net ("already has clock
   buffer"), so one inverter drove 390 clock pins with a 2.7 ns edge, and the
   hold repair inserted 959 buffers and still missed by 800 ps. Only the inputs
   are buffered now (``BUFFER_PORTS_ARGS = -inputs``). Every output comes
   from a flip-flop.

Second clock on the ``rclk`` net
   With the outputs unbuffered, the forwarded clock ``rclk_pin`` sat on the
   same net as ``rclk``, and the tree builder stopped with CTS-0114 (a clock
   that overlaps a previous clock). ``rclk_pin`` is now created only where the
   routed logic is timed, and the flow times the word against ``rclk``.

1 GHz missed at ss
   With the kit's RVT cells and adders mapped to chains of full adders, the
   placed logic missed setup at ss by 708 ps before any repair: the loop
   filter's frequency update (gear select, integral step, 18-bit sum and
   saturation) took 1,682 ps and the register read 1,669 ps. The flow's repair
   moved the worst slack by less than 20 ps. With SLVT cells and the adders
   left to ABC, the same placement stage gave +134 ps on ``clk_ctl`` and
   +305 ps on ``rclk`` with ideal clocks.
