# lagless-twostep-adc

A 10-bit differential two-step SAR ADC on SKY130 for a multiplexed sensor channel. It converts
2 Vppd at 200 kS/s (fast mode) or 20 kS/s (slow mode) and returns every code within its own
20-cycle frame, so the channel ahead of it can switch on every sample.

The converter uses the dual-residue technique. A 6-bit coarse SAR samples the input onto two
capacitor DACs, A and B, and leaves two residues one coarse step apart. Two matched open-loop
amplifiers multiply both by about 7.5 and hold them, and source followers turn the held voltages
into the four reference rails of a 6-bit fine SAR. The fine SAR searches for the point where
the interpolation of the two residues crosses zero, so the amplifier gain cancels and only the
offset difference between the two paths reaches the code.

```
 VINP/VINN --+--> CDAC A --(AP/AN)--+--> coarse comparator --------------------------------> CMPC
             |  (64 units + aux)    +--> amplifier A --hold--> followers --> RAP/RAN --+
             +--> CDAC B --(BP/BN)--+--> dummy comparator input                      +--> fine DAC --> FP/FN --> fine comparator --> CMPF
                (64 units + aux)    +--> amplifier B --hold--> followers --> RBP/RBN --+    (64 units)
 VREFP VREFN VCM IBIAS    bias: mirrors from IBIAS, reference divided by 8 in slow mode
 CLK START RST_N SPEED -> ltadc_seq (SystemVerilog) -> switch controls, speed, DATA[9:0], VALID
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit aa9fa47 with an
empty HOME (`signoff run signoff/core.toml` and `signoff/adc.toml`, figures in
`build/signoff/*/spec/values.csv` and in each run's log). `signoff/core.toml` ended with
`SIGNOFF PASS` and `signoff/adc.toml` with `SIGNOFF OPEN` (30 of 32 spec items), so `.ci/run`
exited 0. The two items that missed, `code_slips_slow` at ss_cold and ff_hot and
`code_slips_function` at ss_cold, are open in `signoff/pending`. Every row figure of the earlier
run of commit a72c0c8 came out the same, and the power-up rows are new.
The transistor benches simulate the schematics of the coarse DACs, comparators,
fine DAC and bias with the kit's device models, junction areas and estimated wire loads of the
top-level routes, and the core as extracted from its layout (capacitance only). The model rows
run the real-number model with parameters that the same run measured on those netlists at the
corner or mismatch sample in hand. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C)
and ff_hot (1.98 V, 85 C).

| row | figure | view | limit | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | code error, both speeds | transistors | at most 4 LSB | 0 | | | met |
| function_corners | code error, both speeds | transistors | at most 4 LSB | 0 | 0 | 0 | met |
| linearity_fast | fit error of six DC inputs, fast | transistors | at most 1.5 LSB | 0.345 | 0.345 | 0.345 | met |
| linearity_slow | fit error of six DC inputs, slow | transistors | at most 1.5 LSB | 0.345 | 0.388 | 0.388 | met |
| core_offset | A/B offset difference, no mismatch | extracted | at most 1.0 mV | 0.010 | 0.012 | 0.005 | met |
| core_offset_mismatch | worst of 20 fixed-seed samples | extracted | at most 1.0 mV | 0.581 | | | met |
| model_sndr | SNDR, fast, 99.6 kHz at -0.5 dBFS | model | at least 56 dB | 60.46 | 60.82 | 59.15 | met |
| model_sfdr | SFDR, same record | model | at least 68 dB | 83.37 | 83.11 | 81.97 | met (stretch) |
| model_agreement | model against transistor codes, six DC inputs | model, transistors | at most 2 LSB | 0 | 0 | 0 | met |
| model_dnl | worst DNL of 10 samples, both speeds | model | at most 0.9 LSB | 0.489 | | | met |
| model_missing_codes | missing codes, 10 samples, both speeds | model | 0 | 0 | | | met |
| model_dnl_nominal (own row) | DNL without mismatch, both speeds | model | at most 0.1 LSB | 0.017 | 0.026 | 0.009 | met |
| power_fast | power at 200 kS/s | transistors | at most 100 uW | 70.3 | 60.4 | 85.2 | met (judged at tt) |
| power_slow | power at 20 kS/s | transistors | at most 16 uW | 10.2 | 8.7 | 16.8 | met (judged at tt) |
| power_slow_stretch | power at 20 kS/s | transistors | at most 10 uW | 10.2 | | | missed (stretch) |
| logic_bench | failures of the sequencer testbench around the model | RTL, model | 0 | 0 | | | met |
| logic_reset | sequencer outputs unknown after reset, Icarus | RTL | 0 | 0 | | | met |
| logic_setup_slack | worst setup slack, slow and fast corners, 5% derate | routed netlist | at least 0 ns | 8.10 | | | met |
| logic_hold_slack | worst hold slack, same | routed netlist | at least 0 ns | 0.216 | | | met |
| logic_route | detailed-route and antenna violations | routed layout | 0 | 0 | | | met |
| cdac_aux_step (own row) | step between the residues of CDAC B and A, loaded by the core | schematic, extracted core | 30.6 to 31.9 mV | 31.26 | 31.27 | 31.26 | met |
| cdac_steps_fast (own row) | largest coarse-step error of both DACs, fast | schematic, extracted core | at most 0.1 LSB | 0.043 | 0.063 | 0.019 | met |
| cdac_steps_slow (own row) | largest coarse-step error of both DACs, slow | schematic, extracted core | at most 0.1 LSB | 0.0021 | 0.0031 | 0.0016 | met |
| residue_fast (own row) | largest residue error of six DC inputs, fast | transistors | at most 0.3 LSB | 0.028 | 0.052 | 0.017 | met |
| residue_slow (own row) | the same, slow | transistors | at most 0.3 LSB | 0.018 | 0.034 | 0.010 | met |
| residue_function (own row) | the same, function bench, both speeds on one line | transistors | at most 0.3 LSB | 0.037 | 0.051 | 0.027 | met |
| code_slips_fast (own row) | codes other than floor(x), fast | transistors | 0 | 0 | 0 | 0 | met |
| code_slips_slow (own row) | the same, slow | transistors | 0 | 0 | 1 | 1 | missed at ss_cold, ff_hot (pending) |
| code_slips_function (own row) | the same, function bench | transistors | 0 | 0 | 1 | 0 | missed at ss_cold (pending) |
| coarse_step (own row) | largest step of x across three coarse transitions, fast | transistors | at most 0.25 LSB | 0.019 | 0.055 | 0.017 | met |
| channel_memory (own row) | change of a channel's x after the other channel, fast | transistors | at most 0.1 LSB | 0.015 | 0.048 | 0.005 | met |
| core_search_offset (own row) | A/B offset difference held after a fine search | extracted core, fine DAC | at most 1.0 mV | 0.0065 | 0.0102 | 0.0018 | met |
| power_up_fast (own row) | code error of the first three conversions after a 1 us supply ramp, RST_N 20 us after VDD reaches 1.62 V, fast | transistors | 0 | 0 | 0 | 0 | met |
| power_up_slow (own row) | the same with RST_N 200 us after, slow | transistors | 0 | 0 | 0 | 0 | met |

The residue rows judge the analog code of each conversion, x = 16k + 16*Ra/(Ra - Rb), where k
is the coarse code and Ra and Rb are the held rail differences of amplifiers A and B, read
after the hold switches open and before the fine plates move. The fine search only quantises
x, so its distance from the line through the in-range conversions shows the converter's own
error to a few hundredths of an LSB, well below the 0.35 LSB floor that six whole codes leave.
An over-range conversion is judged by its clipped code alone. The converter decks run at a
relative tolerance of 1e-4, because at the default 1e-3 x moved by up to 0.08 LSB (the
tolerance study is in `doc/failures.rst`).

The Schreier figure of merit, SNDR + 10 log10((fs/2)/P), taken from the model's SNDR at tt and
the converter's power at tt (sequencer excluded), is 152.0 dB in fast mode (60.46 dB, 70.3 uW,
this run).

Every transistor bench now converts -0.412 V, 0.06 LSB above a fine threshold, to the ideal
code 301 in fast mode at every corner, where it read 300 before the hold switches became two
gates with their middle node on the rail (`doc/failures.rst`). A residual error of a few hundredths of an LSB
remains. It slips one code in `dc_slow` at ss_cold and ff_hot (x = 301.014 and 301.052 read 300)
and one in `function` at ss_cold (x = 538.011 reads 537), and both rows are open. Both configurations
ran their planted faults and caught them: the sequencer's register pair without reset
(`logic_reset`), the auxiliary unit of the coarse DAC on the wrong phase (`cdac_aux_step`), the
auxiliary unit drawn as two units (`model_dnl_nominal`, through the model's measured DAC
weights), and the B- hold switch drawn on the B+ path (LVS of the core).

That run took 90 min 43 s of wall time and 569 min 10 s of CPU on 8 cores, against the budget
of 30 minutes and 180 CPU minutes (the run of commit a934dd7, before the residue rows, took
28 min 1 s and 188 min 38 s). The residue rows need the converter decks at a relative tolerance
of 1e-4, which costs about 65% more CPU on each, the `coarse` deck converts 18 times at each
corner (about 46 CPU minutes at tt), and the two power-up benches add six runs of about 13 CPU
minutes each. The overrun stands as `ci_time` in `signoff/pending`.

`signoff/core.toml` signs off the drawn core on its own: DRC in both decks, LVS, extraction,
`core_offset` at the three corners and over the 20 samples, and the planted layout slip. The
core measures 320.6 x 504.5 um (`ltadc_core.area_um2` = 1.6175e5), and the routed sequencer
99.9 x 99.9 um.

![Layout of the residue-amplifier core](doc/ltadc_core.png)

The residue amplifiers' gain at the rails (`core_offset`, extracted) is 7.57 fast and 8.35
slow at tt, 9.18 and 10.20 at ss_cold, and 6.00 and 6.58 at ff_hot, inside the 5.5 to 11
window. The datasheet is `doc/datasheet.rst`, the design notes of the core are in
`doc/core.rst`, and the crossed corners and mismatch runs in `doc/corners.rst`. The open items
(the slow-mode code slip at ss_cold, the core's area, its slow-mode interpolation, the drift of
the coarse DACs' top plates under the core's load, the hold settling at ss_cold and the
fast-only DAC weights of the model) are in `signoff/pending` and in `doc/failures.rst`.

## Set-up and use

On a fresh machine of the project's kind (ngspice 45 with d_cosim, Verilator, the SKY130A
PDK under `$PDK_ROOT` and the `signoff` command), two commands do all the set-up:

```
make demo    # builds the sequencer and converts at the typical corner; prints codes and power
make test    # unit tests of the measurements, the model and its characterisation, the netlist rules, and a sequencer lint
```

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `make signoff` runs the whole sign-off
(`signoff run signoff/core.toml` and `signoff run signoff/adc.toml`), which is what continuous
integration runs after the tests (`.ci/run`, which also prints its wall and CPU time). Rows
that are not met yet are listed with their reasons in `signoff/pending`, which CI prints.

The drawn core needs KLayout's Python module (`klayout` from PyPI) besides the tools above.
`make layout` writes `build/gds/ltadc_core.gds`, which every converter bench simulates after
extraction, and `make layout-png` renders `doc/ltadc_core.png` from it. Runs outside CI:

| target | what it runs |
| --- | --- |
| `make crossed` | each block's shortest testbench at seven crossed corners (`sweeps/crossed.toml`) |
| `make mismatch` | `dc_fast` at tt over five fixed-seed mismatch samples (`sweeps/mismatch.toml`) |
| `make core-corners` | the core's offset over its 20 samples at ss_cold and ff_hot (`sweeps/core_corners.toml`) |
| `make dc-cm` | `dc_fast` with the input common mode 0.2 V below and above VCM at ss_cold and ff_hot (`sweeps/dc_cm.toml`) |
| `make input-source` | the largest input source resistance in both speeds (`sweeps/input_source.toml`) |
| `make power-up` | the power-up benches with RST_N released at several times after the supply ramp (`sweeps/power_up.toml`) |
| `make layout-devices` | a test cell with one device of each kind through DRC, LVS and extraction |
| `make model-spectrum` | the model's sine figures in both speeds at the three corners (`sweeps/model_spectrum.toml`) |
| `make datasheet-plots` | the datasheet's DNL, INL and spectrum plots from a finished sign-off run |

The results of `make crossed`, `make mismatch`, `make core-corners` and `make dc-cm` are in
`doc/corners.rst`, and those of `make model-spectrum`, `make input-source` and `make power-up`
in the datasheet. The sequencer's flow (`make logic-flow`, run by CI) needs the stock
OpenROAD-flow-scripts under `$FLOW_HOME`, and the model needs Icarus Verilog.

## Pins

| pin | direction | level | bench source |
| --- | --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V | 1 ohm |
| VINP, VINN | analog in | VCM +/- 0.5 V | 1 kohm each |
| VREFP, VREFN | reference in | 1.4 V, 0.4 V | 100 ohm each |
| VCM | reference in | 0.9 V | 1 kohm |
| IBIAS | current in | 1 uA into the pin | 10 Mohm and 1 pF |
| CLK | digital in | 4 MHz fast, 400 kHz slow | 50 ohm, 2 ns edges |
| START, RST_N, SPEED | digital in | VDD levels (SPEED high is fast) | 50 ohm, 2 ns edges |
| DATA[9:0], VALID | digital out | VDD levels | 10 fF each |

Full scale is +/-(VREFP - VREFN) differential, so one LSB is 1.953 mV. The code is
`DATA = clip(16*k + c - 24, 0, 1023)`, where k is the coarse code and c the fine code.

## Timing

A conversion starts at the first rising CLK edge with START high, and START held high converts
back to back. VALID is high for one cycle, 18 cycles after the sampling edge.

| cycles | event |
| --- | --- |
| 0 | top plates released at the rise (the sampling instant), input switches open at the fall |
| 1-6 | coarse decision at each rise, DAC switching at the fall; CDAC B flips its auxiliary unit at the fall of 6 |
| 6-11 | the hold nodes (the rail followers' gates) track the amplifiers from the fall of 6 to the fall of 11 |
| 11 | fine DAC top plates released at the rise, hold switches open at the fall |
| 12 | coarse DACs return to tracking at the rise |
| 12-17 | fine DAC plates switch at the rise, fine decision at the fall |
| 18 | DATA updated at the rise, VALID high for one cycle |
| 19 | idle; the next sampling edge may follow |

The coarse DACs return to tracking at the rise of cycle 12 rather than together with the hold
switches, so the held residues never see the top plates move. Tracking still lasts 2.0 us in
fast mode. SPEED is registered only between frames. After a change of the registered speed,
and after a reset with the supply already settled, START is ignored for 80 cycles of the clock
so that the bias lines settle. At power-up the bias lines take longer, so RST_N must be released
no sooner than 20 us (fast) or 200 us (slow) after VDD reaches 1.62 V. With RST_N released
1 us after a 1 us supply ramp, the first conversions after the hold-off were wrong in both
speeds (the datasheet's Timing section gives the runs).

## Project layout

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit a file; `ltadc_analog.spice` ties the blocks together |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | sign-off decks, the shared converter include and block benches in `benches/blocks/` |
| layout/ | the klayout.db script of the core, its device functions and a GDS renderer |
| model/ | the real-number model of the analog top, its harness, the characterisation decks and script, and the model benches |
| flow/ | the sequencer's OpenROAD configuration, constraints and flow script |
| tools/ | measurements (best fit, spectrum, DNL and INL from transition levels) and the datasheet plots, with their tests in `tests/` |
| signoff/ | `adc.toml` and `core.toml`, the locked `adc.limits.toml` and `core.limits.toml`, and `pending` |
| sweeps/ | configurations of the runs outside CI (block benches, crossed corners, mismatch, offset shares, core corners, input common mode and source) |
| tests/ | unit tests, planted faults in `tests/faults/`, the layout test cell in `tests/cases/` |
| doc/ | datasheet, design notes of the core, corners, design review and design failures |
