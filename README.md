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

Every figure below is from the schematic (no layout is drawn yet), from one
`signoff run signoff/kedrin.toml` at commit `edcb901`. The saturation margins
were read again from the same runs by the `sine` post script as it now stands
(at settled instants). Rows that are missed are in `signoff/pending`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| SFDR, differential, 10.9375 MHz (dBc) | ≥ 55 | 69.4 | 59.2 | 66.4 | 52.1 (missed) |
| SNDR (dB) | ≥ 50 | 59.1 | 51.8 | 57.5 | 44.8 (missed) |
| HD2, differential (dBc), stretch | ≤ −65 at tt | −91.2 | −81.7 | −84.9 | −86.8 |
| HD2, IOUTA alone (dBc) | none | −47.2 | −59.9 | −58.8 | −47.3 |
| Full scale (mA) | 1.96 to 2.04 at tt | 2.004 | 2.199 | 2.230 | 1.830 |
| Power, decoder excluded (mW) | ≤ 7 at tt | 4.24 | 3.89 | 3.90 | 4.63 |
| Switch-gate skew (ps) | ≤ 5 | 1.9 | 7.3 (missed) | 0.3 | 6.0 (missed) |
| Failed latch writes, 200 samples | 0 | | 0 | 0 | |
| DNL ≤ 0.5 LSB, share of 100 samples | ≥ 0.95 | | 1.00 | | |
| INL ≤ 1 LSB, share of 100 samples | ≥ 0.95 | | 1.00 | | |

The ideal codes of the 128-sample record alone give 71.0 dBc SFDR. The
smallest setup and hold times of the data at the masters are 2.11 ns and
2.62 ns over the four corners. The source and cascode of an MSB cell keep
46 and 208 mV over their saturation voltage at tt, and 32 and 28 mV at
ss_hot.

![Spectrum of the sine at tt, schematic](doc/plots/sine_spectrum_tt.png)

The plot is written by the `sine` bench's post script (`kedrin/post/sine.py`)
beside every run, and `make sine` copies it to `build/sine_spectrum.png`.
This copy is from the tt run above.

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

Two commands do all the set-up on a fresh machine:

```
make sine     # the whole DAC plays the sine at typical, prints its figures, writes build/sine_spectrum.png
make check    # the tests, then signoff run on every configuration in signoff/
```

`make check` is the project's test command, and CI runs it through `.ci/run`.
Items that are not met or not built yet are listed with their reasons in
`signoff/pending`, which `make check` prints before the sign-off run.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, the top level `kd_dac` among them |
| `benches/` | ngspice decks of the `sine`, `skew` and `latch` benches |
| `rtl/` | The decoder and its cosimulation wrapper |
| `kedrin/` | Measurements, bench post-processing and the `linearity` command bench |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurements and stimulus, with their inputs in `tests/cases/` |
| `doc/` | The design review table and the notes on design failures |
