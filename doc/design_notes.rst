Design notes
============

Each entry is a failure met while the circuit, its layout and its benches were
built, with its cause and the fix. Figures before the layout section are from
the schematic, and figures after it say whether they are extracted. A figure
with no run named came from ``signoff sim signoff/mimquad.toml BENCH --corner
CORNER`` on the block or row bench that the entry names.

Synapse
-------

Full scale 24 % high with the planned quad
   With the quad at W/L 0.8 (8 um by 10 um) the synapse bench gave
   +1.25 uA and -1.22 uA at full scale at tt (synapse_block). The followers
   are stronger than the planned r near 1, so r / (1 + r) is larger and G
   came to 125 uA/V^2. The quad was narrowed to 5.4 um (W/L 0.54), which gives
   +1.04 uA and -0.98 uA on the same bench. The quad then carries 1.7 uA a
   device, the followers 8.8 uA and OP and ON sit near 0.72 V.

Systematic offset of +17 to +50 nA
   With no mismatch the offset bench read +32 nA at tt, +17 nA at ss_cold,
   +22 nA at ss_hot, +46 nA at ff_hot and +51 nA at ff_cold_high. A run that
   printed each mirror's error showed that NM, the NMOS mirror's diode, sat
   85 mV (tt) to 160 mV (ff_hot) below IOUT. The ON copy then saw a larger
   VSD than the OP copy, and the NMOS output a larger VDS than its diode,
   and both errors pull from SUM. The NMOS mirror alone gave 24 nA of the
   32 nA at tt, because in a stack of two equal devices the bottom one sits
   in triode and follows its drain. A longer PMOS mirror (L = 9 um) was
   tried and changed the offset by 3 nA only. A narrower NMOS mirror
   (3 um, then 2 um) moved NM to IOUT at one corner and left a spread of
   -27 to +26 nA. The mirror is now a 6 um / 10 um device over two
   3 um / 10 um devices in series on each side. The narrow pair puts NM
   within 60 mV of IOUT at every corner, and the wide top device holds the
   pair's drains together. The offset bench without mismatch reads -9.2 to
   +7.3 nA over the six CI corners on the synapse bench fixture, and the
   30-sample sigma fell from 30.9 to 27.2 nA. OP and ON do not move, so the
   quad drain margin stays at 99 mV (ss_cold) and 81 mV (fs_cold, ``make
   crossings``).

Weight offset at zero weight
   With the weight followers at 1.4 um by 1 um, their threshold mismatch
   (about 5 mV sigma) passes G x dw at zero weight, so the current at
   x = +-100 mV and w = 0 had an odd part of 49.6 nA sigma over 30
   samples on the extracted array at tt, against 24.2 nA for the offset
   row. The odd bench now prints that part and the one at x = 0, w =
   +-100 mV, and two rows hold each at 30 nA sigma. A follower grown at
   the same W/L (5.6 um by 4 um) lowered the quad's overdrive by 50 mV,
   to 0.029 V at ss, 85 C with the weights 25 mV high (op bench), because
   the long device's threshold is lower. Longer followers also widened
   the overdrive's spread over the corners by 20 to 40 mV. Each follower
   is now a stack of four 3.96 um / 1 um devices in series, 16 um^2 of
   gate at the short device's W/L, which gives 20.2 and 10.5 nA sigma
   (``signoff sim signoff/mimquad.toml odd --corner tt --schematic
   --samples 30``).

Follower starved at full scale and off the nominal common modes
   The sinks were fixed, so the quad's extra current at full scale and at
   a higher input or lower weight common mode came out of the follower.
   At ss_cold the follower carried 2.84 uA at full scale, and 1.74 uA
   with the inputs at 0.325 V and the weights at 0.775 V, against the
   3.5 uA floor (op bench, schematic synapse). The follower's loss is
   2 G Vov dV / gx whatever the follower's size, for a shift dV of the
   quad's gate drive at a given G, so only more sink current or a
   smaller overdrive could help, and the overdrive's window of 0.07 to
   0.20 V over the common-mode square left no room for the latter. Four
   tries, each with the op bench over the five CI corners and the nine
   points of the square:

   1. Sinks of eight fingers in place of six: 2.54 uA at worst, the
      overdrive up to 0.204 V at ff_hot and 38 uW more at tt.
   2. Larger followers with larger sinks (twelve combinations of W, L
      and finger count): at best 3.79 uA (4.4 um / 4 um, eight fingers),
      with the overdrive at 0.083 to 0.204 V. Every combination that
      raised the floor pushed the overdrive out of its window.
   3. Copies of the OP and ON diodes injecting half the quad's
      common-mode current into SP and SN: 0.89 uA, because the
      follower's current then no longer damps the quad's.
   4. Flipped voltage followers: the follower's current is fixed by its
      PMOS source and an NMOS shunt takes the quad's current by local
      feedback. The floor holds at 4.18 uA, the row draws 170 uW at tt
      against 197 uW, and the quad (now 3.32 um / 10 um) gives G within
      1 % of 100 uA/V^2. The overdrive then follows the two common modes
      one to one and spans 0.071 to 0.199 V, inside its window by 1 mV
      at either end. The loop has a row of its own on the follower_loop
      bench (57 degrees at worst, schematic synapse).

   The fourth is taken. The stack's top device runs up to 57 mV short
   of its saturation voltage at ss, 85 C with the weights 25 mV high,
   where the stack as a whole keeps 0.27 V (``follower_margin_mv`` of the
   op bench); the follower's current and the overdrive rows hold there.

Quad drawn in narrow fingers
   The layout script drew each quad device as two 1.66 um / 10 um fingers
   while ``spice/core.spice`` wrote one 3.32 um finger, which LVS matches
   because it compares total width. Written as drawn, the narrow fingers
   lowered G by 2.3 % (full-scale error 3.10 % against 0.79 % at tt) and
   raised the quad's threshold, so the least overdrive at zero input fell
   from 0.0708 to 0.0599 V at ss, 85 C with the inputs 25 mV low and the
   weights 25 mV high, under the 0.07 V of its row (op bench, schematic
   synapse). The overdrive then spanned 134 mV over the corners and the
   common-mode square, wider than the 130 mV window. The quad is now drawn
   as one 3.32 um / 10 um finger a device in a two-by-two common-centroid
   grid (OP devices M1 and M3 on one diagonal), DRC and LVS clean, and the
   schematic says exactly that. The overdrive spans 0.0708 to 0.1989 V
   again, and the full-scale error is 0.75 % at tt (``signoff sim
   signoff/mimquad.toml fullscale --corner tt``). A test reads every
   device's finger width, length and count from the layout script and
   compares them with ``spice/``.

Follower stack's top device out of saturation
   The op bench prints the saturation margin of each weight follower's
   PMOS source (XMB) and of its stack's top device (XMF1) over the five
   corners, five common-mode points and the four full-scale quadrants.
   XMF1 runs 58.6 mV short at ss, 85 C with the inputs 25 mV low and the
   weights 25 mV high, at the quadrant where the weight pin sits 50 mV
   higher still. XMB keeps 7.0 mV at ff, 85 C with the inputs high and the
   weights low. The shunt's gate A must lie between the weight less the
   stack's threshold and VDDS less XMB's saturation voltage, and it sits at
   the shunt's VGS, which follows the shunt current: the PB copies spread
   that current 2.7 to 1 over the corners, the shunt is in triode at
   ff, 85 C (VDS near 0.26 V), and the quad draws less from a follower
   node exactly when its weight rises. At the two worst points the margins
   add up to -52 mV, so a shunt size can only move the shortfall from one
   device to the other. Four tries, each with the op bench at the five
   CI corners over the five common-mode points (the first two and the
   fourth with the quad still in two narrow fingers):

   1. Shunt 1.5 um / 10 um: XMF1 +59 mV at worst, XMB -110 mV (ff, 85 C).
   2. Shunt 5 um / 10 um: XMF1 -157 mV, XMB +378 mV.
   3. PB copies at half the current density (L halved on the PB diode,
      its copies and the NBT copy, the divider trimmed to keep the
      currents): XMF1 -51.7 mV, XMB +15.8 mV, and the greatest overdrive
      at zero input rose to 0.2038 V, out of its window.
   4. The divider's NMOS stack replaced by an rppd (a flatter bias):
      the follower current spread fell to 5.6 to 10 uA, but the overdrive
      spread to 0.047 to 0.215 V, because the PB current no longer offsets
      the PMOS threshold, and XMF1 and XMB read -48 and -53 mV.

   None is taken. The row on XMF1 stays unmet at -58.6 mV with the shunt at
   2.5 um / 10 um, and is listed as out of reach in this topology. Holding
   both devices in saturation over the weight's range needs a level shift
   between the follower's drain and the shunt's gate, which is a change of
   the follower's architecture. The THD, full-scale and mac rows hold at
   the same points.

Offset moved with the common modes
   With the NMOS mirror's top devices at 6 um / 10 um, the quad's
   common-mode current moved NM by 150 mV over the common-mode square,
   and the nominal offset by 35 nA, to -23.6 nA at ss_cold and -23.0 and
   +22.2 nA at ff_cold_high (offset_nominal bench with the square). Both
   PMOS copies then see different drain voltages, and the top devices
   cascode the bottom pair poorly at W/L 0.6. At 20 um / 2 um (W/L 10)
   the subtractor's output conductance fell from 0.23 to 0.12 uA/V, and
   the bottom pair narrowed from 3 um to 2.7 um to centre the offset:
   -17.0 to +13.4 nA over the square at the five CI corners, schematic.
   The offset's sensitivity to VREF fell from 0.23 to 0.11 nA/mV at tt.

Weight pins leak more in power-down
   The followers' stacks carry 11 times the gate area of the old
   followers. With the enable low the follower's source and drain
   collapse with VDDS while the weight stays at 0.8 V, so each weight pin
   draws up to 5.3 nA at ff_hot, against 0.57 nA before, and the
   power-down total rose from 163 to 187 nA (powerdown bench, schematic).
   It stays under the 200 nA of its row. Active, the gate sees about
   0.5 V and leaks far less.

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

PB held at VDD delayed the wake-up
   With PB pulled to VDD in power-down it took 0.15 us after the enable
   edge to fall to its level at ss_cold once the followers' 56 source
   fingers hung on it. Meanwhile the quads drew from follower nodes still
   at 0 V, and after a 2 us sleep OUT rose 0.44 V above VREF (excursion
   bench, schematic). PB now rests at VSS through a small NMOS on ENB, so
   every copy of it comes up fully on with VDDS and charges its node at
   once, and the followers' sources have 1.5 um / 1.5 um fingers, half the
   gate of 2 um / 2 um. The pull-up and its overshoot entries above
   describe the earlier arrangement.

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

Output stage on at wake-up
   In the first 50 ns after the enable edge OUT rose to VREF + 0.47 V at
   tt and VREF + 0.53 V at ff_hot (wakeup, with the new excursion figure).
   With the enable low the first stage's output X rests near 0.16 V. VDDT
   comes up with ENB, 40 ns before NBT biases the tail, so the output PMOS
   was fully on and OUT followed VDDT. A PMOS of 0.5 um / 0.13 um on ENBUF
   now holds X at VDDT until the enable is high, so the output stage stays
   off until the first stage takes over. The largest excursion fell to
   0.28 V at tt and 0.22 to 0.40 V over the six CI corners. Phase margin,
   settling and power-down current moved by less than 1 %.

Undershoot while NM charges
   What is left of the excursion is a dip below VREF about 0.5 us after the
   edge (VREF - 0.28 V at tt, VREF - 0.40 V at ff_cold_high). NM starts
   from 0 V, and the ON copy charges the NMOS mirror's gates (about 2 pF) at
   its bias current for 0.3 to 0.4 us. Until NM reaches its level the OP
   copies push their current into SUM with no pull to balance it, and the
   output sink cannot absorb 14 uA. The larger NMOS mirror of the offset
   repair deepened the dip by 40 to 100 mV. A shorter top device
   (1.2 um / 2 um) lowered it by 50 mV only and moved the nominal offset
   to -26 nA at ss_cold, so it was not taken. The wake window below
   mends the dip.

OUT followed the next stage in power-down and dipped at wake-up
   With the output stage off in power-down, OUT rested wherever the next
   stage pulled it (0.7 mV with 2 pF and no resistor at ff_hot), and after
   the edge it dipped to VREF - 0.51 V with the sum negative at
   ff_cold_high and to VREF - 0.78 V from the capacitive rest; the wakeup
   bench ran one sign into the resistive load only. A transmission gate on
   ENB and ENBUF now holds OUT at VREF in power-down (about 6 kOhm against
   120 nA of output-stage leakage at ff_hot). From the enable edge until an
   RC delay in the bias block trips (0.7 to 1.05 us), a second gate
   bypasses RT and an extra NBT-biased sink helps the output stage, so
   the amplifier holds OUT near VREF as a follower while the synapses'
   mirrors charge. The excursion bench runs both signs, with and without
   the 100 kOhm, from power-up and after a 2 us sleep, and its row holds
   OUT within VREF +- 0.3 V.
   Four tries failed on the way. A delay taken from a copy of PB spread
   2.8 to 1 between ss, 85 C and ff, 0 C, against 2 to 1 for the mirrors'
   charging, so the delay is an RC. The output stage alone could not
   absorb the 14 uA of surplus at ss_cold, hence the extra sink. A bypass
   of 1 um / 2 um left OUT 0.1 V low at ss_hot, so it is 4 um / 8 um.
   Holding the output stage off until NBT was up kept the first wake
   within 0.12 V but made the second one dip to VREF - 0.29 V at ss_cold,
   because the Miller capacitor charged during the hold, so that was
   dropped. The first version of the window logic, run from VDD, drew
   187 nA in power-down; it runs from VDDS now.

Output sink short at ss, 0 C
   With RT cut to 48 kOhm and the inputs 25 mV high, four synapses at
   negative full scale at ss, 0 C, 1.14 V ask the output stage to sink
   about 8.4 uA (5.5 uA through RT and 2.6 uA into the 100 kOhm load).
   The seven-finger sink carried little more, so the output PMOS was
   nearly off, and the mac bench's operating point there fell back to a
   transient and failed (mac and thd logs at ss_cold showed gmin and source
   stepping failures; with RT at 53 kOhm the same point read -0.212 V
   against +0.273 V, which is clipping). The node that the solver could
   not place was OUT with the first-stage output X. The sink now has nine
   NBT fingers, and every operating point of the mac, thd and stability
   benches converges without the transient fallback. The sink's extra
   leakage from OUT in power-down raised the power-down total from 186 to
   212 nA at ff_hot, over its 200 nA row (mended by the switch under the
   sink, "Sink leakage in power-down" below). Three
   tries failed on the way (``signoff sim`` of mac, powerdown and stability
   at the corners named):

   1. Eight fingers: 199 nA in power-down, and the mac bench at ss_cold
      with the inputs high and the weights low still failed its operating
      point.
   2. Nine fingers over an NMOS switch on ENBUF (5 um / 0.5 um), so that
      the off sink leaks as a stack: 121 nA in power-down, but the mac
      bench at ss_cold found wrong operating points (0.182 V for 0.243 V)
      and needed source stepping.
   3. Seven fingers with the NBT line at 1.5 times its current: the sink
      was strong enough, but the TIA's phase margin fell to 30 degrees at
      ff, 0 C, 1.26 V with the slow passives.

   A version of the mac bench that walked the sources to full scale in
   steps was tried and dropped, because ngspice began every step with gmin
   stepping again and the figures did not move. One operating point still
   needs source stepping after gmin stepping fails: the negative full scale
   at ss_cold with the inputs 25 mV low and the weights 25 mV high (mac
   bench), which then converges to the expected -0.2156 V in ``signoff sim
   signoff/mimquad.toml mac --corner ss_cold``. In the clean-clone CI run
   of the final commit the positive full scale at the same point failed
   source stepping too and fell back to a transient operating point, which
   gave 0.21628 V, the value that stepping gives in the other runs. No
   other bench of that run fell back. The power-up start named under
   "Operating points need stepping" is the mend, and it is not taken yet.

Operating points need stepping
   Every operating point of every bench starts with gmin stepping, because
   Newton's method from 0 V overshoots in the kit's compiled PSP and r3_cmc
   models, which limit no step; one PMOS diode fed by 2 uA already fails at
   ss_cold alone. At ss_cold the gmin steps also hold the delay node DLY of
   the wake window near 0 V (its only DC path is the 744 kOhm delay
   resistor), so WAKE rises, the RT bypass and the extra sink turn on, and
   the gmin-loaded row folds: OUT jumps 0.35 V between 4.76 and 4.74 uS of
   gmin, where dynamic gmin stepping stalls. Options (itl2, gminsteps,
   gminfactor, gshunt) and a shorter delay resistor only moved the failures
   between runs. The "vmax" warnings of the rppd model mark Newton iterates
   above the model's default of 9.9e9 V, not a real voltage. Before the
   output sink grew, the mac figure at ss_cold with the inputs high and the
   weights low (-0.212 V) came from the transient fallback. A start from a
   power-up transient (enable low from 0 V, then the edge, as the wakeup
   bench runs) clears the thd and mac logs at every corner and common-mode
   point in scratch copies and gives the same figures to five digits, but
   it lengthens both benches and was not taken here. The op, bandwidth and
   stability benches need an operating point for their analyses, and no
   start was found for them in ngspice.
   The row has one operating point. ``benches/supply_sweep.sp`` (``signoff
   sim benches/records.toml supply_sweep --corner ss_cold,ff_hot``, outside
   CI) sweeps VDD up from 0 V and down again and compares 32 main nodes
   with a fresh operating point at the full supply. The end of the sweep
   agrees with the operating point to 2e-6 mV at ss_cold and 1.5e-5 mV at
   ff_hot, and the two sweeps agree within 0.0025 mV above half the
   supply. Below it they differ by up to 35 mV at 0.2 V of supply at
   ss_cold, where every device is in subthreshold; the start of that
   sweep at VDD = 0 needed the transient fallback. A power-up transient
   and the operating point at ff_hot, run in a scratch copy before the
   output sink grew,
   with every synapse at full scale agree on 19 nodes to 1 uV.
   The fold of the wake window under gmin stepping was later removed by
   the delay that rests at VSS (below, "Wake window held open by the
   solver"). In the clean-clone run of 781004f no bench fell back to a
   transient operating point, but nine operating points still needed
   source stepping after dynamic and true gmin stepping failed: the odd
   bench at four mismatch samples and the offset bench at one, all at tt,
   and at tt with the inputs low and the weights high (cmpoint 2) the op,
   follower_loop and stability benches, with stability at cmpoint 4 too.
   The op and follower_loop benches hold the schematic synapse alone, so
   the wake window is not their cause; what the solver cannot place there
   was not found.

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

Largest full-scale swing with slow passives
   With flipped followers G follows the quad's K' fully, so it is highest
   at ff, 0 C, where RT (53 kOhm) with the slow passives gave a swing of
   0.298 V over the common-mode square on the extracted array, 2 mV from
   the specification's 0.30 V. RT is now 48 kOhm (l = 95 um), and
   ff, 0 C, 1.26 V with the slow passives is a CI corner (ff_cold_wcs).
   In the clean-clone CI run the mac rows read 0.2766 V there at worst
   (inputs 25 mV high, weights 25 mV low) and 0.1055 V at the least
   (ff, 85 C, inputs 25 mV low and weights 25 mV high), extracted. A first
   cut to 49 kOhm (l = 97 um) read 0.2817 V at ff_cold_wcs.

Settled synapse: worst-corner figures
   The clean-clone run of ``.ci/run`` after the synapse was settled (quad
   as drawn, RT at 48 kOhm, nine output sink fingers, five corners and five
   common-mode points) gave these worst-corner figures, the array extracted
   and the op and follower_loop rows on the schematic synapse. They are the
   baseline for later changes.

   ======================  ===========================  =============  =======================  ================
   Row                     Limit                        Worst          Where                    Status
   ======================  ===========================  =============  =======================  ================
   fullscale               at most 10                   0.73789 %      tt                       met
   mac                     at least 0.1, at most 0.3    0.1187 V       ff_hot                   met
   thd                     at most -30                  -54.395 dB     ss_cold                  met
   thd_stretch             at most -40                  -54.395 dB     ss_cold                  met (stretch)
   bandwidth               at least 100                 790.84 kHz     ss_hot                   met
   noise                   at most 4                    1.1486 nA rms  ff_cold_wcs              met
   noise_stretch           at most 2                    1.1486 nA rms  ff_cold_wcs              met (stretch)
   offset                  at most 60                   32.124 nA      tt, sigma of 30 samples  met
   power                   at most 240                  173.5 uW       tt                       met
   powerdown               at most 200                  23.564 nA      ff_hot                   met
   wakeup                  at most 20                   1.8137 us      ss_hot                   met
   stability               at least 45                  57.274 deg     ff_cold_wcs              met
   model                   at most 5                    0.48934 %      ss_cold                  met
   op_quad_margin          at least 0                   78.394 mV      ss_cold cmpoint=3        met
   op_overdrive_low        at least 0.07                0.070803 V     ss_hot cmpoint=2         met
   op_overdrive_high       at most 0.2                  0.19893 V      ff_cold_wcs cmpoint=3    met
   op_follower             at least 3.5                 4.2337 uA      ss_hot cmpoint=3         met
   op_follower_full_scale  at least 3.5                 4.1807 uA      ss_cold cmpoint=3        met
   op_source_margin        at least 0                   6.9672 mV      ff_hot cmpoint=3         met
   op_top_margin           at least 0                   -58.643 mV     ss_hot cmpoint=2         missed
   follower_loop           at least 45                  54.498 deg     ss_cold cmpoint=2        met
   op_overdrive_peak_low   at least -0.04               -0.02563 V     ss_hot cmpoint=2         met
   op_overdrive_peak_high  at most 0.31                 0.29208 V      ff_cold_wcs cmpoint=3    met
   thd_common_mode         at most -30                  -51.239 dB     ss_cold cmpoint=2        met
   stability_common_mode   at least 45                  55.002 deg     ff_cold_wcs cmpoint=2    met
   odd_input               at most 30                   20.236 nA      tt, sigma of 30 samples  met
   odd_weight              at most 30                   18.239 nA      tt, sigma of 30 samples  met
   mac_positive            at least 0.1, at most 0.3    0.10603 V      ff_hot cmpoint=2         met
   mac_negative            at least -0.3, at most -0.1  -0.10548 V     ff_hot cmpoint=2         met
   offset_nominal          at least -20, at most 20     -17.081 nA     ss_cold cmpoint=3        met
   offset_nominal_stretch  at least -10, at most 10     -17.081 nA     ss_cold cmpoint=3        missed (stretch)
   model_offset            at least -20, at most 20     11.751 nA      ff_cold_wcs              met
   powerdown_total         at most 200                  212.13 nA      ff_hot                   missed
   wakeup_excursion        at most 0.3                  0.27806 V      ss_cold                  met
   ======================  ===========================  =============  =======================  ================

   Against the run before this work, at the corners and common-mode
   points that both share: the offset sigma reads 32.1 nA against 23.4 nA
   and odd_weight 18.2 against 12.4 nA. A 30-sample sigma has a standard
   error near 13 %, and the draws moved with the device count of the
   netlist. The schematic gives 32.0 nA with the quad in one finger and
   29.1 nA with it in two (``signoff sim signoff/mimquad.toml offset odd
   --corner tt --schematic``), and 300 samples gave 30.3 nA before this
   work. The nominal offset reads -17.1 nA at ss_cold with the inputs high
   and the weights low, within its +-20 nA row. The stability row's worst,
   57.3 degrees, is at the new corner ff_cold_wcs, where the slow passives
   raise RZ and crossover sits near 13 MHz; at the shared corners the
   least is 70.5 degrees (ss_cold, inputs high, weights low). Power rose
   from 163 to 173.5 uW with the two sink fingers.

CI time
   The clean-clone ``.ci/run`` of the final commit took 12 min 43 s on 8
   cores with nothing else running, against a target of 9 minutes (an
   earlier clean-clone run took 17 min 5 s while a scratch investigation
   shared the machine, its rows 699 s and its faults 218 s). The longest benches are the model bench (about 170 s
   a corner, run again at every corner by the mirror fault, because every
   one of its 53 operating points starts with gmin stepping), the
   excursion bench (four 50 us transients a corner) and the stability
   bench (25 runs). Five corners and five common-mode points replaced six
   corners and nine points, which cut the runs of each common-mode row
   from 54 to 25, but the new rows (the follower margins, the overdrive at
   the peaks, THD and stability over the square) and the walk through
   stepping made up much of it. The target is missed and is left for the
   wake-up work, which rewrites the excursion bench.

Crossings after settling
   ``make crossings`` on the settled row (extracted array, op on the
   schematic synapse, 9 min 35 s) found four rows missed at crossings,
   none of them mended here:

   - mac: 0.0796 V at ff, 85 C, 1.14 V with the inputs 25 mV low and the
     weights 25 mV high, under the 0.10 V floor. The largest swing over
     the CI corners is 0.2766 V, so G RT spreads 3.5 to 1 over the
     crossings and the square, more than the 3 to 1 that the 0.10 to
     0.30 V window allows; no RT holds both.
   - op_overdrive_low: 0.0358 V at the same crossing and point.
   - op_overdrive_peak_low: -0.059 V at sf, 85 C, 1.14 V, same point.
   - op_top_margin: -105.6 mV at fs, 85 C, 1.14 V, same point.

   Every other row held: the least phase margin is 84.2 degrees
   (ff_cold_high, stability over the square), the follower loop 53.0
   degrees (sf_cold), the longest wake-up 1.59 us (ff_hot_wcs), the largest
   excursion 0.232 V (fs_cold), the least drain margin 64.9 mV (fs_cold)
   and the nominal offset 12.8 nA at most (ff_cold_high). No crossing run
   fell back to a transient operating point. The four misses are listed in
   ``signoff/pending``.

Wake-up, enable and power-down
------------------------------

Figures in this section come from ``signoff sim signoff/mimquad.toml
BENCH`` on the extracted array at the five CI corners, or from scratch
decks built from the run's netlist where the entry says so.

Sink leakage in power-down
   The output sink XM6 (nine NBT fingers) leaked 117 nA from OUT at
   ff_hot with its gate at VSS, and the clamp drew it from VREF, so the
   power-down total read 212 nA (powerdown bench, ff_hot). A switch of
   20 um / 0.13 um on ENBUF under the sink now stacks with it in
   power-down, and the stack leaks 12 nA. A switch of 20 um / 0.5 um
   leaked 59 nA as a stack and one of 10 um / 0.5 um 62 nA, because the
   short device's threshold is higher. Its on-resistance of a few tens of
   ohms costs the sink under 1 % of its current. The total reads
   112.9 to 126.6 nA over the common-mode square at ff_hot with the
   other changes below, against the 160 nA of its row.

EN input drew current at a logic low
   A single inverter on EN drew 204 nA at EN = 0.2 V and 552 nA at 0.3 V
   at ff_hot (review E7). At ff_hot a 0.15 um / 10 um NMOS already carries
   180 nA at 0.36 V, because its threshold there is near 0.15 V, so no
   ratio of one NMOS to one PMOS keeps both the current and a threshold
   near VDD / 2. The input stage is now four 0.15 um / 10 um NMOS in series
   against a 0.3 um / 10 um PMOS, followed by an inverter that restores the
   slow edge, ahead of the old buffer. A DC sweep of the bare stage read
   51 nA at 0.3 VDD at ff_hot and a threshold of 0.49 to 0.53 VDD over the
   corners. The enable bench now ramps EN over 500 us each way rather than
   sweeping the whole row in DC, which failed at ss_cold and took eight
   minutes for three corners.

Wake window held open by the solver
   With a device that held the delay empty while the bias was low, the
   stability bench found no operating point at ss_cold at any of its
   points, and THD at ss_cold with the inputs low and the weights high was
   refused for a failed gmin step (``signoff run`` in a scratch copy). The
   delay node charged from VDDS through 680 kOhm, so every gmin step above
   about 1.5 uS held it low and opened the wake window, whose bypass and
   extra sink then folded the row. Tying WAKE low made all three points of
   the stability bench converge at once, without gmin stepping. The delay
   capacitor now sits between VDDS and DLY, and the resistor takes DLY to
   VSS, so DLY rests at VSS while awake and no solver step can open the
   window. At a wake VDDS lifts DLY through the capacitor and the window
   stays open until DLY falls through the inverter's threshold, about
   0.9 us, as before. In the clean-clone run of d955251 no row was left
   without a value, and only the enable bench's power-down operating point
   at ss_cold fell back to a transient; that ramp now starts from
   power-up with EN low, which gives the same VIL at ff_hot within
   1e-5 VDD (``signoff sim`` at ss_cold, tt and ff_hot).

Short sleeps and supply ramps (E3)
   The delay capacitor was emptied only by XDLYRESET, 0.15 um / 0.13 um on
   ENB, too slow for a 20 ns sleep, and on a supply ramp with EN tied high
   it charged with VDDS, so the window closed about one RC after the ramp
   began. Now XDLYRESET, 1 um / 0.13 um, shorts the capacitor within 10 ns
   of EN falling, so every sleep arms the window. On a ramp a capacitor
   of 0.2 pF from VDD lifts BIASLOW, which holds DLY at VDDS until NBT
   carries its current, and XREADYN then releases it. BIASLOW has no DC
   pull-up, so it cannot hold the window in an operating point. It first
   floated to 0.49 V in power-down at ss_cold, where the hold inverter
   then drew 1.6 uA, so a small NMOS on ENB keeps it at VSS while EN is
   low. Without the hold, ramps of 4 us dip to VREF - 0.344 V at ss_cold
   and VREF - 0.329 V at ff_cold_wcs (scratch decks, negative full scale,
   2 pF), which the planted fault ramp_hold_left_out repeats against the
   wakeup_excursion row.

OUT fell after sleeps of 20 to 100 ns
   After the mends above OUT still fell to VREF - 0.359 V at ff_cold_wcs
   and VREF - 0.318 V at ss_cold after EN low for 20 ns (negative full
   scale, 2 pF, scratch decks). Two causes were found by printing the
   nodes around the pulse. The NMOS mirror gates keep most of their
   charge through a short sleep while the open feedback switch leaves SUM
   to them, and XPBDOWN pulled PB to VSS within the pulse, so that every
   PMOS copy woke fully on and the mirrors were overdriven. Then the wake
   sink, biased by an NBT that a short sleep leaves up, pulled OUT down
   while the hold-off still kept the output PMOS off. XPBDOWN is now
   0.15 um / 10 um, so PB follows VDDS in a short sleep and reaches VSS
   only in a long one, and the wake sink is gone, since the nine-finger
   sink covers the surplus it was added for. The same pulse then reads
   VREF - 0.268 V at ff_cold_wcs against a final -0.267 V. A boost of NBT
   during the window was tried and made the short sleeps worse
   (VREF - 0.332 V at ff_cold_wcs).

Zero-sum glitch after a long sleep
   With the mends above the wakeup bench read a zero-sum glitch of
   0.257 V at ff_hot and 0.175 V at ss_hot after the 200 us sleep, against
   0.04 V after 2 us. Asleep, leakage pulled VDDT to 0.46 V at ff_hot and
   the Miller node with it, so at the wake X fell with that node once the
   hold-off let go, and the output PMOS lifted OUT before NBT biased the
   sink. VDDT held at VDD in sleep turned the glitch negative (-0.263 V),
   and holding the Miller node instead of X made it no better. A PMOS
   diode of 0.15 um / 40 um (four 10 um devices in series) now keeps VDDT
   near the level that X takes when awake. It adds about 20 nA to the VDD
   current at ff_hot in power-down.

Slow EN edge
   ``signoff sim benches/records.toml slow_edge --corner ss_cold,ff_hot``
   wakes the row, every synapse at full scale, by a 1 ns and by a 1 us EN
   edge. ENI, ENX, ENB and ENBUF each cross VDD / 2 once on either edge,
   so nothing oscillates. The peak VDD current is the same to 0.1 uA
   (132 uA at ss_cold, 215 uA at ff_hot), and the charge drawn in the
   first 5 us is lower on the slow edge, because the row wakes later. The
   settled output agrees to five digits.

Minimum EN low time
   The shortest sleep in the wakeup bench is 20 ns. ``signoff sim
   benches/records.toml short_sleep`` at the five CI corners wakes the row
   at full scale with 2 pF alone and then pulls EN low for 5, 10 and
   15 ns. The input stage absorbs 5 ns at every corner and 10 ns at tt,
   ss_cold and ss_hot. At 15 ns every corner arms the wake window and OUT
   stays within VREF +- 0.28 V. At 10 ns the pulse reaches the headers at
   ff_hot and ff_cold_wcs without arming the window, and OUT reaches
   VREF + 0.305 V and VREF - 0.311 V at ff_cold_wcs, past the 0.3 V of the
   excursion row. EN must therefore stay low for 20 ns or more, or for
   5 ns or less.

Enable path: worst-corner figures
   The clean-clone run of ``.ci/run`` of d955251 (19 min 2 s on 8 cores,
   while two record benches ran beside it for about a minute) ended SIGNOFF
   OPEN on op_top_margin alone, with all four planted faults caught and
   431 tests passed. The rows that this work added or changed read:

   ====================  ==================  ===========  ======================
   Row                   Limit               Worst        Where
   ====================  ==================  ===========  ======================
   powerdown_total       at most 160 nA      126.65 nA    ff_hot cmpoint=4
   powerdown             at most 200 nA      52.07 nA     ff_hot
   enable_vil            at least 0.3 VDD    0.3714 VDD   ff_hot
   enable_vih            at most 0.7 VDD     0.5256 VDD   ff_hot
   wakeup                at most 20 us       2.370 us     ff_hot
   wakeup_excursion      at most 0.3 V       0.2904 V     ss_cold
   wakeup_glitch         at most 0.15 V      0.1242 V     ff_hot
   wakeup_ramp           at most 0.3 V       0.2672 V     ff_cold_wcs
   ====================  ==================  ===========  ======================

   The worst excursion is the 60 ns sleep at ss_cold with the sum
   negative and 2 pF alone, the worst glitch the 2 us ramp at ff_hot, and
   the longest wake-up the 20 us ramp at ff_hot, counted from VDD reaching
   1.14 V while VDD still rises for 1.9 us. Two targets beside the rows
   are missed: the wake-up reads 1.56 to 2.37 us against 1.5 us, and the
   glitch 0.124 V at ff_hot against 0.1 V. Every other row holds within
   10 % of the baseline table under "Settled synapse": the offset sigma
   reads 24.4 nA, power 173.2 uW and the least phase margin 57.5 degrees.
   The CI time grew with the wakeup bench (about 4 min a corner with the
   machine loaded) and is over the 10 minute target.

Timestep too small in the new benches
   The wakeup bench stopped with 'timestep too small' at node VREF as the
   wake window closed after the 20 ns sleep at ff_hot, with breakpoints
   every 40 ns; it runs with 20 ns. The enable bench stopped the same way
   at ss_cold on the falling ramp, first as the clamp joined OUT to VREF
   and then, with the ramp ended once ENB is past VDD / 2, as the input
   stage switched. That ramp now holds the step to 50 ns. Trapezoidal
   integration also cleared it, and a looser reltol of 1e-3 moved the
   failure to the rising ramp.

Layout
------

Label patches too close to the contacts
   The first DRC run of the array failed M1.b on the INP and INN label
   patches. A 0.3 um Metal1 pad on a gate contact row lies 0.14 um from the
   diffusion contact column. Vias and label patches now sit between the
   contact columns.

Generator vias against the straps
   The device generator puts a Metal2 strip on every contact row by
   default, which ran into the Metal2 straps. The script turns the
   generator's vias off and stacks its own vias where a terminal leaves the
   device.

Device origin off the gate centre
   ``magic::gencell`` places a device by its bounding box, and the cell's
   origin lies 0.095 um off the gate centre on the side of the gate
   contacts. The script generates each device cell once and places copies
   by the gate centre with that offset.

Magic's silent failures
   ``load synapse`` read a stray ``synapse.mag`` from the working folder,
   and Magic exits 0 after a Tcl error without writing a GDS. The script
   creates its cells with ``cellname create``, and ``make layout`` deletes
   the GDS first and fails when no new one is written.

Variable names reused in the layout script
   After the array was redrawn for the flipped followers, the first two
   Magic runs stopped with ``key "" not known in dictionary`` and ``can't
   set "line(IOUT)": variable isn't array`` and wrote no GDS, because the
   new code reused ``ends`` and ``line``, which later code already uses.
   The new variables have names of their own.

Planted faults lost their context
   After the redraw the faults check failed, because the Metal2 fault's
   patch no longer applied. The three patches that touch the layout
   script were rewritten on it, and each was applied to a copy and run
   through DRC and LVS again.

What extraction cost
   Against the array's schematic (``make schematic``), the extracted array
   in ``signoff run`` loses 0.4 to 0.5 dB of THD, 3 to 5 % of bandwidth
   (686 against 709 kHz at ss_hot) and 1 to 2 degrees of phase margin,
   and settles 2 to 5 % slower. The noise reads 5 % lower on the extraction
   and the offset sigma 24.2 against 26.2 nA (30 samples at tt); 300
   samples give 30.3 nA (``make offset300``, extracted). The nominal offset
   moved from 9.6 to 11.8 nA at ff_hot.

Crossings after drawing
   ``make crossings`` on the extracted array, op on the schematic synapse,
   met every row at the eight crossings. The smallest full-scale swing is
   0.121 V (ss, 85 C, 1.14 V, fast passives), the least drain margin
   80.7 mV and the least overdrive 0.094 V (fs, 0 C, 1.14 V and ff, 85 C,
   1.14 V), the least phase margin 86 degrees and the longest wake-up
   1.60 us. The largest wake-up excursion is 0.41 V at ff, 0 C, 1.26 V.
   The offset bench without mismatch, run at the crossings with ``signoff
   sim benches/crossings.toml offset_nominal``, reads 3.8 to 13.6 nA, the
   largest at ff, 85 C, 1.14 V.

Model
-----

One value where the raw file wants a column
   The model bench first wrote RT as a one-element vector beside the
   53-point current vector. ngspice wrote both under one point count, so
   the reader found 53 values of RT and refused them. The bench now keeps
   RT from every run in a vector as long as the currents, and checks that
   they agree. They differ by parts per billion, because rppd follows its
   voltage.

Mirror fault and the agreement row
   With the output side of an NMOS mirror drawn 10 % wide (the planted
   fault nmos_mirror_output_wide, LVS and DRC clean on its layout), the
   model bench at tt read Ioff = 339 nA and G 5 % high, and the agreement
   row still passed at 4.8 %, because the model is fitted to the same
   netlist. The row on the fitted Ioff (within +-20 nA at every corner)
   catches it at 204 to 474 nA in ``signoff run``. Without the fault Ioff
   reads -3.3 to 11.8 nA and matches the offset bench's transient to
   0.01 nA at every corner.

Long THD records
   ``make records`` ran the model bench and the THD row at the six CI
   corners, extracted. From the model, THD of one synapse falls with the
   square of the amplitude, from -81.5 to -87.5 dB at 10 mV to -41.3 to
   -47.4 dB at 100 mV, the worst at ss_cold, and moves by 0.1 dB at most
   across the weight. a2 and b2 fit to 1e-6 /V or less, so the model
   makes third-order distortion only. At the specification's point
   (80 mV, w = +100 mV) the model reads 0.66 to 1.52 dB below the
   transistors' THD row (-49.05 against -47.96 dB at tt, -45.25 against
   -44.45 dB at ss_cold). The gap is static. The DC transfer curve of the
   transfer bench at tt (w = +100 mV, 5 mV steps, extracted), interpolated
   and driven with the same 80 mV sine, gives -47.92 dB, within 0.04 dB of
   the transient. A cubic fitted to that curve out to 100 mV has a3 =
   -2.31 /V^2 against the -2.16 /V^2 of the model's fit to 60 mV, which is
   0.6 dB of the gap, and the rest is order five and up, which the model
   does not carry. The model therefore reads THD about 1 dB low near full
   scale.
   The transistors also carry even terms outside the model's form. At zero
   weight the current falls from 3.6 nA to zero at x = +-100 mV, and at
   zero input it falls to 2.4 nA at w = +-100 mV. They show in the lower
   panel of the datasheet's transfer curve.

Weighted sum on ECG-like features
   ``tests/cases/make_ecg.py`` writes 300 synthetic beats (normal,
   bigeminy, atrial fibrillation, motion and tachycardia episodes) with
   four features scaled into +-100 mV and four trained weight sets.
   ``make records`` gives the model's row output against RT G sum(x w)
   with a mean error of -0.31 to +1.44 % of the full-scale sum and a worst
   of 1.95 % (ff_hot). The mean is the four offsets into RT, and the spread
   comes from a3 and b3. Eight of the vectors, run through the whole row on
   the extracted array at tt, differ from the model by -0.62 to -0.87 mV
   (0.28 to 0.39 % of the full-scale sum).
   Most of that is the TIA. SUM sits at VREF - 0.54 mV and moves against
   OUT by 0.54 % of its swing, a loop gain near 185 at DC, which the model
   leaves out, because it is fitted to (OUT - SUM) / RT. Less SUM - VREF
   the difference is -0.08 to -0.39 mV, of the size of the even terms
   named above (a few nA a synapse into 53 kOhm).

Benches
-------

Power-down operating point at ss, 0 C
   On the extracted array the wakeup bench at ss_cold found no operating
   point with the enable low. Dynamic gmin, true gmin and source stepping
   all failed, and ngspice fell back to a transient operating point, which
   the post script's log screen refuses. VDDS and VDDT float in power-down
   and settle on sub-pA leakage there. The schematic array converges. An
   rshunt of 1 TOhm on every node converged and 10 TOhm did not, and a
   nodeset on VDDS and VDDT did not help. The transient now starts from
   every node at 0 V (``uic``), the state after power-up with the enable
   low. At the five corners where both starts run, the settling time and
   the largest excursion agree within 3 % (``signoff run`` against
   ``signoff sim`` of the wakeup bench, extracted).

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

Timestep too small at the enable edge
   After the flipped followers went in, the wakeup bench stopped with
   'timestep too small' at the enable edge at tt and ff_cold_high, and the
   excursion bench did so after the sleep at ss_cold. Small circuit
   changes moved or removed the failure. Both benches now hold the step
   to 10 ns.

Parameters written with spaces
   ``alterparam w0 = $sign * 0.1`` in the excursion bench silently ran the
   wrong weights. The bench writes such lines without spaces.

Warnings of the kit's resistor model
   The decks that repeat ``op`` after a change of their sources (the
   fullscale, model and transfer benches) log "V(i2,c) voltage is greater
   than specified by vmax" from the R3-CMC model of RT and RZ, 6 to 55
   times a run in the model bench at the six CI corners. The THD, noise,
   wakeup, offset and bandwidth benches at tt log none. The kit's rppd
   sets no vmax, so the model's default applies, and the warnings are
   taken to come from the Newton iterations between two operating points.
   That was not checked further, and the log screen does not count them
   as failures.
