ltadc: 10-bit two-step SAR ADC, 200 kS/s and 20 kS/s
======================================================

ltadc is a 10-bit differential analog-to-digital converter for the multiplexed sensor channel of
a SKY130 chip. It converts 2 Vppd at 200 kS/s in fast mode or at 20 kS/s in slow mode, and
every code is delivered within the 20-cycle frame of its own sample, so the multiplexer ahead
of it can switch channels on every sample. It needs no trim and no calibration.

The converter is a two-step SAR with two residues. A 6-bit coarse SAR samples the input onto
two capacitor DACs (A and B) and leaves two residues one coarse step apart. Two matched
open-loop amplifiers (gain near 8) hold both residues, and source followers turn the held
voltages into the four reference rails of a 6-bit fine SAR. The fine SAR looks for the point
where the interpolation of the two residues crosses zero, so the amplifier gain cancels and
only the offset difference between the two paths reaches the code. The code is
``DATA = clip(16*k + c - 24, 0, 1023)``, where k is the coarse code and c the fine code, and
the two extra fine bits give 1.5 coarse steps of over-range on each side.

.. code-block:: text

    VINP/VINN --+--> CDAC A --(AP/AN)--+--> coarse comparator ------------------------------> CMPC
                |   (64 u + aux)       +--> amplifier A --hold--> followers --> RAP/RAN --+
                +--> CDAC B --(BP/BN)--+--> dummy comparator input                      +--> fine DAC --> fine comparator --> CMPF
                    (64 u + aux)       +--> amplifier B --hold--> followers --> RBP/RBN --+
    VREFP VREFN VCM IBIAS   bias: mirrors from IBIAS, reference divided by 8 in slow mode
    CLK START RST_N SPEED -> ltadc_seq -> switch controls, speed, DATA[9:0], VALID

Pins
----

=================  =========  ====================================  ==============================
pin                direction  level                                 source assumed in the benches
=================  =========  ====================================  ==============================
VDD, VSS           supply     1.62 to 1.98 V                        1 ohm
VINP, VINN         analog in  VCM +/- 0.5 V                         1 kohm each
VREFP, VREFN       reference  1.4 V and 0.4 V                       100 ohm each
VCM                reference  0.9 V                                 1 kohm
IBIAS              current    1 uA into the pin                     10 Mohm and 1 pF
CLK                digital    4 MHz fast, 400 kHz slow (20 x fs)    50 ohm, 2 ns edges
START              digital    high converts back to back            50 ohm, 2 ns edges
RST_N              digital    low aborts and resets                 50 ohm, 2 ns edges
SPEED              digital    high is fast mode                     50 ohm, 2 ns edges
DATA[9:0], VALID   digital    VDD levels                            10 fF load each
=================  =========  ====================================  ==============================

Full scale is +/-(VREFP - VREFN) = +/-1.0 V differential, so one LSB is 1.953 mV. The input
common mode may sit anywhere within 0.2 V of VCM. With both pins 0.2 V below or above VCM, at
ss_cold and at ff_hot, every code of the fast DC test stays the ideal one and the analog codes
move by less than 0.01 LSB (``make dc-cm`` at commit 9a0d77b, extracted core). Each input pin
drives about 24 pF. To settle to 0.1 LSB within the tracking time, the source resistance of
each pin must stay below 4 kohm in fast mode and 70 kohm in slow mode (``make input-source``,
see the table below).

Timing
------

A conversion starts at the first rising CLK edge with START high. With START held high the
converter samples every 20 cycles. VALID is high for exactly one cycle, 18 cycles after the
sampling edge, and DATA changes only at that rising edge.

========  =========================================================================================
cycle     event
========  =========================================================================================
0         sampling: top plates released at the rise, input switches open at the fall
1 to 6    coarse decision at each rise, DAC switching at the fall; CDAC B steps its auxiliary unit
          at the fall of cycle 6
6 to 11   hold nodes track the amplifiers from the fall of cycle 6 to the fall of cycle 11
11        fine DAC top plates released at the rise, hold switches open at the fall
12        coarse DACs return to tracking the input
12 to 17  fine DAC plates switch at the rise, fine decision at the fall
18        DATA updated at the rise, VALID high for one cycle
19        idle; the next sampling edge may follow
========  =========================================================================================

The input is tracked from cycle 12 to the next sampling edge (2.0 us in fast mode), so a
multiplexer can switch once the input switches have opened at the fall of cycle 0. SPEED is
registered only between frames. After the registered speed changes, and after RST_N with the
supply already settled, the sequencer ignores START for 80 cycles of the new clock (20 us fast,
200 us slow) while the bias lines settle. RST_N aborts a conversion at any cycle and returns
every switch to tracking.

At power-up the bias lines need longer than the hold-off. The gate line of the amplifiers'
folding sources starts at VDD and is pulled down only by its 3 uA feed (0.375 uA in slow mode),
so after a 1 us ramp it is within about 1 mV of its final value only 30 us (fast) or 300 us
(slow) after the ramp starts. RST_N must therefore be released no sooner than 20 us in fast mode
and 200 us in slow mode after VDD reaches 1.62 V, with the references, VCM and IBIAS coming up
together with VDD. With RST_N released 1 us after a 1 us supply ramp, the first conversions
after the hold-off were wrong in both speeds, as the table shows. Each run ramps every source
from zero in 1 us and converts an input half an LSB above +0.5 V (code 768) three times after
the hold-off.

=======  =======  ================  ================  ================
speed    release  tt                ss_cold           ff_hot
=======  =======  ================  ================  ================
fast     1 us     807, 768, 768     807, 768, 768     768, 768, 768
fast     5 us     768, 768, 768     768, 768, 768     768, 768, 768
fast     10 us    768, 768, 768     768, 768, 768     768, 768, 768
fast     20 us    768, 768, 768     768, 768, 768     768, 768, 768
slow     1 us     488, 752, 744     488, 744, 744     488, 744, 744
slow     50 us    768, 768, 768     768, 768, 768     768, 768, 768
slow     100 us   768, 768, 768     768, 768, 768     768, 768, 768
slow     200 us   768, 768, 768     768, 768, 768     768, 768, 768
=======  =======  ================  ================  ================

The release is counted from VDD reaching 1.62 V. The 20 us and 200 us rows are the sign-off
benches ``power_up_fast`` and ``power_up_slow`` (CI run of commit aa9fa47, and ``signoff sim
signoff/adc.toml power_up_fast power_up_slow`` at commit 0285657 with the same codes and x), and
the others come from the decks of ``make power-up`` at commit 0285657 (``signoff sim
sweeps/power_up.toml`` with ``--at release=...``), all with the extracted core. At the sign-off
waits the analog code x of the first conversion is within 0.03 LSB of the third at every corner.
At 1 us in fast mode at ff_hot the first coarse decision was wrong too, and the over-range of
the fine search brought the code back (x = 768.48 against 768.53 in the third conversion). The
gate-line figures come from the same decks at tt with RST_N held low, in scratch copies that the
project does not keep.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high resistors and capacitors) and
ff_hot (1.98 V, 85 C, low resistors and capacitors), with the references, VCM, IBIAS and the
clocks of the pin table at every corner. Min and max are taken over the three corners unless a
row says otherwise. The view column says what was simulated: "transistors" is the schematic of
every block with the core extracted from its layout (capacitance only), "extracted" is the core
alone as extracted, and "model" is the real-number model with parameters from block simulations
of that corner or sample. Every figure comes from the CI run of commit aa9fa47 (``.ci/run`` on a
clean clone with an empty HOME, ``signoff run signoff/adc.toml``) unless the row names another
run. The nominal rows come from the same run's ``model_mismatch`` runs without mismatch, which
the row ``model_dnl_nominal`` judges. The spectrum run is ``make model-spectrum``
(``sweeps/model_spectrum.toml``) at commit 9b3498d, before the hold switches and the speed
switches of the core were changed, which runs the same characterisation and model as ``model``
in both speeds without the transistor conversions. The loaded-bench attenuation rows come from
``cdac_transfer`` and ``cdac_transfer_slow``, where both DACs carry a core, its bias and the
coarse comparator or its dummy, and read the last coarse step, whose residue crosses zero. The
analog-code rows read x = 16k + 16*Ra/(Ra - Rb) on the held rails of each transistor conversion
(see the README), and judge it against the line through the in-range conversions of a bench.
That run gave the same figures as the earlier CI run of commit a72c0c8 for every row the two
share. The input source row comes from ``make input-source`` (``signoff sim
sweeps/input_source.toml input_source input_source_slow -j 1 -D worker=dac``) at commit 7ebb4b1.
A full-scale step through 4 kohm leaves 0.076 LSB of sampled charge at ss_cold and 0.0014 LSB at
tt and ff_hot, and through 5 kohm 0.200 LSB at ss_cold. In slow mode 70 kohm leaves 0.056 LSB at
ss_cold and 87.5 kohm 0.332 LSB.

=====================================  =================  ==========  ==========  ==========  ======  ==============
parameter                              condition          min         typical     max         unit    view
=====================================  =================  ==========  ==========  ==========  ======  ==============
resolution                                                            10                      bits
input range, differential                                             2                       Vpp
sample rate                            fast / slow                    200 / 20                kS/s
supply                                                    1.62        1.8         1.98        V
temperature                                               -20         27          85          C
code error, function bench             both speeds        0           0           0           LSB     transistors
fit error of six DC inputs             fast               0.34        0.34        0.34        LSB     transistors
fit error of six DC inputs             slow               0.34        0.34        0.39        LSB     transistors
analog-code error of six DC inputs     fast               0.017       0.028       0.052       LSB     transistors
analog-code error of six DC inputs     slow               0.010       0.018       0.034       LSB     transistors
analog-code error, function bench      both speeds        0.027       0.037       0.051       LSB     transistors
step of x at a coarse transition       fast, 3 steps      0.017       0.019       0.055       LSB     transistors
channel memory, alternating channels   fast               0.005       0.015       0.048       LSB     transistors
DNL, no mismatch                       fast               0.008       0.016       0.023       LSB     model, nominal
DNL, no mismatch                       slow               0.009       0.017       0.026       LSB     model, nominal
INL, no mismatch                       fast               0.019       0.035       0.044       LSB     model, nominal
INL, no mismatch                       slow               0.024       0.041       0.062       LSB     model, nominal
DNL, worst of 10 mismatch samples      tt, both speeds                            0.489       LSB     model
INL, worst of 10 mismatch samples      tt, both speeds                            0.474       LSB     model
missing codes, 10 mismatch samples     tt, both speeds                            0           codes   model
SNDR, 99.6 kHz at -0.5 dBFS            fast               59.15       60.46       60.82       dB      model
SFDR, 99.6 kHz at -0.5 dBFS            fast               81.97       83.37       83.37       dB      model
ENOB, 99.6 kHz at -0.5 dBFS            fast               9.53        9.75        9.81        bits    model
SNDR, 9.96 kHz at -0.5 dBFS            slow               59.40       60.57       61.02       dB      model, spectrum run
SFDR, 9.96 kHz at -0.5 dBFS            slow               82.50       83.44       83.44       dB      model, spectrum run
model against transistor codes         six DC inputs      0           0           0           LSB     model, transistors
A/B offset difference of the core      no mismatch        0.005       0.010       0.012       mV      extracted
A/B offset difference, 20 samples      tt                                         0.581       mV      extracted
A/B offset held after a fine search    no mismatch        0.0018      0.0065      0.0102      mV      extracted
code error after power-up, 3 codes     fast, 20 us wait   0           0           0           LSB     transistors
code error after power-up, 3 codes     slow, 200 us wait  0           0           0           LSB     transistors
residue gain at the rails              fast               6.00        7.57        9.19                extracted
residue gain at the rails              slow               6.58        8.35        10.20               extracted
CDAC attenuation, differential         both arrays        0.531       0.556       0.580               model characterisation
CDAC attenuation, loaded bench         fast               0.524       0.549       0.572               extracted core as load
CDAC attenuation, loaded bench         slow               0.572       0.595       0.616               extracted core as load
input source resistance, 0.1 LSB       fast / slow                                4 / 70      kohm    CDACs, extracted core as load
power, converter                       fast, 200 kS/s     60.4        70.3        85.2        uW      transistors
power, converter                       slow, 20 kS/s      8.7         10.2        16.8        uW      transistors
power, sequencer (flow estimate)       4 MHz / 400 kHz                24.6 / 2.5              uW      routed netlist
=====================================  =================  ==========  ==========  ==========  ======  ==============

The power rows of the specification are judged at tt: at most 100 uW fast (met, 70.3 uW) and at
most 16 uW slow (met, 10.2 uW). The 10 uW slow-mode stretch goal is missed by 0.2 uW. The
converter's power is the average over whole conversions of the VDD, VREFP, VREFN and VCM
currents times their voltages, plus IBIAS times VDD. The code error, the fit error and the model
agreement are judged on the converter as the specification asks. Six whole codes through a
best-fit line read 0.35 LSB even for an ideal converter, so the analog-code rows carry the
linearity evidence. The fine search quantises x to the code below it
in every conversion except three, each within 0.06 LSB above a fine threshold: -0.412 V in
slow mode at ss_cold and ff_hot (x = 301.014 and 301.052, code 300) and 0.0507 V at ss_cold
(x = 538.011, code 537). These are open items.

Linearity and dynamic performance
---------------------------------

DNL and INL come from the model's 1023 transition levels, found by bisection with its noise
sources off. Without mismatch they show the periodic interpolation error of the amplifiers'
shared compression, which repeats in each of the 64 coarse steps. With mismatch the offset
difference between the two paths adds a step of the same sign at every coarse transition.

.. image:: model_linearity.png
   :width: 640

The model's spectrum at tt is below. The quantisation noise alone of a 10-bit converter
at -0.5 dBFS gives 61.5 dB, so the estimated noise of the comparators, the amplifiers and the
sampling costs about 1 dB. The largest spur sits more than 80 dB below the signal at every corner.

The noise estimates behind these figures, at tt (fast mode), are 245 uV rms at the fine
comparator input, 135 uV at the coarse comparator input, 378 uV on each held differential rail,
114 uV of fine DAC reset noise and 20 uV of sampling kT/C on each coarse DAC.

.. image:: model_spectrum.png
   :width: 640

Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model adds seeded noise whose rms values come from .noise runs: each
comparator's input pair at its operating point over its integration bandwidth, the core's
output noise over the hold bandwidth, and kT/C of the sampling, hold and fine DAC capacitors.
The .noise runs check that the poly load resistors contribute. SNDR and ENOB carry that
estimate, and a measurement on silicon can differ from it.

Power
-----

=============================  ==========  ==========  ==========================================
item                           fast        slow        source
=============================  ==========  ==========  ==========================================
converter, tt                  70.3 uW     10.2 uW     ``function`` bench, transistors
converter, ss_cold             60.4 uW     8.7 uW      ``function`` bench, transistors
converter, ff_hot              85.2 uW     16.8 uW     ``function`` bench, transistors
sequencer, typical library     24.6 uW     2.5 uW      ``logic_flow``, routed netlist in OpenSTA
=============================  ==========  ==========  ==========================================

The sequencer's figure is an estimate from the stock OpenROAD flow's routed netlist with the
typical library and a switching activity of 0.1 on every input; about 58% of it is the clock
tree. It is not part of the power rows of the specification.

The Schreier figure of merit, SNDR + 10 log10((fs/2)/P), with the model's SNDR at tt and the
converter's power at tt, is 152.0 dB in fast mode and 150.5 dB in slow mode. With the
sequencer's estimate added to the power it is 150.7 dB and 149.6 dB.

Layout and area
---------------

The residue-amplifier core is drawn as one matched block (both input pairs in one
common-centroid array, the load resistors interleaved bar by bar, the nets of both paths routed
with equal lengths and shields), and every converter figure above uses its extraction. The
other blocks are schematics with estimated wire loads and are not drawn yet.

==================================  ======================  ==========  =============================
block                               size                    area        source
==================================  ======================  ==========  =============================
residue-amplifier core (drawn)      320.6 x 504.5 um        0.162 mm2   ``ltadc_core.area_um2``
sequencer (routed, die)             99.9 x 99.9 um          0.010 mm2   ``logic_flow``, 377 cells
coarse DACs, fine DAC, comparators  not drawn                           plan: 0.044 mm2
==================================  ======================  ==========  =============================

The core is more than four times its 0.035 mm2 budget. The channels that route every matched
net with a grounded shield beside it set its size.

.. image:: ltadc_core.png
   :width: 480

Integration notes
-----------------

- Drive VINP and VINN from at most 4 kohm each in fast mode and at most 70 kohm in slow mode.
  Each pin charges about 24 pF of bottom plates (both coarse DACs), and a full-scale step
  between two samples must settle to 0.1 LSB, 9.2 time constants, in the eight cycles from
  the rise of cycle 12 to the release of the top plates at the rise of cycle 0 (2.0 us fast,
  20 us slow). The charge is frozen at that release, so the half cycle before the input
  switches open does not count towards settling, but the input must still not move before they
  open. A full-scale channel change between the rise and the fall of cycle 0 was seen to
  corrupt that conversion in slow mode with fast transistors at 1.62 V and 85 C. The source
  alone could be 9.1 kohm fast, but at ss_cold the top-plate reset switches add a time constant
  of their own, and the simulated limit there is about 4.2 kohm fast and 75 kohm slow.
- Drive VREFP and VREFN from sources of 100 ohm or less. The coarse DACs draw their switching
  charge from them in the first half of each coarse cycle.
- The converter takes its bias from a 1 uA current into IBIAS. All bias currents scale with it,
  so the gain follows the corner (5.5 to 11 over the corners and speeds) while the code does not.
- Allow the 80-cycle hold-off after every speed change and after a reset with the supply
  settled. A START that arrives during the hold-off is ignored, not queued. After power-up,
  release RST_N no sooner than 20 us (fast) or 200 us (slow) after VDD reaches 1.62 V.
- The sequencer's power is not in the converter's power rows. Its estimate from the OpenROAD
  flow is listed beside them.

Open items
----------

These items are open in ``signoff/pending`` and are written down there with their figures.

- The core's area is 0.162 mm2 against its 0.035 mm2 budget.
- Slow-mode interpolation error of the amplifiers reads 0.315 LSB at ss_cold on the schematic
  (0.318 LSB at four crossed corners) against the 0.3 LSB budget.
- With the core as their load, the coarse DACs' top plates keep moving for about 1 us after a
  large step, by 2.8 to 3.5 LSB (fast) and 3.3 to 4.6 LSB (slow) between half a cycle and one
  cycle after a step of ``cdac_transfer``, and by 16 to 25 LSB after the initial split state of
  a full-scale input. The over-range has absorbed it in every converter run, but no row judges
  it.
- At ss_cold in fast mode the held rails keep 0.56% of the previous conversion against the 0.3%
  target. The model carries it as its hold memory.
- The model's DAC weights are measured in fast mode only.
- The continuous-integration run took 91 min of wall time and 569 CPU minutes on 8 cores, far
  over its 30 min and 180 CPU-minute budget, since the residue rows need a tighter tolerance,
  the coarse deck and the power-up benches.
- Three conversions slip one code a few hundredths of an LSB above a fine threshold (slow mode
  at ss_cold and ff_hot, fast mode at ss_cold in the function bench).
- The coarse DACs, the fine DAC, the comparators and the bias are not drawn, and the sequencer's
  flow checks routing, antennas and timing but not LVS. Its timing uses one nominal RC corner
  at both library corners.
- The 10 uW slow-mode stretch goal is missed (10.2 uW).
