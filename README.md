# Kedrin

Kedrin is a 10-bit, 200 MS/s current-steering DAC on IHP SG13G2 at 1.2 V, for the
transmit path of an ultrasound imaging chip. It steers 2 mA full scale between two
outputs, each loaded with 100 Ω to ground and 2 pF, so each output swings 0 to
0.2 V. Its switch drivers use the skewless latch of D. Mercer and L. Singer,
"12-b 125 MSPS CMOS D/A Designed For Spectral Performance" (section "Latch and
Switch Driver"). True and complement data are formed by inverters before the
latch, both are written into a weak cross-coupled latch on one clock edge, and
two identical buffers drive the PMOS switch gates. No switch gate waits on an
extra inversion, so the second harmonic that timing skew makes stays low. Kedrin
writes the latch through CMOS transmission gates where the paper uses single
NMOS pass gates. At 1.2 V the rising latch node crawled up through the NMOS
source follower, and the skew that made changed sign between the slow-hot and
fast-cold corners (`doc/failures/lds_skew_corners.rst`).
Harmonic imaging listens at twice the transmit frequency, which makes that second
harmonic the figure that matters.

```
 code[9:0] ──► kd_decoder (SystemVerilog, d_cosim) ──► t[24:0] ──► 25 latches ──► switch pairs ──► IOUTA, IOUTB
 CLK ─────────► kd_clkdrv ──► three branches to the latches                    ▲
 VREF ────────► kd_refamp ──► replica gate ──R_f──► VBP ──┐                             │
                kd_casbias (fed from VBP) ────────► VBC ──┴──► kd_array (25 cascoded PMOS sources)
```

The array has seven unary MSB cells of 128 LSB, fifteen unary middle cells of
8 LSB and three binary cells of 4, 2 and 1 LSB. A two-stage Miller amplifier holds
a 32-LSB replica at VREF across an rppd set resistor, and a cascode bias generator
fed from the source gate line sets the cascode gates.

## Results

The MSB slice is drawn (`layout/kd_msb_slice.py`), 476.0 by 68.6 µm, clean in
the kit's DRC and matched in LVS (343 devices). Magic extracts every finger as
a device of its own (1,414 transistors and 1,164 capacitors, 2,188 fF of
wiring, capacitance only). The slice's own configuration simulates that
netlist. The whole DAC simulates it with the fingers of each device joined
again (`layout/merge_fingers.py`, 336 transistors, every capacitor and net
kept), because the split fingers doubled the sine's CPU time. Every other
block is simulated as its schematic. The figures below come from the CI run of
commit `f2c9f41` (`.ci/run` in a fresh clone), read from its sign-off report.
The datasheet, `doc/datasheet.rst`, has every row with its run and the main
curves.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| SFDR (dBc) | ≥ 55 | 71.49 | 70.95 | 69.82 | 71.74 | extracted slice, fingers joined |
| SNDR (dB) | ≥ 50 | 62.16 | 61.95 | 61.52 | 61.87 | extracted slice, fingers joined |
| HD2, differential (dBc), stretch | ≤ −65 | −105.83 |  |  |  | extracted slice, fingers joined |
| HD2, single-ended (dBc), no limit |  | −56.15 |  |  |  | extracted slice, fingers joined |
| Switch-gate skew (ps), whole DAC | ≤ 5 | 0.69 | 1.31 | 0.51 | 0.52 | extracted slice, fingers joined |
| Switch-gate skew (ps), slice configuration | ≤ 5 | 2.07 | 1.53 | 3.42 | 0.25 | extracted slice, Magic's netlist |
| Failed latch writes, 200 samples | 0 |  | 0 | 0 |  | schematic |
| DNL ≤ 0.5 LSB, share of 100 samples | ≥ 0.95 |  | 1.00 |  |  | schematic |
| INL ≤ 1 LSB, share of 100 samples | ≥ 0.95 |  | 1.00 |  |  | schematic |
| Phase margin of the reference loop (°) | ≥ 60 | 76.84 | 77.26 | 77.85 | 75.48 | schematic |
| Start-up settling (µs) | ≤ 5 | 3.095 | 2.793 | 3.121 | 3.340 | schematic |
| Full scale (mA) | 1.96 to 2.04 at tt | 2.0048 |  |  |  | extracted slice, fingers joined |
| Power (mW) | ≤ 7 at tt | 5.0364 |  |  |  | extracted slice, fingers joined |
| HD2 single-ended, model (dBc), no limit |  | −54.47 |  |  |  | model |
| Model against transistors, single-ended HD2 (dB), goal | ≤ 3 | 1.68 |  |  |  | model, extracted slice |
| SFDR of 20 tones (dB), stretch | ≥ 60 | 62.12 |  |  |  | model |
| Decoder bench mismatches | 0 | 0 |  |  |  | Icarus |
| Unknown decoder outputs after reset | 0 | 0 |  |  |  | Icarus |
| Decoder setup slack (ns), slow and fast corners, 5 % derate | ≥ 0 | 0.6392 |  |  |  | stock OpenROAD flow |
| Decoder hold slack (ns) | ≥ 0 | 0.1138 |  |  |  | stock OpenROAD flow |
| Decoder routing violations | 0 | 0 |  |  |  | stock OpenROAD flow |

The sine spectrum integrates the simulator's points exactly. It used to
resample the output at 64 points a sample, which aliased the 100 ps switching
glitches (`doc/failures/sine_extracted_slice.rst`).

Each buffer in the latch cell has five stages and is driven from the opposite
latch node, so both switch gates see three PMOS-driven and three NMOS-driven
edges (`doc/failures/lds_buffer_balance.rst`). On Magic's netlist of the slice
the nominal skew is 2.07, 1.53, 3.42 and 0.25 ps at tt, ss_hot, ss_cold and
ff_cold (CI run of `f2c9f41`), and at most 2.62 ps at the seven crossings (`doc/crossings.rst`). The
kit draws one length and width error a device, whatever its size, and those
errors set most of the skew of a part. Buffer stages 1 to 4 are therefore
drawn as four narrow fingers, which the extraction makes separate devices.
Over mismatch samples on Magic's netlist the worst skew of the seven cells is
within 5 ps in 52 of 100 samples at tt, in none of 30 at ss_cold and in all
30 at ff_cold, with a sigma of 1.7, 2.7 and 1.2 ps per edge (3.0, 5.0 and
2.1 ps before), so a part shows 2.9 to 6.9 ps at tt (`make skew-mismatch`).
The plan's 95 of 100 at tt and 28 of 30 at ss_cold are missed, because the
nominal skew takes most of the room (`doc/failures/skew_mismatch.rst`).

The MSB switch is 280 µm in 28 fingers of 10 µm and the cascodes 1.5 times
wider, which keeps every source and cascode 50 mV above saturation at both
slow corners in the nominal sample (8 of 100 mismatch samples at ss_hot keep
45 to 50 mV at a cascode, `doc/failures/headroom_vdsat_margin.rst`). A 2.2 pF
reservoir holds the common node's rise to 37.5 mV at the worst crossing
(`doc/failures/common_node_excursion.rst`). NMOS pass gates, as the published
cell has them, still write the latch at 1.08 V, but skew the switch gates by
28.7 to 85.0 ps on the schematic, so Kedrin keeps its transmission gates (`make published-latch`,
`doc/datasheet.rst`). The slice's floorplan and extracted figures are in
`doc/layout.rst`.

![The MSB slice, drawn](doc/plots/kd_msb_slice_layout.png)

![The low slice, drawn](doc/plots/kd_low_slice_layout.png)

The model (`kedrin/model/`, `doc/model.rst`) sums every cell's current with
its own error, its on and off delays, its true-to-complement skew and the
charge its common node holds back and returns, subtracts what the output
admittance draws at each code and voltage, and adds the `.noise` density of
bias and array, which is an estimate for a clocked circuit. It takes every
parameter from block simulations at the corner it runs. The single-ended HD2
is wholly common-mode: the on switches add output capacitance that grows with
code and output voltage, so each transition moves a charge that follows
x(1−x). The model reads that HD2 1.68 dB stronger than the transistors at
tt (−54.47 against −56.15 dBc). The switches twice as wide of the redesign
doubled that output capacitance, from 0.53 pF at code 0 in the model bench
of the CI run of `208bc49` to 1.05 pF in that of `f2c9f41`, so the
single-ended HD2 rose from −62.6 dBc (transistors, CI run of `208bc49`); it
cancels in the difference.

That CI run of `f2c9f41` took 31.4 minutes on 8 cores, both configurations
ended in SIGNOFF PASS, and all four planted faults were caught. Each sine
corner took 23 to 25 minutes of one core with the slice's fingers joined
(over 55 minutes with Magic's split fingers, CI run of `144acfe`). The middle and binary cells
step within 10 ps of the MSB cells at all four corners on this netlist
(`steps` bench, `doc/failures/segment_timing.rst`); the first build of the
redesign missed SNDR because they did not (`doc/failures/slice_redesign_sndr.rst`).
What stays open in `signoff/pending` are figures of the plan, not rows of the
specification: segment timing on drawn cells, saturation margins over
mismatch, the nominal 3 ps at ss_cold, 5 mW at tt, CPU time, skew under
mismatch and the distortion records, each with its note in `doc/failures/`.

## Running it

You need the tools below on your PATH. The project installs its Python packages
itself.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| ngspice 45 with XSPICE | Every bench, and the decoder through `d_cosim` |
| Verilator | Builds the decoder's cosimulation library through ngspice's `vlnggen` |
| IHP SG13G2 PDK under `$PDK_ROOT` | Device models and standard cells |
| Python 3.11, GNU make, g++ | Measurements, plots, build |
| Icarus Verilog | The decoder's self-checking and reset testbenches |
| OpenROAD-flow-scripts under `$FLOW_HOME` | The decoder's pass through the stock flow |

Two commands do all the set-up on a fresh machine:

```
make sine     # the whole DAC plays the sine at typical, prints its figures, writes build/sine_spectrum.png
make check    # the tests, then signoff run on every configuration in signoff/
```

More targets are run by hand and their results recorded, because they
take too long or prove a point once:

```
make layout       # draws both slices and the clock driver into build/layout/, extracts them and redraws their pictures
make crossings    # each block's shortest bench at the crossings of the corners (doc/crossings.rst)
make startup-r4   # the start-up bench with the older cascode bias, which must miss its row (doc/startup_r4.rst)
make published-latch   # the published cell's NMOS pass gates in a copy, against the transmission gates (doc/datasheet.rst);
                       # PUBLISHED_SAMPLES (200) and PUBLISHED_JOBS (2) set the run
make flow         # the decoder through the stock OpenROAD flow into build/flow (doc/flow.rst)
make plots RUN=build/signoff/kedrin/spec   # redraws the datasheet's plots from a sign-off run
make model-records   # the model's 1000-sample linearity and SFDR against tone frequency (doc/model.rst)
make model-fault     # the model bench on a copy with one MSB cell of 15 units (doc/model.rst)
make skew-mismatch   # the skew bench over mismatch samples with the slice extracted, each corner's figures (doc/failures/skew_mismatch.rst);
                     # SKEW_CORNERS (tt,ss_cold,ff_cold,ss_hot), SKEW_SAMPLES (30), SKEW_JOBS (4) and SKEW_RECORDS set the run
```

`make check` is the project's test command, and CI runs it through `.ci/run`.
Items that are not met or not built yet are listed with their reasons in
`signoff/pending`, which `make check` prints before the sign-off run.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, the top level `kd_dac` among them |
| `benches/` | ngspice decks of the `sine`, `skew`, `latch`, `steps`, `stability` and `startup` benches, and the decoder's Icarus testbenches in `benches/decoder/` |
| `flow/` | The decoder's configuration, constraints and script for the stock OpenROAD flow |
| `layout/` | The klayout.db scripts that draw the MSB slice, the low slice and the clock driver, the finger merge and the picture script |
| `crossings/` | The corners of the crossing runs, outside CI |
| `rtl/` | The decoder and its cosimulation wrapper |
| `kedrin/` | Measurements, bench post-processing, the `linearity` and `decoder` command benches, and the model with its `model` bench (`kedrin/model/`) |
| `signoff/` | The sign-off configurations of the whole DAC and of each drawn block, the locked limits and the pending list |
| `tests/` | Tests of the measurements and stimulus, with their inputs in `tests/cases/`, the planted faults in `tests/faults/`, and the R4 bias and the published cell's pass gates in `tests/patches/` |
| `doc/` | The datasheet, the model, the decoder's flow, the design review table, the layouts, the crossings, the notes on design failures, and the plots with their generator |
