# mimquad

mimquad is a hard analog macro for a wearable ECG and motion classifier chip on IHP SG13G2. It is a row of four analog synapses that share one summing transimpedance stage. Each synapse multiplies a differential input x by a stored differential weight w in a gate-and-source-driven quad of four NMOS transistors, so the square terms cancel and only the product remains. The four product currents meet on a summing node, and a two-stage Miller amplifier with a poly feedback resistor RT turns their sum into one output voltage around an external reference:

    OUT - VREF = RT (I0 + I1 + I2 + I3),   Ik = G xk wk

Full scale is +-1 uA a synapse at +-100 mV on input and weight (G = 100 uA/V^2). An enable pin powers the row down between inferences. The macro uses sg13_lv devices only, on one supply of 1.14 to 1.26 V, from 0 to 85 C.

```
 INPk,INNk (0.3 V cm) --> lvshift -- GPk,GNk -->+
                                                core -- OPk,ONk --> subtractor -- IOUTk --+
 WPk,WNk (0.8 V cm) ----> wfollow -- SPk,SNk -->+                                         |
                          (x4: synapse k = 0..3)                                         SUM
                                                                                          |
 EN --> bias -- VDDS, PB, NB --> synapses                     VREF --> tia_ota -- OUT ----+-- OUT
            -- VDDT, NBT, ENBUF, ENB --> tia                            RT || CF, switch (tia_feedback)
```

## Results

The user guide of the macro, with its ports, operating conditions, characteristics per corner and curves, is the [datasheet](doc/datasheet.rst).

Every row that runs a synapse simulates the extraction of the drawn array (`build/layout/synapse_array.gds`, wiring capacitance only) beside the schematic bias and TIA. Each cell gives the extracted figure from `signoff run signoff/mimquad.toml`, the CI run, and after the slash the figure from `make schematic`, the same benches on the array's schematic. Figures at corners that a row does not hold are left out. The op rows probe device currents and inner nodes, which an extraction does not keep, so they run the schematic synapse in both runs.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| Full scale of one synapse, worst of four quadrants (%) | at most 10 at tt | 1.69 / 1.74 | | | | | |
| Four synapses at full scale, OUT - VREF (V), + | 0.10 to 0.30 | 0.214 / 0.212 | 0.228 / 0.222 | 0.148 / 0.148 | 0.156 / 0.156 | 0.258 / 0.257 | 0.191 / 0.191 |
| Four synapses at full scale, OUT - VREF (V), - | -0.30 to -0.10 | -0.215 / -0.215 | -0.232 / -0.228 | -0.149 / -0.149 | -0.153 / -0.155 | -0.258 / -0.259 | -0.187 / -0.189 |
| THD of one synapse, 1 kHz, 80 mV, w = +100 mV (dB) | at most -30 | -48.0 / -48.4 | -44.4 / -44.8 | -46.7 / -47.2 | -50.2 / -50.6 | -49.6 / -50.0 | -50.2 / -50.6 |
| -3 dB bandwidth, input to OUT (kHz) | at least 100 | 1093 / 1129 | 877 / 897 | 686 / 709 | 1088 / 1136 | 1526 / 1579 | 935 / 968 |
| Output noise current of one synapse, 1 Hz to 20 kHz, worst of w = 0 and +-100 mV (nA rms) | at most 4 | 1.06 / 1.12 | 1.01 / 1.07 | 0.82 / 0.86 | 0.97 / 1.01 | 1.28 / 1.34 | 0.94 / 0.98 |
| Offset current of one synapse, sigma of 30 samples (nA) | at most 60 at tt | 24.2 / 26.2 | | | | | |
| Offset current of one synapse, no mismatch (nA) | -20 to 20 | 3.6 | -3.3 | 3.8 | 11.8 | 7.6 | 11.8 |
| Supply power, four synapses active (uW) | at most 240 at tt | 197 / 201 | | | | | |
| Power-down current from VDD (nA) | at most 200 at ff_hot | | | | 24.3 / 24.3 | | |
| Power-down current from every driven pin (nA) | at most 200 at ff_hot | | | | 157 / 157 | | |
| Wake-up to 1 % (us) | at most 20 | 1.19 / 1.17 | 1.63 / 1.59 | 1.86 / 1.81 | 1.18 / 1.12 | 0.84 / 0.82 | 1.32 / 1.29 |
| Phase margin of the TIA loop, worst of three inputs (deg) | at least 45 | 99.7 / 100.3 | 92.0 / 94.0 | 97.1 / 98.3 | 96.5 / 97.1 | 86.6 / 84.8 | 98.4 / 96.8 |
| Quad drain margin, schematic synapse (mV) | at least 0 | 196 | 99 | 142 | 326 | 273 | 326 |
| Model against transistors, full scale of one synapse (%) | at most 5 | 0.64 / 0.65 | 0.74 / 0.72 | 0.58 / 0.61 | 0.53 / 0.56 | 0.63 / 0.65 | 0.53 / 0.56 |
| Offset current Ioff of the model (nA) | -20 to 20 | 3.6 / 0.1 | -3.3 / -7.0 | 3.8 / 1.5 | 11.8 / 9.6 | 7.6 / 3.3 | 11.8 / 9.6 |

The nominal offset row's schematic figures, from `signoff sim signoff/mimquad.toml offset_nominal --corner C --schematic` on the one-synapse fixture, are 0.1, -7.0, 1.5, 9.6, 3.3 and 9.6 nA in the order of the table. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, 0 C), ss_hot (1.14 V, 85 C), ff_hot (1.26 V, 85 C), ff_cold_high (1.26 V, 0 C) and ff_hot_wcs (1.26 V, 85 C with the slow passives). The slow corners take the slow passives and ff_hot and ff_cold_high the fast ones. Stretch rows: THD is under -40 dB and noise under 2 nA rms at every corner, and the nominal offset stays within +-10 nA except at ff_hot and ff_hot_wcs (11.8 nA), where it is printed as a missed stretch row. The same run holds the operating point to its own rows at every corner (quad overdrive 0.11 to 0.14 V at zero input, every weight follower at 4.3 uA or more).

signoff prints each row of `signoff/mimquad.toml` as met "on the schematic", because the bias and the TIA in the same netlist have no layout. The array in those runs is the extraction of the GDS, as the run's netlist `build/signoff/mimquad/netlists/synapse_array.spice` shows (about 490 wiring capacitors). Both configurations also end SIGNOFF PASS under `signoff run --release`, run in a working tree that sits beside the locked limits, so the lock was compared. The wakeup bench also prints the largest excursion of OUT from VREF after the enable edge: 0.18 to 0.41 V over the corners (extracted), largest at ff_cold_high, where OUT dips to VREF - 0.41 V about 0.5 us after the edge while the NMOS mirrors' gates charge.

`make crossings` (eight crossings of process, supply, temperature and passives, extracted array, op on the schematic synapse) holds the mac, wakeup, stability and operating-point rows at each of them: the smallest full-scale swing is 0.121 V (ss, 85 C, 1.14 V, fast passives), the least drain margin 81 mV (fs, 0 C, 1.14 V) and the least phase margin 86 degrees. `make offset300` gave an offset sigma of 30.3 nA from 300 samples at tt (extracted).

## Model

`mimquad/model.py` describes one synapse as I = G x w (1 + a2 x + a3 x^2 + b2 w + b3 w^2) + Ioff, with an output noise current density Sw + Sf/f, and the row as RT times the sum of four such currents. The model bench (`mimquad/modelbench.py`, a command bench of `signoff/mimquad.toml`) fits the parameters at each corner to DC and `.noise` runs of synapse 0 of the extracted array, between the real bias and TIA, and compares its prediction of the four full-scale currents with the transistors. It agrees within 0.53 to 0.74 % (`signoff run`), and its fitted Ioff has a row of its own, which catches the planted mirror fault. The parameters per corner are in the datasheet. `make records` runs what is too long for CI: THD tables of the model over amplitude and weight at every corner, and the row's output over 300 synthetic ECG-like feature vectors with eight of them checked on the transistors. Its results are in `doc/design_notes.rst`.

## Layout

![The drawn synapse array](doc/synapse_array.png)

The four synapses (blocks 1 to 4) are drawn by `layout/synapse_array.tcl`, which places the kit's device generators in Magic and writes `build/layout/synapse_array.gds`. Each synapse is 56 um by 58.9 um, and the array is 224 um by 58.9 um, 13194 um^2 as `signoff run signoff/synapse_array.toml` reports it, with 1045 fF of wiring capacitance. That run ends SIGNOFF PASS: zero DRC errors, an LVS match, the extraction, the four synapses' full-scale currents within 1e-5 % of their mean at every corner (the drawn synapses are copies of one cell, and the extraction carries capacitance only), and zero violations of the LU.b and wide-metal spacing rules as `layout/rules.py` measures them on the GDS.

| Group | Arrangement |
|---|---|
| quad | one 3.32 um / 10 um finger a device in a 2 by 2 common-centroid grid, OP devices (M1, M3) on one diagonal, dummy rows at both ends, a substrate ring |
| NMOS mirror | the two sides' stacks interleaved in the same kind of grid, dummy rows at both ends, a ring shared with the quad's |
| PMOS mirrors | one eight-finger row a mirror, diode and output in the order ABBA, shorted dummies at both ends, both rows in the VDDS well |
| level shifter | each follower in an n-well of its own, its n-tap wired to its source; the two current sources in a pocket of the VDDS well |
| straps | NB, VSS, PB and VDDS on Metal2 across the array (VSS and VDDS 1.2 um wide) |

The picture is written by `make plot` (`layout/plot.py`).

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | one supply |
| EN | input | CMOS levels | high: active; low: power-down |
| INP0..3, INN0..3 | input | 0.3 V common mode, +-100 mV differential | synapse inputs |
| WP0..3, WN0..3 | input | 0.8 V common mode, +-100 mV differential | stored weights |
| VREF | input | mid-supply | transimpedance reference |
| OUT | output | VREF +-0.3 V | neuron output |

The subcircuit is `mimquad VDD VSS EN INP0 INN0 WP0 WN0 INP1 INN1 WP1 WN1 INP2 INN2 WP2 WN2 INP3 INN3 WP3 WN3 VREF OUT` in `spice/mimquad.spice`. In power-down both output devices of the TIA are off and a switch opens between RT and SUM, so OUT rests at VREF through the external load.

## Use

You need the sign-off command `signoff`, ngspice 45, Magic, the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` unless the environment says otherwise), GNU make and Python 3.11 with venv. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and nothing on that list is signed off.

| Command | What it does |
|---|---|
| `make` | sets up `build/venv` (numpy, scipy, pytest, klayout and matplotlib from `requirements.txt`), draws the layout, runs every row bench at the typical corner with `signoff sim` and prints the results table |
| `make test` | what CI runs: draws the layout, runs `signoff run` on each configuration in `signoff/`, then pytest, then prints the open items of `signoff/pending` |

Outside CI, `make layout` draws the array alone, `make schematic` runs the row benches on the array's schematic for comparison, `make crossings` runs the short benches at the crossings of the supply, temperature and process ranges (`benches/crossings.toml`), `make offset300` draws 300 mismatch samples of the offset row, `make records` runs the model's long records (below), `make plots` draws the datasheet's curves and tables from the last `signoff run`, and `make plot` writes the picture of the array.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one block a file (lvshift, wfollow, core, subtractor, bias, tia) and the compositions synapse, synapse_array and mimquad, hand-written |
| `layout/` | `synapse_array.tcl` (the Magic script of the array), `rules.py` (LU.b and the wide-metal spacing rules, measured on the GDS with KLayout's Python module), `plot.py` (the picture) |
| `benches/` | one ngspice testbench a row, the array's own row, the block benches, the crossings configuration, and `records.toml` with the transfer and weighted-sum benches that run outside CI |
| `mimquad/` | measurement code (raw-file reader, THD by FFT, noise integration, settling, the post scripts of the benches), the synapse model (`model.py`), its bench (`modelbench.py`) and its long records (`records.py`) |
| `signoff/` | `mimquad.toml` (kind models: every locked row, with the array extracted), `synapse_array.toml` (kind analog: DRC, LVS and extraction of the array, its match row and the rules rows), `mimquad.limits.toml` (the locked limits, copied unchanged), `pending` |
| `tests/` | pytest; `tests/cases/` holds the generators of the test records, the test layouts and the ECG-like feature vectors, `tests/faults/` the planted faults |
| `doc/` | the datasheet, the design review table, the design notes, `plots.py` and `tables.py` (which write the datasheet's curves and its `characteristics.rst`) and the picture of the array |

Four faults are planted, each as a patch that a signoff run applies to a copy: the quad's gates exchanged in the core schematic and the layout script alike (caught by the fullscale row), the output side of an NMOS mirror drawn 10 % wider than its diode side, again in the schematic and the layout script alike (caught by the model's offset row, 204 to 474 nA), the TIA's feedback switch held on in power-down (caught by the power-down total), and a Metal2 line 0.22 um beside the VDDS strap (caught by the rules row, and by the kit's DRC as M2.e).

There is no logic in this macro beyond the enable inverters, which are transistors inside the bias block, so there is no logic testbench and no OpenROAD flow.

The raw-file reader is the project's own (`mimquad/raw.py`, under 300 lines). The maintained reader on the package index that names ngspice is spicelib (1.6.4 in the listing that was read), a toolkit for running and editing simulations that carries a raw-file reader among its tools. It was weighed from that listing alone; it was not installed or tried here. The measurements must refuse a damaged or short record outright (an empty file, a file cut short of its header's point count, bytes left over, a vector that is asked for and absent), and a short reader that the tests exercise case by case is easier to hold to that than a general toolkit with its own policy on partial data. The own reader also keeps the run-time dependencies to numpy and scipy.
