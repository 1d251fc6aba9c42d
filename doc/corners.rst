Corners beyond the sign-off set
===============================

The sign-off corners pair slow transistors with a low supply, cold and high-resistance
passives (ss_cold), and fast transistors with a high supply, heat and low-resistance passives
(ff_hot). A real part can sit anywhere inside the supply range of 1.62 to 1.98 V and the
temperature range of -20 to 85 C, and its passives do not follow its transistors. We run each
block's shortest testbench at seven crossings of those ranges with ``make crossed``, and the
converter's fast DC test over five mismatch samples with ``make mismatch``. Both run outside CI
and judge nothing that the specification signs off.

Every figure on this page was simulated on the schematic netlists in ``cells/`` with the kit's
device models and junction areas, except the run of ``make mismatch`` on the final core, which
simulates the extracted layout of the core with the other cells as schematics. None comes
from the real-number model.

Crossed corners
---------------

``sweeps/crossed.toml`` holds the crossings. References, common mode, bias current and clocks
are those of the sign-off corners (VREFP 1.4 V, VREFN 0.4 V, VCM 0.9 V, IBIAS 1 uA, CLK 4 MHz
and 400 kHz). The kit moves resistors and capacitors together, both low or both high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
     - Why
   * - sf_1v62_cold
     - sf
     - 1.62
     - -20
     - typical
     - skewed NMOS and PMOS where switches conduct least and latches are slowest
   * - fs_1v62_cold
     - fs
     - 1.62
     - -20
     - typical
     - the other skew at the same end
   * - ff_1v62_hot
     - ff
     - 1.62
     - 85
     - low
     - fast and hot at the low supply
   * - ss_1v62_hot
     - ss
     - 1.62
     - 85
     - high
     - slow and hot at the low supply
   * - ss_1v98_cold
     - ss
     - 1.98
     - -20
     - high
     - slow and cold at the high supply
   * - ss_rclow_1v62_hot
     - ss
     - 1.62
     - 85
     - low
     - low-resistance loads with slow devices when hot, the least gain
   * - ff_rchigh_1v62_cold
     - ff
     - 1.62
     - -20
     - high
     - high-resistance loads with fast devices when cold, the most gain

The skewed corners are run at the low, cold end rather than at 1.8 V and 27 C, because that is
where the transmission gates and the comparators have the least margin. In the three supply
and temperature crossings the passives follow the transistors as in the sign-off corners
(slow with high, fast with low). The last two corners reverse that pairing.

The rows below are the project's own. Their limits come from the block budgets of the
architecture plan (section Blocks), except where the last column says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Testbench and figure
     - Limit
     - Source of the limit
   * - gain_a_fast, gain_b_fast, gain_a_slow, gain_b_slow
     - ``core_transfer``: gain of each path at zero residue, each speed
     - 5.5 to 11
     - core gain window
   * - interpolation_fast, interpolation_slow
     - ``core_transfer``: interpolation error for residues from -0.3 to 1.3 steps
     - at most 0.3 LSB
     - core interpolation error
   * - offset_difference
     - ``core_offset``: A/B offset difference without mismatch, worse speed
     - at most 1.0 mV
     - the specification's core offset row
   * - decide_coarse, decide_fine
     - ``cmp_decide``: CLK to output at 1 mV
     - at most 20 ns
     - comparator decision time
   * - comparator_sign, comparator_hold
     - ``cmp_decide``: wrong decisions at 1 mV, and decisions lost before the next reset
     - 0
     - our own: the decision time means nothing if the sign is wrong
   * - fdac_settle
     - ``fdac_transfer``: FP/FN within 0.05 LSB after each plate switch
     - at most 125 ns
     - fine DAC settling in half a fast cycle
   * - fdac_transfer
     - ``fdac_transfer``: largest transfer error over eight codes
     - at most 0.1 LSB
     - our own, twice the settling band
   * - cdac_track, cdac_initial_step, cdac_largest_step
     - ``cdac_settle``: sampled charge after 2 us of tracking, and the top plates half a fast
       cycle after the initial split state and after the largest step
     - at most 0.1 LSB
     - coarse DAC settling
   * - bias_to_fast, bias_to_slow
     - ``bias_settle``: supply current 80 cycles of the new clock after a speed change,
       against its final value
     - -2 to +2 %
     - our own; the plan asks the bias to settle within 80 cycles but gives no band

Results at the crossed corners
------------------------------

One run of ``make crossed`` made every figure below: ``signoff run sweeps/crossed.toml -v -j 3
-D worker=crossed``, configuration ``crossed-crossed``, on the schematics of commit 6d2c65d
with uncommitted changes in ``.ci/run``, ``Makefile``, ``benches/dc_fast.sp``,
``benches/dc_slow.sp``, ``benches/function.sp`` and ``signoff/adc.toml`` and new files in
``layout/``, ``signoff/`` and ``tests/cases/``. None of those changes touches ``cells/`` or the
six testbenches, and the cells were the same at the end of the run. The run took 28 minutes
on three cores and ended with ``SIGNOFF FAIL``, because 3 of its 18 rows missed.

.. list-table::
   :header-rows: 1

   * - Row
     - sf_1v62_cold
     - fs_1v62_cold
     - ff_1v62_hot
     - ss_1v62_hot
     - ss_1v98_cold
     - ss_rclow_1v62_hot
     - ff_rchigh_1v62_cold
   * - gain_a_fast, gain_b_fast
     - 7.08
     - 7.21
     - 5.71
     - 6.60
     - 7.86
     - **5.48 (missed)**
     - 7.82
   * - gain_a_slow, gain_b_slow
     - 7.60
     - 7.76
     - 6.16
     - 7.08
     - 8.38
     - 5.97
     - 8.33
   * - interpolation_fast (LSB)
     - 0.053
     - 0.047
     - 0.044
     - 0.017
     - 0.044
     - 0.042
     - 0.039
   * - interpolation_slow (LSB)
     - 0.064
     - 0.062
     - 0.052
     - 0.038
     - 0.050
     - 0.051
     - 0.053
   * - offset_difference (mV)
     - 1.2e-7
     - 4.6e-8
     - 2.4e-8
     - 2.3e-7
     - 3.7e-7
     - 5.7e-7
     - 2.3e-8
   * - decide_coarse (ns)
     - 6.0
     - 7.6
     - 7.2
     - 9.6
     - 6.4
     - 9.6
     - 5.7
   * - decide_fine (ns)
     - 5.1
     - 6.3
     - 5.6
     - 8.0
     - 5.5
     - 8.0
     - 4.6
   * - comparator_sign, comparator_hold
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - fdac_settle (ns)
     - 80.7
     - 77.5
     - 66.3
     - 91.3
     - 92.6
     - 67.5
     - 89.5
   * - fdac_transfer (LSB)
     - 0.0027
     - 0.0023
     - 0.0007
     - 0.0100
     - 0.0098
     - 0.0006
     - 0.0083
   * - cdac_track (LSB)
     - 0.0006
     - 0.0005
     - 0.0016
     - 0.0004
     - 0.0005
     - 0.0004
     - 0.0006
   * - cdac_initial_step (LSB)
     - 0.0001
     - 0.0001
     - 0.0006
     - 0.0001
     - 0.0001
     - 0.0001
     - below 0.0001
   * - cdac_largest_step (LSB)
     - 0.0001
     - 0.0001
     - below 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
     - below 0.0001
   * - bias_to_fast (%)
     - -1.12
     - -1.13
     - **-2.26 (missed)**
     - **-2.40 (missed)**
     - -0.99
     - **-2.39 (missed)**
     - -1.09
   * - bias_to_slow (%)
     - 0.0002
     - 0.0003
     - 0.0015
     - 0.0018
     - 0.0002
     - 0.0016
     - 0.0003

Paths A and B read the same gain to four digits, because the schematic has no mismatch. The
offset difference is therefore only numerical noise. The testbenches also print figures
that no row judges. The loaded CDAC attenuation (``a_eff_loaded`` of ``cdac_settle``) is 0.647
at ff_1v62_hot and ss_rclow_1v62_hot, 0.677 at the skewed corners and 0.703 where the
capacitors are high. The rails of the core (``core_transfer``, fast) sit between 0.69 V
(swing_min at ff_1v62_hot) and 1.52 V (swing_max at ss_1v98_cold). In these runs
``cdac_settle`` loaded the top plates with an ideal 5.5 pF. It now carries the core, its bias
and the comparator, and its initial-step figure then misses by far (see the design failures,
Top plates drift after a large step with the core as the load).

Comparators, coarse DAC and fine DAC
   Both comparators decide within 9.6 ns at 1 mV everywhere, with no wrong or lost decision.
   The slowest corner is ss at 1.62 V and 85 C, and the passives do not change it. Both DACs
   settle with wide margin, and none of these blocks needed a change.

Residue amplifier gain at ss_rclow_1v62_hot (closed by the resized core)
   Low-resistance loads at 85 C put the fast-mode gain of the second cut at 5.48, just under the
   window's 5.5. Slow mode read 5.97. The gain follows R_L/U_T, so the corner that pairs the low
   resistors with heat has the least gain whatever the transistors do (ff_1v62_hot read 5.71
   with the same passives). The resized core reads 5.54 there (see below), so the row is met
   with little margin, and it stays in ``sweeps/crossed.toml``.

Bias settling after a slow-to-fast change (closed by the resized core)
   At 85 C and 1.62 V the supply current is still 2.26 to 2.40% low 20 us after the change to
   fast mode, against our own band of 2%. The sign-off corners read -1.51% (tt), -1.16%
   (ss_cold) and -1.98% (ff_hot) in the same testbench (``bias_settle`` run on its own at the
   three corners of ``sweeps/blocks.toml``, ``-D worker=crossed``, same commit and cells).
   The change back to slow mode settled within 0.002%. With the resized core and its 3 uA
   PBIAS diode the error is at most 1.30% at every crossing (see below).

What this run does not cover
   ``core_offset`` ran in the version of the commit, which measures the offset in DC only. The
   held-rail version was run at the crossings on the resized core (below). ``fdac_transfer``
   drives the fine DAC from ideal rails around VCM, while the core puts its rails as low as
   0.69 V (ff_1v62_hot) and 0.76 V (fs_1v62_cold), where the PMOS rail switches have the least
   drive (see Fine DAC from low rails below). No converter testbench, and no saturation check
   at gain 11, was run at a crossed corner.

The resized core at the crossed corners
---------------------------------------

After the core was resized for its offset row (no degeneration, no output sinks, switched
folding stacks, larger followers and a 3 uA PBIAS diode), its three testbenches were run again
at the seven crossings: ``signoff sim sweeps/crossed.toml BENCH --corner <all seven> --samples 0
-j 2 -D worker=lead`` for ``core_transfer``, ``core_offset`` and ``bias_settle``, on the
schematic at commit e865bf3. ``core_offset`` ran in its held-rail version with the 0.2 mV DC
step. The comparator and DAC figures above do not depend on the core and were not run again.

.. list-table::
   :header-rows: 1

   * - Row
     - sf_1v62_cold
     - fs_1v62_cold
     - ff_1v62_hot
     - ss_1v62_hot
     - ss_1v98_cold
     - ss_rclow_1v62_hot
     - ff_rchigh_1v62_cold
   * - gain_a_fast, gain_b_fast
     - 8.11
     - 8.35
     - 5.72
     - 7.37
     - 9.63
     - 5.54
     - 9.49
   * - gain_a_slow, gain_b_slow
     - 9.06
     - 9.33
     - 6.25
     - 8.04
     - 10.83
     - 6.07
     - 10.58
   * - interpolation_fast (LSB)
     - 0.251
     - 0.237
     - 0.144
     - 0.124
     - 0.248
     - 0.142
     - 0.240
   * - interpolation_slow (LSB)
     - **0.318 (missed)**
     - **0.314 (missed)**
     - 0.169
     - 0.168
     - **0.315 (missed)**
     - 0.168
     - **0.317 (missed)**
   * - offset_difference (mV)
     - 5.9e-8
     - 5.3e-7
     - 1.4e-8
     - 1.2e-8
     - 1.8e-8
     - 1.5e-8
     - 1.5e-7
   * - bias_to_fast (%)
     - 1.13
     - 1.16
     - 1.25
     - 1.30
     - 1.11
     - 1.29
     - 1.14
   * - bias_to_slow (%)
     - -0.055
     - -0.051
     - -0.100
     - -0.105
     - -0.043
     - -0.103
     - -0.053

The gain now spans 5.54 to 10.83 over the crossings, inside the window at both ends with little
margin, and the bias settles within 1.3% at every crossing. The slow-mode interpolation error
misses its 0.3 LSB budget at the four cold crossings, as it does at ss_cold (0.315 LSB). Without
degeneration the pair compresses more at one eighth of the current, and the cold corners have
the smallest U_T. A little degeneration in slow mode alone would bring it back. The miss is
listed in ``signoff/pending`` as ``core_interpolation_slow``, and the row stays in
``sweeps/crossed.toml``.

Mismatch of the whole converter
-------------------------------

``sweeps/mismatch.toml`` runs ``dc_fast`` with the post script ``tools/ltadc_post.py dc``, with
the cells and simulator options of ``signoff/adc.toml`` (KLU), at tt without mismatch and over
five fixed-seed mismatch samples (seeds 1 to 5). Each run converts the six inputs of the fast
DC test. Inputs 3 and 4 sit 1 mV (0.51 LSB) below the coarse transition at code 512 and above
the one at code 640, so a coarse transition that moves by more than half an LSB against the
fine codes flips one of them.

Final core, extracted
~~~~~~~~~~~~~~~~~~~~~

One run of ``make mismatch`` on commit 940d592 with no uncommitted changes made these figures:
``signoff sim sweeps/mismatch.toml dc_fast -j 6 -D worker=main``, configuration
``mismatch-main``. It simulates the extracted layout of the final core (``build/gds`` from
``make layout``) with the other cells as schematics; the ``netlist`` column of the sweep's
table reads ``schematic`` for every row, although the run's netlists hold the core as
extracted by Magic. The six runs took 10 minutes side by side.

.. list-table::
   :header-rows: 1

   * - Run
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Fit error (LSB)
   * - ideal converter
     - 25
     - 301
     - 511
     - 640
     - 838
     - 998
     -
   * - tt, no mismatch
     - 25
     - 300
     - 511
     - 640
     - 838
     - 998
     - 0.388
   * - sample 1
     - 25
     - 301
     - 511
     - 640
     - 838
     - 998
     - 0.345
   * - sample 2
     - 25
     - 301
     - 511
     - 640
     - 838
     - 998
     - 0.345
   * - sample 3
     - 25
     - 300
     - 511
     - 640
     - 837
     - 998
     - 0.467
   * - sample 4
     - 27
     - 302
     - 513
     - 642
     - 839
     - 999
     - 0.410
   * - sample 5
     - 25
     - 301
     - 511
     - 640
     - 838
     - 998
     - 0.345

Every sample meets the fast linearity limit of 1.5 LSB, and the worst fit error is 0.467 LSB
(sample 3). Samples 1, 2 and 5 move only input 2, by one code, onto the ideal code 301.
Sample 3 moves only input 5, down by one code. Sample 4 moves inputs 1 to 4 by two codes and
inputs 5 and 6 by one, which is mostly an offset of the whole converter with a small change
of gain, and the line absorbs it (0.410 LSB). Inputs 3 and 4, beside the coarse
transitions, move with their neighbours in every sample. As with the second cut below, six
inputs show how far mismatch moves the codes but do not bound the DNL.

Second cut, schematic
~~~~~~~~~~~~~~~~~~~~~

An earlier run of ``make mismatch`` made these figures: ``signoff sim sweeps/mismatch.toml dc_fast
-j 6 -D worker=crossed``, configuration ``mismatch-crossed``, on the schematics. It started
on commit 6d2c65d with uncommitted changes in ``.ci/run``, ``Makefile``,
``benches/core_offset.sp``, ``benches/dc_fast.sp``, ``benches/dc_slow.sp``,
``benches/function.sp``, ``doc/design_review.rst`` and ``signoff/adc.toml`` and new files in
``benches/``, ``layout/``, ``signoff/`` and ``tests/``. The changes to ``dc_fast`` and its code
measurements were committed as f8a3c4e during the run, so the testbench is that of f8a3c4e.
``cells/`` was the same in both commits and did not change during the run. The six runs took
10 minutes side by side. These cells are the second cut of the core, before it was resized for
its offset row and drawn. The run above replaces it for the final
core.

.. list-table::
   :header-rows: 1

   * - Run
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Fit error (LSB)
   * - ideal converter
     - 25
     - 301
     - 511
     - 640
     - 838
     - 998
     -
   * - tt, no mismatch
     - 25
     - 300
     - 511
     - 640
     - 838
     - 998
     - 0.388
   * - sample 1
     - 26
     - 301
     - 512
     - 640
     - 838
     - 999
     - 0.640
   * - sample 2
     - 25
     - 300
     - 510
     - 639
     - 837
     - 997
     - 0.317
   * - sample 3
     - 26
     - 301
     - 512
     - 641
     - 839
     - 999
     - 0.388
   * - sample 4
     - 25
     - 300
     - 511
     - 640
     - 838
     - 998
     - 0.388
   * - sample 5
     - 26
     - 301
     - 512
     - 641
     - 838
     - 999
     - 0.467

The inputs are -0.950, -0.412, -0.001, +0.251, +0.637 and +0.950 V. Every sample meets the
fast linearity limit of 1.5 LSB, and the worst fit error is 0.64 LSB (sample 1). Mismatch
moves no code by more than one from the run without mismatch. Samples 2, 3 and 4 move all six
codes together, which is an offset of the whole converter, and the line absorbs it.

Samples 1 and 5 bend the line. In sample 1 the codes of inputs 1, 2, 3 and 6 rise by one
while inputs 4 and 5 stay, so input 4 lies 0.64 LSB below the line and input 3 lies 0.38 LSB
above it. In sample 5 only input 5 stays, 0.47 LSB below the line. A code is the converter's
straight line plus the local error at that input, truncated, so a residual r only places the
local error between r - 0.5 and r + 0.5 LSB. Beside the coarse transition at input 4 of
sample 1 the local error therefore lies between -1.14 and -0.14 LSB, and in samples 2 to 5
the inputs beside coarse transitions place it within 0.82 LSB. Six inputs cannot
tell whether a coarse transition has moved by a whole LSB, so these runs show how far
mismatch moves the codes (one code at most) but do not bound the DNL. The DNL row of the
specification is judged on the real-number model with mismatch parameters, which is not
built yet.

Core mismatch at ss_cold and ff_hot
-----------------------------------

The locked row judges the core's 20 fixed-seed samples at tt only. ``make core-corners`` runs
the same bench and samples at ss_cold and ff_hot (``sweeps/core_corners.toml``), on the
extracted layout with the bias as a schematic. The figures below come from ``signoff sim
sweeps/core_corners.toml core_offset -j 1 -D worker=dac`` (configuration
``core-corners-dac``) at commit 3669971, whose core is the layout of commit 694a399 with the
7/0.5 speed switches. The tt column is the sign-off run of the same layout (``signoff run
signoff/core.toml`` at commit 694a399). All three columns simulate one extracted netlist, so
sample k is the same chip in each. Every figure is ``offset_diff_mv``, the largest of the four
A/B differences (DC and held rails, fast and slow).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst sample (mV)
     - 0.684
     - 0.653
     - 0.735
   * - samples above 1.0 mV
     - 0
     - 0
     - 0
   * - rms of the DC A/B difference, fast (mV)
     - 0.317
     - 0.294
     - 0.351
   * - rms of the DC A/B difference, slow (mV)
     - 0.240
     - 0.225
     - 0.263
   * - largest gap between held and DC figure (mV)
     - 0.010
     - 0.015
     - 0.030
   * - gain of path A, fast, over the samples
     - 7.49 to 7.65
     - 9.07 to 9.31
     - 5.94 to 6.06

.. list-table::
   :header-rows: 1

   * - Sample
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 1
     - 0.344
     - 0.324
     - 0.377
   * - 2
     - 0.238
     - 0.200
     - 0.304
   * - 3
     - 0.254
     - 0.231
     - 0.288
   * - 4
     - 0.569
     - 0.542
     - 0.650
   * - 5
     - 0.207
     - 0.205
     - 0.211
   * - 6
     - 0.238
     - 0.221
     - 0.295
   * - 7
     - 0.338
     - 0.282
     - 0.409
   * - 8
     - 0.128
     - 0.120
     - 0.144
   * - 9
     - 0.180
     - 0.157
     - 0.201
   * - 10
     - 0.206
     - 0.218
     - 0.225
   * - 11
     - 0.251
     - 0.235
     - 0.280
   * - 12
     - 0.330
     - 0.315
     - 0.366
   * - 13
     - 0.113
     - 0.138
     - 0.103
   * - 14
     - 0.206
     - 0.227
     - 0.217
   * - 15
     - 0.138
     - 0.153
     - 0.141
   * - 16
     - 0.305
     - 0.274
     - 0.320
   * - 17
     - 0.503
     - 0.435
     - 0.590
   * - 18
     - 0.566
     - 0.540
     - 0.592
   * - 19
     - 0.684
     - 0.653
     - 0.735
   * - 20
     - 0.402
     - 0.378
     - 0.446

Every sample stays under 1.0 mV at both corners, with 0.27 mV of margin in the worst one.
The samples keep their order from corner to corner, and ff_hot reads about 10% more than tt.
There the gain is lowest, so the followers and their sources, whose shares are divided by the
gain, count the most. The share deck of the design notes of the core gives the same 9% rise
(0.303 to 0.331 mV fast). The held rails add little at any corner. With the earlier 2/0.15
speed switches the slow-mode switches alone would have added 0.136 mV of sigma at ff_hot.

Input common mode
-----------------

``make dc-cm`` runs the fast DC test with both input pins moved 0.2 V below and 0.2 V above
VCM (``sweeps/dc_cm.toml``, deck ``sweeps/dc_cm/dc_fast_cm.sp``, which is ``dc_fast`` with the
shift) at ss_cold, where the input gates have the least drive, and at ff_hot. The pins then
reach 0.225 V and 1.575 V at the ends of the range. The figures come from ``make dc-cm``
(``signoff sim sweeps/dc_cm.toml dc_fast_cm -j 2 -D worker=main``) at commit 9a0d77b, with the
extracted core, the other cells as schematics and ``reltol=1e-4``. The four runs took about
75 CPU-minutes, two at a time beside other work. The table gives the analog code x of each
conversion, read on the held rails.

.. list-table::
   :header-rows: 1

   * - Run
     - x of the six inputs (-0.950, -0.412, -0.001, 0.251, 0.637, 0.950 V)
     - Residue error (LSB)
   * - ideal converter
     - 25.600 301.056 511.488 640.512 838.144 998.400
     -
   * - ss_cold, VCM - 0.2 V
     - 25.641 301.025 511.527 640.566 838.142 998.420
     - 0.0525
   * - ss_cold, VCM + 0.2 V
     - 25.645 301.030 511.535 640.565 838.148 998.423
     - 0.0513
   * - ff_hot, VCM - 0.2 V
     - 25.622 301.061 511.510 640.557 838.180 998.436
     - 0.0164
   * - ff_hot, VCM + 0.2 V
     - 25.628 301.067 511.516 640.556 838.183 998.439
     - 0.0151

Every run reads the codes 25, 301, 511, 640, 838 and 998 (the ideal codes), a fit error of
0.345 LSB and no code slip. The analog codes move by less than 0.01 LSB against the nominal
common mode at the same corner (``dc_fast`` at commit cde84f8 read 0.0517 LSB of residue
error at ss_cold and 0.0171 at ff_hot), so the input common mode may sit anywhere within
0.2 V of VCM.

Checks outside both targets
---------------------------

Two short sweeps were run once from scratch configurations that the project does not keep,
with the crossed corners of ``sweeps/crossed.toml``. Their figures are from the schematics.

Fine DAC from low rails
   ``fdac_transfer`` with all four rails moved down so that the lowest one sits at 0.68 V or
   at 0.61 V (same differences, Ra 0.16 V and Rb -0.02 V) was run at sf_1v62_cold,
   fs_1v62_cold, ff_1v62_hot and ss_1v62_hot. Settling stays within 118 ns everywhere. The
   transfer error stays within 0.016 LSB except at sf_1v62_cold, where it reaches 0.18 LSB
   with the lowest rail at 0.68 V and 2.05 LSB at 0.61 V. At that corner the core keeps its
   rails above 1.02 V (``core_transfer``, fast), and the corners whose rails come down to
   0.69 V and 0.76 V (ff_1v62_hot and fs_1v62_cold) pass at 0.61 V. No crossed corner
   therefore takes the fine DAC where it fails, but a core that lowers its rail common mode
   must be checked against this.

Rails of the core driving the fine DAC
   ``core_rails`` (rail error 120 ns after each plate switch of a fast search, against the
   same codes held for 2 us) was run at the seven crossed corners and at tt, ss_cold and
   ff_hot of ``sweeps/blocks.toml``. These runs used the core and bias of the working copy
   as they stood after the runs above, which are being redesigned and are not those of
   either commit. The error is 0.002 to 0.040 LSB at six crossed corners, 0.113 LSB at
   ss_1v98_cold, and 0.098 LSB (tt), 0.008 LSB (ss_cold) and 0.030 LSB (ff_hot) at the
   sign-off corners, against the fine DAC budget of 0.05 LSB for the rails.
   These runs used the default tolerance of 1e-3. At the sign-off corners the bench reads
   0.004 to 0.010 LSB at 1e-5, its tolerance since commit b80d66d, so the tolerance made the
   larger figures there. The crossed corners were not run again at 1e-5.

Running the sweeps
------------------

``make crossed``, ``make mismatch``, ``make core-corners``, ``make dc-cm`` and ``make
input-source`` run in the checkout, print every figure as a table and exit with an error if
any row was missed or a run failed. ``SWEEP_WORKER=name`` puts the runs in
``build/signoff/crossed-name``, ``build/signoff/mismatch-name.sim.dc_fast`` and the like, so
that several people can run them at once. ``make crossed`` runs 42 simulations, three at a
time. ``make mismatch`` builds the sequencer first and runs six converter simulations side
by side. ``make core-corners`` runs the core's offset bench 42 times (nominal and 20 samples
at each corner), ``make dc-cm`` four converter runs and ``make input-source`` six short DAC
runs, two at a time.
