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
(62 ps at ff) at the bench pins, and 17 to 26 ps after it at ss with every
wire load doubled (bench ``release``), so the logic takes them on ``ck2g_e``
and moves them onto ``ck2g_d`` about 94 ps later.

Release bench
-------------

Bench ``release`` (``benches/release.py``, measurement in
``imphase/release.py``) runs the release chain on the lane's own clocks. Its
deck holds refbuf and both phase paths at code 0, with the four slicers as
clock loads on fixed inputs as in the phase bench, and the four demuxes D0,
D1, E0 and E1 and the release latch. Their instance lines, and every element
on the chain's nets, are taken from ``spice/rx_lane.sp`` itself, so a change
of the lane's chain reaches the bench. Each chain net carries 3 fF, and each output and ``ck2g`` 5 fF of wire and a logic
input. In place of each slicer a bench pattern register
(``benches/parts/pattern_register.sp``), a 4-bit LFSR on the demux's own
clock pin, drives ``d`` through the 3 fF slicer wire. In the runs below its
output changed 19 ps (ff) to 75 ps (ss, doubled wire loads) after the rising
clock edge, near the slicer's own clock-to-q at each corner
(``doc/notes/demux_timing.rst``), and it repeats after 15 bits.

The flip-flops of the chain give the operating point no answer, so the run
starts from the operating point of the parked paths alone, with the demuxes
and registers at 0 V. Park falls at 20 ps and the clocks run from about
400 ps. A bench register takes a source that falls at 500 ps through two
flip-flops on ``ck_dn`` and a latch that opens on the rising ``ck_dp``, and
drives ``div_rst`` through 1 kOhm. ``div_rst`` therefore falls once, 720 to
880 ps into the run and 18 to 47 ps after a rising ``ck_dp``, while the latch
of D0 is closed, so that D0's first hop is timed like those of the later
demuxes. The transient runs to 4.55 ns with a largest step of 2 ps. With a
largest step of 3 ps the run stopped at ff with "timestep too small".

The bench follows the release down the chain. For each D node it takes the
50 % crossing in the release direction after the release of the node that
moves it, and a hop's figure is the distance from that crossing to the nearer
50 % crossing of the capturing clock in its capturing direction, earlier or
later. Inside a demux, ``rl`` is the latch output and the D of ``Xcap``,
``ckb`` the capture clock and ``n0`` the D of the divider's first flip-flop.
The second divider flip-flop's D does not move at the release, so that hop is
taken at ``rst_next``.

.. list-table::
   :header-rows: 1

   * - Figure
     - D node
     - Clock node and edge
   * - ``hop_X_latch_capture_ps``, X = d0, d1, e0, e1
     - ``rl``
     - ``ckb`` rising
   * - ``hop_X_capture_bit0_ps``
     - ``n0``
     - ``ckb`` rising
   * - ``hop_X_capture_bit1_ps``
     - ``rst_next`` (``rst_d1``, ``rst_d1e``, ``rst_e1``, ``rst_end``)
     - ``ckb`` rising
   * - ``hop_d0_d1_ps``
     - ``rst_d1``
     - ``ck_dn`` rising
   * - ``hop_d1_release_latch_ps``
     - ``rst_d1e``
     - ``ck_dn`` falling
   * - ``hop_release_latch_e0_ps``
     - ``rst_e0``
     - ``ck_ep`` rising
   * - ``hop_e0_e1_ps``
     - ``rst_e1``
     - ``ck_en`` rising
   * - ``margin_ps``
     - the smallest of the 16 hops
     -
   * - ``release_after_ck_dp_ps``
     - ``div_rst``, from the rising ``ck_dp`` before it
     -
   * - ``map_errors``
     - outputs whose offset or lag differs from ``imphase/bitmap.py``
     -

The bit map is read on the fourth to seventh rising edges of ``ck2g_d`` after
the release of D0's divider. Each of these captures takes from every demux the
word that the demux launched on its own ``ck2g`` last before it, and reads it
200 ps after that launch, because the outputs of E0 change 17 to 26 ps after
``ck2g_d`` rises at ss with doubled wire loads, too near the edge to be read
there. The four words of each demux are fitted to the bits that its pattern
register launched, the oldest bit searched among the last 15 launches, and the
fit must be exact and unique. Offsets and lags are then taken as in
``imphase/bitmap.py``.

The bench exits non-zero, and prints no figure but ``cpu_s``, when ngspice
fails, the waveform file is missing, garbled or short, a node is missing, a D
node does not move after the release or moves again, ``div_rst`` falls while
the latch of D0 is open, a ``rst_next`` stood high for less than two periods
before its release, or the words fit no launch. Fault ``release_latch_bypass``
(``tests/faults/release_latch_bypass.patch``) leaves the release latch out of
the lane and wires D1's reset straight to E0. In a run of the bench on a
patched copy at ff (``python3 benches/release.py --corner ff``, commit
4f01286 plus the patch) the reset reached E0's latch 4.5 ps from a closing
edge, against 49.3 ps with the latch, while the map still held. Row ``release_margin`` holds
``margin_ps`` to at least 15 ps at ss and ff, and row ``release_map`` holds
``map_errors`` to 0 at the same corners, each with a ``_2x`` row at
``wire_scale`` 2.

All figures below are from the schematic, at commit d2a150e. Each corner is
one run of ``signoff sim signoff/imphase.toml release --corner CORNER -j 2``,
which runs the bench at ``wire_scale`` 1 and 2. CPU time was measured on a
shared, loaded machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, ``wire_scale`` 2
     - ss, ``wire_scale`` 2
     - ff, ``wire_scale`` 2
   * - ``hop_d0_latch_capture_ps``
     - 33.6
     - 48.3
     - 23.9
     - 43.0
     - 60.6
     - 29.3
   * - ``hop_d0_capture_bit0_ps``
     - 43.0
     - 61.6
     - 30.2
     - 56.1
     - 25.6
     - 37.6
   * - ``hop_d0_capture_bit1_ps``
     - 34.1
     - 50.3
     - 24.1
     - 44.5
     - 57.0
     - 30.0
   * - ``hop_d1_latch_capture_ps``
     - 31.1
     - 47.6
     - 21.8
     - 40.8
     - 52.3
     - 26.6
   * - ``hop_d1_capture_bit0_ps``
     - 43.0
     - 61.4
     - 30.3
     - 56.1
     - 24.9
     - 37.6
   * - ``hop_d1_capture_bit1_ps``
     - 34.1
     - 50.3
     - 24.1
     - 44.5
     - 55.9
     - 30.0
   * - ``hop_e0_latch_capture_ps``
     - 31.3
     - 49.9
     - 21.9
     - 42.8
     - 36.4
     - 26.7
   * - ``hop_e0_capture_bit0_ps``
     - 42.9
     - 61.7
     - 30.2
     - 56.1
     - 25.3
     - 37.6
   * - ``hop_e0_capture_bit1_ps``
     - 34.0
     - 50.2
     - 24.0
     - 44.5
     - 56.9
     - 29.9
   * - ``hop_e1_latch_capture_ps``
     - 31.1
     - 47.7
     - 21.9
     - 40.8
     - 52.1
     - 26.6
   * - ``hop_e1_capture_bit0_ps``
     - 34.1
     - 48.6
     - 24.9
     - 40.0
     - 58.4
     - 27.8
   * - ``hop_e1_capture_bit1_ps``
     - 26.8
     - 38.3
     - 19.7
     - 31.7
     - 46.3
     - 22.4
   * - ``hop_d0_d1_ps``
     - 43.5
     - 61.9
     - 31.1
     - 56.6
     - 41.0
     - 38.7
   * - ``hop_d1_release_latch_ps``
     - 43.6
     - 61.4
     - 31.0
     - 56.6
     - 38.4
     - 38.3
   * - ``hop_release_latch_e0_ps``
     - 57.2
     - 50.5
     - 49.3
     - 55.8
     - 19.6
     - 54.4
   * - ``hop_e0_e1_ps``
     - 43.7
     - 61.7
     - 31.3
     - 56.8
     - 40.6
     - 38.8
   * - ``margin_ps``
     - 26.8
     - 38.3
     - 19.7
     - 31.7
     - 19.6
     - 22.4
   * - ``release_after_ck_dp_ps``
     - 25.2
     - 35.8
     - 18.3
     - 31.0
     - 46.6
     - 21.3
   * - ``map_errors`` (outputs)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU of the run (s)
     - 422
     - 376
     - 493
     - 432
     - 375
     - 490

The smallest hop is E1's capture of its own ``rst_next`` in every run but ss
with doubled wire loads, where it is the release latch to E0. At ss with
doubled wire loads the clocks of the phase paths reach only 0.63 V, with
rising edges of 29 to 30 ps from 20 to 80 %. ``div_rst`` fell 726 to 823 ps into the runs,
with every clock edge from then on within 0.15 ps of its final phase, and
every map equals ``imphase/bitmap.py``. The run outside signoff, ``python3
benches/release.py --corner ss --set wire_scale=2`` at the same commit,
printed the same figures in 406 CPU s. At ff the bench takes 490 CPU s,
more than at ss, within its 600 s budget.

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

Operating points at ff after the chain was rebuilt
   In the first clean-clone CI run with the rebuilt chain (commit c6332df),
   bench ``lane`` and bench ``codestep`` stopped at ff because their
   operating points failed ("timestep too small"). The lane's start solved
   its operating point with the behavioural demux but the transistor release
   latch, which is closed while the clocks are parked, and the code-step
   bench's held operating point held the transistor D0, whose capture
   flip-flop's master is closed while ``clk`` is parked low. Both storage
   nodes give Newton no unique answer at -40 C. The lane's start now takes a
   stand-in of the release latch (``benches/standins/release_latch.sp``) with
   the behavioural demux and settles the transistor latch with the demuxes,
   and the code-step bench takes its held operating point with the
   behavioural demux and starts D0's transistors from 0 V with its reset
   held. Both benches then ran at ff under ``signoff sim`` (figures in the
   README).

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
