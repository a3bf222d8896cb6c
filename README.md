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

The whole switch array and its clock driver are drawn, each by a klayout.db
script in `layout/`, clean in the kit's DRC and matched in LVS. Every part of
their N+ active outside the NWell lies within the kit's 20 µm of a substrate
tie (rule LU.b), which `make layout` measures part by part, because the kit's
deck judges whole active areas (`doc/layout.rst`). The array, the reference
amplifier and the cascode bias are simulated as schematics.

| Block | Drawn | Size (µm) | LVS devices | Magic's transistors | Capacitors |
|---|---|---|---|---|---|
| `kd_msb_slice`, seven MSB cells | yes | 476.0 × 68.6 | 343 | 1,414 | 1,164 |
| `kd_low_slice`, fifteen middle and three binary cells | yes | 810.0 × 68.6 | 924 | 1,840 | 2,375 |
| `kd_clkdrv`, receiver, non-overlap and three branches | yes | 46.7 × 23.4, landings over 222 | 46 | 82 | 156 |
| `kd_array`, `kd_refamp`, `kd_casbias` | no, schematics |  |  |  |  |

The two slices abut in one row, and the clock driver sits above the binary
cells and lands its branches on the slices' spines (`doc/layout.rst`). Each
drawn block's own configuration simulates Magic's netlist, where every finger
is a device. The whole DAC simulates the same netlists with the fingers of
each device joined again (`layout/merge_fingers.py`, every capacitor and net
kept), because the split fingers doubled the sine's CPU time, and because the
kit's model gives a lone finger more gate-to-drain charge than a finger of a
multi-finger device, which would set the segments' timing apart. The figures
below come from the CI run of commit `f3c692a` (`.ci/run` in a fresh clone),
read from its sign-off report. The datasheet, `doc/datasheet.rst`, has every
row with its run and the main curves.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| SFDR (dBc) | ≥ 55 | 70.88 | 71.70 | 71.79 | 70.25 | extracted slices and driver, fingers joined |
| SNDR (dB) | ≥ 50 | 62.00 | 62.01 | 62.18 | 61.51 | extracted slices and driver, fingers joined |
| HD2, differential (dBc), stretch | ≤ −65 | −110.45 |  |  |  | extracted slices and driver, fingers joined |
| HD2, single-ended (dBc), no limit |  | −56.24 |  |  |  | extracted slices and driver, fingers joined |
| Switch-gate skew (ps), whole DAC | ≤ 5 | 0.71 | 1.35 | 0.48 | 0.60 | extracted slices and driver, fingers joined |
| Switch-gate skew (ps), MSB slice configuration | ≤ 5 | 2.13 | 1.40 | 3.26 | 0.17 | extracted slice, Magic's netlist |
| Switch-gate skew (ps), low slice configuration, project row | ≤ 5 | 1.94 | 2.28 | 2.30 | 1.82 | extracted slice, Magic's netlist |
| Branch skew (ps), clock driver configuration, project row | ≤ 5 | 3.56 | 4.56 | 3.68 | 3.03 | extracted driver, Magic's netlist |
| Failed latch writes, 200 samples | 0 |  | 0 | 0 |  | schematic |
| DNL ≤ 0.5 LSB, share of 100 samples | ≥ 0.95 |  | 1.00 |  |  | schematic |
| INL ≤ 1 LSB, share of 100 samples | ≥ 0.95 |  | 1.00 |  |  | schematic |
| Phase margin of the reference loop (°) | ≥ 60 | 76.84 | 77.26 | 77.85 | 75.48 | schematic |
| Start-up settling (µs) | ≤ 5 | 3.095 | 2.793 | 3.121 | 3.340 | schematic |
| Full scale (mA) | 1.96 to 2.04 at tt | 2.0048 |  |  |  | extracted slices and driver, fingers joined |
| Power (mW) | ≤ 7 at tt | 4.2020 |  |  |  | extracted slices and driver, fingers joined |
| HD2 single-ended, model (dBc), no limit, before the charge transfer |  | −54.18 |  |  |  | model |
| Model against transistors, single-ended HD2 (dB), goal | ≤ 3 | 2.06 |  |  |  | model, extracted slices and driver |
| SFDR of 20 tones (dB), stretch | ≥ 60 | 62.11 |  |  |  | model |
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
the nominal skew is 2.13, 1.40, 3.26 and 0.17 ps at tt, ss_hot, ss_cold and
ff_cold (CI run of `f3c692a`), and at most 2.62 ps at the seven crossings (`doc/crossings.rst`). The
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
its own error, its on and off delays, its true-to-complement skew, the
charge its common node holds back and returns and the charge that each turn
moves from one output to the other, subtracts what the output admittance of
the drawn slices draws at each code and voltage, and adds the `.noise`
density of bias and array, which is an estimate for a clocked circuit. It
takes every parameter from block simulations at the corner it runs. The
single-ended HD2 is wholly common-mode: the on switches add output
capacitance that grows with code and output voltage, so each transition
moves a charge that follows x(1−x). The model figures in the table above are
those of the CI run of `f3c692a`, before the model read the drawn slices.
Now it reads the single-ended HD2 1.28 to 1.85 dB weaker than the
transistors at the four corners (model bench of `make model-records`, model
code of `c684d6a`), within the 3 dB goal but not the plan's 1 dB.

A part's differential HD2 is set by its mismatch, not by the nominal
−110 dBc. Over 1000 model parts at tt it has a median of −80.29 dBc and a
95th percentile of −72.85 dBc, set by the cells' current errors (`make
model-mismatch`, commit `b7360c1`), and four transistor parts read −72.63 to
−95.10 dBc (`make sine-mismatch`). Across the band the DAC's own largest spur
is its third harmonic, from the charge that each turn moves on the cell's
common node. On transistors at tt the SFDR is 71.11, 70.88, 65.36 and
59.60 dBc at 4.69, 10.94, 20.31 and 48.44 MHz (`make sine-sweep`, the drawn
array with fingers joined), and the model's HD3 is within 0.41 to 0.84 dB of
the transistors' at each tone (`doc/model.rst`, section "Distortion of real
parts").

![SFDR and HD2 against tone frequency](doc/plots/band_tt.png)

The CI run of `f3c692a` took 43.4 minutes on 8 cores, about 233 CPU-minutes
read from its run folders. Every row of all four configurations was met, and
each drawn block's configuration ended in SIGNOFF PASS. Its extra-inverter
fault could not be built, because the low slice drew the fault's latch
without its schematic, and is fixed in `7587cff`, where the fault patch
covers both latch cells. Each sine corner took 26.0 to 28.2 minutes of one
core beside the rest of CI, on the drawn array with every block's fingers
joined, against the bench's 100-minute limit. The light final stage of the
low latches cut the power at tt from 5.04 to 4.20 mW. The middle and 4 LSB
cells step within 7.7 ps of the MSB cells at the four corners, and the 1 LSB
cell within 15.8 ps (`steps` bench, `doc/failures/segment_timing.rst`).
What stays open in `signoff/pending` are figures of the plan, not rows of the
specification: the 1 LSB cell's segment timing, saturation margins over
mismatch, the nominal 3 ps at ss_cold, CPU time, skew under mismatch, the
95th percentile of a part's differential HD2, the SFDR at 48.44 MHz and the
model's 1 dB aim on single-ended HD2, each with its note in `doc/` or
`doc/failures/`.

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
make layout       # draws both slices and the clock driver into build/layout/, measures their substrate tie reach,
                  # extracts them and redraws their pictures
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
make steps-mismatch  # the steps bench over 20 mismatch samples at tt and ss_hot
make model-timing    # the model's timing table from the skew and steps benches' samples (after make skew-mismatch SKEW_CORNERS=tt,ss_hot)
make model-mismatch  # 1000 model parts at tt and ss_hot: differential HD2, HD3 and SFDR and single-ended HD2 (doc/model.rst)
make model-twotone   # two tones at 12.50 and 14.06 MHz on the model at four corners
make sine-mismatch   # the sine at tt over four transistor mismatch samples, each paired with the model through its fitted cell currents
make sine-sweep      # the sine at tt with 3, 13 and 31 cycles on transistors beside the model, and the band curve doc/plots/band_tt.png
```

The model records run the model bench once at the four corners into
`build/records/model`; delete that folder to simulate it again.

`make check` is the project's test command, and CI runs it through `.ci/run`.
Items that are not met or not built yet are listed with their reasons in
`signoff/pending`, which `make check` prints before the sign-off run.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, the top level `kd_dac` among them |
| `benches/` | ngspice decks of the `sine`, `skew`, `latch`, `steps`, `stability` and `startup` benches, and the decoder's Icarus testbenches in `benches/decoder/` |
| `flow/` | The decoder's configuration, constraints and script for the stock OpenROAD flow |
| `layout/` | The klayout.db scripts that draw the MSB slice, the low slice and the clock driver, the substrate tie reach, the finger merge and the picture script |
| `crossings/` | The corners of the crossing runs, outside CI |
| `rtl/` | The decoder and its cosimulation wrapper |
| `kedrin/` | Measurements, bench post-processing, the `linearity` and `decoder` command benches, and the model with its `model` bench (`kedrin/model/`) |
| `signoff/` | The sign-off configurations of the whole DAC and of each drawn block, the locked limits and the pending list |
| `tests/` | Tests of the measurements and stimulus, with their inputs in `tests/cases/`, the planted faults in `tests/faults/`, and the R4 bias and the published cell's pass gates in `tests/patches/` |
| `doc/` | The datasheet, the model, the decoder's flow, the design review table, the layouts, the crossings, the notes on design failures, and the plots with their generator |
