# maalowpass

maalowpass is a trimmed, low-noise third-order Butterworth gm-C low-pass filter IP on SKY130. It sits between the transimpedance amplifier and the slicer of a 100 Mb/s optical receiver, and holds a 50 MHz cutoff within 4 % at every corner after a 5-bit production trim.

The filter is a leapfrog ladder of eight identical source-degenerated transconductors on three capacitor nodes (C, 2C, C). The degeneration resistors and the resistor of the constant-gm bias are the same res_high_po, so Gm tracks 1/R and the cutoff Gm/C tracks only the R.C product. One trim code written at 27 C and 1.8 V therefore holds over temperature and supply. A binary cap_mim_m3_1 array on every node, switched by nfet_01v8, trims R.C once in production. The IP contains no logic. The trim code is static on five pins, and the trim procedure runs on the tester.

## 1 Block diagram

```
              +---------------- node 1 ----------------+     node 2 (2C)      node 3
 inp, inn --> | Gm x2 (+Vin)  Gm (-V1) termination      | V1   Gm (+V1)   V2   Gm (+V2)   V3
 200 ohm      | Gm (-V2)                   C + trim     |----> Gm (-V3)  ----> Gm (-V3) ----> buffer --> outp, outn
              +-----------------------------------------+      2C + trim       C + trim       5-10 kohm || 1 pF
 bias: constant-gm core on res_high_po -> vbn (tails), vbp (loads), vbs (buffer sinks), vcm divider
```

## 2 Pins

The pins of the top cell `maalowpass` are listed below.

| Pin            | Direction | Description |
|----------------|-----------|-------------|
| inp, inn       | input     | differential signal at 0.9 V common mode, 200 ohm differential source |
| outp, outn     | output    | buffered differential output into 5 to 10 kohm in parallel with 1 pF |
| trim4 .. trim0 | input     | static trim code, trim4 is the MSB, a higher code lowers the cutoff |
| vdd            | supply    | 1.7 to 1.9 V |
| vss            | supply    | ground and substrate |

## 3 Results

The table below gives the worst value over the three sign-off corners (tt, 27 C, 1.8 V; ss_cold, ss with high passives, 0 C, 1.7 V; ff_hot, ff with low passives, 85 C, 1.9 V), from `signoff run signoff/maalowpass.toml` on the schematic with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted netlist, and the Verilog-A model is not built.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| -3 dB frequency, trimmed, 1.7 to 1.9 V | >= 48 and <= 52 MHz | 51.01 MHz | ss_cold temp=27 vdd=1.9 | met |
| -3 dB frequency, 0 to 85 C, 27 C code | >= 45 and <= 55 MHz | 48.12 MHz | tt temp=85 | met |
| attenuation at 200 MHz | >= 30 dB | 36.93 dB | ss_cold | met |
| output noise, 100 kHz to 100 MHz | <= 450 uV | 238.1 uV | ff_hot | met |
| cutoff step between codes | >= 0 and <= 2.5 % | 2.4321 % | ss_cold | met |
| cutoff at code 0 | >= 62.5 MHz | 64.136 MHz | tt | met |
| cutoff at code 31 | <= 37.5 MHz | 37.147 MHz | tt | met |
| passband gain at 1 MHz, 5 and 10 kohm | >= -1 and <= 1 dB | -0.36158 dB | ff_hot rload=5k | met |
| input P1dB at 10 MHz, peak differential | >= 250 mV | 507.7 mV | ss_cold rload=5k | met |
| HD3 at 200 mVppd, 5 MHz (stretch) | <= -45 dBc | -59.14 dBc | ss_cold rload=5k | met |
| output offset, 3 sigma of 30 samples (stretch) | >= -15 and <= 15 mV | -8.7791 mV | tt, 3sigma of 30 samples | met |
| supply current | <= 5 mA | 3.7955 mA | tt | met |
| selectivity after power-up, 10 over 200 MHz | >= 30 dB | 36.97 dB | tt | met |
| selectivity after power-up, untrimmed | >= 20 dB | 31.84 dB | ff_hot | met |
| CM loop phase margin, codes 0 and 31 | >= 45 deg | 79.14 deg | ff_hot | met |
| bias start-up from a 1 us ramp | <= 5 us | 1.2268 us | ss_cold | met |
| model against transistors, -3 dB frequency | <= 3 % | not built |  | open |
| integrator input P1dB at 10 MHz (project row) | >= 325 mV | 534.2 mV | ss_cold | met |
| transconductor Gm.Rout (project row) | >= 150  | 51.529 | ff_hot | missed |
| node common-mode error (project row) | >= -25 and <= 25 mV | 16.435 mV | ff_hot | met |

Rows not met, and parts not built, stand in `signoff/pending`, which CI prints. A .noise run of the trimmed filter at tt (schematic) shows the res_high_po degeneration segments among the noise contributors, so the poly resistors' thermal noise is counted.

## 4 Cells and testbenches

One block is one hand-written SPICE subcircuit under `cells/`. Estimated wire loads are plain capacitors in `cells/wires/`, one subcircuit per block, instantiated by the level above.

| Cell | Contents |
|---|---|
| transconductor | nfet_01v8_lvt pair with res_high_po degeneration, split tails on vbn, PMOS loads split between vbp and cmc |
| cmfb | two degenerated pairs comparing each output with vcm, summed into a diode that drives cmc |
| capacitor_bank | one fixed MIM plate and a 5-bit binary array of MIM units a side, switched to vss by nfet_01v8 |
| integrator | one transconductor, one cmfb and one capacitor_bank on a node |
| bias | beta multiplier on res_high_po with start-up, reference diodes for vbn, vbp and vbs, res_high_po divider for vcm |
| buffer | nfet_01v8_lvt source followers with body tied to source, long-L sinks on vbs |
| ladder | three integrators, five more transconductors and a second bank on node 2 |
| maalowpass | bias, ladder and buffer |

The testbenches are plain ngspice decks in `benches/`, with Python posts for the FFT figures. The trim and stability testbenches are Python commands that build their own decks from the corner's models and netlist. The trim command runs the production trim procedure at 27 C and 1.8 V, then measures at the corner's temperature and supply. The compression testbenches use a linear sweep of drive amplitude, one transient a point, with the fundamental taken by FFT, after the power-amplifier design tutorial on IHP SG13G2 (section Non-Linear Simulation).

The Python package in `python/maalowpass/` holds the measurements and the production trim procedure, with tests in `tests/`. The trim procedure binary-searches the code at which the output at 50 MHz falls 3.01 dB below that at 1 MHz, then writes whichever neighbouring code has its cutoff nearer 50 MHz. Where no code crosses, it writes the end code only if that code's cutoff lies within 3 % of 50 MHz, and otherwise rejects the part and writes nothing.

## 5 Use

The two commands below do all the set-up, including the Python packages, which install into `build/venv`.

| Command | Effect |
|---|---|
| `make` | the whole filter at the typical corner: power-up and selectivity, passband gain and the trim with cutoff, attenuation and noise |
| `make check` | the Python tests, then `signoff run` on each configuration in `signoff/` |

The project needs the sign-off command `signoff`, ngspice and the sky130A kit under `PDK_ROOT`, as installed on the design machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`.

In a clean clone with an empty home folder, `.ci/run` took 8.2 minutes on 8 cores (50 CPU minutes), of which `make check` took 489 s, well inside the 30 minutes that CI aims at.

## 6 Documents

`doc/design_review.rst` keeps the findings of the design review, each with the testbench or run that covers it. `doc/notes/` holds a short note on each design failure met, with its cause and fix.
