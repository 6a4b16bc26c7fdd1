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

RESULTS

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

The raw-file reader is the project's own (`mimquad/raw.py`, under 300 lines). The package index has general readers of SPICE raw files, but the measurements must refuse a damaged or short record outright (an empty file, a file cut short of its header's point count, bytes left over), and a short reader that the tests exercise case by case is easier to hold to that than a general package with its own policy on partial data. It also keeps the run-time dependencies to numpy and scipy.
