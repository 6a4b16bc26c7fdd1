mimquad datasheet
=================

mimquad is a hard analog macro on IHP SG13G2 that computes a four-term weighted sum for a wearable ECG and motion classifier. It holds four synapses and one summing transimpedance amplifier (TIA). Each synapse multiplies a differential input x by a differential weight w in a gate-and-source-driven quad of four NMOS transistors and delivers the product as a current. The TIA adds the four currents on its summing node and turns the sum into a voltage around the reference that you supply::

    OUT - VREF = RT (I0 + I1 + I2 + I3),   Ik = G xk wk

G is near 100 uA/V^2 and RT near 48 kOhm at the typical corner, so one synapse at x = w = +100 mV gives about 1 uA and four synapses at full scale move OUT by about 0.19 V. A positive product raises OUT. The macro uses sg13_lv devices only and has no trim.

Connecting the macro
--------------------

Drive each input pair (INPk, INNk) around 0.3 V and each weight pair (WPk, WNk) around 0.8 V. The characterised source impedance is 1 kOhm on every input and weight pin. VREF must sit at half the supply and is characterised through 10 kOhm. In operation it feeds only a gate of the amplifier, and in power-down it holds OUT through your load and carries the current given under power-down below. OUT must be loaded with 2 pF to ground and 100 kOhm to the VREF pin itself. The TIA's phase margin at ff_cold_wcs relies on that resistor: with a capacitive load alone, or with the resistor returned to the reference ahead of VREF's 10 kOhm, it falls below 45 degrees.

EN high turns the row on. With EN low, the bias turns every current off, both output devices of the TIA are off and a switch opens between RT and the summing node, so OUT rests at VREF through your load. The leakage of the output stage then pulls OUT as far as 13 mV below VREF through 100 kOhm (ff_hot). Hold the inputs and weights at their common modes or leave them driven while the row sleeps. After EN rises, OUT first dips 0.18 to 0.41 V below VREF, 0.4 to 0.8 us after the edge, while the mirrors of the synapses charge, and then settles within 1 % of its final value 0.8 to 1.9 us after the edge (wake-up in the tables below, and the wake-up curve). Start an inference only after that, and do not let the next stage act on OUT during the dip.

An unused synapse must have its weight pins at the same voltage (w = 0). Its offset current still reaches the summing node.

Ports
-----

===================  =========  ========================================  ==========================================
Port                 Direction  Range                                     Function
===================  =========  ========================================  ==========================================
VDD, VSS             supply     1.14 to 1.26 V                            one supply for the row and the TIA
EN                   input      CMOS levels, 1 ns edge                    high: active, low: power-down
INP0..3, INN0..3     input      0.3 V common mode, +-100 mV differential  synapse inputs x
WP0..3, WN0..3       input      0.8 V common mode, +-100 mV differential  stored weights w
VREF                 input      VDD / 2                                   reference of the TIA
OUT                  output     VREF +-0.3 V                              weighted sum
===================  =========  ========================================  ==========================================

The subcircuit is ``mimquad VDD VSS EN INP0 INN0 WP0 WN0 INP1 INN1 WP1 WN1 INP2 INN2 WP2 WN2 INP3 INN3 WP3 WN3 VREF OUT`` in ``spice/mimquad.spice``.

Operating conditions
--------------------

================================  ======================================================
Condition                         Range
================================  ======================================================
Supply VDD                        1.14 to 1.26 V
Junction temperature              0 to 85 C
Input and weight, differential    -100 to +100 mV
Source impedance of each pin      1 kOhm (characterised)
Source impedance of VREF          10 kOhm (characterised)
Load on OUT                       2 pF to ground and 100 kOhm to the VREF pin (required)
================================  ======================================================

Electrical characteristics
--------------------------

Every figure below comes from one run of ``signoff run signoff/mimquad.toml``, the continuous-integration run, except the area, which comes from ``signoff run signoff/synapse_array.toml``. In that run the synapse array is the extraction of its layout (wiring capacitance only), and the bias and the TIA are simulated from their schematics, so the source column says "extracted" wherever the array is the extraction. "Model" marks a parameter fitted by the model bench to the extracted array at that corner. The corners are:

============  =======  ========  ===========  ================
Corner        Process  VDD (V)   Temp. (C)    Resistors, caps
============  =======  ========  ===========  ================
tt            tt       1.20      27           typical
ss_cold       ss       1.14      0            wcs
ss_hot        ss       1.14      85           wcs
ff_hot        ff       1.26      85           bcs
ff_cold_wcs   ff       1.26      0            wcs
============  =======  ========  ===========  ================

.. note::

   The tables below are from the run before the synapse was settled, with RT at 53 kOhm and the
   corners ff_cold_high and ff_hot_wcs in place of ff_cold_wcs. The worst-corner figures of the
   settled row are in the README and the design notes, under "Settled synapse: worst-corner figures".

.. include:: characteristics.rst

The limits that these figures are held to are those of the specification: THD at most -30 dB, bandwidth at least 100 kHz, noise at most 4 nA rms, offset sigma at most 60 nA, supply power at most 240 uW, power-down current at most 200 nA at ff_hot, wake-up at most 20 us and the model within 5 % of the transistors. The mismatch figure is a fixed-seed run of 30 samples. ``make offset300`` draws 300 samples at tt (30.3 nA, extracted).

Curves
------

.. figure:: transfer.png

   Output current of synapse 0 against its input for five weights at tt, from the extracted array (solid, ``signoff sim benches/records.toml transfer --corner tt``) and from the model with its tt parameters from the sign-off run (dashed). The lower panel gives the model's error. Generated by ``doc/plots.py``.

.. figure:: thd.png

   THD of one synapse against input amplitude at w = +100 mV from the model at every corner, with the transistors' THD at 80 mV as markers (extracted), both from ``signoff run signoff/mimquad.toml``. Generated by ``doc/plots.py``.

.. figure:: noise.png

   Output noise current density of one synapse at zero input and weight at every corner, from ``.noise`` on the extracted array (solid), with the model's Sw + Sf/f (dashed), both from ``signoff run signoff/mimquad.toml``. Generated by ``doc/plots.py``.

.. figure:: wakeup.png

   OUT - VREF after the enable edge with four synapses at full scale, at ss_cold, ss_hot and ff_hot, from the extracted array in ``signoff run signoff/mimquad.toml``. The lower panel gives the deviation from the final value with the 1 % band. Generated by ``doc/plots.py``.

.. figure:: synapse_array.png

   The drawn array of four synapses, 224 um by 58.9 um, from ``build/layout/synapse_array.gds``. Generated by ``layout/plot.py``.

The model
---------

``mimquad/model.py`` describes one synapse as

    I = G x w (1 + a2 x + a3 x^2 + b2 w + b3 w^2) + Ioff

with an output noise current density Sw + Sf / f, and the row as RT times the sum of four such currents. The model bench (``python -m mimquad.modelbench``, run by signoff at every corner) fits G, a2, a3, b2 and b3 to DC runs of synapse 0 on a grid of x and w up to 60 mV, takes Ioff from the run at zero input, and fits Sw and Sf to ``.noise`` at zero input between 1 Hz and 20 kHz. Every run has the real bias and TIA around the extracted array. It then predicts the current at +-100 mV in the four quadrants and compares it with the same four points on the transistors. The parameters per corner are in the table above. Because the quad is symmetric, a2 and b2 come out near zero, so the model's distortion is of third order.

Use the model for system studies such as long THD records and weighted sums over many feature vectors. ``make records`` runs both, and the design notes (section Model) give its results. Near full scale the model reads THD about 1 dB lower than the transistors, because its cubic is fitted out to 60 mV only. It takes SUM to sit at VREF, while the transistors' SUM sits about 0.5 mV lower and moves against OUT by 0.5 % of its swing, so the model's row output differs from the transistors by up to 0.4 % of the full-scale sum (eight feature vectors at tt). The model is not a substitute for the transistors at a new operating point, because the fit covers only the characterised common modes, loads and corners.
