Logic flow
==========

The lane logic (``rtl/``, top ``rx_logic``) goes through the kit's stock
OpenROAD flow for ASAP7 (OpenROAD-flow-scripts under ``$FLOW_HOME``):
synthesis in Yosys with ``read_slang``, floorplan, placement, clock tree,
global and detailed routing, fill and extraction. The routed layout is then
timed at the slow and fast corners with a 5 % derate, one corner in each
OpenSTA session, and each session reports the derate that OpenSTA actually
applied. The flow's files are in ``flow/``:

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
   * - ``flow/fastroute.tcl``
     - the global router's layer adjustments and routing layers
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
signoff/imphase.toml flow --corner tt``), which keeps its logs in signoff's
run folder and routes in ``build/flow/work``. The layout fault needs the
routed layout there, because a fault's copy of the project leaves out
signoff's own run folder. The script empties its work folder, runs ``make -f
flow/Makefile routed`` and ``timing`` with two threads, and prints these
figures:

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
   * - ``derate_pct``
     - smallest derate that the timing applied, over both corners
   * - ``first_pass_violations``
     - violations left by the detailed router's first pass
   * - ``route_cpu_s``
     - CPU seconds of global and detailed routing, from their logs
   * - ``cpu_s``
     - CPU seconds of the script and every process it waited for

The router's count is read from its log and checked against the entries of
its DRC report. The slacks are read from ``timing_slow.rpt`` and
``timing_fast.rpt`` in the flow's report folder. A missing report, a line that
cannot be read, a count that disagrees with its slack or a step that stops
ends the bench with a non-zero exit (``imphase/flow.py``, tested in
``tests/test_flow.py``).

``make flow-retime`` times the routed layout in ``build/flow/work`` again at
both corners with the present constraints, without routing. It fails when the
applied derate is under 5 % or a slack is negative. ``make flow-image``
streams the GDS of the last ``make flow`` and draws ``doc/img/flow_layout.png``
with KLayout.

Configuration
-------------

Synthesis maps to the slow corner (``CORNER = WC``), and the flow repairs
timing at both corners (``CORNERS = slow fast`` with the kit's WC and BC NLDM
lists), with 10 ps of setup and hold margin. The cells are the kit's SLVT
cells and the adders are left to ABC, because with RVT cells and adders mapped
to ripple chains of full adders the logic missed 1 GHz at ss by about 700 ps
(see below). The core is placed at 40 % utilisation and a placement density of
0.6, every cell with one site of room on either side, and timing-driven global
placement is off. Only the inputs are buffered,
and the flow does not clone clock inverters (see the design failures below).
The global router derates M2 by 60 % and M3 by 50 %, against the kit's 25 % on
every layer, which it keeps for M4 to M7, so that global routes leave room on
the flip-flops' pin layers (``flow/fastroute.tcl``).

The routed layout is timed by ``flow/timing.tcl``, which loads one corner's
Liberty alone (the kit's WC list for slow and BC list for fast), the final
database and its extracted SPEF, and the SDC. Each corner's report holds the
worst slacks, the counts of failing endpoints, the worst paths and the paths
of the edge word.

The 5 % derate is read back, not taken from the SDC. After ``read_sdc`` the
script writes the constraints as OpenSTA holds them (``write_sdc`` to
``timing_slow.sdc`` or ``timing_fast.sdc`` in the report folder) and copies
their ``set_timing_derate`` lines into the report. The bench takes each late
factor as late - 1 and each early factor as 1 - early, over every cell and net
delay of data and clock paths, rising and falling, and ``derate_pct`` is the
smallest. A delay that no line covers, or a line that cannot be read, stops
the bench, so a dropped derate never reads as zero. A derate on named cells
counts too, and a ``-cell_check`` derate is not a delay and is left out.
Row ``flow_derate`` holds ``derate_pct`` at 5 % or more.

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
against ``ck2g_d`` and ``eq0`` to ``eq3`` the same against ``ck2g_e``. E1's
``ck2g`` rises 187.5 ps after ``ck2g_e``, and ``eq4`` to ``eq7`` change 208 to
229 ps after ``ck2g_e`` (launch run of the model's parameters, ff to ss), so
they have input delays of 150 ps (min) and 300 ps (max) against ``ck2g_e``.
At ss ``eq0`` to ``eq3`` change only 16.4 ps before ``ck2g_d`` rises, which
is why the logic captures ``eq`` on ``ck2g_e``. With the delays stated
against ``ck2g_e`` the routed logic is timed against that arrival, so a
capture of ``eq`` on ``ck2g_d`` would show as a setup failure of about the
same size. The hold checks are against the minimum delays, after the clock
tree's own delay.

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
parasitics of the final layout), made by ``signoff sim signoff/imphase.toml
flow --corner tt`` on a shared machine, two threads, with the RTL, constraints
and flow configuration of commit 78508c1 (run 2 in the table of the next
section).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack (ps)
     - 20.3 (``eq_e`` to ``eq_d``, the edge word's transfer)
     - 48.8 (the same path)
   * - Worst hold slack (ps)
     - 12.4 (``dq`` pins to ``dq_cap``)
     - 10.0 (register bus into the register block)
   * - Failing endpoints, setup and hold
     - 0, 0
     - 0, 0
   * - Derate applied, early and late
     - 0.95, 1.05
     - 0.95, 1.05

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``violations`` (router and antenna)
     - 0 (0 and 0)
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - 0.0203, 0.0100
   * - ``derate_pct``
     - 5.00
   * - Cells placed, without taps and fill
     - 6,432
   * - Global route wire length
     - 33,090 um
   * - ``first_pass_violations``
     - 1,105
   * - ``route_cpu_s`` (global 122 s, detailed 1,748 s)
     - 1,870
   * - ``cpu_s``
     - 2,298
   * - Wall time
     - 22 minutes

The tightest setup path is the transfer of the edge word from ``ck2g_e`` to
``ck2g_d``: 93.75 ps less the 10 ps uncertainty, against the ``eq_e``
flip-flop's clock-to-output (61 ps at slow) and the ``eq_d`` setup time
(8.5 ps). The ``ck2g_e`` tree delays its clock by 39 ps and the ``ck2g_d``
tree by 45 ps. Both flip-flops now carry no reset, so they are the kit's
``DFFHQx4`` with a true output, and the inverter behind the ``DFFASRHQNx1``
output of the earlier layout is gone.

The clean-clone CI run at commit e413875, with ``eq4`` to ``eq7`` given input
delays of 150 to 300 ps against ``ck2g_e``, routed the logic with 0
violations (1,386 after the detailed router's first pass, 881 CPU s of
routing, ``cpu_s`` 1,098 on another machine than the table's). Its worst
setup slack is 19.2 ps at slow and 47.3 ps at fast, both on the same
``eq_e`` to ``eq_d`` transfer, and its worst hold slack 10.3 ps at slow and
9.5 ps at fast, both from the ``dq7`` pin into ``dq_cap``.

Routing cost
------------

Bench ``flow`` has a budget of 1,800 CPU s, because it starts first in a
sign-off run and shares the eight cores with seven simulations. Detailed
routing is most of its cost. Its first two passes each route the whole logic
again, 640 to 770 CPU s apiece, and the later passes only repair. The
first pass left 1,601 violations in the earlier layout (end-of-line keep-out,
rechecks, shorts and spacing, mostly on M2 and M3) where 949 flip-flops with
asynchronous set and reset (``DFFASRHQNx1``) and a tie cell for each crowded
the pins. Three changes were made:

- Only the flip-flops whose value must be known while ``rclk`` stands keep
  their asynchronous reset (``doc/logic.rst``). The others are the kit's
  plain ``DFFHQx4`` and need no tie cell.
- ``flow/fastroute.tcl`` derates M2 by 60 % and M3 by 50 % in global routing,
  and M4 to M7 by the kit's 25 %.
- Every cell is placed with one site of room on either side, which cut the pin
  access of global and detailed routing from 472 to 76 CPU s.

The bench also runs two threads instead of six. The runs compared are:

.. list-table::
   :header-rows: 1

   * - Figure
     - before
     - run 1
     - run 2
     - run 3
   * - Flip-flops with asynchronous reset
     - 949
     - 669
     - 669
     - 669
   * - Flip-flops without reset
     - 0
     - 280
     - 280
     - 280
   * - Tie cells
     - 950
     - 670
     - 670
     - 670
   * - Cells after floorplan
     - 6,507
     - 6,086
     - 6,086
     - 6,086
   * - First-pass violations
     - 1,601
     - 1,134
     - 1,105
     - 1,134
   * - Global routing, CPU s
     - not recorded
     - 343
     - 122
     - 290
   * - Detailed routing, CPU s
     - 2,590 (two threads)
     - 2,119
     - 1,748
     - 2,086
   * - Whole bench, CPU s
     - 3,803 (CI, two threads), 3,995 (six threads)
     - 2,910
     - 2,298
     - 2,775
   * - Wall time, minutes
     - 46 (CI), 22.5 (six threads)
     - about 15
     - 22
     - 26

The runs are these:

- before: the cell counts come from synthesis and floorplan of commit 6a0edc2
  alone. The first-pass count is that of the six-thread run recorded at
  commit 02f4863, the detailed routing CPU that of the two-thread run recorded
  there, and the whole-bench CPU that of bench ``flow`` in the clean-clone CI
  run at commit e82cb49 and of the six-thread run. Global routing CPU was not
  recorded then.
- run 1: ``python3 benches/flow.py --run build/run/flow1`` at commit 03852a2
  (reset and layer derate), six threads.
- run 2: ``signoff sim signoff/imphase.toml flow --corner tt`` with the
  configuration of commit 78508c1 (cell padding), two threads.
- run 3: the same command at commit 21161f9, two threads, no cell padding.

Every run met the rows: no violation left, and setup and hold slacks of
20.1 ps and 10.6 ps in runs 1 and 3 and 20.3 ps and 10.0 ps in run 2.
Run 3 routed the same layout as run 1 (1,134, 93, 34 and 0 violations after
the router's passes), so the thread count changed only the CPU time.

Bench ``flow`` is still over its budget, at 2,298 CPU s (run 2). These were
tried and did not bring it within 1,800 s:

- A top routing layer of M5 instead of M7, as the global route and the first
  pass alone on run 2's placed and globally routed database: 1,130 violations
  in 616 CPU s, against 1,062 in 589 s with M7, so no gain.
- A core utilisation of 25 % and a placement density of 0.45, on the earlier
  logic: 1,465 violations after the first pass, in 16 CPU minutes.

Most of what remains is the router's first two passes, each of which routes
the whole logic. Neither the padding nor the layer derate brought the first
pass's violations near zero.

In the clean-clone CI run at commit b90d59c, where the flow started first
beside seven simulations, bench ``flow`` gave the figures of run 2 (0
violations, 1,105 after the first pass, setup slack 20.3 ps, hold slack
10.0 ps, ``derate_pct`` 5.00) in 2,395 CPU s, of which routing took 2,020 s,
and 48 minutes of wall time on the loaded machine.

``doc/img/flow_layout.png`` shows the routing layers M2 to M7 of the layout
that bench ``flow`` routed in that run, drawn by ``flow/layout_image.py``
(``make flow-image``) after the run.

Layout fault
------------

``tests/faults/flow_late_derate.patch`` writes the late derate as 1.005 for
1.05. No slack shrinks with it (on the layout of runs 1 and 3, the worst setup
slack grows from 20.1 to 24.3 ps and the worst hold slack from 10.6 to
12.8 ps), so
only the read-back derate can catch it. The fault is the ``[[fault]]``
``flow_late_derate`` of ``signoff/imphase.toml``, with ``make flow-retime`` as
its command. It times the routed database and parasitics that bench ``flow``
left in ``build/flow/work`` again with the planted constraints, in about a
minute. On a clean copy the command prints ``derate_pct = 5.00`` and ``retime
passed``. With the patch it prints ``derate_pct = 0.50`` and ``retime failed:
applied derate 0.50 % is under the 5 % of the flow rows``, and exits with an
error. ``signoff run signoff/imphase.toml --only faults``, on a copy of the
project that held this fault alone and the layout of run 3, reported it
caught.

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
