# lagless-twostep-adc

A 10-bit differential two-step SAR ADC on SKY130 for a multiplexed sensor channel. It converts
2 Vppd at 200 kS/s (fast mode) or 20 kS/s (slow mode) and returns every code within its own
20-cycle frame, so the channel ahead of it can switch on every sample.

The converter uses the dual-residue technique. A 6-bit coarse SAR samples the input onto two
capacitor DACs, A and B, and leaves two residues one coarse step apart. Two matched open-loop
amplifiers multiply both by about 7 and hold them, and source followers turn the held voltages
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

All figures below come from the sign-off run that CI makes (`signoff run signoff/adc.toml`,
figures in `build/signoff/adc/spec/values.csv`). They are simulated on the schematic netlists with
the kit's device models, junction areas and estimated wire loads; nothing here is from an
extracted layout or from a model. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and
ff_hot (1.98 V, 85 C).

| row | figure | limit | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typical | code error, both speeds | at most 4 LSB | 0 | | | met |
| function_corners | code error, both speeds | at most 4 LSB | 0 | 0 | 1 | met |
| linearity_fast | fit error of six DC inputs, fast | at most 1.5 LSB | 0.39 | 0.34 | 0.39 | met |
| linearity_slow | fit error of six DC inputs, slow | at most 1.5 LSB | 0.39 | 0.39 | 0.39 | met |
| core_offset | A/B offset difference, no mismatch | at most 1.0 mV | 0.000 | 0.000 | 0.000 | met on the schematic |
| core_offset_mismatch | worst of 20 fixed-seed samples | at most 1.0 mV | 1.20 | | | open (5 of 20 above) |
| power_fast | power at 200 kS/s | at most 100 uW | 58.4 | 50.4 | 72.3 | met (judged at tt) |
| power_slow | power at 20 kS/s | at most 16 uW | 8.8 | 7.5 | 15.2 | met (judged at tt) |
| power_slow_stretch | power at 20 kS/s | at most 10 uW | 8.8 | | | met (stretch) |
| logic_reset | sequencer outputs unknown after reset, Icarus | 0 | 0 | | | met |

The residue amplifiers' gain at the rails (from `core_offset`) is 6.84 fast and 7.33 slow at
tt, 7.52 and 8.08 at ss_cold, and 5.96 and 6.38 at ff_hot, inside the 5.5 to 11 window. The
model rows, the logic testbench and the sequencer flow rows are not built yet and stand in
`signoff/pending`, as does the drawn core. The run therefore ends with `SIGNOFF OPEN`: all that
fails is on the pending list, and nothing is signed off yet. Both planted faults (a sequencer
register pair without reset, and the P-side auxiliary unit of the coarse DAC on the wrong
phase) are caught.

## Set-up and use

On a fresh machine of the project's kind (ngspice 45 with d_cosim, Verilator, the SKY130A
PDK under `$PDK_ROOT` and the `signoff` command), two commands do all the set-up:

```
make demo    # builds the sequencer and converts at the typical corner; prints codes and power
make test    # unit tests of the measurement script and the netlist rules, and a sequencer lint
```

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `make signoff` runs the whole sign-off
(`signoff run signoff/adc.toml`), which is what continuous integration runs after the tests
(`.ci/run`). Rows that are not met yet are listed with their reasons in `signoff/pending`,
which CI prints.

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
| 6-11 | hold capacitors track the amplifiers from the fall of 6 to the fall of 11 |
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
| tools/ | measurement script with its tests in `tests/` |
| signoff/ | `adc.toml`, the locked `adc.limits.toml` and `pending` |
| doc/ | design review and design failures |
