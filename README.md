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
 code[9:0] ──► kd_decoder (SystemVerilog, d_cosim) ──► t[24:0] ──► 25 × kd_lds ──► switch pairs ──► IOUTA, IOUTB
 CLK ─────────► kd_clkdrv ──► CK, CKB to every kd_lds                                   ▲
 VREF ────────► kd_refamp ──► replica gate ──R_f──► VBP ──┐                             │
                kd_casbias (fed from VBP) ────────► VBC ──┴──► kd_array (25 cascoded PMOS sources)
```

The array has seven unary MSB cells of 128 LSB, fifteen unary middle cells of
8 LSB and three binary cells of 4, 2 and 1 LSB. A two-stage Miller amplifier holds
a 32-LSB replica at VREF across an rppd set resistor, and a cascode bias generator
fed from the source gate line sets the cascode gates.

## Results

The MSB slice is drawn (`layout/kd_msb_slice.py`), clean in the kit's DRC and
matched in LVS (315 devices), and its extracted netlist (capacitance only,
1117 fF of wiring) stands in the whole DAC wherever a bench uses the slice.
Every other block is simulated as its schematic. The transistor figures below
come from the CI run of commit `208bc49` (`.ci/run` in a fresh clone), read
from its sign-off report; no circuit has changed since. The model, decoder and
flow figures come from `signoff sim signoff/kedrin.toml BENCH` on commit
`e5ed476` (model, at tt, ss_hot and ff_cold), `4745f46` (decoder) and `e3e7308`
(flow). The datasheet,
`doc/datasheet.rst`, has every row with its run and the main curves.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| SFDR (dBc) | ≥ 55 | 71.26 | 68.27 | 68.82 | 70.70 | extracted slice |
| SNDR (dB) | ≥ 50 | 62.51 | 59.63 | 59.91 | 62.29 | extracted slice |
| HD2, differential (dBc), stretch | ≤ −65 | −108.52 | | | | extracted slice |
| HD2, single-ended (dBc), no limit | | −62.6 | | | | extracted slice |
| Switch-gate skew (ps) | ≤ 5 | 1.1 | 2.83 | 0.47 | 1.73 | extracted slice |
| Failed latch writes, 200 samples | 0 | | 0 | 0 | | schematic |
| DNL ≤ 0.5 LSB, share of 100 samples | ≥ 0.95 | | 1.00 | | | schematic |
| INL ≤ 1 LSB, share of 100 samples | ≥ 0.95 | | 1.00 | | | schematic |
| Phase margin of the reference loop (°) | ≥ 60 | 76.98 | 77.31 | 77.92 | 75.78 | schematic |
| Start-up settling (µs) | ≤ 5 | 2.947 | 2.633 | 2.984 | 3.185 | schematic |
| Full scale (mA) | 1.96 to 2.04 at tt | 2.0039 | | | | extracted slice |
| Power (mW) | ≤ 7 at tt | 4.3681 | | | | extracted slice |
| HD2 single-ended, model (dBc), no limit | | −60.28 | −60.40 | | −59.81 | model |
| Model against transistors, single-ended HD2 (dB), goal | ≤ 3 | 2.32 | 2.83 | | 2.25 | model, extracted slice |
| SFDR of 20 tones (dB), stretch | ≥ 60 | 62.13 | | | | model |
| Decoder bench mismatches | 0 | 0 | | | | Icarus |
| Unknown decoder outputs after reset | 0 | 0 | | | | Icarus |
| Decoder setup slack (ns), slow and fast corners, 5 % derate | ≥ 0 | 0.6392 | | | | stock OpenROAD flow |
| Decoder hold slack (ns) | ≥ 0 | 0.1138 | | | | stock OpenROAD flow |
| Decoder routing violations | 0 | 0 | | | | stock OpenROAD flow |

The sine spectrum integrates the simulator's points exactly. It used to
resample the output at 64 points a sample, which aliased the 100 ps switching
glitches and read 51.8 to 65.0 dBc from the same runs
(`doc/failures/sine_extracted_slice.rst`). The schematic slice gives 70.89 dBc
and 62.28 dB at tt, and a rerun at reltol 1e-4 moved the rows by at most
0.43 dB (`doc/failures/sine_cpu_time.rst`). The slow corners hold both rows
with more than 9 dB to spare, though the smallest source or cascode
saturation margins there (28.4 mV at ss_hot, 25.9 mV at ss_cold) stay under
the plan's 50 mV (`signoff/pending`).

The skew row is judged on the nominal slice; the seven crossings give 0.99 to
4.77 ps (`doc/crossings.rst`). Over 30 mismatch samples at tt on the extracted
slice the worst skew of the seven cells was 4.22 to 9.96 ps, mean 6.04 ps,
σ 1.31 ps (`doc/failures/skew_mismatch.rst`). On the schematic the middle and
4 LSB cells step within 10 ps of the MSB cells at every corner, and the 1 LSB
cell 11 to 17 ps early. With the slice extracted the slow corners miss that
10 ps (`steps` bench, `doc/failures/segment_timing.rst`). The slice's
floorplan and extracted figures are in `doc/layout.rst`.

![The MSB slice, drawn](doc/plots/kd_msb_slice_layout.png)

The model (`kedrin/model/`, `doc/model.rst`) sums every cell's current with
its own error, its on and off delays, its true-to-complement skew and the
charge its common node holds back and returns, subtracts what the output
admittance draws at each code and voltage, and adds the `.noise` density of
bias and array, which is an estimate for a clocked circuit. It takes every
parameter from block simulations at the corner it runs. The single-ended HD2
is wholly common-mode: the on switches add output capacitance that grows with
code and output voltage, so each transition moves a charge that follows
x(1−x). The model reads that HD2 about 2.3 to 2.8 dB stronger than the
transistors, partly because its admittance block uses schematic switches
while the transistors' slice is extracted (−61.17 dBc with the schematic
slice at tt).

That CI run of `208bc49` took 32 minutes on 8 cores. The CI run of commit
`fe32b06`, the first with the model, decoder and flow benches, took 34.5
minutes, against the 30-minute aim. It reproduced every transistor figure
above exactly, and the model, decoder and flow figures of the table, and both
configurations ended in SIGNOFF PASS, with all four planted faults caught.
What stays open in `signoff/pending` are figures of the plan, not rows of the
specification: segment timing, saturation margins and common-node excursion
at the slow corners, CPU time, and skew under mismatch, each with its note in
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
make layout       # draws the MSB slice into build/layout/kd_msb_slice.gds and redraws its picture
make crossings    # each block's shortest bench at the crossings of the corners (doc/crossings.rst)
make startup-r4   # the start-up bench with the older cascode bias, which must miss its row (doc/startup_r4.rst)
make published-latch   # the published cell's NMOS pass gates in a copy, against the transmission gates (doc/datasheet.rst)
make flow         # the decoder through the stock OpenROAD flow into build/flow (doc/flow.rst)
make plots RUN=build/signoff/kedrin/spec   # redraws the datasheet's plots from a sign-off run
make model-records   # the model's 1000-sample linearity and SFDR against tone frequency (doc/model.rst)
make model-fault     # the model bench on a copy with one MSB cell of 15 units (doc/model.rst)
make skew-mismatch   # the skew bench over 30 mismatch samples at four corners, with each corner's figures (doc/failures/skew_mismatch.rst)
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
| `layout/` | The klayout.db script that draws the MSB slice, and the one that pictures it |
| `crossings/` | The corners of the crossing runs, outside CI |
| `rtl/` | The decoder and its cosimulation wrapper |
| `kedrin/` | Measurements, bench post-processing, the `linearity` and `decoder` command benches, and the model with its `model` bench (`kedrin/model/`) |
| `signoff/` | The sign-off configurations of the whole DAC and of the drawn slice, the locked limits and the pending list |
| `tests/` | Tests of the measurements and stimulus, with their inputs in `tests/cases/`, the planted faults in `tests/faults/` and the R4 bias in `tests/patches/` |
| `doc/` | The datasheet, the model, the decoder's flow, the design review table, the slice layout, the crossings, the notes on design failures, and the plots with their generator |
