Residue amplifier core
======================

``ltadc_core`` holds the two residue amplifiers (A and B, one subcircuit used twice), the four
hold switches and the four rail followers. Each amplifier is an NMOS-input folded cascode with
res_high_po loads. The converter only cares about the difference between the two paths'
offsets, so the core is sized for that difference first. Gain, interpolation error and
settling come second. Every figure below comes from the schematic with the kit's device
models, except where a section names the extracted layout.

Amplifier
---------

The input pair runs in weak inversion with no degeneration. Because of that, the load that gives
a gain of about 8 is small (about 225 kohm fast), and every current source refers less of its
mismatch to the input. A source carrying ``I`` shifts the input by ``dI * R_L / G``, and with
no degeneration that is ``(dI/I) * I / gm``. Without degeneration the pair compresses more,
which is what the interpolation error below measures.

The folding sources carry 1.19 to 1.21 times the tail current over the three corners and
both speeds. That is enough to keep the fold nodes up when the whole tail current flows
through one side, and leaves no surplus to take away. The output sinks of the first cut are
gone. The output rests at ``I_load * R_L``, near 0.5 V.

Both speeds keep the folding sources at the same overdrive. Each source is a stack of eight
equal segments (pfet_01v8, 42/14). In fast mode two series pairs run in parallel, and in slow
mode all eight run in series, so W/L drops by 8 together with the current. The PBIAS diode in
``ltadc_bias`` is the same stack at 32/14 and switches the same way, so the mirror ratio holds
in both speeds. Fast mode uses only half of the stack, which is why the fast folding share in
the table is larger than the slow one. The loads switch in the same 8:1 pattern.

The followers are pfet_01v8_lvt with their bulk on VDD. There are three 60/2 fingers in each
(360 um2), wide enough to stay in weak inversion at 3 uA. The follower gates, about 0.45 pF,
are the hold capacitance, and there is no MIM unit.

Ports did not change.

Sizes
-----

====================  ==================================  =====================================
group                 devices (each path, each side)      reason
====================  ==================================  =====================================
input pair            3 x nfet_01v8 100/7.5 a side        2250 um2 a side, 0.07 mV
tail                  nfet_01v8 26/12                     3.6 uA fast, 0.45 uA slow
folding source        8 x pfet_01v8 42/14, switched       gm/I near 5/V in both speeds
speed switches        3 x pfet_01v8 7/0.5 a stack         femtoamperes when open at ff_hot, the
                                                          on-resistance of a 2/0.15
cascode               pfet_01v8_lvt 10/1                  headroom under the fold node
load                  8 x res_high_po 0.69/430, switched  225 kohm fast, 1.8 Mohm slow at tt
hold switch           2 x nfet_01v8 2/0.15 and            conducts up to 1.0 V at ss_cold;
                      2 x pfet_01v8_lvt 2/0.35 in         the middle node keeps the
                      series, middle to the rail by       amplifier's swing off the hold
                      pfet_01v8_lvt 2/0.35                node
follower              3 x pfet_01v8_lvt 60/2              360 um2, weak inversion
follower source       pfet_01v8 96/4                      3 uA fast
PBIAS diode (bias)    8 x pfet_01v8 32/14, switched,      3 uA fast, so the gate line settles
                      fed by nfet_01v8 24/12, with the    after a speed change
                      folding stacks' speed switches
====================  ==================================  =====================================

Offset shares
-------------

The shares come from DC sensitivities. ``sweeps/core/shares.py`` flattens the core and puts a
0 V source in series with every MOSFET gate. It sets each source to 1 mV in turn, reads how far
each path's input-referred offset moves, and weights that shift with the device's threshold
sigma. The sigma comes from the kit's coefficients in ``models_global.spice`` (nfet_01v8
3.356 mV um, pfet_01v8 5.856, pfet_01v8_lvt 10.89, nfet_01v8_lvt 5.456). Each load segment gets
a 1 mV series source instead, weighted with the voltage across it times the res_high_po body
coefficient (2.06% um). Each entry is the sigma of the A/B difference that the group gives
(both paths, in quadrature). The run is ``signoff sim sweeps/core/shares.toml core_shares
--corner tt``, and the figures are at tt, in mV referred to the amplifier input.

===================  ==========  ==========  =========  =========
group                first cut   first cut   new core   new core
                     fast        slow        fast       slow
===================  ==========  ==========  =========  =========
input pairs          0.143       0.143       0.143      0.143
folding sources      0.449       0.613       0.213      0.140
folding switches     --          --          0.028      0.000
cascodes             0.060       0.082       0.027      0.033
output sinks         0.169       0.209       --         --
tail                 0.000       0.000       0.000      0.000
followers            0.341       0.321       0.128      0.115
follower sources     0.083       0.065       0.059      0.046
loads                0.062       0.039       0.068      0.045
degeneration         0.040       0.022       --         --
hold switches (DC)   0.000       0.000       0.000      0.000
**total**            **0.618**   **0.745**   **0.302**  **0.242**
===================  ==========  ==========  =========  =========

The tail is common to both sides of a path and refers no offset. In DC, the hold switches only
pass the output. Their charge injection shows up in the held-rail figure of ``core_offset``.
Over the 20 samples below, the held A/B difference differs from the DC one by 0.008 mV rms (at
most 0.023 mV) in both speeds.

The same deck at ss_cold gives 0.286 mV fast and 0.225 mV slow. With the first speed switches
(pfet_01v8 2/0.15) it gave 0.331 mV fast and 0.299 mV slow at ff_hot, and the folding switches
alone 0.136 mV in slow mode. The two switches that are open in slow mode leaked 2.9 nA and
1.0 nA at 85 C into a source of 0.57 uA, and a leakage that follows each switch's own
threshold is a mismatch of that source. The switches are now 7/0.5, which has the same
on-resistance and leaks 4 fA and 9 fA at the same operating point. The table below is the
share deck at ff_hot before and after the change.

===================  ==========  ==========  ==========  ==========
figure at ff_hot     2/0.15      2/0.15      7/0.5       7/0.5
                     fast        slow        fast        slow
===================  ==========  ==========  ==========  ==========
folding switches     0.023       0.136       0.006       0.003
folding sources      0.223       0.147       0.224       0.149
**total**            **0.331**   **0.299**   **0.331**   **0.267**
gain                 5.967       6.545       5.967       6.549
===================  ==========  ==========  ==========  ==========

These come from ``signoff sim sweeps/core/shares.toml core_shares --corner tt,ff_hot`` on the
schematic, at commit 3aea5df (2/0.15) and 694a399 (7/0.5). At tt the folding switches gave
0.028 mV fast and nothing slow, and give 0.008 mV in both speeds now. The totals at tt read
0.302 and 0.242 mV before and 0.303 and 0.240 mV after, and the gains 7.56 and 8.36 before and
7.56 and 8.35 after. The PBIAS diode's stack has the same switches, so its mirror keeps the
ratio at ff_hot too, where the slow-mode source current rises by 1.5% now that neither stack
leaks.

Mismatch run
------------

``signoff sim sweeps/blocks.toml core_offset --corner tt -D worker=core`` runs the bench and its
20 fixed-seed samples. ``offset_diff_mv`` is the largest of four A/B differences: the DC
difference and the held-rail difference, each in fast and in slow mode. The held-rail
difference is measured like this. Two transients with the inputs 4 mV apart open the hold
switches, the held rails are read 1.5 clock cycles later, and the offset is where the line
through both held differences crosses zero. The DC offsets are now found the same way, from
the outputs at -4 and +4 mV, instead of from the zero crossing of a sweep in 1 mV steps, which
took three times as long on the extracted core. The figures below were made with the sweep; on
six extracted runs the two methods differ by at most 0.4 uV (see the design failures).

=======================================  =========  =========
figure (20 samples, tt)                  first cut  new core
=======================================  =========  =========
worst offset_diff_mv                     1.197      0.746
samples above 1.0 mV                     5          0
sigma of A/B difference, DC, fast        --         0.252
sigma of A/B difference, DC, slow        --         0.239
sigma of offset_a, fast / slow           0.48/0.58  0.20/0.15
=======================================  =========  =========

With 20 samples the sigma is known only to about 16%. The sensitivity total (0.30 mV fast)
is the better estimate.

Offset at the converter's input
-------------------------------

The core's offsets reach the code through the attenuation a of the coarse DACs, because the
amplifier inputs are the DACs' top plates. An A/B difference d at the amplifier inputs moves
every coarse transition by 16 d / (a Delta) LSB, with Delta = 31.25 mV. Each top plate of
12.1 pF carries 8 to 11 pF besides the DAC, most of it the gate of the input pair, so a is well
below the plan's 0.65. The budgets take a = 0.53, which gives 0.96 LSB per mV. The plan's DNL
budget takes 0.25 mV of A/B sigma for the extracted core, and the worst of ten model samples
(about 1.9 sigma) then costs about 0.46 LSB. The 20 extracted samples read 0.30 mV rms in
fast mode and 0.23 mV in slow mode at commit 3aea5df, and 0.32 mV and 0.24 mV at commit
694a399, where the changed layout draws every sample anew. At 0.32 mV the same term is about
0.58 LSB.

``cdac_transfer`` and ``cdac_transfer_slow`` load the plates of both DACs with a core, its bias,
the coarse comparator on CDAC A and its dummy on CDAC B, as ``ltadc_analog`` does, and print
the differential attenuation of the last coarse step, where the residue crosses zero. The
figures below come from ``signoff sim signoff/adc.toml cdac_transfer`` (and
``cdac_transfer_slow``) ``--corner tt,ss_cold,ff_hot --samples 0`` at commit 8ea7e04, with the
extracted core as the load and the other cells as schematics.

=====================================  ========  ========  ========
figure                                 tt        ss_cold   ff_hot
=====================================  ========  ========  ========
attenuation, fast                      0.549     0.572     0.524
attenuation, slow                      0.595     0.616     0.572
LSB per mV of d, fast                  0.93      0.89      0.98
=====================================  ========  ========  ========

At ff_hot the bench reads 0.524, a little below the 0.531 of the model's characterisation,
which measures a small-signal step at zero inside ``ltadc_analog``. At 0.524 the referral is
0.98 LSB per mV, which adds about 0.01 LSB to the 0.46 LSB above. Slow mode reads about 8%
more, because the pair's gate capacitance falls with its current.

Gain and block benches
----------------------

These figures are from ``signoff sim sweeps/blocks.toml BENCH --corner tt,ss_cold,ff_hot
--samples 0 -D worker=core``, on the schematic. The gain is measured at the rails. The rows of
``core_settle`` and ``core_rails`` were run again with ``-D worker=fine`` at commit de5eb1b, with
the two-gate hold switches and both benches at ``reltol`` 1e-5 (see the design failures).

==========================================  ========  ========  ========
figure                                      tt        ss_cold   ff_hot
==========================================  ========  ========  ========
gain fast (core_offset, gain_a)             7.55      9.20      5.96
gain slow (core_offset, gain_a_slow)        8.35      10.26     6.54
interp_err_lsb fast (core_transfer)         0.193     0.201     0.144
interp_err_slow_lsb (core_transfer)         0.234     0.315     0.169
rail common mode fast, V (core_transfer)    1.09      1.23      0.93
hold time constant fast, ns (core_settle)   121       148       98
hold time constant slow, ns (core_settle)   1022      1241      830
hold_err_lsb fast (core_settle)             0.029     0.084     0.033
hold_err_slow_lsb (core_settle)             0.0002    0.0022    0.0008
rail_err_lsb (core_rails)                   0.004     0.011     0.004
err_to_fast_pct (bias_settle)               1.20      1.16      1.19
err_to_slow_pct (bias_settle)               -0.07     -0.05     -0.09
core and bias power fast, uW (core_settle)  61.7      52.2      71.5
core and bias power slow, uW (core_settle)  9.56      8.10      11.19
==========================================  ========  ========  ========

Open points:

- The slow-mode interpolation error at ss_cold is 0.315 LSB, just above its 0.3 LSB budget. It
  is the pair's own compression, since the amplifier outputs show the same figure as the rails.
  A little degeneration in slow mode alone would fix it. Slow mode has some offset margin for
  that.
- The core and bias draw 10.7 uW more in fast mode and 1.3 uW more in slow mode than in the
  first cut (core_settle, tt). Of this, 7.2 uW goes to the followers (3 uA instead of 2 uA) and
  3.6 uW to the PBIAS diode.

Layout
------

``layout/ltadc_core.py`` draws the core with klayout.db on the kit's layers, and ``make layout``
writes ``build/gds/ltadc_core.gds``. ``layout/devices.py`` holds one short function for each
device kind (MOS finger rows, res_high_po bars, taps, via stacks, labels). There is no router.
Between two bands of devices runs a channel of third-metal tracks, one for each net, and every
terminal drops straight to its track on second metal. Nets that appear in more than one
channel are joined by second-metal spines in the left margin, where the 16 ports are labelled.
``make layout-devices`` passes a small test cell with one device of each kind through both DRC
decks and LVS, and ``make layout-png`` renders the picture below.

.. image:: ltadc_core.png
   :width: 45%

The bands, from top to bottom:

==========================  ==========================================================================
band                        contents and order
==========================  ==========================================================================
folding sources             two mirrored rows of 16 segments (segments 1 to 4 above, 5 to 8 below),
                            order AP BP AN BN BN AN BP AP, twice, with dummies at both ends
cascodes and PMOS switches  8 cascode islands in the same order with dummies, then the fold and load
                            switches and the PMOS halves of the inverters
hold channel                one track per hold node, all four over the same span
rails                       the NMOS and LVT PMOS hold switches (two gates an island) and the LVT
                            PMOS that ties each middle node to its rail, then 24 follower fingers
                            (30/2, six a rail) in groups of four that reverse every group, then the
                            follower sources in common-centroid order, each array with dummies
NMOS                        inverter halves, load switches and the two tails
loads                       132 bars of 107.5 um (four a segment) interleaved bar by bar as AP AN BP BN
                            BN BP AN AP, with dummy bars at both edges
input pairs                 two mirrored rows of 12 units, AP BP AN BN BN AN BP AP AP BP AN BN, so all
                            four sides share one centroid
==========================  ==========================================================================

Every net of one path has a grounded track or spine on both sides, so the four paths see the
same neighbours. Each hold node also keeps an empty track on each side before its shield, and
the clock lines (TRK, TRKH_B) sit behind a ground track. A tap strip lies between every two
diffusion islands, which keeps every device within the latch-up distance of a tap.

The drawn core measures 320.6 x 504.5 um (0.162 mm2), far over the plan's 0.035 mm2. The
longer speed switches and the two-gate hold switches added 7.1 um to its height. The gate
and resistor areas alone come to about 0.032 mm2, and the channel wiring with a shield beside
every matched net takes the rest. A hand-placed layout would be much smaller.

Extracted wiring
~~~~~~~~~~~~~~~~

Wiring capacitance from the extraction that ``signoff sim signoff/adc.toml`` made at commit
2c2eea4 (capacitance only, in fF, total with the part to ground in brackets for the hold
nodes). The middle node is the one between the two gates of each hold switch.

========  ============  ============  ============  ============
node      AP            AN            BP            BN
========  ============  ============  ============  ============
hold      65.9 (36.6)   63.8 (35.4)   71.0 (38.4)   68.5 (37.6)
middle    30.1          29.7          31.6          31.0
rail      149.1         147.7         152.8         146.3
output    131.7         132.7         130.5         130.2
fold      340.3         338.0         345.8         343.1
========  ============  ============  ============  ============

The B hold nodes carry 3 to 5 fF more than the A ones because their tracks sit higher in the
channel and their drops cross more levels, and the P and N nodes differ by about the same amount
in both paths. The rail figure includes 15 to 17 fF to the hold node inside the followers.

What the layout adds to the offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch the extracted core reads an A/B offset difference of 0.004 mV at tt, all of it
in the held figure (the held rails of the two paths differ by about 30 uV), which agrees with
the unequal hold wiring. With the 20 fixed-seed samples at tt
(``signoff sim signoff/core.toml core_offset --corner tt``, extracted) the worst sample reads
0.655 mV and every sample is under 1.0 mV, against 0.746 mV for the worst schematic sample.
The extracted netlist lists its devices in another order, so a seed does not give the same draws
in both views, and the two figures only show that the spread is about the same. For the same
reason a change of the layout draws every sample anew. With the longer speed switches (commit
694a399, ``signoff run signoff/core.toml``, which passed DRC, LVS and extraction) the worst of
the 20 samples reads 0.684 mV, and without mismatch the core reads 0.004 mV at tt, 0.003 mV at
ss_cold and 0.006 mV at ff_hot.

Held offset after a fine search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_offset`` loads each rail with an ideal 0.4 pF, so its held figure has none of the kicks
that the fine DAC gives the rails when its plates leave the differential zero and step through
the search. ``core_search_offset`` (``benches/blocks/``) holds the same two inputs 4 mV apart on
the extracted core, but loads the rails with ``ltadc_fdac`` and ``ltadc_cmp_fine`` (clock held
in reset) and drives the fine DAC as a conversion does. FP/FN are released at the rise of cycle
11, the hold switches open at its fall, and the plates take codes 32, 48, 40, 36, 34 and 33 at
the rises of cycles 12 to 17, the path of a crossing just above the middle of the window. The
rails are read a twentieth of a cycle before the rise of cycle 18. The same deck also runs with
the plates left on the zero, which gives the plain held offset at the same instant.

The figures below come from ``signoff sim signoff/adc.toml core_search_offset --corner C
--samples 0`` at commit a0e9998 and from ``core_offset`` at the same corners on the same core,
both without mismatch. The core is extracted, and the bias, the fine DAC and the comparator are
schematics. A run of ``core_search_offset`` takes about 2 minutes of CPU at tt.

=============================================  ========  ========  ========
figure, mV                                     tt        ss_cold   ff_hot
=============================================  ========  ========  ========
after the search (``offset_diff_mv``)          0.0065    0.0102    0.0018
plates on the zero, same instant               0.0064    0.0103    0.0019
largest shift of one path's offset by kicks    0.0003    0.0001    0.0006
``core_offset``, 0.4 pF, read 1.5 cycles on    0.0099    0.0117    0.0052
=============================================  ========  ========  ========

The plain figure differs from that of ``core_offset`` because it is read five cycles later on
the real load. The kicks themselves are large. In a scratch copy of the tt deck (commit a0e9998,
0.5 ns steps), RAP rose by 25 mV and RBP fell by 37 mV as the plates left the zero, and RAP
moved by up to 5 mV at the next step. By the reading the rails have recovered, and the kicks
shift either path's offset by less than a microvolt. Path A takes the larger share, which fits
the zero sitting on its rails. Both paths get the same input here, so the rails of A and B are
nearly equal and a plate moved between them carries little charge. In a conversion they sit a
coarse step apart, and only the converter benches cover that case.
