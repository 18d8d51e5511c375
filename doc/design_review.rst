Design review findings
======================

The plan of the macro went through a design review before any circuit was
drawn, and a second set of cases came in later from a reading of the plan.
This page tracks each finding against the circuit as it now stands. Figures
are from the CI run of ``.ci/run`` at commit d54f889, in which every
whole-circuit bench simulates the extracted layout of the Gilbert core
inside the schematics of the other blocks, unless a row says otherwise. A
case marked *not built yet* is on the pending list, ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its figure
   * - 1
     - Dropping every enable at once lets the quad's Vce peak near 1.6 V at
       the slow corner while the tail current decays, and the same happens
       on wake-up if the bleed is released too early.
     - blocks the Vce row
     - The sequencer powers down in the reverse order of wake-up (LO buffer
       off, bleed on, tail off, core and bleed off) on a clock that runs
       for eight cycles after ``en`` falls. The bleed is released two
       cycles after the tail has settled.
     - ``wake``, vce_max_v over the whole run: 1.175 V at tt, 1.300 V at
       slow, 1.141 V at fast, with the shutdown phase at 1.162, 1.205 and
       1.126 V. The reset testbench's own rows wake_order and
       shutdown_order check both orders on the RTL (0 and 0). The
       self-checking sequencer bench checks both orders after each of its
       774 cases (logic_bench, 0).
   * - 2
     - The Vce budget left out the IF swing, and full steering takes the
       light-side quad to about 1.9 V at the slow corner.
     - blocks the Vce row
     - ``if_clamp``, two Nx=10 npn13G2 diodes each way across the IF
       outputs, with R_L raised to 540 ohm (see the design notes).
     - ``wake``, 0 dBm burst inside the vce_max_v window. The burst phase
       reads 1.165 V at tt, 1.300 V at slow and 1.125 V at fast; at slow it
       holds the peak of the whole run, on the quad at 1088 ns.
   * - 3
     - A clock-gating cell keeps toggling its own clock inverters, about
       0.7 uA at 50 MHz and the fast corner.
     - degrades the power-down margin
     - The clock passes a kit ``sg13g2_and2_1`` whose other input is
       ``en`` or the sequencer's ``active`` flag.
     - ``powerdown`` at fast, clock and LO running, the gate as kit
       transistors: 0.243 uA.
   * - 4
     - The gain budget left out the npn13G2's own emitter resistance, and an
       Nx=1 RF pair falls below the gain row at the slow corner.
     - blocks the gain row at Nx=1
     - RF pair at Nx=4 a side with 30 ohm rppd emitter resistors, now
       drawn as four Nx=1 units a side, each on a 111 ohm resistor.
     - ``wake`` gain_db on the extracted core: 15.17 dB at tt, 15.31 dB
       at slow, 15.05 dB at fast. ``core`` gain_db, the drawn core alone
       with its drive: 15.31, 15.46 and 15.17 dB.
   * - 5
     - The CPU budget had no margin, and a pulse LO adds four breakpoints
       per period.
     - degrades the CI aim
     - Sinusoidal RF and LO behind 100 ohm. The step limit was raised to
       20 ps after a comparison run (see the design notes).
     - The slow ``wake`` run, which now holds the conversion, took 643 s
       on one thread in the CI run with the other runs sharing the
       machine. The whole of CI took 2082 s and 172 CPU-minutes (see the
       README).
   * - 6
     - A sign-comparator search leaves up to a whole code, and the offset
       budget used too large a load resistance.
     - degrades the offset margin
     - No half-code sink. A fixed sink shifts every comparison of the
       search by the same amount, so it cannot centre the residual (see
       the design notes). The residual is at most one code plus the
       comparator's offset, and the DAC span was checked with the 10 kohm
       load in place.
     - ``wake`` offset_mv: 0.79 mV at tt, 0.72 mV at slow, 0.87 mV at
       fast. ``calibrate`` offset_mv in ten mismatch samples at tt: at most
       2.56 mV. ``dac`` span_mv: 45.10 mV at slow, the smallest.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Status
     - Resolution
   * - 1
     - The clock gate closes as soon as ``en`` falls, before the
       synchroniser can see it, so the ordered power-down never runs.
     - fixed
     - The gate's other input is a registered ``active`` flag, set on the
       first wake step and cleared on the eighth clock edge after ``en``
       falls. ``powerdown`` drops ``en`` after a wake and measures the
       current once the shutdown is over (0.24 uA at fast). The reset
       testbench models the gate and counts power-downs that leave an
       enable on twelve cycles after ``en`` falls (our own row
       shutdown_order, 0).
   * - 2
     - The sequencer has no reset, and with its clock gated off a random
       power-up state is never cleared.
     - fixed
     - An active-low ``rst_n`` port clears every sequencer flop
       asynchronously. Every whole-circuit bench holds it low while the
       supplies rise. The ``sequencer`` reset testbench starts 63 of its 64
       cases from random flop states (the first from unknown ones) with
       ``en`` low, and counts unknown outputs (logic_reset) and outputs
       away from idle (our own row reset_state). Both read 0. A planted
       fault that leaves ``trim`` out of the reset must fail logic_reset.
   * - 3
     - At -40 C the clamp needs about 0.88 V, not 0.7 V, and the light-side
       quad reaches about 1.5 V.
     - held, fixed another way
     - The case held. The suggested common resistor above the CML loads
       raises the quad's Vce instead of lowering it, because the quad
       emitters follow the bases. R_L was raised to 540 ohm and the clamp
       widened instead (see the design notes). ``wake`` vce_max_v covers it
       at every corner: 1.175 V at tt, 1.300 V at slow (the quad, in the
       burst), 1.141 V at fast.

Findings of the review of the drawn core, model and flow plan
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its figure
   * - 7
     - A model built from DC block runs misses the RF input network (0.5 to
       0.75 dB between the pins and the RF pair's bases) and the extracted
       capacitance on the quad emitters, so model_gain fails, and the pin
       voltage overstates the available power.
     - blocks model_gain
     - The model takes the input network from an AC run of ``rf_input``
       and the quad-emitter capacitance from the simulated netlist, and
       refers IIP3 to the source's available power.
     - ``model`` gain_error_db: 0.10 dB at tt, 0.11 dB at slow, 0.09 dB at
       fast. The AC run found 0.40, 0.31 and 0.53 dB of input loss and an
       input of 132 - j41 ohm at tt, and the netlist gives 18.2 fF on each
       quad emitter in differential mode. IIP3 against the source's
       available power: 4.02, 3.11 and 5.01 dBm.
   * - 8
     - At the slow corner the quad's Vce peaks at 1.489 V in the supply
       ramp with ``en`` low, and extracted capacitance on the quad emitters
       would take it past 1.5 V.
     - blocks the Vce row
     - 20 kohm pull-ups from vdda to the quad bases, with 25 uA keep-alive
       sinks that act whenever the bias runs, and a follower in the RF bias
       leg. The ramp at ss, -40 C and 3.6 V had read 1.564 V on the RF pair
       with the old leg (see the design notes).
     - ``wake`` on the extracted core, largest Vce of the supply ramp:
       0.937 V at tt, 1.051 V at slow, 0.821 V at fast. Over the whole run:
       1.175, 1.300 and 1.141 V, so the least margin is 200 mV. Our own
       row vce_cold_high_supply (slow at 3.6 V, ``wake_steps``): 1.252 V.
       The four crossings read 1.100 to 1.271 V (``make crossings``, see
       the crossings record).
   * - 9
     - A planted fault that shortens the RF pair's emitter resistors in
       the core's schematic moves nothing once the core is drawn.
     - the required model fault
     - The fault draws each unit's resistor 0.5 um long and 7 um wide
       (about 7 ohm a side) in a copy of the layout script. The extraction's match
       compares rppd W and L within 1 %, so the patch resizes the
       schematic too, or the layout would not build (see the design
       notes).
     - ``faults``: the patch must fail spec:iip3. In runs of the ``model``
       bench on a patched copy, IIP3 read -3.73, -4.57 and -6.09 dBm.
   * - 10
     - A short ``en`` pulse can leave the synchroniser set with the clock
       gated, and a runt clock pulse can then start a wake that never shuts
       down.
     - blocks powerdown_current in that sequence
     - The synchroniser is cleared asynchronously while the clock gate is
       closed (``en`` and ``active`` low). ``ready`` also sets through a
       stage of its own that ``en`` low clears, because the bench found it
       could return for two cycles after a caught glitch.
     - The self-checking sequencer bench (logic_bench, 0 failures in 774
       cases) checks at every gate closure that the synchroniser is clear,
       with short ``en`` pulses, ``en`` edges in both clock phases and a
       full wake and power-down after each case. On the earlier RTL it
       counted 296 failures. The planted inverted decision must fail it.
   * - 11
     - Magic extracts the 80-finger tail finger by finger, and a model bench
       that reruns whole-circuit conversions would push CI to 42 to 53
       minutes.
     - degrades the CI aim
     - ``layout/merge_fingers.py`` merges the parallel fingers of Magic's
       netlist (104 devices into 24) and keeps all of its capacitance;
       signoff takes it through the ``extracted`` key. The ten mismatch
       samples run ``calibrate``, the ``wake`` deck cut after its offset
       window.
     - A ``wake`` run at tt took 602 s with the merged extraction and 583 s
       with the schematic core (hand runs, before the RF pair was split into
       units). A ``calibrate`` sample took 347 to 415 s in CI. The
       ``model`` bench compares the model with a 100 ns run of the
       extracted core and its drive, and took 55 to 67 s a corner in CI.
       The whole of CI took 2368 s and 198 CPU-minutes with the quadrature
       pair in it (see finding 15 and the README).

Findings of the review of the quadrature pair plan
--------------------------------------------------

Figures in this table are from the same CI run, except the ``lo_iq``
figures and the crossings, which come from ``signoff sim`` runs of the final
decks (the extracted core, every other block as schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its figure
   * - 12
     - The RC-CR split is exact for a sine only. Its high-pass Q branch
       passes three times the I branch's share of an LO third harmonic, so
       a harmonic at -30 dBc gives about 3 degrees of I/Q error, and a
       bench with a pure sine LO would hide it.
     - blocks iq_phase_error for an LO less pure than -40 dBc
     - ``lo_buffer_iq`` low-passes the LO in two RC poles ahead of the
       split and again with an equal RC after each split output, which
       keeps the 90 degrees. Every pair bench drives the LO from
       ``benches/lo_iq_drive.inc``, with its third harmonic at -30 dBc at
       330 degrees, the phase that moved the I/Q phase most at tt in the
       LO buffer's block bench.
     - ``lo_iq``: the harmonic at the split is -43.6, -44.4 and -42.6 dBc
       (tt, slow, fast) with -30.8 dBc at the pins. ``iq_core``
       phase_error_deg: 0.30, 0.61 and 0.03 degree; at the four crossings
       0.03 to 0.62 degree. The planted fault that uncrosses the Q stage
       fails iq_phase_error. Since the LO buffer was changed for matching
       (finding 21), ``lo_iq`` reads -39.1, -39.7 and -38.5 dBc at the
       split (``signoff sim`` at 0f660fe), and the nominal rows take the
       worst over the harmonic's phase (finding 17).
   * - 13
     - The kit draws each npn13G2 instance's area with a 10 % sigma, so
       the RF pairs alone give about 0.12 dB of sigma in the I/Q gain
       difference. A 0.1 dB row on nominal devices could never fail, and
       one on samples fails in most seed sets.
     - blocks iq_gain_imbalance under mismatch
     - The 0.1 dB and 1 degree rows stay on nominal devices at every
       corner, and rows of 0.3 dB and 2 degrees judge ten fixed-seed
       samples at typical on ``iq_core``. Each side of the RF pair is now
       four Nx=1 units, each on its own emitter resistor.
     - ``iq_core`` with ``--samples 10`` at tt: imbalance 0.074 to
       0.415 dB, so samples 1, 4 and 8 miss the 0.3 dB row, which stands
       on the pending list after three recorded attempts; phase error 0.07
       to 1.60 degrees. Nominal imbalance 0.0001, 0.016 and 0.023 dB. With
       mismatch on the RF units alone the imbalance spread fell from 0.18
       to 0.08 dB rms (*scratch* runs, see the design notes). The rows
       are now met and off the pending list, with the samples at slow and
       fast judged too (finding 16).
   * - 14
     - The current budget left out part of the comparator, the new bias
       outputs and the single mixer's excess over its own items. With
       1 mA followers the pair reads about 15.8 mA.
     - blocks iq_active_current above 0.8 mA a follower
     - The four followers run at 0.4 mA, sized from the quad's switching
       at slow with -3 dBm of LO (12 V_T of drive at 0.4 mA, 11.1 V_T at
       0.2 mA, in scratch runs of ``lo_iq_weak`` before the first stage's
       loads were raised). Two 0.3 mA and 0.5 mA CML stages per channel and the
       0.5 mA LO bias leg bring ``lo_buffer_iq`` to 4.06 mA at tt, against
       about 3.3 mA for ``lo_buffer``.
     - ``iq_wake`` idda_ma at tt: 13.47 mA, of which ``lo_buffer_iq``
       draws 4.06 mA (``lo_iq`` at tt). Since the first CML stages run at
       0.45 mA (finding 20), the LO buffer draws 4.39 mA and the pair
       13.80 mA at tt (CI at ebce274).
   * - 15
     - A whole pair run is about twice a ``wake`` run, so the cold
       high-supply ``wake`` run and three pair runs would take CI past its
       CPU budget and near an hour of wall time.
     - degrades the CI aim
     - ``convert`` is folded into ``wake``, the cold high-supply row reads
       the shorter ``wake_steps`` record, the long transient decks use
       KLU, ``iq_wake`` has the cut shape of ``wake``, and the pair's
       power-down current has its own record at fast.
     - CI took 2368 s and 198 CPU-minutes with the pair, whose cores now
       hold the unit RF devices. ``iq_wake`` took 1065, 1267 and 1157 s
       (tt, slow, fast), ``iq_core`` 35 to 51 s a run, ``iq_powerdown``
       579 s and ``wake_steps`` 219 s. With the rows of findings 16 to 18
       added, CI at e5a4f6d took 242 CPU-minutes, so ``iq_wake`` at slow
       and fast and ``iq_powerdown`` moved to ``make pair_corners``, outside
       CI (finding 24).

Findings of the review of the built pair and of its matching plan
-----------------------------------------------------------------

Figures in this table are from the CI run at ebce274 unless a row names
another run. ``make decomposition`` and the crossings are outside CI and
are recorded in the design notes and in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run that covers it, and its figure
   * - 16
     - The pair's I/Q balance did not hold over mismatch: up to 0.433 dB
       of imbalance in ten samples at tt, and the phase spread by the CML
       limiters. Samples at slow spread wider, where no row looked.
     - blocked iq_gain_imbalance_mismatch
     - Four unit RF devices a side in the drawn core, more LO at the
       first CML stage and a first stage at 400 ohm and 0.45 mA (see 20
       and 21). The mismatch rows also judge five samples at slow and at
       fast. ``make decomposition`` reruns the samples with mismatch on
       one device group at a time.
     - ``iq_core`` samples: at most 0.152, 0.132 and 0.168 dB and 0.98,
       1.52 and 0.80 degree (tt, slow, fast), all rows met. The aim of
       0.2 dB is met everywhere, the aim of 1 degree is missed by three
       samples at slow. ``make decomposition`` at tt: imbalance rms
       0.217 dB before and 0.098 dB after, phase rms 0.83 and
       0.59 degree.
   * - 17
     - The nominal rows drove the LO's third harmonic at the one phase
       that hurt most at tt, so at fast they judged the mildest case.
     - hid iq_phase_error's margin
     - ``iq_phases`` runs the ``iq_core`` circuit with the harmonic at 0,
       120 and 240 degrees and fits a constant and a sinusoid, whose worst
       is exact. Both nominal rows read it.
     - ``iq_phases``: worst phase error 0.605, 0.711 and 0.779 degree,
       worst imbalance 0.0024, 0.0059 and 0.0225 dB. At the crossings up
       to 0.9994 degree (ss_passives_bcs).
   * - 18
     - ``lo_iq`` and ``lo_iq_weak`` ran in no CI check, so the LO return
       loss and the balance with a weaker LO were unchecked.
     - a requirement with no check
     - Own rows: lo_return_loss from ``lo_iq``, and
       iq_gain_imbalance_weak_lo and iq_phase_error_weak_lo from
       ``iq_phases`` at -3 dBm, worst over the harmonic's phase.
     - ``lo_iq`` return loss 11.12, 11.42 and 10.64 dB. At -3 dBm
       ``iq_phases`` reads 0.0043, 0.0193 and 0.0428 dB and 0.580, 0.523
       and 0.717 degree.
   * - 19
     - ``mirror_gate`` and ``mirror_cascode`` crossed the macro to
       ``bias_q`` with no wire load and no decoupling at the far end.
     - degraded margin, untested
     - 30 fF of Metal2 on each, 2 fF to a Q IF line and 0.5 fF to each of
       the four LO lines where they cross them, in ``mixer_iq`` and every
       bench that wires ``bias_q``. A 0.5 pF capacitor to vdda holds each
       at ``bias_q``. The wires must not run beside one LO line: 2 fF on
       one Q line moved the phase by 0.17 degree at fast.
     - ``iq_bias``: started = 1 and a phase margin of 180 degrees at
       every corner and crossing, the Q tail within 1 % 87 ns after a
       wake at slow. The pair's rows hold with the loads in place.
   * - 20
     - Unit devices in the limiters would raise the phase spread at the
       same current.
     - left the 1 degree aim open
     - The first CML stage's loads fall from 1.2 kohm to 400 ohm at
       0.45 mA instead of 0.3 mA, so the second stage's input capacitance
       sits behind a third of the resistance. The limiters keep Nx = 1
       devices. The LO buffer draws 4.39 mA at tt, 0.33 mA more.
     - ``make decomposition`` at tt: the second stage's phase spread fell
       from 0.98 to 0.52 degree rms. ``iq_wake`` idda_ma at tt: 13.80 mA.
   * - 21
     - The first CML stage saw 33 mV of LO at tt and 22 to 27 mV at slow,
       so its offset took LO fundamental from one channel.
     - blocked iq_gain_imbalance_mismatch
     - The low-pass, the split and the RC after it are re-sized at lower
       impedance for 65.5 mV at slow. The plan's 70 mV was not reached:
       a network sized for it read 0.88 degree nominally at fast (see
       the design notes). ``lo_iq`` prints the first stage's input and the
       duty cycle at the quads.
     - ``lo_iq``: 86.0, 65.5 and 91.7 mV at the first stage, duty cycle
       50.00 % at every corner. ``make decomposition``: the first stage's
       imbalance spread fell from 0.186 to 0.027 dB rms.
   * - 22
     - A quadrature trim as first sketched would read duty-cycle error as
       phase, step in 0.8 to 1.3 degree, and push ``ready`` past 1 us.
     - would have blocked iq_phase_error_mismatch or iq_ready_time
     - No trim is built. Every row is met without one. The design notes
       give what a trim would need for the 1 degree aim.
     - none
   * - 23
     - A cap_cmim's bottom plate carries about 1 fF to the substrate. In
       the netlist's orientation only the Q outputs of the split carry
       it, which the schematic cannot show.
     - blocks iq_phase_error at slow on the drawn LO buffer
     - The Q series capacitors are turned, top plate on the Q output, so
       each split output carries one top plate. The drawn split is
       mirrored about the block's axis, resistor facing resistor and
       capacitor facing capacitor, and ``signoff/lo_buffer_iq.toml``
       judges the node capacitances in two rows of 0.2 fF.
     - ``signoff run signoff/lo_buffer_iq.toml``: i and q 8.6087 and
       8.7083 fF (p and n), ib and qb 7.6115 and 7.5958 fF, equal in I
       and Q; ``lo_phase`` 0.438, 0.710 and 0.453 degree on the
       extraction. CI at 0f73efd, with every pair bench on the
       extraction: ``iq_phases`` 0.499, 0.503 and 0.723 degree, mismatch
       samples at most 1.39 degree.
   * - 24
     - Sweeping the harmonic's phase finely at every corner would cost
       about 20 CPU-minutes.
     - costs CI past its budget
     - Three phases 120 degrees apart and the exact fit. The ``iq_core``
       circuit steps at 10 ps with the trapezoidal rule, and the
       whole-pair decks run at reltol 2e-3, both checked against the
       earlier settings (design notes). CI at e5a4f6d still took
       242 CPU-minutes, so ``iq_wake`` at slow and fast and
       ``iq_powerdown`` run in ``make pair_corners``, outside CI, with
       rows of their own.
     - ``iq_phases`` took 71 to 112 s a run in CI, with the three harmonic
       phases in one deck. CI took 2140 s and 164 CPU-minutes.
       ``make pair_corners`` on the cells of 91ac5e8: every row met,
       ``iq_wake`` 1132 and 1057 s at slow and fast, ``iq_powerdown`` 471 s.
       With the drawn LO buffer, CI at 0f73efd took 2334 s and
       189 CPU-minutes (``iq_phases`` 103 to 215 s a run), and
       ``make pair_corners`` on the cells of e6918c2 met every row
       (992 and 884 s, 479 s).
   * - 25
     - The power-down benches run the sequencer in co-simulation, which
       draws no current, so its leakage is uncounted; the drift bench
       holds the LO static.
     - fails iq_powerdown_current
     - Each figure's scope stated; the row is pending.
     - none
