Model against the transistor lane
=================================

The lane bench (``benches/lane.py``) measures the model's parameters at its
corner on its own netlist (``imphase/parameters.py``), trains the logic on
the model with nominal slicers at 0 ppm on the lane deck's timing
(``imphase/training.py``), and runs the transistor lane at the data code and
the four trims that the logic found. It then reads the model at the same codes
over exactly the TX bits that the transistor segments compared, with noise and
jitter off, and prints both sides.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``code_d``, ``trim_d0`` to ``trim_e1``
     - data code and trims found on the model
   * - ``margin_mv``
     - smallest ``|v(dp) - v(dn)|`` of the transistor lane at the data sampling
       instants (each rising ``ck_dp`` and ``ck_dn`` crossing plus the measured
       sample delay) in the compared window
   * - ``margin_model_mv``
     - the same on the model, at the instants that it predicts for the same TX bits
   * - ``margin_error_pct``
     - 100 \|model - transistors\| / transistors, at most 20 % (row ``margin_agreement``)
   * - ``crossing_lane_ps``, ``crossing_model_ps``
     - mean delay of the rising ``ck_dp`` crossings in the compared window after
       the reference source's instants (16.7 ps + *k* 125 ps)
   * - ``crossing_error_ps``
     - largest \|model - transistors\| over those crossings, each paired with
       the model's crossing of the same cycle, at most 2 ps

A TX bit is paired with the data sampling instant nearest its eye centre, so a
transistor instant and a model instant for the same bit are compared even when
they differ by a few picoseconds, and two instants that take the same bit
fail the bench.

Results
-------

Each row is one run of ``signoff sim signoff/imphase.toml lane --corner``
*corner* on the schematic with the slicers' ``park`` input, three segments of
88 bits that start from the numerical start of ``doc/notes/lane.rst``. Every
run compared 264 bits with no error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code and trims
     - Margin, schematic
     - Margin, model
     - Error
     - ``ck_dp``, schematic
     - ``ck_dp``, model
     - Largest difference
     - CPU
   * - tt
     - 22, all 0
     - 150.94 mV
     - 152.79 mV
     - 1.22 %
     - 98.523 ps
     - 98.673 ps
     - 0.155 ps
     - 2,489 s
   * - ss
     - 230, all 0
     - 143.33 mV
     - 146.83 mV
     - 2.44 %
     - 103.514 ps
     - 103.583 ps
     - 0.075 ps
     - 2,820 s
   * - ff
     - 191, all 0
     - 145.21 mV
     - 144.91 mV
     - 0.20 %
     - 32.173 ps
     - 32.301 ps
     - 0.130 ps
     - 2,838 s

The runs before the slicer's ``park`` input, in which each segment solved its
own operating point, gave 150.94 mV on the schematic against 152.79 mV on the
model (1.22 %) and a largest ``ck_dp`` difference of 0.156 ps at tt (code 22,
3,423 CPU s), and 143.33 mV against 146.84 mV (2.45 %) and 0.075 ps at ss
(code 230, 3,326 CPU s).

The CTLE at ff
   The first run at ff put the schematic's margin at 127.4 mV against 144.9 mV
   on the model (13.8 %), with the ``ck_dp`` crossings 0.13 ps apart. The
   margin on the schematic hardly moved when the sampling instants were moved
   from 10 ps earlier to 8 ps later (127.7 to 131.1 mV), so slicer kickback was
   not the cause. A fit of the schematic's CTLE output to the model's pulse over the
   same bits gave 0.867 times the model and 0.9 mV of offset. The start of that
   run had put ``vcm_in`` at 665 mV instead of 630 mV (see ``doc/notes/lane.rst``),
   and the CTLE lost that much gain at the higher input common mode. With
   ``vcm_in`` at 630 mV the margins agree within 0.2 %, in the row above.

Reference at the pin
--------------------

The first comparison ran four tt segments of 72 bits at code 22 with nominal
trims (``benches/lane.py --corner tt`` while it still placed its code by a
short run), against the model with parameters measured on the same netlist.
The margins agreed within 2.1 % (150.9 mV on the schematic, 154.1 mV on the
model), but the model put every ``ck_dp`` crossing 1.45 ps early, 97.07 ps
against 98.52 ps.

Two causes added up. The clock run of the parameters read each delay from
the crossing of ``ri_p`` itself, which lags the source's nominal instant by
0.81 ps at tt and 0.95 ps at ss behind its 50 Ohm source, the 15 fF wire and
the ``refbuf`` input, while the model and the lane deck place the reference at
the source's instant. A clock run at code 22 alone also showed that the code
map of that time, the tangent law through ten codes spread over the period,
put code 22 0.78 ps early (its residual at the measured codes was 0.54 ps rms
and 1.08 ps at worst). The lane deck itself placed ``ck_dp`` 0.14 ps later
than the clock run, from its real bias block and demuxes.

The fix of the first cause is in ``imphase/parameters.py``, which now reads
every delay from the source's instants, so that the pin's lag belongs to the
clock path as it does in the lane, and fails when ``ri_p`` crosses more than
5 ps from them. On the same segments the model then put ``ck_dp`` 0.64 ps
early. The second went with the code map's new law (``doc/model.rst``),
whose residual at its measured codes is below 0.05 ps, and the runs above
show what is left.
