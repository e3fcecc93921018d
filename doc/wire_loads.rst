Wire loads doubled
==================

Nothing of the lane is drawn on ASAP7, so every wire of ``spice/rx_lane.sp``
and of the benches carries a stated load (0.15 fF inside a block, and the loads
of the plan's wire table on the long nets), scaled by ``wire_scale``. A drawn
layout would move those loads, so this report shows how each margin moves
when every wire load doubles (``wire_scale`` from 1 to 2) at tt, ss and ff.
In CI the locked rows ``phase_step_2x`` and ``phase_inl_2x`` and the project
rows ``setup_left_2x`` and ``hold_left_2x`` hold the doubled loads at every
corner. The other figures below come from runs outside CI.

Every transistor figure is from the schematic with its wire loads. Model
figures are estimates of the bit-by-bit model at the parameters that its bench
measured on the schematic at the same corner and ``wire_scale``. A run at
``wire_scale`` 2 is ``signoff sim signoff/imphase.toml BENCH --corner CORNER
--at wire_scale=2``, or ``python3 benches/BENCH.py --corner CORNER --set
wire_scale=2`` where the bench runs outside signoff.

Lane on transistors
-------------------

Bench ``lane`` trains the logic on the model at its corner and ``wire_scale``,
then compares 264 PRBS7 bits (three segments of 88) of the whole transistor
lane. The ``wire_scale`` 1 columns are the clean-clone CI run at commit
e82cb49 that the README names. The ``wire_scale`` 2 columns are ``signoff
sim`` runs of the same bench made on an earlier design, before the slicer's
trim unit was widened (``doc/notes/slicer.rst``) and before the model's
parameter runs got their present bench clock (``doc/notes/ctle_bench.rst``).
Between a clean-clone run on that earlier design and the run at e82cb49, the
lane's smallest differential at ``wire_scale`` 1 moved by 0.1 mV at tt and by
less than 0.05 mV at ss and ff. The ``ss, 2`` column is a later run,
``make lane-wire2`` (``signoff sim signoff/imphase.toml lane --corner ss --at
wire_scale=2``) at commit 6da78d1, after the divider release chain was
rebuilt (``doc/notes/demux.rst``). The earlier run at ss with doubled loads
counted 60 errors in 264 bits.

.. list-table:: Bench ``lane``, schematic
   :header-rows: 1

   * - Figure
     - tt, 1
     - tt, 2
     - ss, 1
     - ss, 2
     - ff, 1
     - ff, 2
   * - Data code trained on the model
     - 22
     - 2
     - 230
     - 200
     - 191
     - 47
   * - Bit errors in 264 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Smallest differential at the data sampling instants (mV)
     - 151.0
     - 151.8
     - 143.3
     - 143.3
     - 145.2
     - 146.0
   * - Margin error of the model (%)
     - 0.62
     - 1.34
     - 2.41
     - 2.70
     - 0.19
     - 0.66
   * - Supply energy per bit (pJ)
     - 0.353
     - 0.369
     - 0.283
     - 0.299
     - 0.462
     - 0.478
   * - CPU (s)
     - 3,000
     - 2,676
     - 2,799
     - 2,619
     - 3,295
     - 2,981

The sampling margin and the model's agreement hardly move, and energy per bit
rises by 4 to 6 %. Before the release chain was rebuilt, the lane failed at ss
with doubled loads. Every slicer decision was right, but the words of D1 sat
one of its 8 GHz cycles away from those of D0, because the release of
``div_rst`` reached D1 23.4 ps after D1's clock edge instead of 3.5 ps before
it. In the rebuilt chain every hop is taken on the edge on which it was
launched, a whole period later, or through a latch, and the same run compares
264 bits with no error. Bench ``release`` holds every hop's margin in CI at
ss and ff with doubled loads, and the release sweep below checks the bit map.
The model has no release chain, so it cannot show a slip of this kind.

Slicer-to-demux timing
----------------------

Bench ``timing`` (``doc/notes/demux_timing.rst``) bisects the shift of the
slicer's clock against the demux clock at which the first demux flip-flops
take a wrong bit, with 1 mV at the slicer for setup and 210 mV for hold. The
resolution is 2.5 ps for setup and 2 ps for hold.

.. list-table:: Bench ``timing``, schematic, ``python3 benches/timing.py --corner CORNER [--set wire_scale=2]``
   :header-rows: 1

   * - Figure
     - tt, 1
     - tt, 2
     - ss, 1
     - ss, 2
     - ff, 1
     - ff, 2
   * - Setup time left (ps)
     - 62.5
     - 60.0
     - 60.0
     - 52.5
     - 62.5
     - 62.5
   * - Hold time left (ps)
     - 38
     - 36
     - 28
     - 22
     - 44
     - 44
   * - Slicer clock-to-q at 1 mV (ps)
     - 41.6
     - 50.1
     - 59.8
     - 76.7
     - 30.3
     - 35.1

The doubled loads slow the slicer by 5 to 17 ps, and the first flip-flop's
clock by about the same, so the setup time left falls by at most 7.5 ps, at
ss. The ``signoff sim`` run of the bench at ss with ``wire_scale`` 2 gave the
same figures in 129 CPU s.

Phase paths
-----------

Bench ``phase`` sweeps all 256 codes of both paths with their slicer and demux
clock loads (``doc/notes/phase_bench.rst``). The ``wire_scale`` 1 sweeps were
made before the interpolator's pin inverters were widened
(``doc/notes/codestep.rst``), a change that moves no settled delay, and the
``wire_scale`` 2 sweeps after it.

.. list-table:: Bench ``phase``, schematic, ``python3 benches/phase.py --corner CORNER [--set wire_scale=2]``
   :header-rows: 1

   * - Figure
     - tt, 1
     - tt, 2
     - ss, 1
     - ss, 2
     - ff, 1
     - ff, 2
   * - Largest step (ps), row at most 2.2
     - 1.837
     - 1.637
     - 1.891
     - 1.815
     - 1.469
     - 1.895
   * - Largest INL (degrees), row at most 16
     - 2.97
     - 4.09
     - 6.35
     - 8.15
     - 4.39
     - 3.29
   * - Phase advance (periods)
     - 0.9995
     - 1.0000
     - 1.0007
     - 1.0027
     - 0.9997
     - 1.0000
   * - Data-to-edge spacing error of the nominal paths (ps)
     - 0.126
     - 0.207
     - 0.419
     - 0.453
     - 0.104
     - 0.041
   * - CPU (s)
     - 1,170
     - 1,142
     - 1,295
     - 1,209
     - 1,395
     - 1,262

The steps and the INL stay well inside their rows. The spacing error from
threshold mismatch was measured at ``wire_scale`` 1 alone (bench
``mismatch`` at tt: 3.96 ps at 3 sigma, ``doc/notes/phase_mismatch.rst``).

CTLE output
-----------

Bench ``ctle`` (``doc/notes/ctle_bench.rst``) reads the eye at the CTLE output
with its slicer loads, and CI runs it at ss, where its rows bind. Its own clock
chain stands in for the ``dcdb`` drivers, and its last stage is that driver
scaled for a second slicer, so at ``wire_scale`` 1 its edges are within about
1 ps of the lane's. The clock edges below are the slower median 20 to 80 %
rise and fall of its two clocks. The ss and ff columns at ``wire_scale`` 1 were read from the
waveforms of the same runs with the bench's ``clock_edges``, because those
runs predate its printing them.

.. list-table:: Bench ``ctle``, schematic, ``signoff sim signoff/imphase.toml ctle --corner CORNER [--at wire_scale=2]``
   :header-rows: 1

   * - Figure
     - tt, 1
     - tt, 2
     - ss, 1
     - ss, 2
     - ff, 1
     - ff, 2
   * - Eye height (mV), row at least 60 at ss
     - 311.69
     - 311.95
     - 297.63
     - 298.17
     - 298.62
     - 298.37
   * - Eye width (UI), row at least 0.5 at ss
     - 0.9513
     - 0.9496
     - 0.9298
     - 0.9261
     - 0.9639
     - 0.9635
   * - Half opening over ±12.2 ps (mV)
     - 138.42
     - 133.78
     - 120.99
     - 118.48
     - 137.96
     - 137.43
   * - Half opening over ±16.2 ps (mV)
     - 122.20
     - 118.33
     - 103.31
     - 100.11
     - 123.84
     - 122.86
   * - Bit boundary to crossing, modulo 1 UI (ps)
     - 36.50
     - 38.06
     - 40.75
     - 42.79
     - 32.10
     - 33.21
   * - Clock rise and fall (ps)
     - 9.92, 9.33
     - 14.74, 14.04
     - 15.91, 13.97
     - 24.77, 22.04
     - 6.69, 6.50
     - 9.22, 9.21
   * - CPU (s)
     - 251
     - 221
     - 233
     - 231
     - 292
     - 269

Doubling the loads leaves the eye height and width where they were, and costs
at most 4.6 mV of the half opening and 3.9 mV of it over the widened mask, both
at tt. The crossing moves 1 to 2 ps later.

Slicer residual
---------------

Bench ``slicer`` (``doc/notes/slicer_bench.rst``) runs 20 fixed seeds of
threshold mismatch through the logic's trim search. Its clock driver, the
demux clock pins and the input wires carry their wire loads. The slicer now
has the resistor-referenced trim DAC (``doc/notes/slicer.rst``), and with it
bench ``slicer`` was run with doubled loads at ss only (``signoff sim
signoff/imphase.toml slicer --corner ss --at wire_scale=2``, schematic,
outside CI, 125.6 CPU s). Against the same bench at ``wire_scale`` 1 it gave:

.. list-table:: Bench ``slicer`` with the resistor-referenced trim at ss, schematic, outside CI
   :header-rows: 1

   * - Figure
     - ss, 1
     - ss, 2
     - Row at ``wire_scale`` 1
   * - Worst residual after trim (mV)
     - 7.94
     - 7.53
     - at most 12
   * - Smallest trim range (mV)
     - 120.6
     - 107.7
     - at least 40
   * - Offset before trim, sigma (mV)
     - 26.48
     - 27.16
     -
   * - Probability of an untrimmable offset
     - 6.46e-6
     - 1.24e-4
     - at most 1e-5
   * - Trim settling after ``pd`` (ns)
     - 5.56
     - 5.84
     - at most 10

With doubled loads the ranges spread more over the seeds (an asymmetry of up
to -89.2 mV), so the probability of an untrimmable offset misses the 1e-5 of
row ``untrimmable``, which holds the bench at ``wire_scale`` 1 only (pending
``slicer-bench-ss-2x``). Both columns are from the slicer before its
precharge devices were widened to 6 and 3 fins. With them the run at ss with
doubled loads stops, because a slicer on its trip point has not decided
280 ps after its clock edge, where the bench reads each decision. tt and ff were not run with doubled loads. The table
below keeps the runs of the earlier mirror-based trim unit.

.. list-table:: Bench ``slicer`` with the earlier mirror-based trim unit, before it was widened, schematic, ``python3 benches/slicer.py --corner CORNER`` and ``signoff sim signoff/imphase.toml slicer --corner CORNER --at wire_scale=2``
   :header-rows: 1

   * - Figure
     - tt, 1
     - tt, 2
     - ss, 1
     - ss, 2
     - ff, 1
     - ff, 2
   * - Worst residual after trim (mV), row at most 12
     - 18.07
     - 18.69
     - 10.81
     - no figure
     - 22.69
     - 21.32
   * - Smallest trim range (mV), row at least 40
     - 12.06
     - 11.94
     - 17.94
     - no figure
     - 7.94
     - 7.81
   * - Offset before trim, sigma (mV)
     - 22.88
     - 22.85
     - 23.57
     - no figure
     - 23.33
     - 23.14
   * - CPU (s)
     - 505
     - 462
     - 400
     - no run
     - 523
     - 519

With that earlier trim unit the doubled loads moved the residual by less than
1.4 mV, in either direction, because the residual is set by where each seed's
trim code lands on its uneven steps. At ss with ``wire_scale`` 2 the bench
stopped, because a slicer on a zero input had not decided 280 ps after its
clock edge (``q`` at 0.78 of the supply), where the bench reads each
decision, so that column has no figure. The resistor-referenced trim runs to
the end there (above).

Model: lock, training and resume
--------------------------------

Bench ``model`` measures its parameters on the schematic at the corner and
``wire_scale``, then runs the RTL on the model. Both columns were made with
the model of the CI run in the README (12 mV of slicer residual and 4.0 ps of
spacing error in four lock runs of 2,000,000 bits, no duty error), so they
compare with each other and not with the present bench, which applies the
measured residuals and the duty error.

.. list-table:: Bench ``model``, model estimates
   :header-rows: 1

   * - Figure
     - tt, 1
     - tt, 2
     - ss, 1
     - ss, 2
     - ff, 1
     - ff, 2
   * - Errors and slips in 8,000,000 bits after lock
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Smallest data margin in the lock runs (mV)
     - 130.9
     - 128.4
     - 118.5
     - 114.7
     - 128.5
     - 127.2
   * - Worst cold training (us), row at most 5
     - 0.724
     - 0.756
     - 0.724
     - 0.756
     - 0.724
     - 0.756
   * - Worst resume (ns), row at most 300
     - 97
     - 97
     - 129
     - 96
     - 129
     - 97
   * - Largest offset left by calibration (mV)
     - 2.00
     - 2.00
     - 2.90
     - 2.99
     - 1.80
     - 2.26
   * - CPU (s)
     - 392
     - 371
     - 366
     - 356
     - 435
     - 310

The model loses at most 3.8 mV of lock margin, and its training and resume
stay far inside their rows. Resume varies with the seeded divider start more
than with the loads.
