Design notes
============

Each entry is a failure met while the circuit and its benches were built, with
its cause and the fix. Figures are from the schematic. A figure with no run
named came from ``signoff sim signoff/mimquad.toml BENCH --corner CORNER`` on
the block or row bench that the entry names.

Synapse
-------

Full scale 24 % high with the planned quad
   With the quad at W/L 0.8 (8 um by 10 um) the synapse bench gave
   +1.25 uA and -1.22 uA at full scale at tt (synapse_block). The followers
   are stronger than the planned r near 1, so r / (1 + r) is larger and G
   came to 125 uA/V^2. The quad was narrowed to 5.4 um (W/L 0.54), which gives
   +1.04 uA and -0.98 uA on the same bench. The quad then carries 1.7 uA a
   device, the followers 8.8 uA and OP and ON sit near 0.72 V.

Bias
----

Three diodes in series spread the bias by -70 % to +130 %
   A stack of the PB diode, a middle NMOS diode and the NB diode across VDDS
   left about 0.25 V of overdrive to share, so the unit current fell 70 % at
   ss_cold and rose 130 % at ff_hot (bias_block). One branch now sets the
   current, two PB fingers over two long NMOS devices in series at 0.35 V of
   overdrive, and NB and NBT are copies of PB into one-finger diodes. The
   spread is -41 % (ss_hot) to +37 % (ff_hot).

PB pull-up into the divider
   Pulling PB to VDD in power-down would drive current through a plain
   diode-connected PMOS into the divider and forward-bias its drain into an
   n-well on the collapsed VDDS. A PMOS switch on ENB now opens the diode's
   gate-drain link in power-down, so the pull-up faces an off PMOS.

PB overshoot at wake-up
   PB rose 0.26 V above VDD at ss_cold as VDDS ramped, lifted by about 14
   PMOS fingers whose n-wells are on VDDS. The pull-up was widened from
   0.5 um / 0.5 um to 2 um / 0.13 um, which keeps the overshoot at 80 mV.

Synapse header drop
   At the planned W/L 80 the VDDS header dropped 29 mV at 145 uA at ss_cold.
   W/L 120 at L = 0.5 um drops 19.6 mV, and leaks 14 nA at ff_hot, 2 nA over
   its share of the power-down budget.

TIA
---

Phase margin 33 degrees
   The first compensation (a 20 kOhm nulling resistor and a 0.38 pF Miller
   capacitor) gave 33 degrees (tia_loop). A 100 kOhm resistor, which places
   the left-half-plane zero on the output pole, and 1.2 pF bring it to 68
   degrees or more.

Noise from the PMOS load
   With the load mirror at L = 2 um the TIA alone gave 0.45 nA rms, mostly
   PMOS flicker noise (tia_block). At L = 4 um it gives 0.26 to 0.36 nA.

Output offset after resizing
   A resized mirror left the first-stage output 1 to 3 mV away from the
   mirror node, which showed as output offset. The mirror and the output
   PMOS were rebalanced to 6 um each.

Linearity at ss_hot
   The output PMOS entered triode at 0.21 V across it, so linearity over
   VREF +-0.3 V was 1 % at ss_hot. Widening it from 4 to 6 um gives 0.22 %.

Output sink starved at low NBT
   With 30 % less NBT current and +4 uA in, five sink fingers gave 33 to 45
   degrees. Six fingers give 54 degrees or more.

Phase margin 36 degrees at ff, 0 C, 1.26 V
   In the row, with the real bias and the synapses' 0.37 pF on SUM in place
   of the 1.5 pF of the block bench, the stability bench read 36 to 49
   degrees at ff, 0 C, 1.26 V and 40 to 52 degrees at ff, 85 C, 1.26 V with
   the slow passives (``make crossings``). The nulling resistor (104 kOhm)
   sat far above the pole-cancelling value, so the zero lay well below
   crossover and crossover grew with the square of the bias current, which
   is 64 % up at ff, 0 C, 1.26 V. RZ is now 81 kOhm, the tail one NBT finger
   and the output sink seven, with the output PMOS widened to carry it. The
   margin is 84 degrees or more at every corner and crossing. Both crossings
   are kept as corners of the CI run (ff_cold_high and ff_hot_wcs). A
   classic RZ of 10 to 31 kOhm was tried first and moved crossover into the
   lag of RT and CF against SUM, so it was dropped.

Output stage starved at ss, 1.14 V
   With six sink fingers the output sink carried 8.4 uA at ss, 1.14 V
   against 7.1 uA of peak load at negative full scale, which left the output
   PMOS 1.2 uA and collapsed the margin there. Seven fingers fix it, paid
   for with one tail finger.

Loop read across SUM
   Opened at SUM, the return ratio starts near -180 degrees, because VREF's
   10 kOhm and the 100 kOhm load close a second, positive loop through the
   OTA's non-inverting input. The row's stability bench opens the loop at
   the amplifier's output, which every loop passes, and reads the margin
   from 0 degrees. The block bench tia_loop now opens the loop there too.

Row
---

VREF current in power-down
   With the feedback switch held on (the planted fault
   feedback_switch_held_on), the powerdown bench at ff_hot reads 635 nA
   from VREF against 25 nA from VDD, so the VDD row alone passes. The
   collapsed VDDS lets each subtractor's output PMOS conduct backwards from
   SUM, which RT holds at VREF. The switch on the enable between RT and SUM
   cuts this path. With it the bench reads 130 nA from VREF and 24 nA from
   VDD (``signoff run``). Of the VREF current, the off output sink leaks
   about 77 nA from OUT, the switch's NMOS 33 nA and the output PMOS,
   conducting backwards, 14 nA. A sink of smaller W/L on a gate bias of the
   TIA's own was tried and leaked more (172 nA), because it mirrors the off
   current of an NBT finger.

Largest full-scale swing
   With RT at 56 kOhm the mac bench read 0.284 V at ff, 0 C, 1.26 V, over
   the 0.27 V that leaves 10 % of the specification's 0.30 V. RT was cut to
   53 kOhm, which gives 0.269 V there and 0.118 V at the smallest crossing
   (ss, 85 C, 1.14 V with the fast passives).

Benches
-------

Bench mechanics
   ngspice's control language reads ``$k.name`` as one variable, so the
   operating-point bench writes ``{$k}``. A deck's ``{vdd}`` is not
   substituted inside ``.control``, so the power bench multiplies by
   v(vdd). ``.noise`` refuses an input source with no AC value. Its
   decade grid stops at 19952.6 Hz on a sweep to 20 kHz, which the noise
   measurement rightly refuses, so the sweep runs to 100 kHz and the
   integral is clipped to 20 kHz. Two copies of tia_ota and tia_feedback
   (one from the configuration, one from the deck's include) drew
   redefinition warnings, so the two are listed as cells.
