Design failures
===============

Each entry is a failure met while the converter was built, with its cause and the fix. Open
ones say so. Every figure here comes from a schematic simulation: the block benches in
``benches/blocks/`` (``cdac_settle``, ``cdac_transfer``, ``cmp_decide``, ``cmp_offset``,
``fdac_transfer``, ``core_settle``, ``core_rails``, ``core_transfer``, ``bias_settle``) for
the blocks, and the converter benches of ``signoff/adc.toml`` for the sequencer and run times.
The core's mismatch figures come from ``core_offset`` with 20 fixed-seed samples. The
on-resistance figures of single switches come from scratch DC sweeps that the project does not
keep.

Coarse DAC
----------

Reference steps settled slowly
   A pfet_01v8 reference switch at 1.4 V of gate drive is weak (about 9 kohm um at tt), so a
   near-minimum switch on group 1 gave a 10 ns time constant on 2.25 pF. The reference
   switches now scale with their group (group 1: pfet w = 6, nfet w = 2), and the worst step
   settles to 0.1 LSB in 30 ns at tt with the amplifier load on the top plates.

Top-plate reset and input switches did not conduct near VCM at ss_cold
   Standard-threshold transmission gates at 0.9 V on a 1.62 V supply measured about
   400 kohm um, and the top plates did not return to VCM within the tracking time. The reset
   and input gates use nfet_01v8_lvt and pfet_01v8_lvt (22 kohm um at ss_cold), and tracking
   settles to 0.1 LSB in 0.5 us at tt and 1.1 us at ss_cold.

Sub-LSB transfer errors that were simulator noise
   With the default relative tolerance of 1e-3 the floating top plates drifted by up to
   0.7 LSB between decisions in slow mode, with a random sign from step to step. The block
   benches run at ``reltol=1e-5``, where the step errors fall to 1e-4 LSB. An earlier version of
   this note said that the converter benches run at ``reltol=1e-4``. They never did: the
   sign-off configuration sets only the KLU solver, so they run at the default 1e-3. We measured
   the difference on ``dc_fast`` at tt with the resized core (``signoff sim``, schematic). At
   1e-4 the run took 886 s of CPU against 522 s, and the input at -0.412 V read code 300
   against 301 (ideal 301). The other five codes were equal, and the fit error was 0.39 LSB
   against 0.34 LSB. The converter benches stayed at 1e-3 to fit CI's time until they came to
   judge the held residues (``Held residues moved with the tolerance``, below). With the extracted core, the first two conversions of
   ``dc_fast`` at tt (scratch runs of the deck that ``signoff sim`` wrote at commit f61efb1,
   held rails read between the fall of cycle 11 and the rise of cycle 12) give analog codes of
   25.511 and 301.018 at 1e-3, and 25.592 and 301.023 at 1e-4 (ideal 25.600 and 301.056). The
   input at -0.412 V reads 300 at both tolerances, so there it is the fine search that loses
   the code, not the tolerance.

Transfer benches read the attenuation without the core
   ``cdac_transfer`` left the top plates unloaded and read an attenuation of 0.984, and
   ``cdac_settle`` loads them with an ideal 5.5 pF and reads 0.65 to 0.70. In the converter
   each 12.1 pF top plate carries 8 to 11 pF besides the DAC, mostly the gate of the core's
   input pair, and the model reads 0.531 to 0.580. Both transfer benches now load each pair of
   DACs with a core and its bias, the coarse comparator on CDAC A and its dummy on CDAC B, and
   print the attenuation of the last coarse step (0.524 to 0.572 fast and 0.572 to 0.616 slow
   over the three corners, commit 8ea7e04, extracted core as the load). The gate charge is not
   linear in the top-plate voltage, so against a single attenuation the step errors read
   1.15 LSB at tt. They are now judged on the DAC itself, with the charge that the load took
   given back, and read 0.019 to 0.063 LSB fast and 0.002 to 0.003 LSB slow, what is left being
   the settling of each step with its load. The first try integrated the saved load currents
   with ``integ()``, which missed 0.05% of the charge in the backward-Euler steps at the edges
   and put 0.07 LSB on the largest readings, so the charge is integrated in the circuit. Both
   benches take about 2.5 times the CPU of the unloaded ones. ``cdac_settle``, which runs
   outside CI, now carries the same load in place of its ideal 5.5 pF (next entry).

Top plates drift after a large step with the core as the load (open)
   With the core as the load, ``cdac_settle`` reads 20 LSB at tt, 16 LSB at ss_cold and 25 LSB
   at ff_hot for the top plates half a fast cycle after the initial split state of a full-scale
   input, against 1e-4 LSB with the ideal 5.5 pF, and they need 0.99 us to come within 0.1 LSB
   of where they end. Half a cycle after the largest step (DN1) they are 0.93, 0.05 and
   1.88 LSB off. Tracking is not touched (0.0003 to 0.0015 LSB). ``cdac_transfer`` now prints
   the same drift as ``load_drift_lsb``: on its second input (-0.605 V) the plates move by 2.8
   to 3.5 LSB over the corners between half a cycle and one cycle after a step, referred to the
   input, and by 3.3 to 4.6 LSB in slow mode, where the same half cycle is ten times longer.
   The likely cause, not yet confirmed, is the core's input pair.
   A large swing steers it fully, its common source node then follows with only the tail
   current, and the gate charge keeps moving while it does. The coarse comparator decides half
   a cycle after each step, so the drift moves the decisions of large inputs. The 1.5 steps
   (24 LSB) of over-range have absorbed it in every converter run so far (``dc_fast`` at
   -0.95 V reads its code at every corner), but no row of the specification judges it. The
   rows ``cdac_initial_step`` and ``cdac_largest_step``, which ``sweeps/crossed.toml`` judges
   with this deck, read 20 and 0.93 LSB at tt against 0.1 LSB, and the crossings were not run
   again. The slow mode's longer drift suggests the pair's current sets it. The ``coarse``
   deck shows it too: the input 0.6 LSB above the transition at +0.5 V (x = 768.61) takes the
   coarse code below it at tt and at ss_cold, so the coarse decisions there err by more than
   0.6 LSB without mismatch, and the fine search's over-range recovers the code. The figures
   come from ``signoff sim sweeps/blocks.toml cdac_settle --corner
   tt,ss_cold,ff_hot -D worker=dac`` with the deck of commit ad384fc (schematic core) and from
   ``signoff sim signoff/adc.toml cdac_transfer`` and ``cdac_transfer_slow`` at commit 37e7625
   (extracted core).

Comparators and fine DAC
------------------------

Fine comparator decided wrong at +1 mV
   A strong tail ended the integration phase in under 1 ns, and the input pair's kickback
   reversed the 1 mV input before the latch separated. A NAND SR latch also loaded the two latch
   nodes unequally, depending on its stored state. The tails are now weak (0.5/1 fine, 1/1
   coarse) and equal inverters sit between the latch nodes and a NOR SR latch.

Fine DAC gain fell 3.5% once the fine comparator fired
   The comparator tail floated during reset and recharged slowly, so the gate charge taken
   from the floating FP/FN depended on the time since the last decision. The tail now resets to
   VDD with the other internal nodes, so the charge returns after every decision (transfer
   error 0.02 LSB). The dummy input pair on CDAC B has drain and source on VDD to match that
   reset state.

Fine DAC plates did not reach the rails at ss_cold
   Standard-threshold rail gates read about 450 kohm at 0.9 V, 1.62 V and -20 C, and the
   transfer was 6.5 LSB wrong. The rail gates and the FP/FN reset gates use LVT devices
   (about 14 kohm at ss_cold).

Comparator power above its share (open)
   The channel charge of the 70 um2 coarse input pair is drawn from VDD at every decision, so
   the comparators take 2.37 uW at tt against their 2 uW share. A 60 um2 pair gave 2.10 uW but
   brought the 3-sigma offsets to 1.86 mV (coarse) and 4.7 mV (fine), too close to their
   limits, so the larger pair stays. The converter as a whole is well inside its power limit.

Offset bench read -7.7 mV at tt
   Trapezoidal ringing with a 1 ns input step made a glitch on OUTP that an edge measurement
   took as the trip point. The offset bench integrates with gear and samples OUTP 100 ns after
   each clock rise.

Residue amplifiers, hold and bias
---------------------------------

The first entries below were met on the first two cuts of the core. The offset work that
followed removed the degeneration, the output sinks and their KBIAS diode, so the fixes that
name them describe those cuts and not the current one.

Long PMOS devices had no model
   pfet_01v8 with l above 20 um stops with "could not find a valid modelname" in this kit, so
   the long folding sources and the PBIAS diode are two l = 20 devices in series.

Rails near 1.5 V
   pfet_01v8 has a threshold of about 1.05 V, so a follower from a 0.45 V hold node put the
   rails above what the fine DAC gates pass. The followers and cascodes are pfet_01v8_lvt.

Folding nodes collapsed after the coarse search
   During the coarse search the amplifier inputs swing up to 0.35 V a side. In the first cut
   the tail current exceeded the folding current, at ss_cold even with no input, because the
   PBIAS mirror sat at 0.15 V of drain voltage under a two-device PMOS diode. A saturating input
   then pulled a fold node down and put the 2250 um2 input pair into triode, and recovery took
   1.2 us at ss_cold. The folding sources are now single 120/20 devices from a single diode,
   and the folding current is 1.2 to 1.26 times the tail over the corners. NMOS sinks at the
   outputs take the surplus, so the output common mode stays near 0.54 V.

Output sinks moved the tail current
   With the output sinks on the IBIAS gate line, a starved output drove its sink into triode,
   kicked the line by 11 mV and left the tail current 2 to 8% off for microseconds. The sinks
   have their own diode (KBIAS, inside the core). A stack of three sinks recovered its inner
   nodes with a 165 ns time constant, so each side has one 32/20 sink.

Load switch opened at high output
   An NMOS switch at the top of the load turned off above about 1.0 V at ss_cold. It doubled
   the load while the output was saturated, and recovery took 2.7 us. The top switch is a
   transmission gate.

Fine DAC kicks reached the hold nodes
   With each follower's bulk on its source, about half of every rail kick from the fine DAC
   coupled onto the hold node through the follower, and the rail needed 200 ns to settle (0.16
   to 2 LSB at FP-FN after 120 ns). The follower bulk is on VDD and each follower carries 2 uA,
   which leaves 0.011 to 0.039 LSB. The follower gain drops to 0.85.

Bias lines after a slow-to-fast change
   The folding source gates (about 80 pF) fed from a 0.5 uA diode left the supply current 15.6%
   low 20 us after the change. The PBIAS diode takes 1 uA, and the error is 1.5%.

Mirror ratios off by 8%
   Narrow mirrors (a w = 4 NMOS from a w = 8 diode) do not ratio by their widths in this kit.
   The ratios were set by simulation at all three corners.

Offset difference of the core
   In the sign-off run of the second cut, 5 of the 20 fixed-seed mismatch samples of
   ``core_offset`` exceeded 1.0 mV of A/B offset difference (worst 1.20 mV) on the schematic.
   The share table in the design notes of the core shows why: the folding sources (0.45 mV fast,
   0.61 mV slow of A/B sigma), the 60 um2 LVT followers (0.34 mV) and the output sinks (0.17 to
   0.21 mV). Each current source refers its mismatch through I * R_L / G, and the degeneration
   and the sink surplus made that drop large. Three cuts followed, each run over the same 20
   samples at tt on the schematic.

   1. No degeneration, no sinks, folding sources as switched stacks of eight 30/10 segments,
      followers of four 30/4 fingers (480 um2) and the MIM hold unit kept. Worst 0.563 mV, A/B
      rms 0.24 mV fast and 0.23 mV slow, measured in DC only. Rejected on settling: the hold
      time constant reached 208 ns at ss_cold and ``core_rails`` 0.27 LSB, because the 30/4
      followers sat in moderate inversion at 2 uA with a large gate capacitance.
   2. Followers of three 60/2 fingers at 3 uA, no MIM unit, an LVT hold PMOS, folding stacks
      still 30/10. Worst 0.853 mV over DC and held rails, A/B rms 0.30 mV fast and 0.28 mV slow.
      The sensitivity deck put 0.30 mV on the folding sources alone in fast mode, where only
      half of each stack conducts.
   3. Folding segments 42/14 and the PBIAS diode at 3 uA. Worst 0.746 mV, none of the 20 above
      1.0 mV, sensitivity total 0.30 mV fast and 0.24 mV slow. This is the current cut.

Hold node recovered slowly after a saturating search
   An outlying amplifier output reached about 1.0 V at ss_cold, where the standard PMOS half of
   the hold switch barely conducts, and the follower gate recharged through it at 0.15 V/us
   (``hold_err_lsb`` 0.885). The PMOS half is now pfet_01v8_lvt and both halves are w = 2,
   which with the later follower change leaves 0.058 LSB.

Fine search lost a code to the next input
   At tt the input at -0.412 V read code 300 in ``dc_fast`` although its held rails gave
   x = 301.02. The coarse DACs return to tracking at the rise of cycle 12, so during the fine
   search the amplifiers follow the next input, and their outputs swung by up to 480 mV while
   the rails were read. A single-gate hold switch, with its drain and source drops side by side
   on one island (1.2 fF from OAP to its hold node in the extraction), coupled about 0.14% of
   that swing onto the floating hold node. The held rails moved with it and came back only as
   the top plates settled to VCM, over about a cycle. The error follows the next input, not the
   reset or the previous sample.

   Each hold switch is now two gates in series, and while holding a third LVT PMOS (2/0.35)
   ties their middle node to the rail, so the swing reaches the hold node only through a node
   that is held. A scratch copy of the ``dc_fast`` deck at tt (extracted core, ``reltol``
   1e-4, inputs -0.4216, -0.4216 and -0.412 V, each applied in cycle 5 of the conversion
   before) gave these rail errors at the first fine decision against the held rails, and the
   shift of the apparent crossing in LSB:

   =======================================  ============================  ==========================
   conversion                               single gate (commit 3aea5df)  two gates (commit 2c2eea4)
   =======================================  ============================  ==========================
   first after reset, next input 0 mV away  Ra -0.05, Rb +0.04 mV         Ra -0.09, Rb +0.09 mV
   second, next input 9.6 mV away           Ra -0.07, Rb +0.02 mV         Ra -0.10, Rb +0.10 mV
   third (-0.412 V), next input +0.251 V    Ra -0.71, Rb -0.79 mV,        Ra -0.18, Rb -0.15 mV,
                                            0.093 LSB                     0.021 LSB
   codes                                    296, 296, 300                 296, 296, 301
   =======================================  ============================  ==========================

   ``signoff sim signoff/adc.toml dc_fast --corner tt`` (extracted core, default tolerance)
   now reads code 301 at -0.412 V and a fit error of 0.345 LSB, against 300 and 0.388 LSB
   at commit 3aea5df. At that input the critical decision is the last one, where the rails
   were already within 0.005 LSB before the change. There the held x rose from 301.022 to
   301.044 with the new switch's pedestal, and FP-FN at the last decision went from +0.028 mV
   (the held rails give +0.040 mV) to +0.074 mV. The fine comparator needs a few tens of
   microvolts, so an input within about 0.02 LSB of a fine threshold can still read 1 LSB low.
   At ss_cold and ff_hot the same bench reads 300 and 301 at -0.412 V, with fit errors of
   0.388 and 0.345 LSB (0.39 at both in the CI run of commit a934dd7). ``signoff run
   signoff/core.toml`` passes at commit 2c2eea4, with an A/B offset difference of 0.005 to
   0.012 mV without mismatch and 0.693 mV in the worst of the 20 samples (0.655 mV before).

   With the residue reading and ``reltol=1e-4`` merged in (``signoff sim`` at commit cde84f8),
   ``dc_fast`` reads 301 at -0.412 V and no
   slip at all three corners (x = 301.047, 301.028 and 301.063 at tt, ss_cold and ff_hot), and
   ``dc_slow`` none at tt (x = 301.038).

Codes slip a few hundredths of an LSB above a fine threshold (open)
   ``dc_slow`` at ss_cold (``signoff sim`` at commit cde84f8) reads code 300 at -0.412 V,
   where its held rails give x = 301.014, so ``code_slips_slow`` reads 1. The last fine decision
   there compares S = 3*Ra + 13*Rb, which the held rails put at +2.7 mV, about 42 uV at FP-FN.
   A fine comparator that decides the wrong way at 42 uV without mismatch has a systematic
   offset or kick of that size. The CI run of commit a72c0c8 shows two more slips of the same
   kind: ``dc_slow`` at ff_hot reads 300 where x = 301.052, and ``function`` at ss_cold reads
   537 at 0.0507 V where x = 538.011 (fast mode). The slow-mode slip at ff_hot is the largest,
   0.05 LSB, and the hold nodes float for up to 15 us there during the search, so leakage of
   the held rails is one suspect. The fine search has had one repair (the two-gate hold switch
   above), which took the error from about 0.1 LSB to a few hundredths. What remains has not
   been traced yet, and both rows stay open in ``signoff/pending``.

Rail settling figure that was the simulator's tolerance
   ``core_rails`` compares FP-FN 120 ns after each plate switch of a fast search with the same
   codes held for 2 us, and read 0.098 LSB at tt (0.008 at ss_cold, 0.030 at ff_hot) against
   the fine DAC's 0.05 LSB share. It ran at the default ``reltol`` of 1e-3, where the held
   rails of its two transients differed by 0.48 mV (Ra) and 0.49 mV (Rb) before the plates
   moved, so the error was the same at every code. At the block benches' 1e-5 they agree within
   4 uV, and the bench reads 0.004 LSB at tt, 0.010 at ss_cold and 0.007 at ff_hot (``signoff
   sim sweeps/blocks.toml core_rails``, schematic, commit b80d66d). The bench now sets that
   tolerance. The kick from the fine DAC itself settles well inside the 120 ns. With the
   two-gate hold switches (commit de5eb1b) it reads 0.004, 0.011 and 0.004 LSB.

Hold recovery figures that moved with the tolerance
   ``core_settle`` also ran at the default ``reltol`` of 1e-3. With the two-gate hold switches
   it first read 0.166 LSB of hold error at ff_hot in fast mode and 0.015 LSB at tt in slow
   mode, against 0.027 and 0.0005 for the single gate. A scratch cut of the ff_hot run showed
   the held rails of its two transients about 1 mV apart right after the hold opened, while the
   rails had agreed within 0.6 mV just before. At 1e-5 both switches read the same there
   (held Ra 0.238 and 0.243 mV apart), and the bench now sets 1e-5.

   At 1e-5 (``signoff sim sweeps/blocks.toml core_settle``, schematic) the two-gate switch
   draws the same power as the single gate, its hold time constants are about 2 ns longer
   (120.8, 148.2 and 98.2 ns at tt, ss_cold and ff_hot), and the fast-mode hold error after a
   saturating search goes from 0.030 to 0.029 LSB at tt, 0.058 to 0.084 LSB at ss_cold and
   0.032 to 0.033 LSB at ff_hot. At ss_cold the middle node, which waits on the rail about
   0.6 V above the output, hands its charge to the output when tracking starts, and the
   amplifier's slow recovery there (the open item ``core_hold_settling``) keeps 0.4 mV more of
   it at the end of the window. Wider series gates (4 um) left 0.077 to 0.083 LSB, so they were not
   taken. The slow-mode figures stay under 0.003 LSB.

PBIAS line settled slowly after the folding sources grew
   With the switched stacks the PBIAS line carries more gate area, and its 1 uA diode left the
   supply current 6.6% off 20 us after a change to fast mode. The diode now carries 3 uA, which
   leaves 1.2% and costs 3.6 uW in fast mode. Widening its NMOS feed three times first moved the
   fold-to-tail ratio to 1.30, and the diode stack (32/14) was set by simulation for 1.19 to
   1.21 at every corner and both speeds.

First conversions after power-up were wrong
   Every converter bench started from an operating point with the bias settled, so no bench
   ramped the supply, and the datasheet said that the 80-cycle hold-off after reset lets the
   bias lines settle. With every source ramped from zero in 1 us and RST_N released 1 us
   after VDD reached 1.62 V, an input half an LSB above +0.5 V (code 768) read 807 in the
   first conversion after the hold-off in fast mode at tt and ss_cold, and 488 and then 752
   or 744 in all three slow-mode conversions at every corner (the decks of ``make power-up``
   at commit 0285657). The PBIAS line (the gates of the folding sources) is carried up to VDD
   by the ramp and pulled down only by its 3 uA feed, or 0.375 uA in slow mode. With RST_N
   held low it was within about 1 mV of its final value only 30 us (fast) or 300 us (slow)
   after the ramp started, against a hold-off of 20 us or 200 us. In slow mode the third
   conversion, sampled 300 us after the ramp started, was still wrong although PBIAS was then
   within about 1 mV (PCAS and PFOL had settled by 200 us with RST_N held low), while with
   RST_N released 100 us after the ramp the first conversion at the same instant was right.
   The wrong conversions before it seem to delay the core's recovery as well, which was not
   traced further. The circuit and the sequencer are unchanged. The datasheet now asks for
   RST_N to be released no sooner than 20 us (fast) or 200 us (slow) after VDD reaches 1.62
   V, and the rows ``power_up_fast`` and ``power_up_slow`` hold those waits at every corner.
   From 5 us in fast mode and 50 us in slow mode every code was already right.

Speed switches leaked into the slow-mode folding sources at ff_hot
   Each folding stack switches its segments with three pfet_01v8 2/0.15. In slow mode at ff_hot
   the two that are open leaked 2.9 nA and 1.0 nA into a source of 0.57 uA (operating point of
   the schematic), and a leakage that follows each switch's own threshold is a mismatch of the
   source. The share deck gave the folding switches 0.136 mV of A/B sigma there, against none
   at tt. The switches, in the folding stacks and in the PBIAS diode alike, are now 7/0.5 with
   the same on-resistance. They leak 4 fA and 9 fA, the share falls to 0.003 mV and the
   slow-mode total at ff_hot from 0.299 to 0.267 mV. At tt the gains and the offsets without
   mismatch did not move (commits 3aea5df and 694a399).

Fine DAC rail switches that did not conduct
   The rails sit at 1.0 to 1.3 V common mode, where the NMOS half of an LVT transmission gate
   reads 8.5 Mohm at ss_cold. The rail switches are single pfet_01v8_lvt devices (11 kohm at
   0.8 V at ss_cold), driven by active-low selects. A rail below about 0.75 V at ss_cold would
   make them slow.

Shared gated reference nodes stalled the converter transient
   A leaner coarse DAC put one large enable device per reference and side in front of six plate
   drivers. Its block benches ran well, but the converter transient with the KLU solver took
   93 thousand iterations for its first 3 us. Every plate slice has its own series enable pair,
   so no node is shared between plates through switch channels.

Sequencer and benches
---------------------

Sequencer outputs past bit 31 read wrong in ngspice
   The first cosimulation wrapper had one 37-bit output vector. The shim that ``vlnggen``
   compiles in tests each output bit with a 32-bit shift, so bits 32 to 36 read back as bits 0
   to 4. The wrapper now has two output vectors (``ctrl``, 26 bits, and ``code``, 11 bits), and
   the Makefile checks the order in which ``vlnggen`` lists them, since it sorts ports by width.

Sequencer library named ``.so``
   ``vlnggen`` names the library after the first ``*.v`` argument, and the sources are
   ``*.sv``, so it wrote a hidden file ``.so``. The Makefile builds in its own folder and renames
   the file.

Inputs reached the wrong sequencer pins
   The first test deck listed the d_cosim inputs from bit 0 up, but the shim maps the first node
   to the most significant bit. Nothing toggled, because the clock went to ``cmp_fine``. The
   include ``benches/ltadc_dut.inc`` lists every vector most significant bit first.

Converter benches ran for hours
   ``tran 1n`` also sets the largest timestep to 1 ns in ngspice, and the first fast DC bench
   was stopped after ten minutes. With a separate largest step it still took 14 minutes for
   51 us, at 16 ms a timepoint for 1381 MOSFETs with the default sparse solver. The sign-off
   configuration selects KLU, which cut the matrix time by a factor of three, and the coarse
   and fine DACs were rebuilt with shared break-before-make timing (753 MOSFETs in all). The
   three converter benches at tt now take under 8 minutes together.

Device bypass moved the held residues
   With ``.options bypass=1`` ngspice skips a device's evaluation while its terminal voltages
   stay within tolerance. On the first two conversions of ``dc_fast`` at tt (the scratch runs
   of the entry above) it cut the analysis time from 195 to 148 s, but the held residue Ra of
   the first conversion moved from 76.8 to 95.0 mV, its analog code from 25.51 to 27.00 and its
   code from 25 to 26, and the second conversion read 301 with an analog code of 300.96. With
   ``reltol=1e-4`` as well, the first analog code still moved from 25.59 to 25.98. Bypass is
   not used.

Offset bench took minutes a sample on the extracted core
   With the extracted core, several mismatch samples of ``core_offset`` ran for more than four
   minutes each, because every point of the DC sweeps needed dynamic gmin stepping. A tighter or
   looser ``reltol`` and a shunt resistance did not help, and KLU was faster but is not used
   there (next entry). The sweeps now step 1 mV instead of 0.2 mV, and ``abstol`` is 1 pA
   instead of 0.01 pA. On the slowest sample this cut the run from 293 s to 80 s of CPU, and
   the offsets agreed to within 0.01 uV (scratch runs of that sample's deck, extracted, tt).
   The 46 runs of the bench in a CI run (both configurations) still took roughly a third of
   its 186 CPU minutes (estimated from their wall times and the load), and one sample spent
   40 of its 54 s of CPU in the two DC sweeps. Each speed's DC offset is now the zero of
   the line through the outputs at -4 and +4 mV, two points instead of 17, as the held
   offset already was. On tt, ss_cold, ff_hot and samples 1, 3 and 7 (decks of CI run of
   commit f3cd668, run by hand) no offset moved by more than 0.4 uV, no worst figure by
   more than 0.2 uV, and a run took 15 to 17 s of CPU (sample 3: 17 s instead of 54 s).

False operating point with KLU on the core schematic
   A configuration with KLU and the bias schematic gave the core schematic a fast-mode operating
   point with a gain of 7e-5 at tt. Without KLU the same deck gives 7.55, and the extracted core
   converged either way. ``core_offset`` now selects Sparse 1.3 itself (``.option sparse``), so
   its figures do not depend on the configuration's solver.

Slow-mode conversions crawled at ss_cold
   With the resized core, ``function`` and ``dc_slow`` at ss_cold ran past their 60-minute
   time-out in a full ``.ci/run`` on a clean clone (commit 7738671), and the next full run
   (commit 940d592, time-outs raised to 150 minutes) passed after 64 minutes.
   Two causes were found in runs of the ``dc_slow`` deck cut to its first 40.2 slow cycles
   (one conversion), with the extracted core, run by hand from the deck that
   ``signoff sim`` wrote:

   * The fast clock kept running while the slow one was selected, and its edges are
     breakpoints, so every quiet stretch of a slow cycle was cut into steps of a few
     nanoseconds: 13,700 time points at tt, about 280 in each slow cycle even when the
     converter was idle. Each clock source now runs only while it is selected (a pulse count,
     or a later start), which left 6,287 points and 216 s of CPU instead of 374 s. Full
     ``function`` and ``dc_slow`` runs at tt gave the same six codes and the same power
     figures (70.118 and 10.184 uW) with and without the change.
   * At 1.62 V each time point took about 2.6 times the Newton iterations that it takes at
     1.8 V, at any process (8.8 per point at ss_cold and 9.3 at tt with 1.62 V, against 3.3
     at tt and 3.4 at ss with 1.8 V, over the first 10 us). Fewer time points did not help:
     the cut deck at ss_cold took 124,827 iterations with the clock change and 127,708
     without. The iterations go with the coarse DACs (a run without both DACs took 2.7 per
     point), and they vanish when the current tolerance ``abstol`` is 10 pA instead of 1 pA
     (3,410 iterations against 11,722), so some current of a picoampere in the DACs converges
     slowly at 1.62 V. It is the node between the select and the enable PMOS of each plate
     driver, which floats while the enables are off and leaks up to about 1.59 V, above
     VREFP: in a scratch copy that tied each such node to VREFP through 100 Mohm, the same
     10 us took 3,510 iterations (the NMOS twin of the node, tied to VREFN, 6,039). The node
     is part of the design and its charge goes into VREFP when the enable turns on, so the
     tie was only a probe. ``function`` and ``dc_slow`` now set
     ``abstol=1e-11``. With the extracted core they gave the same codes with it as without it
     at all three corners, and power figures within 0.001 uW (at ss_cold ``function`` took
     more than 56 CPU minutes without it). ``dc_fast`` gained little from it (1032
     against 1297 s at ss_cold, 1165 against 1221 s at ff_hot, fifteen runs on eight cores)
     and keeps the default: with 10 pA its second input at tt read 301 instead of 300 (the
     input lies 0.06 LSB above the ideal transition between those codes, and the fit error
     went from 0.388 to 0.345 LSB). How far the tolerance moves a conversion was not
     measured.

   With both changes, the two-point offsets of ``core_offset`` (entry above) and a job slot for
   each of the nine converter runs, ``.ci/run`` on a clean clone of commit b067534 took
   22 min 21 s of wall time and 140 min 34 s of CPU on 8 cores, against 33 min 35 s and
   186 min 23 s for commit f3cd668 before the last two changes. Two scratch converter
   simulations outside CI ran beside the run of f3cd668 and one beside that of b067534 for
   part of their time, which lengthens the wall times but hardly the CPU times.

Auxiliary-phase fault moved to a block bench
   The fault of the coarse DAC was aimed at ``linearity_fast``, which reruns ``dc_fast`` at three
   corners (about 12 minutes with the extracted core). It now fails the ``cdac_aux_step`` row of
   the ``cdac_transfer`` bench, which measures the step between the residues of CDAC B and A
   directly (31.25 mV at tt) in about 4 minutes.

Held residues moved with the tolerance
   The residue rows judge the analog code x = 16k + 16*Ra/(Ra - Rb) of each conversion, read on
   the held rails 5% of a cycle before rise 12, to a few hundredths of an LSB. At the default
   ``reltol`` of 1e-3 the first input of ``dc_fast`` read 0.08 LSB below its value at 1e-4.
   ``dc_fast`` and ``dc_slow`` ran at tt at both tolerances (``signoff sim``, extracted core and
   schematic of the other blocks; 1e-3 at branch commit 0882469 and 1e-4 at commit 633e432, the
   same decks but for the tolerance):

   =========  =======  ==========  ==========  ==========  ==========
   input (V)  ideal    fast, 1e-3  fast, 1e-4  slow, 1e-3  slow, 1e-4
   =========  =======  ==========  ==========  ==========  ==========
   -0.950     25.600   25.512      25.592      25.549      25.579
   -0.412     301.056  301.018     301.023     300.986     301.021
   -0.001     511.488  511.494     511.491     511.475     511.476
   +0.251     640.512  640.518     640.510     640.517     640.516
   +0.637     838.144  838.141     838.139     838.188     838.154
   +0.950     998.400  998.428     998.396     998.429     998.412
   =========  =======  ==========  ==========  ==========  ==========

   The largest move was 0.080 LSB in fast mode and 0.035 LSB in slow mode. The residue error
   against the line went from 0.026 to 0.021 LSB in fast mode and from 0.032 to 0.016 LSB in
   slow mode. No code changed, but at 1e-3 the slow conversion at -0.412 V read code 300 with x
   at 300.986, and at 1e-4 it read 300 with x at 301.021, a slip of the fine search like the
   fast one at that input. The runs took 988 s of CPU (``dc_fast``) and 958 s (``dc_slow``) at
   1e-4, against about 590 s each at 1e-3 (wall time of a single-threaded run with free cores;
   their CPU time was not recorded), so 1e-4 costs about 65% more.

   The same ``dc_fast`` deck cut to its first two conversions and run at 1e-5 (``ngspice -b`` on
   the deck that ``signoff sim`` wrote at commit 633e432, 695 s of CPU) gave analog codes of
   25.591 and 301.024, within 0.001 LSB of 1e-4, so 1e-4 is settled.

   The converter decks (``dc_fast``, ``dc_slow``, ``function`` and ``coarse``) now include
   ``benches/ltadc_tol.inc``, which sets ``reltol=1e-4``. At that tolerance the new ``coarse``
   deck (18 conversions) took 2,763 s of CPU at tt and about 3,130 s at ss_cold (``signoff sim``
   at commit 038e391). The converter runs took about three quarters of CI's CPU at 1e-3, so
   with ``coarse`` at three corners CI needs roughly twice its 180 CPU minutes; that adds to
   the open CI-time item.

Held rails read after the fine plates had moved
   The first reading of the held rails took the clock period from the width of VALID and went
   back 6.05 periods from its rise. In ``function`` the largest step follows the slow clock, so
   VALID's edges were found a few nanoseconds off, and at its second conversion (-0.7771 V) the
   period read 247.7 ns. Scaled by 6.05, that put the reading 5 ns past rise 12, after the fine
   plates had left the zero, and x read 92.52 instead of about 114 (``signoff sim``, tt, commit
   96749b9). The code was right. The benches now read the rails a fifth of the way back from the
   fall of FZ to the fall of TRKH, both found directly. In the runs of ``dc_fast``, ``dc_slow``
   and ``coarse`` above, VALID's width read 248.8 to 251.1 ns in fast mode and 2500 to 2511 ns
   in slow mode, so every reading fell at least 2.5 ns before rise 12, ahead of the sequencer's
   output edges.

Core layout
-----------

The layout figures come from ``make layout-devices`` (the device test cell) and from the core's
GDS passed through the kit's KLayout deck, Magic's full DRC, Magic's extraction and netgen, with
the wiring capacitance read from ``build/extracted/ltadc_core.spice``.

Contact cuts off the grid
   Cut arrays were centred on an off-grid midpoint and each cut was snapped on its own, so the
   pitch alternated between 0.355 and 0.365 um and broke the contact spacing (ct.2, mcon.2). The
   first cut is now placed on the 5 nm grid and the others follow at the exact pitch.

Dummy gates that floated
   The first-metal tie of each dummy gate started 0.1 um above its strip's column, so both dummy
   gates floated, LVS found four transistors where the schematic had two, and met1 spacing
   failed. The tie now covers the whole column, so every dummy is shorted and LVS drops it.

Gate contact at minimum length
   At l = 0.15 the widened gate head left 0.05 um of poly around the contact, under Magic's
   0.08 um (licon.8a). The head poly now starts 0.08 um below the contact.

Gate contacts short of their npc
   The npc band over a row of gate heads was drawn 0.1 um past the outer heads' first metal. On
   the l = 4 fingers the outer poly contact lies 0.02 um outside that metal, so the npc enclosed
   it by 0.08 um, under the kit's 0.1 um (licon.15, 20 places, reported by the kit's KLayout
   deck run with its front-end rules on; the sign-off DRC did not report it). The band now
   reaches 0.1 um past both the outer metal and the outer contacts. The extracted core netlist
   is unchanged by it.

Diffusion too far from a tap
   A switch placed 16 um from the substrate ring failed the latch-up rule (LU.2). The MOS rows
   draw no body tie of their own, so the core places a tap strip between every two diffusion
   islands and at both row ends.

Hold nodes coupled through the port spines
   With the vertical spines sorted by name, the four hold nodes ran side by side at 0.8 um pitch
   for hundreds of micrometres, with 39 to 43 fF between them (rails 20 to 23 fF). A grounded
   spine now follows every hold and rail spine, and a ground track separates them in every
   channel, which leaves under 1 fF.

Unequal neighbours of the fold nodes
   One fold node lay beside a ground track and carried 90 fF to ground against 19 to 32 fF for
   the other three. Every net of a path now has a ground shield on both sides, in tracks and
   spines alike.

Hold wiring unequal between P and N
   The first drawing still had MIM hold capacitors in a 4 x 4 array. The upper ones left into a
   channel of their own, which added a track and put 252 to 257 fF on them against 233 fF on
   the lower ones, and leaving downwards instead put the AP and BN wires in one column gap with
   3.3 fF between them. A grounded fourth-metal strip between the lanes fixed the coupling.
   The resized core has no MIM units, so the array went.

Hold nodes loaded by their shields
   In that first drawing each hold node carried about 200 fF of wiring, twice the MIM unit,
   mostly to the ground shields beside its long spine. Without the capacitors the follower gates
   (about 0.45 pF) are the whole hold capacitance, and 200 fF would have added about 60 ns to a
   146 ns time constant at ss_cold. The hold switches moved into the rail band, so each hold node
   is one local track in one channel with an empty track on each side before its shields. It
   now carries 61 to 68 fF.

Model and its characterisation
------------------------------

The figures in this section come from ``model/characterise.py`` run under ``signoff sim`` on
the model benches (extracted core, schematics of the other blocks) at commit 8a3b47a and just
before it, and from the model's own runs on those parameters.

The core's DC tables took minutes per run
   A DC sweep of the extracted core over +/-60 mV took over 450 s of CPU for both speeds. The
   sign-off ngspice set-up runs in HSPICE compatibility mode, where every point of a DC sweep
   starts from a fresh operating point, so each point went through gmin stepping. This is
   probably also why ``core_offset`` needed gmin stepping at every point. The tables now come
   from a quasi-static transient (90 s of simulated time on a 2 mV grid, up and back down),
   which agrees with a true DC sweep within 0.25 uV. A whole characterisation takes 26 to 47 s
   of one thread.

CDAC attenuation below the plan's 0.65 (accepted)
   The differential attenuation of both coarse DACs reads 0.556 at tt, 0.580 at ss_cold and
   0.531 at ff_hot. About 16% of each top-plate step reaches the opposite top plate through the
   input pair of the core, so the step on its own plate alone (0.667 at tt) overstates it.
   Every offset and noise source behind the DACs grows by 1/a at the input, about 17% more than
   planned. Growing each DAC to about 17 pF per side would restore 0.65 at 40% more DAC area,
   reference charge and input drive, and every row holds without it (worst model DNL 0.596 LSB
   over ten samples against 0.9 in the CI run of commit 8a3b47a). The attenuation is therefore
   accepted. The budgets take a = 0.53 (0.96 LSB per mV of A/B difference), and
   ``cdac_transfer`` prints the attenuation with the core as the load (see Coarse DAC above
   and the design notes of the core).

Hold nodes settle slowly at ss_cold in fast mode (open)
   At ss_cold the amplifier output settles with a time constant near 290 ns against the 215 ns
   budget. Five cycles after a step 1.1% is left, and the held rails keep 0.56% of the previous
   conversion's value against the 0.3% target. The model carries this as its hold memory, and
   ``dc_fast`` and ``model_agreement`` at ss_cold still read 0.39 LSB and 1 LSB in the CI run of
   commit 8a3b47a. The item stays
   open as ``core_hold_settling``.

Model weights measured in fast mode only (open)
   The parameter file holds one set of DAC weights, measured in fast mode. In an early tt trial
   the slow-mode weights read about 8% larger (attenuation 0.606 against 0.559), because the
   core's input capacitance changes with its bias. The ratios that set the code do not change,
   but the residues at the amplifier inputs, and so the compression that the slow-mode DNL
   sees, are about 8% off. The item stays open as ``model_slow_cdac_weights``.

Continuous integration over its time budget (open)
   ``.ci/run`` on a clean clone of commit 8a3b47a took 30 min 1 s of wall time and 207 min 29 s
   of CPU on 8 cores, against 30 minutes and 180 CPU minutes. Before the model it took 134 CPU
   minutes. By the run times of that CI, the model bench's own transistor conversions (the
   ``dc_fast`` deck at three corners, about 11 CPU minutes each) add about 35 CPU minutes, the
   ten mismatch characterisations and the planted model fault, which repeats them, about 20,
   and the sequencer's flow about 4. The plan budgeted the model at 8 minutes, but every
   converter transient costs about twice its first-cut figure since the core was resized and
   extracted (36 ms a timepoint against 16). Two changes to the converter transients were tried
   on a 106-cycle cut of ``dc_fast`` at tt (176 s of CPU): a looser truncation tolerance
   (``trtol=14``, 185 s) and Gear integration (223 s); neither helped. Giving the core's
   configuration two job slots instead of eight, so that fewer simulations share the cores,
   did not help either (commit 8586287: 30 min 8 s and 211 min 6 s). Not fixed.

   A second round cut work that the figures do not need. Each change was measured with
   ``signoff sim`` at one corner, or on scratch copies of the decks it wrote:

   * The DC benches spent 80 cycles in the sequencer's reset hold-off. They now run a sequencer
     built with a 4-cycle hold-off (``make seq`` builds both). ``dc_slow`` starts from a
     slow-mode operating point and needs none. ``dc_fast`` does, because the sequencer's speed
     register is zero at the operating point, so the bias starts in slow mode and turns fast
     at reset. Its clock stops after reset, so the bias lines still get 83 cycles before the
     first sample. At tt ``dc_fast`` fell from 15,206 to 13,596 time points (649 to 613 s of
     CPU) and ``dc_slow`` from 16,238 to 14,276 (611 to 590 s). Every code of both benches is
     unchanged at the three corners.
   * The model's planted fault reran the ten mismatch samples, about 80 s of CPU each. It now
     fails a new own row, ``model_dnl_nominal``, the model's DNL without mismatch at every
     corner, which reads 0.010 to 0.021 LSB and, with the fault in place, a DNL of 1 with 252
     missing codes at tt.
   * ``cdac_transfer`` ran both speeds in one deck (147 s at tt), and the auxiliary-phase fault
     repeated it at three corners. The slow half is now ``cdac_transfer_slow``, and both take
     a twentieth of the clock period as their largest step instead of a hundredth (about 56 s
     each at tt). No printed figure moved by more than 3e-4 LSB at tt.
   * Every operating point of ``core_offset`` went through gmin stepping. Starting guesses for
     the four bias lines cut a run at tt from 16.1 to 9.8 s of analysis, and over tt and the
     20 samples no printed value moved by more than 1.4 nV.

   Device bypass (``Device bypass moved the held residues`` above) and a Newton limit of 40 iterations a time point instead of 10
   were tried as well. The limit left the 3,366 accepted and 688 rejected time points of a
   one-conversion cut of ``dc_fast`` unchanged. ``.ci/run`` on a clean clone of commit
   865010e then took 29 min 2 s of wall time and 186 min 34 s of CPU, against 27 min 40 s and
   196 min 40 s for commit 642da18. Two rows on the coarse DACs' steps then brought the slow
   transfer bench back into CI, because signoff runs no bench that no row uses, and the run of
   commit a934dd7 took 28 min 1 s and 188 min 38 s. By their run times the twelve converter
   runs take about three quarters of it, and a conversion costs about 2,000 time points in
   every bench, because the amplifiers settle after every comparator clock and every DAC
   step. Still open.

   The residue rows then raised the cost. They need the converter decks at ``reltol=1e-4``
   (about 65% more CPU on each), the new ``coarse`` deck converts 18 times at each corner
   (about 46 CPU minutes at tt), and the transfer benches carry a core as their load. In the
   run below signoff started the benches of the locked rows first and ``coarse``, which only
   own rows use, about 30 minutes later, so ``coarse`` set the end of the run.
   ``.ci/run`` on a clean clone of commit a72c0c8 took 101 min 24 s of wall time and 480 min 19 s of CPU, part of it beside other
   simulations on the same machine. The power-up benches then added six runs of about
   13 CPU minutes, and the run of commit aa9fa47 took 90 min 43 s of wall time and 569 min 10 s
   of CPU. With one job slot for each of the 21 long runs, ``coarse`` started about 10 minutes
   into the run and was again the last bench to finish. Still open.
