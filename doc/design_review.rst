Design review
=============

The plan was reviewed before any design work by working concrete cases through it, and each
fault found was shown with numbers. Rows R13 to R31 come from later reviews of the landed
converter. The plan carries every fix below. The last column names the
bench or run that covers the row today, or says plainly that it is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A fine DAC that tied more charge-sharing groups at each decision changed the fine
       comparator's input-referred offset from one decision to the next. At a 4 mV offset one
       fine code was lost in every coarse step.
     - high
     - The fine DAC keeps all 64 units of a side on FP/FN at every decision and switches only
       their plates among the four rails, so a comparator offset is one constant shift.
     - ``tests/test_model.py::test_fine_comparator_offset_shifts_every_level_alike``: a fixed
       5 mV fine comparator offset moves all 1023 transition levels of the ideal model by the
       same 2.000 LSB. ``model_mismatch`` applies each sample's comparator offsets at FP/FN
       through the measured fine DAC weights.
   * - R2
     - Over-range works by extrapolation. A compressing input pair and a 12 mV coarse
       comparator offset add up to 1 LSB of DNL at every coarse transition.
     - medium
     - Coarse comparator offset at most 2 mV and fine at most 5 mV (3 sigma); the model uses
       each amplifier's measured transfer curve. The interpolation budget was 0.06 LSB and is
       0.3 LSB since the degeneration went for the offset row (R8).
     - ``dc_fast`` and ``dc_slow`` put two inputs 1 mV beside coarse transitions. The
       amplifier transfer curve is in ``benches/blocks/core_transfer.sp``, which reads up to
       0.315 LSB in slow mode at ss_cold on the schematic, over the budget. The model takes
       each amplifier's held-rail curve over +/-2.5*a*Delta from the extracted core at the corner
       or sample in hand, so ``model_mismatch`` carries the compression at the sample's
       comparator shift. ``tests/test_model.py::test_coarse_comparator_offset_is_absorbed_by_the_over_range``
       shows the over-range absorbing a coarse offset in the ideal model.
   * - R3
     - The gain follows R/U_T from a fixed bias current, so it spreads from 5.9 to 10.6 over
       the corners, and the fine comparator noise grows at the low-gain corner.
     - medium
     - Gain window 5.5 to 11, fine comparator noise at most 0.4 mV rms, no saturation at gain
       11 and 1.62 V.
     - ``core_offset`` prints ``gain_a`` and ``gain_b`` at every corner. ``model_sndr`` runs at
       every corner with the gain and the noise estimates of that corner.
   * - R4
     - At one eighth of the current the folding sources refer more offset, and sized for fast
       mode they bring the A/B offset difference to 0.95 mV at 3 sigma.
     - medium
     - Offset shares are sized in slow mode, and the CDAC is near 12 pF a side to keep the
       attenuation at 0.65.
     - ``core_offset`` takes the worse of both speeds. ``core_offset_mismatch`` runs its 20
       samples on the extracted core, in ``signoff/core.toml`` and in ``signoff/adc.toml``.
   * - R5
     - After a slow-to-fast change the folding current was still 31% low when the next
       conversion was allowed.
     - medium
     - The sequencer ignores START for 80 cycles of the new clock after a speed change.
     - ``function`` changes speed both ways and converts right after each hold-off.
   * - R6
     - SPEED went straight to the bias and the loads, so a change during a conversion shrank
       both held residues.
     - low
     - SPEED enters the sequencer, which registers it only between frames.
     - ``function`` changes SPEED only between frames. ``logic_bench``
       (``tests/logic/ltadc_seq_tb.sv``) changes SPEED in the middle of a conversion with START
       high and checks that the analog speed control moves only between frames and that no
       frame starts during the 80-cycle hold-off of the new clock.
   * - R7
     - No series-parallel arrangement of equal segments gives 8:1 with every segment in use.
     - low
     - Accepted. Fast mode uses half of the load segments.
     - ``core_offset_mismatch`` on the extracted core. The load share is in the table of the
       design notes of the core (0.068 mV fast, 0.045 mV slow).
   * - R8
     - The A/B offset difference of the core missed its row in 5 of 20 fixed-seed samples
       (rms 0.65 mV). A current source refers its mismatch through I * R_L / G, about 0.19 V for
       a folding source of the first cut, and the 60 um2 LVT followers and the output sinks
       added about as much.
     - high
     - No degeneration, so R_L drops at the same gain. No output sinks, so the folding sources
       carry no surplus. Folding sources switch their W/L with the speed, as the loads do. The
       followers are three 60/2 LVT fingers (360 um2) at 3 uA, and their gates are the hold
       capacitance, so the hold window is still met.
     - ``core_offset_mismatch`` over 20 samples, on the schematic in ``signoff/adc.toml`` and on
       the extracted core in ``signoff/core.toml``. The share table by device group is in the
       design notes of the core.
   * - R9
     - ``core_offset`` was a DC sweep with the hold switches closed, so the charge injected by
       the hold switches never reached the figure.
     - medium
     - ``core_offset`` also measures the held rails after the hold switches open and prints the
       larger of DC and held, in both speeds.
     - ``core_offset``
   * - R10
     - The CI estimate left out the fault phase, the core configuration and the model's own
       transistor run, and came to 195 to 230 CPU minutes against 180.
     - medium
     - Faults aim at short benches (the auxiliary-phase fault at the ``cdac_aux_step`` row of
       ``cdac_transfer``, the layout fault at ``lvs``), the slow-mode benches take their largest
       timestep from the slow clock and run each clock only while it is selected, the
       slow-mode benches set a 10 pA current tolerance, the core's DC offsets come from two
       points, the converter's twelve long transistor runs (the model's own conversions among
       them) each get a job slot, and ``.ci/run`` prints its wall and CPU time. The DC benches
       run a sequencer built with a 4-cycle reset hold-off, the model's planted fault aims at
       the nominal row ``model_dnl_nominal`` (three characterisations, no transistor
       conversions), the CDAC transfer bench is split by speed so that its fault reruns only
       the fast half, and ``core_offset`` starts its operating points from guesses for the
       bias lines.
     - The times that ``.ci/run`` prints. Before the model: 22 min 21 s of wall time and
       140 min 34 s of CPU on 8 cores (clean clone of commit b067534), and 72 min 39 s and
       135 min 30 s pinned to two cores (commit 05800ee). With the model, its own transistor
       conversions, its mismatch samples and the sequencer's flow: 30 min 1 s and 207 min 29 s
       (commit 8a3b47a) and 30 min 8 s and 211 min 6 s (commit 8586287), over the budget.
       After the cuts above: 29 min 2 s and 186 min 34 s (commit 865010e), and 28 min 1 s and
       188 min 38 s with the CDAC step rows (commit a934dd7), still over. With the residue rows
       at ``reltol=1e-4`` and the ``coarse`` deck: 101 min 24 s of wall time and 480 min 19 s of CPU (commit a72c0c8). The overrun
       is open as ``ci_time``.
   * - R11
     - The DNL roll-up added per-sample constants (A/B offset difference, compression) in
       quadrature, though they repeat at every coarse transition of a sample.
     - medium
     - Per-sample constants add linearly. The row is the worst of ten samples, and DNL and
       missing codes come from the model's transition levels found with its noise off.
     - ``tests/test_model.py::test_ideal_levels_have_no_dnl`` (the noise-free ideal model reads
       zero DNL in both speeds) and ``test_auxiliary_unit_of_b_one_percent_high`` (one
       auxiliary unit of CDAC B 1% large compresses the fine scale by 0.5%, so the last code of
       every coarse step reads -0.075 LSB and every other code +0.005 LSB, as predicted).
       ``model_mismatch`` finds the 1023 transition levels by bisection with the noise off.
   * - R12
     - Reported: cap_mim_m3_1 draws 2.8% um of mismatch, which would put the CDAC term of the
       DNL at 0.82 LSB. Not a fault. That coefficient belongs to the legacy model, while the
       simulations use the continuous models at 0.47% um.
     - none
     - No change.
     - ``model_mismatch`` characterises the CDAC group weights of both arrays and sides in each
       sample, so the DNL it reads carries the unit sigma of the continuous models.
   * - R13
     - The linearity rows sit at their quantisation floor. Six whole codes through a best-fit
       line read 0.345 LSB for an ideal converter and 0.388 LSB at every corner, so an error
       below about 1 LSB does not show.
     - high
     - Every converter bench reads the held rails of each conversion and judges the analog code
       x = 16k + 16*Ra/(Ra - Rb) against the line through the in-range conversions (own rows
       ``residue_fast``, ``residue_slow`` and ``residue_function``, at most 0.3 LSB), and counts
       the codes that are not floor(x) (``code_slips_*``, 0).
     - ``dc_fast``, ``dc_slow`` and ``function`` at every corner, through
       ``tools/ltadc_post.py``, whose known answers are in ``tests/test_post.py``.
       ``dc_fast`` reads 0.028, 0.052 and 0.017 LSB at tt, ss_cold and ff_hot (``signoff sim``
       at commit cde84f8).
   * - R14
     - The model's agreement row compares whole codes, which neither a 0.5 mV A/B offset nor
       CDAC weights 38% off would move.
     - high
     - The model bench compares the model's x with the transistors' x.
     - Not covered yet. The model bench's transistor conversions already read the held rails at
       reltol 1e-4; the model's own x and its row are still to come.
   * - R15
     - The fine search lost a code 0.06 LSB above a fine threshold (300 at -0.412 V, where x is
       301.02). The held rails moved during the search with the amplifiers, which track the
       next input from the rise of cycle 12, and the single-gate hold switch coupled 0.14% of
       that swing onto the hold node.
     - medium
     - Each hold switch is two gates in series, whose middle node an LVT PMOS ties to the rail
       while the switch is open (see the design failures).
     - ``code_slips_fast``, ``code_slips_slow`` and ``code_slips_function`` at every corner.
       ``dc_fast`` reads code 301 at -0.412 V and no slip at any corner (``signoff sim`` at
       commit cde84f8). A residual error of a few hundredths of an LSB still slips one code in
       ``dc_slow`` at ss_cold and ff_hot and one in ``function`` at ss_cold (CI run of commit
       a72c0c8), and both rows are open in ``signoff/pending``.
   * - R16
     - The coarse DACs' attenuation is 0.531 to 0.606, not 0.65, and their block benches
       loaded the plates with an ideal capacitor or nothing.
     - medium
     - Accepted. The budgets take a = 0.53 (0.96 LSB per mV). Both transfer benches load the
       plates with a core, its bias and the coarse comparator or its dummy.
     - ``cdac_transfer`` and ``cdac_transfer_slow`` print the loaded attenuation at every
       corner (0.524 to 0.572 fast and 0.572 to 0.616 slow at commit 8ea7e04).
   * - R17
     - At ff_hot the open speed switches of each folding stack leaked 1.9 to 2.9 nA into the
       0.54 uA slow-mode source, about 0.14 mV of A/B spread.
     - medium
     - The speed switches are pfet_01v8 7/0.5, which leak femtoamperes there.
     - ``make core-corners`` runs ``core_offset`` over the 20 samples at ff_hot and ss_cold,
       recorded in the corner notes (worst 0.735 and 0.653 mV at commit 3669971).
   * - R18
     - A multiplexed channel sees the previous channel. At ss_cold the held rails keep 0.56%
       of the previous sample, about 0.09 LSB for a residue a whole step away.
     - medium
     - A channel case in the coarse deck: two channels at opposite ends of one coarse step,
       each steady and then alternating (own row ``channel_memory``, at most 0.1 LSB).
     - ``coarse`` at every corner. Before the hold-switch change it read 0.011 LSB at tt and
       0.030 LSB at ss_cold (``signoff sim`` at commit 038e391).
   * - R26
     - An over-range conversion in the residue fit tilts the line, because x there is an
       extrapolation through compressed amplifiers (+0.87 LSB at +1.02 V at tt).
     - medium
     - Only conversions inside full scale enter the fit. An over-range conversion is judged by
       its clipped code, and a wrong clipped code counts as a slip.
     - ``tests/test_post.py``. ``function`` converts +1.10 V and -1.10 V, which must read 1023
       and 0.
   * - R30
     - The new transistor benches were not costed. The coarse transitions and the channel case
       add about 45 CPU minutes a corner at the tolerance the residues need.
     - low
     - The coarse transitions and the channel case share one deck, and ``.ci/run`` prints its
       wall and CPU time. The overrun stays open as ``ci_time``.
     - The times that ``.ci/run`` prints.
   * - R31
     - RST_N released 1 us after a 1 us supply ramp gave wrong first codes, as the bias gate
       line outlasts the hold-off.
     - medium
     - Release RST_N 20 us (fast) or 200 us (slow) after VDD reaches 1.62 V.
     - ``power_up_fast``, ``power_up_slow``
