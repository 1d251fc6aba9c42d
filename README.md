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

The figures below come from one run of `.ci/run` on a clean clone of commit a934dd7 with an
empty HOME (`signoff run signoff/core.toml` and `signoff/adc.toml`, figures in
`build/signoff/*/spec/values.csv` and in each run's log). Both configurations end with
`SIGNOFF PASS`. The transistor benches simulate the schematics of the coarse DACs, comparators,
fine DAC and bias with the kit's device models, junction areas and estimated wire loads of the
top-level routes, and the core as extracted from its layout (capacitance only). The model rows
run the real-number model with parameters that the same run measured on those netlists at the
corner or mismatch sample in hand. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C)
and ff_hot (1.98 V, 85 C).

| row | figure | view | limit | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_typical | code error, both speeds | transistors | at most 4 LSB | 0 | | | met |
| function_corners | code error, both speeds | transistors | at most 4 LSB | 0 | 0 | 0 | met |
| linearity_fast | fit error of six DC inputs, fast | transistors | at most 1.5 LSB | 0.39 | 0.39 | 0.39 | met |
| linearity_slow | fit error of six DC inputs, slow | transistors | at most 1.5 LSB | 0.39 | 0.39 | 0.39 | met |
| core_offset | A/B offset difference, no mismatch | extracted | at most 1.0 mV | 0.004 | 0.003 | 0.006 | met |
| core_offset_mismatch | worst of 20 fixed-seed samples | extracted | at most 1.0 mV | 0.655 | | | met |
| model_sndr | SNDR, fast, 99.6 kHz at -0.5 dBFS | model | at least 56 dB | 60.44 | 60.87 | 59.09 | met |
| model_sfdr | SFDR, same record | model | at least 68 dB | 83.88 | 82.34 | 83.01 | met (stretch) |
| model_agreement | model against transistor codes, six DC inputs | model, transistors | at most 2 LSB | 1 | 1 | 1 | met |
| model_dnl | worst DNL of 10 samples, both speeds | model | at most 0.9 LSB | 0.596 | | | met |
| model_missing_codes | missing codes, 10 samples, both speeds | model | 0 | 0 | | | met |
| model_dnl_nominal (own row) | DNL without mismatch, both speeds | model | at most 0.1 LSB | 0.015 | 0.021 | 0.010 | met |
| power_fast | power at 200 kS/s | transistors | at most 100 uW | 70.1 | 60.3 | 84.9 | met (judged at tt) |
| power_slow | power at 20 kS/s | transistors | at most 16 uW | 10.2 | 8.7 | 16.7 | met (judged at tt) |
| power_slow_stretch | power at 20 kS/s | transistors | at most 10 uW | 10.2 | | | missed (stretch) |
| logic_bench | failures of the sequencer testbench around the model | RTL, model | 0 | 0 | | | met |
| logic_reset | sequencer outputs unknown after reset, Icarus | RTL | 0 | 0 | | | met |
| logic_setup_slack | worst setup slack, slow and fast corners, 5% derate | routed netlist | at least 0 ns | 8.10 | | | met |
| logic_hold_slack | worst hold slack, same | routed netlist | at least 0 ns | 0.216 | | | met |
| logic_route | detailed-route and antenna violations | routed layout | 0 | 0 | | | met |
| cdac_aux_step (own row) | step between the residues of CDAC B and A | schematic | 30.6 to 31.9 mV | 31.25 | 31.25 | 31.25 | met |
| cdac_steps_fast (own row) | largest coarse-step error of both DACs, fast | schematic | at most 0.1 LSB | 0.0002 | 0.0002 | 0.0001 | met |
| cdac_steps_slow (own row) | largest coarse-step error of both DACs, slow | schematic | at most 0.1 LSB | 0.0003 | 0.0002 | 0.0004 | met |

The Schreier figure of merit, SNDR + 10 log10((fs/2)/P), taken from the model's SNDR at tt and
the converter's power at tt (sequencer excluded), is 152.0 dB in fast mode (60.44 dB, 70.1 uW,
this run) and 150.5 dB in slow mode (60.57 dB from `make model-spectrum` at commit
9b3498d, 10.2 uW from this run).

The model's codes differ from the transistors' by 1 LSB at -0.412 V at every corner, where the
transistor benches read 300 and the model 301 (the ideal code). That input lies 0.06 LSB above
the transition, and the held rails of the transistor conversion give an analog code of 301.02
at a relative tolerance of 1e-3 and of 1e-4 alike, so the transistor converter's fine search
loses the code there (scratch runs at tt, recorded in `doc/failures.rst`). Both configurations
ran their planted faults and caught them: the sequencer's register pair without reset
(`logic_reset`), the auxiliary unit of the coarse DAC on the wrong phase (`cdac_aux_step`), the
auxiliary unit drawn as two units (`model_dnl_nominal`, through the model's measured DAC
weights), and the B- hold switch drawn on the B+ path (LVS of the core).

That run took 28 min 1 s of wall time and 188 min 38 s of CPU on 8 cores, over the budget of
180 CPU minutes (the run of commit 865010e, without the two CDAC step rows, took 29 min 2 s and
186 min 34 s). The DC benches run a sequencer built with a 4-cycle reset hold-off, the model's
planted fault reruns three nominal characterisations instead of ten mismatch samples, the CDAC
transfer bench is split by speed with a longer largest step, and `core_offset` starts from
guesses for the bias lines. Together these took about 10 CPU minutes off the 196 min 40 s of
commit 642da18. By their run times the twelve converter runs take about three quarters of the
CPU, and the overrun stands as `ci_time` in `signoff/pending`.

`signoff/core.toml` signs off the drawn core on its own: DRC in both decks, LVS, extraction,
`core_offset` at the three corners and over the 20 samples, and the planted layout slip. The
core measures 320.6 x 504.5 um (`ltadc_core.area_um2` = 1.6175e5), and the routed sequencer
99.9 x 99.9 um.

![Layout of the residue-amplifier core](doc/ltadc_core.png)

The residue amplifiers' gain at the rails (`core_offset`, extracted) is 7.57 fast and 8.35
slow at tt, 9.18 and 10.20 at ss_cold, and 6.00 and 6.58 at ff_hot, inside the 5.5 to 11
window. The datasheet is `doc/datasheet.rst`, the design notes of the core are in
`doc/core.rst`, and the crossed corners and mismatch runs in `doc/corners.rst`. The open items
of the plan (the core's area, its slow-mode interpolation and rail settling, the coarse DACs'
attenuation, the hold settling at ss_cold and the fast-only DAC weights of the model) are in
`signoff/pending` and in `doc/failures.rst`.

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
| `make layout-devices` | a test cell with one device of each kind through DRC, LVS and extraction |
| `make model-spectrum` | the model's sine figures in both speeds at the three corners (`sweeps/model_spectrum.toml`) |
| `make datasheet-plots` | the datasheet's DNL, INL and spectrum plots from a finished sign-off run |

The results of `make crossed`, `make mismatch`, `make core-corners` and `make dc-cm` are in
`doc/corners.rst`, and those of `make model-spectrum` and `make input-source` in the
datasheet. The sequencer's flow (`make logic-flow`, run by CI) needs the stock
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
and after reset, START is ignored for 80 cycles of the clock so that the bias lines settle.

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
