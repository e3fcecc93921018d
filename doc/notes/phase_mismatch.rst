Phase path mismatch
===================

The data and edge sampling clocks share one ``refbuf`` and come through two
identical paths, each ``pi``, ``cml2cmos`` and ``dcdb``. The edge path takes
code + 64, so its clock must rise exactly 31.25 ps after the data clock. The
CDR loop centres the edge clock on the data transitions, so any skew between
the two paths moves the data sampling instant off the eye centre, and nothing
in the lane corrects it. The nominal benches cannot see this, because both
simulated paths are the same netlist.

Bench
-----

Bench ``mismatch`` (``benches/mismatch.py``) runs in the configuration at tt.
It builds the deck of the phase bench (``imphase.phase_sweep.deck_text``) and
points every path instance at its own copy of the block, written into the run
folder. Each copy gives every transistor its own threshold shift as the
BSIM-CMG instance parameter ``delvtrand``, drawn from a normal of sigma
30 mV/sqrt(nfin) by ``numpy.random.default_rng(seed)``. In signoff the copies
are cut from ``$SIGNOFF_NETLIST`` and every run includes ``$SIGNOFF_HEADER``.
Outside signoff they come from ``spice/``, whose blocks stay nominal. The
clock loads are parts from ``benches/parts``, which the bench reads itself.
``imphase/mismatch.py`` holds the netlist edits and the figures, and
``tests/test_mismatch.py`` tests them.

A run is the nominal deck (every shift zero) and seeds 1 to 12 of ``refbuf``
and both paths, two ngspice runs side by side, each on one thread. The bench
exits non-zero when any run fails, and ``cpu_s`` counts the bench and every
ngspice run. You run it as::

    make mismatch
    signoff sim signoff/imphase.toml mismatch --corner tt
    python3 benches/mismatch.py --corner tt --out build/run/mismatch-tt
    python3 benches/mismatch.py --blocks dcdb --seeds 5 --codes 0,64
    python3 benches/mismatch.py --corner tt --load-mismatch
    python3 benches/mismatch.py --corner ss --seeds 0 --codes 0,96,160,224

With ``--seeds 0`` the bench runs the nominal deck alone and prints its
figures. With ``--load-mismatch`` the slicers and demux clock loads get
shifts of their own as well (see Clock loads), which the configuration never
uses. ``benches/design/phase_mismatch.py`` is the same bench at a 1 ps step,
with which the block contributions below were made.

A quick check on one 16-fin ``nmos_lvt`` at 0.45 V gate and 0.7 V drain
showed that ``delvtrand=7.5m`` changes its current by 5.0 %, so the parameter
takes effect. A positive ``delvtrand`` raises the current of both device types
in these cards, which does not matter for a symmetric draw.

The deck holds ``benches/parts/refclk.sp``, ``refbuf`` and both paths with the
wire loads of the phase bench, and each of the four clocks drives the
transistor clock loads that the phase bench gives it: the slicer clock load
part ``benches/parts/slicer_clock_load.sp`` and the demux clock load part
``benches/parts/demux_clock_load.sp``. The bench checks that every clock
carries both parts on their clock pins before it runs, and a whole slicer in
place of a part stops it.
The loads and the bias diodes, which both paths share, stay nominal. The deck
takes its operating point with ``park`` high and releases it (1 kOhm, 20 ps
edge) at the start of the transient. Six data codes (0, 34, 64, 128, 161,
192) run in one transient after 600 ps of settling, each held for five
periods, and the last period of each is measured.

The largest time step is 2 ps, against the 1 ps default of the phase deck.
Against 1 ps it moved the nominal spacing errors by at most 0.003 ps and the
high times by at most 0.06 ps, and it cut a run from 94 to 62 CPU s. Each
shorter run that was tried, to bring the bench further inside its budget,
moved the figures by more than that. These trials were made while the bench
still loaded each clock with a lumped 3.5 fF:

.. list-table:: Nominal deck with lumped pin loads, tt, largest change against the bench's settings (ps)
   :header-rows: 1

   * - Setting
     - CPU s
     - Spacing
     - Duty (complement)
     - High time
   * - 2 ps step, 600 ps settling, five periods (the bench)
     - 62
     - reference
     - reference
     - reference
   * - 3 ps step
     - 53
     - 0.15
     - 0.11
     - 0.23
   * - 250 ps of settling
     - 59
     - 0.22
     - 0.21
     - 0.21
   * - four periods a code
     - 47
     - 0.21
     - 0.28
     - 0.28

At a 3 ps step the mismatch part (seed less nominal) of seeds 3 and 4 moved by
up to 0.20 ps as well, so the step error does not cancel between the runs.
Dropping one of the six codes would save about 14 % of the CPU time, but on
the lumped-load run it moved the D1 to E1 figure anywhere from 3.80 to
4.07 ps depending on the code dropped, across its 4.0 ps allowance, so the
code list stays as it was set before these figures were known.

Figures
-------

Each run gives, for each code, the spacing error of each pair (the rise of the
edge clock less the rise of the data clock less 31.25 ps, D0 to E0 on
``outp`` and D1 to E1 on ``outn``), the duty error of each path (the rise of
the complement clock less the rise of the true clock less 62.5 ps, D0 to D1
and E0 to E1), and the high time of each clock less 62.5 ps. The duty error is
the shift of the D1 and E1 sampling instants that the model applies, and it
equals the true clock's high-time error when the two outputs are exact
complements. The mismatch part is each seed's value less the nominal one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``spacing_3sigma_ps``
     - 3 sigma of the mismatch part of the spacing error over the 12 seeds and
       six codes together, about its mean, the larger pair
       (``spacing_p_3sigma_ps``, ``spacing_n_3sigma_ps``)
   * - ``duty_3sigma_ps``
     - the same for the duty error, the larger path (``duty_d_3sigma_ps``,
       ``duty_e_3sigma_ps``)
   * - ``high_time_3sigma_ps``
     - the same for the high time, the largest of the four clocks
   * - ``nominal_spacing_ps``, ``nominal_duty_ps``, ``nominal_high_time_ps``
     - the largest magnitude of the nominal run over its codes, sign kept
   * - ``worst_spacing_ps``, ``worst_duty_ps``, ``worst_high_time_ps``
     - the largest total value of any seed, code and clock, sign kept, with
       ``_seed`` and ``_code``
   * - ``model_duty_excess_ps``
     - the duty error that the model's lock runs apply (``duty_error_s`` in
       ``lanemodel/params.py``) less ``duty_3sigma_ps``
   * - ``model_spacing_excess_ps``
     - the spacing error that the model's lock runs apply
       (``spacing_error_s``) less ``spacing_3sigma_ps``
   * - ``seeds``, ``failed``
     - seeds that ran, runs that failed (the nominal run included)
   * - ``cpu_s``
     - CPU seconds of the bench and all its ngspice runs

The model's two figures are held at zero or above by the project rows
``model_duty`` and ``model_spacing``, so a change of the paths that widens
either error fails a row until the model's constant follows it. The bench
reads both constants from ``lanemodel/params.py``, which the model bench uses
too.

Results
-------

All figures are from the schematic with mismatch, at tt, with the transistor
clock loads. ``signoff sim signoff/imphase.toml mismatch --corner tt -j 1``
(the bench's settings, two ngspice runs side by side) gave these figures with
the slicer clock load part and took 171.4 CPU s. With whole slicers the same
command had given them within 0.0002 ps in 295.6 CPU s (see Clock loads). The
bench runs two ngspice runs side by side, no longer four, because signoff
holds one core for it.

.. list-table:: Bench ``mismatch``, tt, 12 seeds, six codes, transistor clock loads, schematic (ps)
   :header-rows: 1

   * - Figure
     - D0 to E0 or path d
     - D1 to E1 or path e
     - Bench figure
   * - Spacing error, 3 sigma of mismatch
     - 3.50
     - 3.96 (3.9567)
     - 3.96
   * - Duty error, 3 sigma of mismatch
     - 3.66 (3.6638)
     - 3.22
     - 3.66
   * - High time, 3 sigma of mismatch (dp, dn / ep, en)
     - 3.65, 4.38
     - 3.34, 3.39
     - 4.38
   * - Nominal, largest over the codes
     - spacing 0.119, duty -0.168, high time 0.429
     -
     -
   * - Worst seed, total
     - spacing -3.23 (seed 11, code 161), duty 3.74 (seed 3, code 192)
     -
     -

No duty trim is built yet, so every figure is untrimmed. Every seed converged.
In the run with whole slicers the sigma of each code over the seeds lay
between 0.84 and 1.62 ps for the spacing and between 0.83 and 1.52 ps for the
duty error, largest at code 192 for most columns. A sigma from 12 seeds is
known to about 25 %, so a run of other seeds can land either side of the
spacing allowance. Seeds 1 to 9, 11 and 12 alone gave 4.09 ps of spacing error
(D1 to E1) in that run, because seed 10 lies closer to the mean than most
(0.59 ps above it over its six codes, against a sigma of 1.32 ps).

The rows of the configuration judged that run as follows.

.. list-table:: Rows of bench ``mismatch``, signoff run above
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Verdict
   * - ``path_spacing``
     - 3.9567 ps
     - at most 4.0 ps
     - met
   * - ``path_duty``
     - 3.6638 ps
     - at most 2.0 ps
     - missed
   * - ``path_mismatch_seeds``
     - 12 seeds
     - at least 12 seeds
     - met
   * - ``model_duty``
     - 0.0362 ps (3.7 ps applied)
     - at least 0 ps
     - met
   * - ``model_spacing``
     - 0.0433 ps (4.0 ps applied)
     - at least 0 ps
     - met

The model's constants in ``lanemodel/params.py`` still cover the measured
errors, so they stay at 4.0 ps and 3.7 ps.

Clock loads
-----------

The bench used to load every clock with a lumped 3.5 fF (1.5 fF for a slicer
and 2 fF for a demux, as measured for ``dcdb_steps.sp``). The lumped load was
heavier than the transistor loads. Run with the same seeds and settings on the
same machine, ``python3 benches/mismatch.py --corner tt --jobs 2`` with the
lumped loads and then with the transistor loads gave:

.. list-table:: Lumped against transistor clock loads, tt, 12 seeds, schematic
   :header-rows: 1

   * - Figure
     - 3.5 fF on each clock
     - Transistor clock loads
   * - Spacing error, 3 sigma, D0 to E0 and D1 to E1 (ps)
     - 3.49, 3.96 (3.9599)
     - 3.50, 3.96 (3.9569)
   * - Duty error, 3 sigma, path d and path e (ps)
     - 3.66 (3.6600), 3.23
     - 3.66 (3.6640), 3.22
   * - Nominal delay of every clock at every code
     - reference
     - 0.515 to 0.527 ps earlier
   * - Nominal high time of every clock at every code
     - reference
     - 0.179 to 0.188 ps longer
   * - Mismatch part of any seed, code and column
     - reference
     - within 0.044 ps (0.017 ps rms)
   * - Transistors in the deck
     - 464
     - 800
   * - CPU s of the bench
     - 189.9
     - 331.1

The loads move every clock by nearly the same amount, so the spacing and duty
errors from mismatch hardly change. The four slicers (70 transistors each)
and demux clock loads (14 each) make the deck 1.7 times as costly, close to
the ratio of the transistor counts, because every device is evaluated at
every time point. Both runs here took much less CPU time than the earlier
runs of this bench on a machine shared with other runs (700 to 960 CPU s for
the lumped deck, the last in the CI run). Scaled by 1.74 from that CI
figure, the bench with whole slicers would take about 1,670 CPU s in CI
against its budget of 1,200 s.

The bench now loads each clock with the slicer clock load part in place of a
whole slicer. The part holds the 14 devices of the slicer's StrongARM core
that the clock pin drives or that move with its charge, and leaves out the SR
latch, output buffers and trim DAC (``doc/notes/phase.rst``). On the same
machine, one after the other, ``python3 benches/mismatch.py --corner tt --jobs
2`` gave:

.. list-table:: Whole slicers against the slicer clock load part, tt, 12 seeds, schematic
   :header-rows: 1

   * - Figure
     - Whole slicers
     - Slicer clock load part
   * - Spacing error, 3 sigma, D0 to E0 and D1 to E1 (ps)
     - 3.4952, 3.9569
     - 3.4950, 3.9567
   * - Duty error, 3 sigma, path d and path e (ps)
     - 3.6640, 3.2226
     - 3.6638, 3.2225
   * - Nominal delay and high time of every clock at every code
     - reference
     - within 0.0001 ps
   * - Mismatch part of any seed, code and column
     - reference
     - within 0.0022 ps (0.0003 ps rms)
   * - Transistors in the deck
     - 800
     - 576
   * - CPU s of the bench
     - 254.3
     - 189.4

The part costs 25 % less CPU time here, a little less than the 28 % fewer
transistors. ``signoff sim signoff/imphase.toml mismatch --corner tt -j 1``
with the part took 171.4 CPU s (see Results). Scaled by 0.75 from the whole
slicers' CI estimate above, the bench would take about 1,250 CPU s in CI
against its budget of 1,200 s. This is an estimate from runs on a quieter
machine, so the next CI run must be checked for it.

The slicer and demux clock loads keep nominal thresholds in the bench,
because the rows are about the paths, and the loads' own threshold mismatch
only changes their gate charge a little. ``python3 benches/mismatch.py
--corner tt --jobs 2 --load-mismatch`` checked that with whole slicers. It
gave every slicer and demux clock load its own shifts, drawn from a stream of
its own, so that each path device keeps the shift of the bench's run. Seed 10
failed there (see Failures met). Over the other 11 seeds the loads' mismatch moved the
mismatch part of each figure by a sigma of 0.006 to 0.017 ps and by at most
0.037 ps, and moved the 3 sigma figures from 4.090 to 4.065 ps (spacing,
D1 to E1) and from 3.734 to 3.738 ps (duty, path d). That is two orders of
magnitude below the paths' own mismatch. With the slicer clock load part the
same command ran every seed to the end. Against the bench's run with nominal
part loads, the parts' mismatch moved the mismatch part of each figure by a
sigma of 0.006 to 0.013 ps and by at most 0.025 ps, and moved the 3 sigma
figures from 3.9567 to 3.9642 ps (spacing, D1 to E1) and from 3.6638 to
3.6593 ps (duty, path d). That run took 219.3 CPU s.

Allowances
----------

The mask at the slicer is ±13 mV held over ±16.2 ps about the lock point:
12.2 ps for the nominal paths, of which 1.0 ps is the duty-cycle error of the
clocks, and 4.0 ps for the data-to-edge spacing error from path mismatch. The
bench's figures are held to the parts of that half width that they spend.

The spacing error moves both data samples by its whole value, because the loop
centres the edge samples on the crossings. Its allowance is the 4.0 ps of the
mask, and the measured 3.957 ps (D1 to E1) meets it with 0.043 ps to spare.

The duty error moves D1 and E1 together against D0 and E0, and the loop,
which sees E0 and E1 a duty error apart, splits it between the two data
samples. In the model (``doc/model.rst``) the mean decision instant of D0 and
of D1 each moved by 0.43 to 0.57 of a 4 ps duty error, in opposite directions,
at 0 and ±300 ppm. The mask's 1.0 ps row for the duty-cycle error of the
clocks therefore bears 2.0 ps of duty error from every cause together (the
nominal paths' 0.17 ps at tt included), and row ``path_duty`` holds the
measured figure to 2.0 ps. The measured 3.66 ps at 3 sigma is 1.66 ps over
it, so the duty row fails and stays open. The model's lock runs apply the
measured figure, rounded up to 3.7 ps, to both complement clocks with each
sign, so that the model's lock figures cover the duty error that the paths
have rather than the one that the mask allows.

The eye itself has more room than the mask. The ``ctle`` bench's run at ss
(``signoff sim signoff/imphase.toml ctle --corner ss``, schematic, 102.36 mV
over ±16.2 ps), read again with ``imphase.eye.measure`` at wider half widths,
gives these half openings:

.. list-table:: Half opening of the ``ctle`` bench's eye at ss against the half width, schematic
   :header-rows: 1

   * - Half width (ps)
     - 12.2
     - 16.2
     - 17.2
     - 18.2
     - 20.2
     - 22.2
     - 24.2
     - 26.2
   * - Half opening (mV)
     - 119.4
     - 102.4
     - 97.1
     - 91.4
     - 77.8
     - 62.1
     - 45.3
     - 25.8

The measured duty error moves each data sample by about 1.8 ps, 0.8 ps more
than the mask's row, and over ±17.2 ps the eye still opens 97.1 mV, far above
the 20 mV design target, so the lane is likely to work with it. That is a
mask of ±17.0 ps, though, and the budget states ±16.2 ps. The duty error must
come down to 2.0 ps at 3 sigma, or a review must widen the mask and its
``ctle`` check. The reference buffer sets most of the duty error (a high-time
sigma of 1.10 to 1.22 ps in its one-block run below, against 0.24 to 0.73 ps
for each of the other blocks), so larger input pairs in ``refbuf`` or a
duty-cycle trim of each path are the places to start.

Block contributions
-------------------

With the transistor clock loads, the bench was run once for each block alone,
with the bench's seeds, codes and step (``python3 benches/mismatch.py --corner
tt --jobs 2 --blocks BLOCK``, schematic). Every seed converged, and the runs
took 269.6, 299.0, 287.7 and 359.8 CPU s in the order of the table.

.. list-table:: One block mismatched, 3 sigma of mismatch, 12 seeds, six codes, tt, transistor clock loads (ps)
   :header-rows: 1

   * - Blocks mismatched
     - Spacing D0 to E0
     - Spacing D1 to E1
     - Duty path d
     - Duty path e
   * - ``refbuf``
     - 1.62
     - 1.62
     - 2.16
     - 2.17
   * - ``pi``
     - 1.58
     - 1.52
     - 1.58
     - 1.01
   * - ``cml2cmos``
     - 1.10
     - 1.08
     - 1.41
     - 1.36
   * - ``dcdb``
     - 2.41
     - 2.80
     - 1.38
     - 1.73
   * - root sum of the four
     - 3.48
     - 3.74
     - 3.32
     - 3.25
   * - all four together (Results)
     - 3.50
     - 3.96
     - 3.66
     - 3.22

The delay buffer sets most of the spacing error, D1 to E1 above all, and the
reference buffer most of the duty error. The reference buffer alone gives
2.17 ps of duty error, more than the 2.0 ps that the mask bears, and the
other three blocks without it give 2.53 ps (path d) and 2.42 ps (path e)
root-summed, so no sizing of one block can meet ``path_duty``.

The runs below were made before the bench entered the configuration, with
``benches/design/phase_mismatch.py`` (a 1 ps step) and the lumped 3.5 fF
clock loads of that time, from the schematic at tt with the converter of
``cml2cmos.rst``: seeds 1 to 12 with every block
mismatched, and seeds 1 to 5 with codes 0 and 64 for one block at a time. Sigma
and worst are taken over seeds and codes together, of the difference from the
nominal run, and the duty columns are high times less 62.5 ps.

.. list-table:: Mismatch less nominal, sigma (worst), ps, ``phase_mismatch.py``, tt
   :header-rows: 1

   * - Blocks mismatched, seeds, codes
     - Spacing D0 to E0
     - Spacing D1 to E1
     - Duty D0
     - Duty D1
     - Duty E0
     - Duty E1
   * - all, seeds 1 to 12, six codes
     - 1.17 (-3.13)
     - 1.33 (-3.35)
     - 1.22 (2.73)
     - 1.46 (-3.03)
     - 1.11 (3.77)
     - 1.13 (-3.31)
   * - ``cml2cmos``, seeds 1 to 5, codes 0 and 64
     - 0.18 (-0.35)
     - 0.34 (-0.46)
     - 0.32 (-0.48)
     - 0.50 (1.07)
     - 0.40 (0.57)
     - 0.32 (-0.76)
   * - ``dcdb``, seeds 1 to 5, codes 0 and 64
     - 0.80 (-1.14)
     - 0.36 (0.67)
     - 0.48 (0.85)
     - 0.73 (1.43)
     - 0.63 (-0.98)
     - 0.24 (-0.33)
   * - ``refbuf``, seeds 1 to 5, codes 0 and 64
     - 0.76 (1.18)
     - 0.83 (-1.26)
     - 1.22 (2.33)
     - 1.22 (-2.33)
     - 1.10 (-2.40)
     - 1.10 (2.40)
   * - ``pi``, seeds 1 to 5, codes 0 and 64
     - 0.39 (-0.71)
     - 0.38 (-0.75)
     - 0.63 (1.32)
     - 0.64 (-1.33)
     - 0.46 (0.90)
     - 0.45 (-0.89)

The nominal run gave spacing errors of -0.07 to 0.08 ps and duty errors of
-0.06 to 0.19 ps over the six codes. The largest total spacing error over the
12 seeds was -3.16 ps (D0 to E0, seed 3, code 192) and -3.31 ps (D1 to E1).
The run of all blocks took 1,368 CPU seconds (about 105 s a seed with five
periods a code), and each one-block run 240 to 290 s. The root sum of the
one-block sigmas is 1.18 ps for D0 to E0 against the 1.17 ps measured, and
1.04 ps for D1 to E1 against 1.33 ps, which is within the spread of 5 and 12
seeds.

The ss and ff corners were run once, all blocks mismatched, seeds 1 to 3,
codes 0 and 64, and every seed converged at both. Less nominal, the spacing
errors reached 2.79 ps at ss and 1.72 ps at ff, and the duty errors 3.32 ps
at ss and 2.73 ps at ff. The runs took 170 and 186 CPU seconds. Three seeds
are no sigma.

Verdict
-------

At tt, with the transistor clock loads, 3 sigma of the data-to-edge spacing
error from mismatch is 3.50 ps between D0 and E0 and 3.96 ps between D1 and
E1, which meets the 4.0 ps allowance, the second pair with no margin. 3 sigma
of the duty error is 3.66 ps (D0 to D1) and 3.22 ps (E0 to E1) against the
2.0 ps that the mask bears, so the duty error is still open. The loads moved
neither figure by more than 0.004 ps against the lumped loads.

The converter is now the smallest of the four contributions to the spacing
error (1.10 and 1.08 ps at 3 sigma, against 3.15 and 3.30 ps sigma for the
previous converter). The delay buffer (2.41 and 2.80 ps at 3 sigma) sets most
of what is left, ahead of the reference buffer and the interpolator (1.5 to
1.6 ps each), and the reference buffer sets most of the duty error. A further
cut of the spacing error has to come from the delay buffer or from a static
skew trim between the paths, and the duty error needs the duty trim.

Previous converter
------------------

The figures below are kept as history. They were taken with the previous
converter, AC coupled and biased at a shared replica's trip point, with three
periods a code and without ``park``.

.. list-table:: Mismatch less nominal, sigma (worst), ps, ``phase_mismatch.py``, tt
   :header-rows: 1

   * - Blocks mismatched, seeds, codes
     - Spacing D0 to E0
     - Spacing D1 to E1
     - Duty D0
     - Duty D1
     - Duty E0
     - Duty E1
   * - all, seeds 1 to 12, six codes
     - 2.77 (-7.96)
     - 3.26 (8.88)
     - 2.60 (-7.24)
     - 3.12 (8.94)
     - 4.24 (11.97)
     - 4.24 (-9.71)
   * - ``cml2cmos``, seeds 1 to 5, codes 0 and 64
     - 3.15 (-5.49)
     - 3.30 (5.63)
     - 3.27 (-5.67)
     - 2.62 (3.64)
     - 3.13 (4.77)
     - 5.16 (-6.76)
   * - ``dcdb``, seeds 1 to 5, codes 0 and 64
     - 0.70 (1.01)
     - 0.56 (-0.85)
     - 1.34 (2.19)
     - 0.65 (-0.94)
     - 0.74 (1.70)
     - 0.46 (-1.12)
   * - ``refbuf``, seeds 1 to 5, codes 0 and 64
     - 0.55 (-1.22)
     - 0.89 (1.81)
     - 0.97 (-2.11)
     - 0.97 (2.11)
     - 0.96 (-2.42)
     - 0.97 (2.45)
   * - ``pi``, seeds 1 to 5, codes 0 and 64
     - 0.38 (-0.65)
     - 0.41 (0.97)
     - 0.56 (0.94)
     - 0.56 (-0.94)
     - 0.42 (0.83)
     - 0.42 (-0.82)

The nominal runs gave spacing errors of -0.38 to 0.72 ps (D0 to E0) and -0.88 to
0.73 ps (D1 to E1), and duty
errors of -0.87 to 1.88 ps over the six codes. The largest total spacing error
over the 12 seeds was -7.47 ps (D0 to E0, seed 2, code 34) and 9.42 ps (D1 to
E1). The per-block variances add up to within the spread of 5 seeds (3.3 ps
against 2.8 ps for D0 to E0, 3.5 ps against 3.3 ps for D1 to E1). A sigma from
12 seeds is known to about 25 %, and one from 5 seeds to about 40 %. The
whole run took 860 CPU seconds (about 65 s a seed with six codes), and each
one-block run about 170 to 210 s.

The ss and ff corners were run once, all blocks mismatched, seeds 1 to 3,
codes 0 and 64. At ss seeds 1 and 3 gave spacing errors of 1.2 and 6.0 ps
(D0 to E0) and -8.7 ps (D1 to E1) less nominal, and duty errors up to 16.8 ps,
so the spread grows at the slow corner. At ff seeds 1 and 3 gave spacing
errors of 1.3 and 2.6 ps less nominal and duty errors up to 4.3 ps. Seed 2
failed at both corners (see below), so these two seeds are no sigma.

The case from the second review held for that converter. At tt, 3 sigma of
the data-to-edge spacing error from mismatch was 8.3 ps between D0 and E0 and
9.8 ps between D1 and E1. The
mask gives 2.8 ps to spacing error from INL and nothing to mismatch, and the
phase bench's nominal spacing error is 1.03 ps, so at most 1.8 ps is spare.
Mismatch alone exceeds that spare by 6.5 ps (D0 and E0) and 8.0 ps (D1 and
E1), and exceeds the whole 2.8 ps row by 5.5 and 7.0 ps. Added to the 12.2 ps
half width of the mask, it needs a half opening of about 20.5 to 22 ps, against
15.6 ps for an eye of 0.5 UI. The duty error of each clock has a sigma of 2.6
to 4.2 ps (3 sigma 7.8 to 12.7 ps) against the 1.0 ps row of the mask.

The mechanism worked by hand in that case is not the main one. The starved stages of ``dcdb``
give only 0.6 to 0.7 ps between paths, a third of the 2.1 ps estimated. The
``cml2cmos`` converters give 3.2 to 3.3 ps, nearly the whole figure. Each
converter input is AC coupled and biased at the trip point of a separate
replica (2 and 3 fins) while the gain inverter has 4 and 6 fins, so the bias
misses the gain inverter's own trip point by about 17 mV sigma (half of the
root sum of 15, 12, 21 and 17 mV). The ``pi`` output swings 0.3 V with its
pole near 8 GHz, a slope of about 7.5 mV/ps at the crossing, so each edge
moves by about 2.2 ps, and the difference of two paths by about 3.1 ps. That
agrees with the measured 3.2 ps. ``refbuf`` (0.6 to 0.9 ps, from the I and Q
crossings, which the two codes weight differently) and ``pi`` (0.4 ps) are
small.

Upsizing cannot close this. Bringing the converter down to 0.6 ps sigma needs
about 28 times the fins in both the gain inverters and the replica (4 and 6
fins to about 110 and 170), and that gate load would slow the ``pi`` output
that sets the slope. A fix that removes the replica term is to bias each gain
inverter from its own output through a large resistor (resistive feedback in
place of the shared replica), so that it sits at its own trip point. The
offset that remains is the trip mismatch of the 3 and 4 fin driver (about
19 mV sigma) divided by the gain of the first stage, roughly 6 mV or 0.8 ps
an edge for a gain of 3, which still needs checking. Even then the other
blocks leave about 1.0 ps sigma between paths (3 ps at 3 sigma), so the mask
needs either a mismatch row of about 3 ps, taken from elsewhere, or a static
skew trim between the data and edge paths with a range of about +-10 ps and
steps near 0.5 ps, set at calibration. The same holds for the duty errors.
The converter was then redesigned with a DC-coupled pair ahead of the
coupling and inverters biased from their own outputs (``cml2cmos.rst``).

Failures met
------------

Operating point with the real loads
  With mismatch in every path and the four slicers and demuxes as loads, the
  operating point of seed 1 failed (gmin stepping, then source stepping,
  trouble at ``nb_ref``), while the nominal deck converged. The bench then
  used the measured clock pin capacitances instead, which also cut a seed from
  about 7 minutes to about 1 minute. The phase deck now parks the slicers
  through the operating point and loads each clock with the demux clock load
  part in place of a whole demux, and with that deck every seed of the bench
  converges with the transistor clock loads.

Operating point with mismatched loads
  With ``--load-mismatch``, which gives the slicers and demux clock loads
  their own shifts, the operating point of seed 10 failed in the same way
  (dynamic and true gmin stepping, source stepping, then the transient
  operating point with the timestep too small at ``nb_ref``). The same seed
  converges with nominal loads. The bench keeps the loads nominal, which
  costs under 0.04 ps of any figure (see Clock loads), so the configuration
  never meets this failure. With the slicer clock load part in place of the
  whole slicers, seed 10 converges with mismatched loads as well.

Measurement windows of two periods
  With two periods a code (as in the phase bench), seeds 3 and 4 gave no value
  at some codes, because the clock's rise came about 55 ps before the end of
  the window and its fall just after it, so ``clock_timing`` found no fall in
  the window. With three periods every window holds a fall. The nominal
  spacing at code 192 moved from -2.68 ps with two periods to -0.59 ps with
  three, and the delay still drifted by up to 2.6 ps from one period to the
  next, so one period of settling after a large code jump is not enough.

Seed 2 at ss and ff
  At ff the operating point of seed 2 failed (timestep too small, trouble at
  ``nb_ref``), like the other ff operating points of this lane. At ss seed 2
  gave no value, because the clock's fall came 1 ps before the measured last
  period of the window and the next fall just after it. This is a limit of
  the window, not of the circuit. With the new converter, ``park`` and five
  periods a code, seed 2 converges and gives a value at both corners.

Three periods a code with the AC-coupled converter
  The new converter re-biases its coupled inverters over a few periods after
  a jump of the phase code. With three periods a code the nominal high times
  at codes 96, 160 and 224 were up to 2.4 ps from their settled values. At
  the bench's six codes they were up to 0.4 ps off with four periods and up
  to 0.13 ps with five. The bench now holds each code for five periods, which
  costs about 60 % more CPU time a seed.
