Design review
=============

The architecture of mimquad was read, before any circuit existed, for faults in
normal operation, at the limits of the ranges and at mode changes, and against
its own budgets. A second reading of the architecture against the
specification added two cases (S1 and S2). The findings R1 to R11 were worked
through by hand from the kit's device data, and S1 and S2 by reading alone;
S1 was then shown in simulation. Each has been fixed in the architecture or
the circuit, or is bound to a part that is not built yet. The table names the
run or test that covers each one. Runs named ``signoff run`` are the CI run of
``signoff/mimquad.toml`` on the schematic at the corners tt, ss_cold, ss_hot
and ff_hot. Runs named ``make crossings`` use ``benches/crossings.toml``
outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The spread of G RT over corners and crossings (2.0 to 2.6 to 1)
       is wider than a 0.15 to 0.30 V full-scale window, so no RT fits it.
     - serious
     - The every-corner row keeps the specification's 0.30 V top and a
       floor of 0.10 V. RT is chosen from a run of every corner and
       crossing for a largest swing near 0.27 V.
     - mac, mac_positive and mac_negative rows in ``signoff run``;
       mac in ``make crossings`` (0.118 V at ss, 85 C, 1.14 V with the
       fast passives; 0.269 V at ff, 0 C, 1.26 V).
   * - R2
     - A quad threshold 70 mV lower than planned (0.22 V at VSB = 0.3 V)
       overdrives the quad, starves the followers at ss, 0 C and takes
       the quad out of saturation.
     - serious
     - Levels set from the kit: GP near 0.66 V, SP near 0.33 V, quad
       overdrive between 0.07 and 0.20 V, every follower at half its
       typical current or more.
     - op_overdrive_low, op_overdrive_high and op_follower rows at every
       corner in ``signoff run``; fullscale row at tt; op in
       ``make crossings``.
   * - R3
     - At fs, 0 C, 1.14 V the fast follower lifts SP while the slow PMOS
       holds GP, so M1 and M4 enter triode at the input peak.
     - serious
     - The corrected GP leaves drain margin there. The op bench reads the
       margin of VDS over the saturation voltage of every quad device at
       zero input and at the four full-scale quadrants.
     - op_quad_margin row in ``signoff run``; op at fs_cold in
       ``make crossings`` (81 mV).
   * - R4
     - OUT pulled to VSS in power-down draws 5.7 uA from VREF through the
       external load at ff_hot.
     - serious
     - Both TIA output devices are off in power-down and OUT rests at VREF
       through the load. The powerdown bench prints the VREF current.
     - powerdown and powerdown_total rows at ff_hot in ``signoff run``.
   * - R5
     - With only NBT and OUT pulled down, the TIA's output PMOS turns on
       hard (about 70 uA) in power-down.
     - serious
     - The TIA has a PMOS header of its own (VDDT) on the enable.
     - powerdown row at ff_hot and wakeup row at every corner in
       ``signoff run``.
   * - R6
     - Eight NMOS sink stacks leak about 200 nA at ff, 85 C, because
       stacking long devices gains almost nothing.
     - serious
     - A PMOS header (VDDS) feeds the four synapses. The per-sink switch
       is dropped.
     - powerdown row at ff_hot in ``signoff run``.
   * - R7
     - The offset budget missed the OTA's input offset and needed an NMOS
       mirror longer than the models allow.
     - serious
     - Each NMOS mirror device is two L = 10 um devices in series. The
       bench reads the synapse's own current as (OUT - SUM) / RT. The OTA
       is sized for 1 mV of input offset sigma.
     - offset row (30 samples at tt, 30.9 nA) in ``signoff run``; 300
       samples by ``make offset300`` (35.8 nA).
   * - R8
     - A transient that aborts still writes a well-formed raw file, and
       a measurement on it passes.
     - serious
     - Each measurement takes the bench's stop time and fails on a record
       that ends early or a log with an aborted analysis. Settling must
       hold 20 us past the limit.
     - pytest: tests/test_measure.py and tests/test_post.py, with an
       aborted ngspice run, a record that ends early, an empty and a
       truncated raw file.
   * - R9
     - The power allocation added up to 34 uA a synapse, not 36 uA.
     - minor
     - The allocation is corrected (172 uA, 206 uW at tt).
     - power row at tt in ``signoff run``.
   * - R10
     - The gain formula carried a body factor that cancels, so it read
       24 % high.
     - minor
     - G = 2 K' gx r / (1 + r). The quad and followers are sized together.
     - fullscale row at tt in ``signoff run``. The model's description
       will carry it (the model is not built yet).
   * - R11
     - An NMOS mirror output 10 % wide cannot be caught by the agreement
       row, because the model is fitted to the same netlist.
     - minor
     - The fault is caught by a row on a figure that the model bench
       prints (fitted gain or offset).
     - None yet. The fault comes with the model bench (pending item
       fault-mirror).
   * - S1
     - In power-down at ff, 85 C, 1.26 V the collapsed VDDS lets each
       subtractor's output PMOS conduct backwards from SUM, which RT holds
       at VREF, into the leaking sinks. VREF then supplies several hundred
       nA that the VDD figure does not count.
     - serious
     - A transmission gate on the enable joins RT to SUM inside the loop,
       at the virtual-ground end where its resistance is linear, so SUM
       is cut off from OUT in power-down. The powerdown bench prints the
       VDD current, the VREF current and their sum, and the sum has a row
       of its own. With the switch held on, the VREF current reads 635 nA
       and the VDD current 25 nA; with it, 130 nA and 24 nA.
     - powerdown and powerdown_total rows at ff_hot in ``signoff run``;
       the planted fault feedback_switch_held_on, which the
       powerdown_total row catches.
   * - S2
     - The rows that the specification wants on extracted transistors are
       judged on the schematic, and a drawn core of one synapse leaves
       faults between abutted synapses unchecked.
     - serious
     - The four-synapse array will be the top cell of the analog
       configuration, with the thd, bandwidth, offset and model rows run
       on its extracted netlist beside the schematic bias and TIA.
     - None yet. The layout is not drawn (pending item layout-array).
