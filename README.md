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

Every row that runs a synapse simulates the extraction of the drawn array (`build/layout/synapse_array.gds`, wiring capacitance only) beside the schematic bias and TIA; the op and follower_loop rows run the schematic synapse, because they probe device currents and inner nodes. The table gives each row of `signoff/mimquad.toml` at its worst corner and common-mode point, from the clean-clone run of `.ci/run` of commit d955251 on 8 cores, which took 19 min 2 s. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, 0 C, slow passives), ss_hot (1.14 V, 85 C, slow passives), ff_hot (1.26 V, 85 C, fast passives) and ff_cold_wcs (1.26 V, 0 C, slow passives). cmpoint selects the common modes: 0 is the centre (0.3 V and 0.8 V), and 1 to 4 the corners of the +-25 mV square (1 both low, 2 inputs low and weights high, 3 inputs high and weights low, 4 both high). The stability row holds with the datasheet's load alone, 2 pF to ground and 100 kOhm to the VREF pin.


| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| fullscale | at most 10 | 0.73878 % | tt | met |
| mac | at least 0.1, at most 0.3 | 0.11862 V | ff_hot | met |
| thd | at most -30 | -54.396 dB | ss_cold | met |
| thd_stretch | at most -40 | -54.396 dB | ss_cold | met (stretch) |
| bandwidth | at least 100 | 790.51 kHz | ss_hot | met |
| noise | at most 4 | 1.1486 nA rms | ff_cold_wcs | met |
| noise_stretch | at most 2 | 1.1486 nA rms | ff_cold_wcs | met (stretch) |
| offset | at most 60 | 24.408 nA | tt, sigma of 30 samples | met |
| power | at most 240 | 173.22 uW | tt | met |
| powerdown | at most 200 | 52.074 nA | ff_hot | met |
| wakeup | at most 20 | 2.3701 us | ff_hot | met |
| stability | at least 45 | 57.509 deg | ff_cold_wcs | met |
| model | at most 5 | 0.48925 % | ss_cold | met |
| op_quad_margin | at least 0 | 78.394 mV | ss_cold cmpoint=3 | met |
| op_overdrive_low | at least 0.07 | 0.070787 V | ss_hot cmpoint=2 | met |
| op_overdrive_high | at most 0.2 | 0.19893 V | ff_cold_wcs cmpoint=3 | met |
| op_follower | at least 3.5 | 4.2333 uA | ss_hot cmpoint=3 | met |
| op_follower_full_scale | at least 3.5 | 4.1807 uA | ss_cold cmpoint=3 | met |
| op_source_margin | at least 0 | 8.0984 mV | ff_hot cmpoint=3 | met |
| op_top_margin | at least 0 | -58.669 mV | ss_hot cmpoint=2 | missed |
| follower_loop | at least 45 | 54.498 deg | ss_cold cmpoint=2 | met |
| op_overdrive_peak_low | at least -0.04 | -0.025644 V | ss_hot cmpoint=2 | met |
| op_overdrive_peak_high | at most 0.31 | 0.29208 V | ff_cold_wcs cmpoint=3 | met |
| thd_common_mode | at most -30 | -51.239 dB | ss_cold cmpoint=2 | met |
| stability_common_mode | at least 45 | 55.234 deg | ff_cold_wcs cmpoint=2 | met |
| odd_input | at most 30 | 19.549 nA | tt, sigma of 30 samples | met |
| odd_weight | at most 30 | 12.287 nA | tt, sigma of 30 samples | met |
| mac_positive | at least 0.1, at most 0.3 | 0.10599 V | ff_hot cmpoint=2 | met |
| mac_negative | at least -0.3, at most -0.1 | -0.10535 V | ff_hot cmpoint=2 | met |
| offset_nominal | at least -20, at most 20 | -17.078 nA | ss_cold cmpoint=3 | met |
| offset_nominal_stretch | at least -10, at most 10 | -17.078 nA | ss_cold cmpoint=3 | missed (stretch) |
| model_offset | at least -20, at most 20 | 11.757 nA | ff_cold_wcs | met |
| powerdown_total | at most 160 | 126.65 nA | ff_hot cmpoint=4 | met |
| enable_vil | at least 0.3 | 0.37145 VDD | ff_hot | met |
| enable_vih | at most 0.7 | 0.52562 VDD | ff_hot | met |
| wakeup_excursion | at most 0.3 | 0.29041 V | ss_cold | met |
| wakeup_glitch | at most 0.15 | 0.12415 V | ff_hot | met |
| wakeup_ramp | at most 0.3 | 0.26724 V | ff_cold_wcs | met |

The run ends SIGNOFF OPEN on one row, op_top_margin, which is open in `signoff/pending`, shown out of reach in this follower topology by four recorded attempts (`signoff/attempts/`). All four planted faults are caught. `signoff/synapse_array.toml` ends SIGNOFF PASS. signoff prints each row of `signoff/mimquad.toml` as met "on the schematic", because the bias and the TIA in the same netlist have no layout; the array in those runs is the extraction of the GDS, as the run's netlist `build/signoff/mimquad/netlists/synapse_array.spice` shows. The per-corner tables and the wake-up plot of the [datasheet](doc/datasheet.rst) are from an earlier run and are brought up to date with the documents. The enable bench now starts its rising ramp from power-up rather than from the power-down operating point (after d955251), which moved VIL at ff_hot by less than 1e-5 VDD in `signoff sim`.

`make crossings` (ten crossings of process, supply, temperature and passives outside CI, extracted array, op on the schematic synapse) misses four rows at ff, 85 C, 1.14 V and the sf and fs crossings at 85 C, each with the inputs 25 mV low and the weights 25 mV high: the mac swing (0.080 V), the overdrive at zero input (0.036 V) and at the peaks (-0.059 V), and the follower's top-device margin (-105.6 mV). They are listed in `signoff/pending`, and the design notes give the run.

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

The subcircuit is `mimquad VDD VSS EN INP0 INN0 WP0 WN0 INP1 INN1 WP1 WN1 INP2 INN2 WP2 WN2 INP3 INN3 WP3 WN3 VREF OUT` in `spice/mimquad.spice`. In power-down both output devices of the TIA are off, a switch opens between RT and SUM and a clamp holds OUT at VREF. EN must stay low for 20 ns or more, or for 5 ns or less (design notes, "Minimum EN low time").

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

Five faults are planted, each as a patch that a signoff run applies to a copy: the quad's gates exchanged in the core schematic and the layout script alike (caught by the fullscale row), the output side of an NMOS mirror drawn 10 % wider than its diode side, again in the schematic and the layout script alike (caught by the model's offset row, 204 to 474 nA), the TIA's feedback switch held on in power-down (caught by the power-down total), the wake delay's ramp hold left out (caught by the wakeup_ramp row, a single 4 us supply ramp), and a Metal2 line 0.22 um beside the VDDS strap (caught by the rules row, and by the kit's DRC as M2.e).

There is no logic in this macro beyond the enable inverters, which are transistors inside the bias block, so there is no logic testbench and no OpenROAD flow.

The raw-file reader is the project's own (`mimquad/raw.py`, under 300 lines). The maintained reader on the package index that names ngspice is spicelib (1.6.4 in the listing that was read), a toolkit for running and editing simulations that carries a raw-file reader among its tools. It was weighed from that listing alone; it was not installed or tried here. The measurements must refuse a damaged or short record outright (an empty file, a file cut short of its header's point count, bytes left over, a vector that is asked for and absent), and a short reader that the tests exercise case by case is easier to hold to that than a general toolkit with its own policy on partial data. The own reader also keeps the run-time dependencies to numpy and scipy.
