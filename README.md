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

Every figure below is from the schematic (estimated wire loads, junction areas from the kit), made by `signoff run signoff/mimquad.toml`, the CI run, at the corners of the table. No layout is drawn yet, so no figure is extracted, and the model row has no figure yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold_high | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| Full scale of one synapse, worst of four quadrants (%) | at most 10 at tt | 3.9 | | | | | |
| Four synapses at full scale, \|OUT - VREF\| (V), + / - | 0.10 to 0.30 | 0.221 / 0.209 | 0.230 / 0.223 | 0.153 / 0.144 | 0.165 / 0.148 | 0.269 / 0.251 | 0.201 / 0.180 |
| THD of one synapse, 1 kHz, 80 mV, w = +100 mV (dB) | at most -30 | -48.9 | -45.0 | -47.5 | -51.3 | -50.7 | -51.3 |
| -3 dB bandwidth, input to OUT (kHz) | at least 100 | 1248 | 941 | 774 | 1340 | 1785 | 1104 |
| Output noise current of one synapse, 1 Hz to 20 kHz (nA rms) | at most 4 | 1.02 | 0.98 | 0.79 | 0.93 | 1.23 | 0.91 |
| Offset current of one synapse, sigma of 30 samples (nA) | at most 60 at tt | 30.9 | | | | | |
| Supply power, four synapses active (uW) | at most 240 at tt | 201 | | | | | |
| Power-down current from VDD (nA) | at most 200 at ff_hot | | | | 24.3 | | |
| Power-down current from VDD and VREF together (nA) | at most 200 at ff_hot | | | | 154 | | |
| Wake-up to 1 % (us) | at most 20 | 1.05 | 1.40 | 1.69 | 0.96 | 0.74 | 1.16 |
| Phase margin of the TIA loop, worst of three inputs (deg) | at least 45 | 101 | 96.5 | 99.6 | 97.5 | 83.9 | 95.9 |
| Model against transistors (%) | at most 5 | not built | | | | | |

The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, 0 C), ss_hot (1.14 V, 85 C), ff_hot (1.26 V, 85 C), ff_cold_high (1.26 V, 0 C) and ff_hot_wcs (1.26 V, 85 C with the slow passives). The slow corners take the slow passives and ff_hot and ff_cold_high the fast ones. Stretch rows: THD is under -40 dB and noise under 2 nA rms at every corner. The same run holds the operating point to its own rows at every corner: quad overdrive 0.11 to 0.14 V at zero input, every weight follower at 4.3 uA or more, and every quad device at least 99 mV above its saturation voltage at zero input and at the four full-scale quadrants. `make offset300` gave an offset sigma of 35.8 nA from 300 samples at tt (schematic). `make crossings` (schematic, eight crossings of process, supply, temperature and passives) holds the mac, wakeup, stability and operating-point rows at each of them: the smallest full-scale swing is 0.118 V (ss, 85 C, 1.14 V, fast passives) and the least drain margin 81 mV (fs, 0 C, 1.14 V).

Open items stand in `signoff/pending`: the model, the layout and its rules script, and the faults that come with them.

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

You need the sign-off command `signoff`, ngspice 45, the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2`, GNU make and Python 3.11 with venv. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and nothing on that list is signed off.

| Command | What it does |
|---|---|
| `make` | sets up `build/venv` (numpy, scipy and pytest from `requirements.txt`), runs every row bench at the typical corner with `signoff sim` and prints the results table |
| `make test` | what CI runs: `signoff run` on each configuration in `signoff/`, then pytest, then the open items of `signoff/pending` |

Outside CI, `make crossings` runs the short benches at the crossings of the supply, temperature and process ranges (`benches/crossings.toml`), and `make offset300` draws 300 mismatch samples of the offset row.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one block a file (lvshift, wfollow, core, subtractor, bias, tia) and the compositions synapse and mimquad, hand-written |
| `benches/` | one ngspice testbench a row, the block benches, and the crossings configuration |
| `mimquad/` | measurement code: raw-file reader, THD by FFT, noise integration, settling, and the post scripts of the benches |
| `signoff/` | `mimquad.toml` (kind models, every row on the schematic), `mimquad.limits.toml` (the locked limits, copied unchanged), `pending` |
| `tests/` | pytest; `tests/cases/` holds the generator of the test records, `tests/faults/` the planted faults |
| `doc/` | design review table and design notes |

The raw-file reader is the project's own (`mimquad/raw.py`, under 300 lines). The maintained reader on the package index that names ngspice is spicelib (1.6.4 in the listing that was read), a toolkit for running and editing simulations that carries a raw-file reader among its tools. It was weighed from that listing alone; it was not installed or tried here. The measurements must refuse a damaged or short record outright (an empty file, a file cut short of its header's point count, bytes left over, a vector that is asked for and absent), and a short reader that the tests exercise case by case is easier to hold to that than a general toolkit with its own policy on partial data. The own reader also keeps the run-time dependencies to numpy and scipy.
