demux
=====

The demux (``spice/demux.sp``) turns the slicer's 8 Gb/s output into four
2 Gb/s bits launched on the rising edge of ``ck2g``. It is built from one
static master-slave flip-flop (transmission-gate master and slave with clocked
keepers, its own two clock inverters), inverters, a NOR and an AOI221, all on
``lvt`` devices.

A 2-bit synchronous counter on the falling edge of ``clk`` makes the 4 GHz
clock ``c4`` (its low bit) and the 2 GHz clock ``c2`` (its high bit, which
toggles as ``c4`` falls). The first 1:2 samples ``d`` on both edges of ``c4``
and retimes the falling-edge sample on the next rising edge, so both branches
change together on the rising edge of ``c4``. Because ``c4`` toggles after
the falling edge of ``clk``, ``d`` is sampled near the middle of its bit and
never near the 20 to 40 ps after the rising edge where the slicer changes it.
The second 1:2 on each branch works the same way on ``ck2g``, whose edges fall
halfway between the edges of ``c4``. The output flip-flops are clocked by the
``ck2g`` pin net itself, so ``q3..q0`` always change after ``ck2g`` rises at
the pin.

Reset and release chain
-----------------------

Each demux takes ``rst`` through a latch (``Xlat``) into a capture flip-flop
(``Xcap``). The latch is clocked by the ``clk`` pin, is open while ``clk`` is
low and closes on the rising edge. ``Xcap`` and both divider flip-flops run on
``ckb``, the falling edge of ``clk``. ``Xcap``'s output holds the counter at 00
(``c4`` and ``ck2g`` low) and leaves as ``rst_next``, with 6 output fins
because it drives the 3 fF chain net, the next latch and the divider's NOR and
AOI221.

In the lane ``rst_next`` of D0 feeds D1, whose ``clk`` is the complement of
``ck_d``. D0's ``Xcap`` launches on the falling edge of ``ck_dp``, which is
the rising edge of ``ck_dn`` on which D1's latch closes, so the hop is taken
on the edge on which it was launched, a whole period later. The latch opens
half a period after that, on the edge of D1's ``Xcap``, and its output moves
only after that edge has been taken, so D1's ``Xcap`` takes the reset exactly
one and a half periods after D0 launched it, for any hop delay that keeps
clear of the latch's closing edges. Inside each demux ``Xcap`` and the divider
share one edge. E0 to E1 works the same way on the edge clock. Note that the
two dividers of one clock count on opposite edges, so the reset must change
edge once in every demux. The latch makes that change without a half-period
hop, because its output cannot move before the edge on which ``Xcap`` takes
it.

The hop from D1 to E0 crosses from the data clock to the edge clock, whose
edges lie 31.25 ps from those of the data clock. It goes through the release
latch (``spice/release_latch.sp``), clocked by ``ck_dn``, open while it is high.
The latch closes on the falling edge of ``ck_dn``, on which D1's ``Xcap``
launches, and opens half a period later. Its output therefore reaches E0
between that opening edge plus its own delay at ff and D1's launch plus both
delays at ss with doubled loads, a window that lies between two rising edges of
``ck_ep``, on which E0's latch closes. The dividers start in the same fixed
order as before: D1 187.5 ps after D0, E0 406.25 ps and E1 593.75 ps after D0.
Only D0 sees ``div_rst`` at an unknown phase, and its latch and ``Xcap`` are
the synchroniser. Every chain net carries 3 fF.

A hop's margin is the distance from its arrival (the 50 % crossing of the
capturing element's input at the release) to the nearer capturing edge (the
50 % crossing of its clock). Bench ``release`` holds the same hops in CI on both phase paths (below).

Bit map
-------

Within one demux, four consecutive input bits (0 oldest) appear as follows.

.. list-table::
   :header-rows: 1

   * - Output
     - q0
     - q1
     - q2
     - q3
   * - Input bit
     - 0
     - 2
     - 1
     - 3

For the lane, the table gives the serial position of every output captured on
the rising edge of ``ck2g_d``, in UI from the bit on ``dq0`` and modulo the
8-UI word. Edge samples sit half a UI after the data bit before them. An
output with lag -1 carries a bit of the next word, so the logic must hold it
for one ``ck2g_d`` cycle before it assembles the word. The same table is
``imphase/bitmap.py``.

.. list-table::
   :header-rows: 1

   * - Offset (UI)
     - Output
     - Demux pin
     - Lag (words)
   * - 0
     - ``dq0``
     - D0 q0
     - 0
   * - 0.5
     - ``eq2``
     - E0 q2
     - -1
   * - 1
     - ``dq7``
     - D1 q3
     - -1
   * - 1.5
     - ``eq4``
     - E1 q0
     - 0
   * - 2
     - ``dq2``
     - D0 q2
     - 0
   * - 2.5
     - ``eq1``
     - E0 q1
     - -1
   * - 3
     - ``dq4``
     - D1 q0
     - 0
   * - 3.5
     - ``eq6``
     - E1 q2
     - 0
   * - 4
     - ``dq1``
     - D0 q1
     - 0
   * - 4.5
     - ``eq3``
     - E0 q3
     - -1
   * - 5
     - ``dq6``
     - D1 q2
     - 0
   * - 5.5
     - ``eq5``
     - E1 q1
     - 0
   * - 6
     - ``dq3``
     - D0 q3
     - 0
   * - 6.5
     - ``eq0``
     - E0 q0
     - 0
   * - 7
     - ``dq5``
     - D1 q1
     - 0
   * - 7.5
     - ``eq7``
     - E1 q3
     - 0

The offsets follow from the chain. D1, E0 and E1 start 3, 6.5 and 9.5 UI
after D0, so modulo the word E0 sits 6.5 UI after D0 and E1 6.5 UI after D1.
Note that this is not the one-cycle edge lag of a chain of single flops,
because the latch in every demux adds half a clock period to each hop. The word
``v`` is assembled from capture ``v`` and, for ``dq7``, ``eq1``, ``eq2`` and
``eq3``, from capture ``v - 1``.

Benches
-------

``benches/design/demux_single.sp`` drives one demux with a PRBS7 pattern from
a pulse source through 1 kOhm and three inverters, changing 30 ps after each
rising edge of a clock made the same way, and loads every output and ``ck2g``
with 5.5 fF. ``imphase.dividers.single_check`` fits the captured words to the
launched bits. ``benches/design/demux_chain.sp`` holds the four demuxes of a
lane on four such clocks, and ``python3 -m imphase.dividers`` releases
``div_rst`` at 16 points across one period at ss and ff and counts the changes
of the bit map.

Slack is given from the latest input change (40 ps after the rising clock) to
the first-stage sampling edge, and from that edge to the earliest next change
(20 ps after the next rising clock), before the flip-flop's own setup and
hold. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bit errors, 8 words (32 bits) or 9 at ff, ``demux_single.sp``
     - 0
     - 0
     - 0
   * - ``d`` change after rising ``clk`` at the pins (ps)
     - 28 to 30
     - 22 to 28
     - 30 to 31
   * - First-stage sampling after rising ``clk`` (ps)
     - 100 to 111
     - 112 to 129
     - 90 to 99
   * - Setup slack (ps)
     - 60
     - 72
     - 50
   * - Hold slack (ps)
     - 34
     - 16
     - 46
   * - ``q`` settled after ``ck2g`` rises (ps)
     - 47 to 49
     - 73 to 77
     - 31 to 32
   * - Supply current, one demux, 2 GHz running (uA)
     - 142
     - 139
     - 150
   * - ``clk`` 20-80 % rise / fall at the pin (ps)
     - 15.3 / 12.3
     - 26.9 / 19.8
     - 9.1 / 7.7

The release sweep releases ``div_rst`` at 1000 + 7.8125 k ps (k = 0 to 15),
one run of ``demux_chain.sp`` a point, and compares every map with the first
and with ``imphase/bitmap.py``. Each map stands for the fourth to the seventh
rising edge of ``ck2g_d0`` after the release. The third edge is skipped
because it still reads the first word of E1, which holds bits from before the
release. Four words are the fewest that give a unique fit with the bench
patterns. Two words never do, and three fail at about half the starts. For
each ``ck2g_d0`` edge, every demux's outputs are read 250 ps after the last
rising edge of its own ``ck2g`` before that edge. A capture on ``ck2g_d0``
itself would be wrong at ss with doubled loads, because the outputs of E0 then
change just after ``ck2g_d0`` rises (the logic takes them on ``ck2g_e``). The
transient stops at 5.1 ns, after the last read of the latest release. Run the
sweep with

.. code-block:: sh

   make dividers WIRE_SCALE=1 JOBS=3
   make dividers WIRE_SCALE=2 JOBS=3

which runs ``python3 -m imphase.dividers --corner ss --corner ff --points 16
--jobs 3 --set wire_scale=N``, three points side by side, each in its own
single-threaded ngspice process and run folder, and exits with an error on any
change or on a map that differs from ``imphase/bitmap.py``. The figures below
are from the schematic, with the chain of commit 6da78d1 and the readout of
commit 912c247. CPU time was measured on a shared, fully loaded machine.

.. list-table::
   :header-rows: 1

   * - Corner, ``wire_scale``
     - Release points
     - Bit-map changes
     - CPU per point (s)
     - CPU in all (min)
   * - ss, 1
     - 16
     - 0
     - 169 to 231
     - 52.9
   * - ss, 2
     - 16
     - 0
     - 179 to 216
     - 52.0
   * - ff, 1
     - 16
     - 0
     - 224 to 265
     - 66.8
   * - ff, 2
     - 16
     - 0
     - 180 to 244
     - 57.7

Every one of the 64 maps equals ``imphase/bitmap.py``.

Note that the outputs of E0 change 16 ps before ``ck2g_d0`` rises at ss
(62 ps at ff) at the bench pins, so the capture flip-flops of the logic must
have less setup time than that, including the skew of ``ck2g_d`` across them.

Design failures
---------------

First word after release
   The first capture after the counter started held one wrong bit, because
   the first word launched on ``ck2g`` takes its older half from flip-flops
   that had not yet seen a ``ck2g`` edge. This is how a tree demux starts,
   so the benches skip the first two captures after release and the logic
   must ignore the first word.

Operating point at ff
   The single bench stopped at the fast corner with "timestep too small" in
   the operating point, because the bistable flip-flops give the Newton
   solver no unique answer at -40 C. Both benches start with ``uic`` from
   zero, and the reset clears every state that matters.

Ambiguous map readout
   With random input patterns, four or five captured words often fitted more
   than one start and slot order, so the chain readout could not name the
   bits. The chain bench uses two patterns found by search that give a unique
   fit for four words at every start.

Release chain slipped at ss
   The first chain runs gave one map at ff and another at ss, with D1 and E1
   each one 8 GHz cycle later at ss. Both flops of the synchroniser were
   clocked through the two clock buffers, and ``rst_next`` crossed about
   80 ps after the launching ``clk`` edge at ss, later than the 62.5 ps hops
   to D1 and to E1 allow. The second flop now takes ``clk`` straight from the
   pin. At ss ``rst_next`` of D0 then crosses 63 ps after its ``clk`` edge and
   23 ps before the buffered clock of D1 rises, and the master of D1's
   first flop has settled 16 ps before that edge (chain deck cut to 2.4 ns).

Late sampling at ss
   The falling-edge branch of the first 1:2 is clocked by the 1-fin
   complement output of the divider flip-flop, which also drives the AOI221,
   so it samples up to 17 ps after the rising branch and 129 ps after the
   rising ``clk`` at ss. The hold slack of 16 ps is positive but the sampling
   point sits late of the 92.5 ps centre at every corner. A separate 3-fin
   inverter for that clock would move it about 12 ps earlier. It was not
   changed, so that the chain runs stayed valid.

Bench clock edges at ss
   The three-inverter bench clock gives 27 ps rising edges at the ``clk`` pin
   at ss, slower than the 10 to 15 ps asked of the bench, because its last
   inverter has 6 fins. The demux passed with them.

Release chain slips again with doubled wire loads
   With every wire load doubled (``wire_scale=2``) at ss, bench ``lane``
   counted 60 errors in 264 bits at data code 200, although every slicer
   decision was right. The words of D1 sat one of its 8 GHz cycles away from
   those of D0. In the chain deck ``rst_next`` of D0 fell 85.9 ps after its
   launching clock edge (59.0 ps with nominal loads), 23.4 ps after the rising
   ``clk`` of D1 instead of 3.5 ps before it, because every hop of the old
   chain, and the path from the synchroniser to the divider inside each demux,
   was captured half a period after its launch. The chain was rebuilt as
   described above, with the latch and ``Xcap`` in each demux, the release
   latch between D1 and E0 and 3 fF on every chain net. The chain bench's
   last clock inverters now have 16 fins in place of 6, because with 6 they
   reach only 0.52 V at ss with doubled loads.
