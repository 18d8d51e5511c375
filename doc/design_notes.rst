Design notes
============

These notes record what went wrong on the way to the whole-circuit runs
and the drawn core, with the cause and the fix. Figures come from schematic
simulations (ngspice, kit models), except where an entry names the
extracted core. Runs marked *scratch* were made while sizing a block with
stand-in bias currents or on cut decks, and are not part of the repository.
The sign-off runs are reproduced with ``signoff sim signoff/mixer.toml BENCH
--corner CORNER``, which now simulates the extracted core once ``make
layout`` has run, and with ``--schematic`` for the core's schematic.

Kit checks
----------

rsil temperature coefficient
   A scratch operating point of a 100-square rsil resistor gave 695 ohm at
   tt and 27 C, 628 ohm at slow (-40 C, wcs) and 708 ohm at fast (85 C, bcs),
   so the kit model applies the +3100 ppm/K coefficient. The bias core's own
   figures are in the bias section below.

Bias core
---------

The figures in this section come from scratch runs of ``ptat_bias`` alone
with diode-connected loads, except where a sign-off run is named.

Core resistor
   The four rsil segments read 1109, 1398 and 1650 ohm at -40, 27 and
   85 C, and the tail output gave 97.4, 100.0 and 101.7 uA at the same
   temperatures at tt. In ``.noise`` both rppd and rsil gave 4kTR, so the
   poly resistors make noise in the kit models.

Loop gain probe
   A Tian probe needs a point where the loop can be broken without moving
   the operating point. The cascode drain has none, so a 165 ohm rppd link
   (7 mV at 40 uA) sits in series with it and the bias bench breaks the loop
   across that link. The loop gain is 0.34 and never reaches 0 dB, so the
   bench prints 180 degrees, as the row defines it. The sign-off runs of
   ``bias`` gave started = 1 and pm_deg = 180 at tt, slow and fast.

Start-up
   The start-up PMOS feeds the NMOS cascode line until the core's own copy
   lifts its gate. The leak that holds that gate low is two 10 um hv NMOS
   in series, about 5 uA. The core started in 35 to 38 ns from a dead
   start in the scratch runs. The planted start-up fault moves the start-up
   drain to the PMOS gate line, and the bias bench then reads started = 0.

Output clamps
   A disabled output pin floated, and the consumer's wide mirror leaked
   through it in power-down. Each output now has an NMOS clamp to vss
   that is on whenever the output is off. The scratch runs gave 0.12 nA
   from the core in power-down at tt and 1.8 nA at fast, and a largest npn
   Vce of 0.86 V in the core.

Signal path
-----------

Common resistor above the CML loads
   We tried lowering the quad bases by 0.1 V with a common rppd above the
   CML loads. It moves the quad emitters down with the bases, so the quad's
   Vce goes up by the same 0.1 V. In a scratch operating point with the LO
   at its crossing, removing the resistor took the quad from 0.92 to 0.82 V
   at tt, 1.02 to 0.92 V at slow and 0.84 to 0.75 V at fast, and gave the RF
   pair 0.1 V more. The resistor was removed.

IF clamp at -40 C
   At the slow corner a 0 dBm burst drives the quad to full steering. The
   back-to-back clamp then sits at 0.88 V differential, not 0.7 V, because
   an npn13G2 needs about 0.88 V at -40 C for the clamp current. In a
   scratch transient with a 3.44 mA tail and 493 ohm loads, the light-side
   quad reached 1.48 V. We raised R_L to 540 ohm, so V_L at slow is about
   1.0 V, and widened the clamp to two Nx=10 devices a side. The same
   scratch run then gave 1.37 V, with 0.85 V at fast and no saturation.

RF pair Vce
   The first bias leg left the RF pair at 0.33 V (fast) to 0.41 V (slow).
   Most of that came from the common CML resistor above. Without it the
   pair sits at 0.42 to 0.51 V, which the gain runs show is enough.

Power-down current
   The first ``powerdown`` run at fast read 6.3 uA, still falling. The RF
   bias node and its 8 pF of coupling charged towards vdda only through
   the leg diode, whose current falls as 1/t, so it was still near 2 uA
   300 ns after the shutdown. A PMOS now pulls that node to vdda while the
   bias is off. The LO bias node needed no switch, because its leg
   resistor charges it to vdda, but the bench window now starts 20 cycles
   after ``en`` falls. In the next run the supply current fell to 0.26 uA
   (0.13 uA from each supply) by 880 ns.

CML pair Vce during the supply ramp
   The first complete ``wake`` runs read 2.75 V on the CML pair at tt, 40 ns
   into the 40 ns supply ramp. The LO bias leg (6 kohm) charged the bases
   and their 8 pF of coupling with a 50 ns time constant, so the bases lagged
   vdda by over a volt while the collectors followed it through the loads.
   The running LO then forward biased the pair on its peaks and held the
   tail node low. A PMOS switch from vdda on the bias node did not help
   enough (1.95 V at tt, 2.23 V at slow), because the level shifter output
   that drives it is undefined until vddl is near 0.8 V. The leg is now
   600 ohm at 0.5 mA (5 ns), and a 200 ns cut of the ``wake`` deck read
   1.30 V (tt), 1.49 V (slow) and 1.12 V (fast) as the largest Vce, each on
   the quad or the RF pair during the ramp. At slow that leaves 11 mV, set
   by two Vbe at -40 C with the displacement current of a 40 ns ramp.

Supply ramp headroom
   The first cut left the quad 11 mV under the 1.5 V limit at the slow
   corner, 39 ns into the supply ramp with ``en`` low. The quad emitters
   sat two Vbe below vdda (follower and quad, each carrying only the
   ramp's displacement current) while the IF nodes followed vdda through
   R_L. A 20 kohm rppd pull-up from vdda to each quad base now holds the
   bases near vdda while the followers are off, so the ramp sees one Vbe
   on the quad. Each costs about 50 uA while the LO buffer runs.

RF pair at the cold, high-supply crossing
   At ss, -40 C and 3.6 V the RF pair read 1.564 V at 33.9 ns. The RF bias
   node and its 8 pF of coupling charged only through the 6 kohm leg until
   ``en_bias`` was defined, so the RF pair's emitters stayed near ground
   while its collectors rose. The leg transistor is now a follower from
   vdda with its own 100 uA sink, and the bias node follows the ramp about
   one Vbe down. A diode-connected npn13G2 in its collector keeps its
   running Vce near 0.6 V, because with the collector at vdda the follower
   itself would see about 1.5 V at -40 C. The running RF bias level did not
   move (RF pair Vce in the search 0.550 V before, 0.537 V after, at slow).

Keep-alive sinks on the quad bases
   With the pull-ups alone, the steps in which the tail runs and the LO
   buffer is off would lift the RF pair's collectors to about 1.5 V at
   -40 C (a hand estimate). Two sinks mirrored from the LO bias reference,
   on whenever the bias core runs, pull the bases about 0.5 V below vdda
   in those steps. At 100 uA they gave 1.433 V on the quad at slow as the
   bias turned off (1253.5 ns), because the IF nodes jumped 0.54 V at the
   bleed release while the quad bases sat a whole Vbe low. At 25 uA the
   slow shutdown phase reads 1.205 V, and the RF pair 0.96 V in the wake
   steps and 1.02 V in the shutdown steps. A scratch cut of the shutdown
   with 30 fF added on the quad emitters and IF nodes and 20 fF on the RF
   pair's emitters raised no Vce (largest 1.25 V).

Drawn core
----------

The core is drawn by ``layout/gilbert_core.py`` and extracted by Magic
through ``signoff extract``. The figures in this section come from
``signoff run signoff/gilbert_core.toml --only drc,lvs,pex,faults`` and
from ``make layout``.

Off-grid vias
   The npn13G2 PCell centres its emitter row 7.5 nm off the 5 nm grid, so
   a via placed midway between two emitters fell off grid and the kit's
   deck reported V3.a and off-grid errors. Every coordinate the script
   draws is now snapped to 5 nm.

Via2 at the tail strap ends
   The Metal2 straps of the tail stopped at the edge of the outer source
   strips, which left those Via2 columns without enclosure (V2.c1). The
   Metal2 and Metal3 straps now overhang by 0.2 um.

Tail gate fingers
   The nmosHV PCell draws each gate finger on its own, with no contact, so
   an 80-finger device has 80 floating gates. The script draws one shared
   poly bar with a contact on each finger and a Metal1 gate bus, and joins
   sources and drains with its own straps.

Tail floorplan
   A single tail row of 80 fingers was 118 um long and left most of the
   core empty (8721 um2). The tail is now two mirrored rows of 20 + 1 + 20
   fingers on a shared gate bar, with one reference finger in the middle of
   each row, and the core was then 67.1 um by 79.2 um (5311 um2).

Merged fingers
   Magic extracts every MOS finger as a device of its own, so the tail alone
   would add 80 PSP instances to each whole-circuit run. ``make layout`` runs
   ``layout/merge_fingers.py`` on Magic's netlist. It turns each finger so
   that its source is on the bulk net, sums w, ng, areas and perimeters of
   fingers that share model, nets and length, and keeps every parasitic
   capacitor. The 104 extracted devices become 24, and the merged netlist
   carries the same 222.3 fF of wiring capacitance as Magic's. The RF
   units share no nets, so each stays an instance of its own and keeps its
   own mismatch draw.

RF pair in unit devices
   The kit draws each npn13G2 instance's area with a 10 % sigma whatever
   its Nx, so one Nx = 4 device a side matched no better than an Nx = 1.
   Each side of the RF pair is now four Nx = 1 units, each over its own
   111 ohm rppd (w = 2.5 um, l = 0.8 um), which keeps the emitter area, the
   device's own emitter resistance and the 28 ohm a side of the single
   resistor. The eight units stand in one row at a 7.5 um pitch in the
   order p n n p p n n p, so both sides have their centroid on the core's
   axis. The bases reach two Metal1 tracks between the row and the
   resistors, and the collectors two Metal3 tracks above the row, from
   which Metal4 rises to the quad's emitter junctions. With mismatch on the
   RF units alone (``mm_ok = 0`` on every other kit device, *scratch*
   copies of the ten ``iq_core`` samples at tt), the I/Q gain imbalance
   read 0.002 to 0.357 dB with the single devices (0.18 dB rms) and 0.010
   to 0.185 dB with the units (0.08 dB rms).

   Signoff names an extracted net after the schematic only where the match
   is unique, and the four units of a side can be exchanged, so their
   emitter nets came out as ``emitter_``, ``emitter__`` and so on. The
   script labels each emitter drop ``em_p1`` to ``em_n4`` on Metal2, and
   the merged netlist then keeps the schematic's device and net names,
   which the Vce probes need.

   The core grew to 67.1 um by 87.6 um (5875 um2) and its extracted
   wiring to 222.3 fF. The collector tracks span the row, so each quad
   emitter node carries 18.5 fF (col_p) and 17.9 fF (col_n) instead of
   9.8 fF, which costs about 0.02 dB of gain. The six extra devices a side
   made a ``wake`` run at tt take 714 s of CPU against 668 s (*scratch*,
   both runs side by side on the same machine).

Extraction path
   With ``extracted`` set, ``signoff extract`` writes the project's netlist
   rather than Magic's, and fails while that file does not exist yet. The
   path therefore comes from the variable ``merged_netlist``, which the
   ``layout`` target empties for the extraction run.

Fault build
   The planted layout fault first failed in its build, because ``make
   layout`` runs the match inside ``signoff extract`` and stops on a
   mismatch. The fault's build remakes only the GDS, so the mismatch is
   reported by the LVS check, as it must be.

Builds side by side
   CI on dfd505c failed: the build of the planted fault
   ``rf_emitter_resistors_short`` stopped in ``layout/gilbert_core.py``.
   The kit's PCell library preprocesses some of its modules into files of
   fixed names in the temporary directory (``via_stack_code_pre.py`` and
   others) and deletes each once it is loaded, so two layout scripts that
   start together delete each other's files, and sign-off builds the faults
   side by side. In five *scratch* rounds of six copies of the script
   started together, 6 of the 30 runs stopped that way, and a ``signoff run
   signoff/mixer.toml --only faults`` on a clean clone of dfd505c stopped
   the same way in the build of ``lo_iq_q_inputs_uncrossed``
   (``layout/lo_buffer_iq.py``). Each script gave the library a private
   temporary directory in cad4532; in six rounds of four copies of each
   script, all 48 runs wrote their GDS, and KLayout's ``LayoutDiff`` found
   both layouts equal to those of the old scripts. Both scripts now load
   the library through ``layout/kit_pcells.py``, which does the same in one
   place; in four rounds of four copies of each, all 32 runs wrote their
   GDS, and ``LayoutDiff`` found one build of each equal to the old. ``tests/test_layout_scripts.py``
   runs each script with every fixed name in the shared directory already
   taken.

Our own rule script
   ``layout/check_rules.py`` first found no space between two wide lines
   and none in a notch. KLayout's shielding hid the opposite edge, because
   the edges of the wide parts lie on the metal's own edges. Shielding is
   off, and an edge pair found from both sides is counted once. The script
   treats every part of an N+ area (Activ less pSD, nSD:block and NWell)
   as the thing that must lie within 20 um of a tie, which is stricter than
   the kit's deck. That deck only flags N+ shapes that do not touch the
   grown tie area, and on a test layout it missed a 38 um N+ stripe whose
   far end lay 39 um from its tie. The run of a wide line is counted per
   polygon edge, so a jog in the facing side can shorten it.

Calibration
-----------

Half-code sink
   A fixed half-code sink on if_n shifts every comparison of the search by
   the same amount, so the search still ends with the IF difference between
   zero and one code above the comparator's trip point. It cannot centre the
   residual. We left it out. The residual is at most one code (about 1.6 mV)
   plus the comparator's own offset.

Offset drift bench
   The drift bench first ran with the LO idle. The quad then sits at
   balance and amplifies its own mismatch by about 19, so in a ten-sample
   run the raw offset reached 114 mV and the search ended at code 0 or 63
   in six samples. The running macro never sees that state. The bench now
   holds the LO input static in each of its two states in turn and takes
   the mean, and the search ended between codes 29 and 36 in the same ten
   samples. The static states leave out the offset that the running LO
   adds, so the bench gives the drift with the LO static only.

Measurements
------------

Differential measure
   ``meas tran ... v(if_p,if_n)`` fails in a control block when only the
   two node voltages are saved, and a failed measure keeps its old value.
   The drift bench builds the difference with ``let`` first.

Vce probes
   The first complete ``wake`` runs printed no Vce at all, because a
   ``.meas`` in a batch run cannot read the two-node form ``v(a,b)``, and
   the 11-minute runs at tt had to be repeated. The probe generator now
   gives each npn13G2 a behavioural source whose node carries its Vce, and
   measures the maximum of that node. A 150 ns cut of the same deck printed
   every probe before the full runs were restarted.

Operating point of the trim fixture
   The DAC bench's operating point did not converge with the supplies
   already up, so the fixture now ramps both supplies from zero over 40 ns
   and raises the enables at 50 ns.

Step limit
   The first ``convert`` run at tt did not finish within 15 minutes with a
   10 ps step limit and reltol at 1e-4. On the first 400 ns of that deck,
   the step limit at 20 ps with the default reltol took 108 s against
   246 s, and the IF difference agreed within 2 uV at four times between
   200 and 400 ns. The whole-circuit benches now use those settings, and
   the ``convert`` run at tt finished in 10 minutes 19 seconds. The KLU
   solver (``.options klu``) took 131 s on the same 400 ns, slower than
   the default sparse solver, so it is not used. Most of the time goes
   into evaluating the PSP MOS models, about 5 ms per time point.

Step limit of the mismatch samples
   To save CPU time we tried the ``calibrate`` deck with a 40 ps and an
   80 ps step limit. With 40 ps the first two mismatch samples took 514 s
   and 521 s (58,600 and 56,200 time points, three runs sharing the
   machine) and read 3.549 mV and 0.744 mV, against 3.537 mV and 0.570 mV
   at 20 ps in CI. The device models, not the step limit, set most time
   steps, and the saving did not justify a 0.17 mV change, so the deck
   keeps 20 ps.

Records cut for the CPU budget
   CI reached 200 and then 214 CPU-minutes once the model and flow benches
   were in, while the machine ran slower than on earlier days. Every
   whole-circuit bench spends nearly all its time in the device models
   while the LO runs, so we cut the LO-running time that measures nothing.
   ``convert`` now starts its tone at 815 ns, just after ``ready``, and
   takes the gain over 850 to 950 ns instead of 950 to 1150 ns, with the
   side bins of its tone check at 10 and 30 MHz. The offset window of
   ``wake`` and ``calibrate`` is 50 ns instead of 100 ns (121 LO
   periods), so ``calibrate`` stops at 890 ns. The ``core`` bench starts
   from its operating point and takes its gain over 50 to 150 ns. It read
   15.314, 15.459 and 15.181 dB against 15.314, 15.456 and 15.181 dB from
   the 400 ns record, in 47 to 59 s a corner instead of about 100 s. In
   hand runs at tt the cut ``convert`` read 15.1752 dB (15.175 dB before)
   over 70,300 time points instead of 87,900, and the cut ``calibrate``
   0.792068 mV (0.792072 mV) over 65,100 instead of 69,500. The next CI
   run took 181 CPU-minutes, against 200 and 214 in the two runs before
   the cut.

Conversion folded into the wake run
   ``convert`` repeated the first 815 ns of ``wake`` at every corner only
   to add a -30 dBm tone. The tone now starts at 885 ns in ``wake``, after
   the offset window, and the gain is taken over 920 to 1020 ns. The 0 dBm
   burst follows from 1020 to 1120 ns and ``en`` falls at 1140 ns, so the
   run is 1320 ns instead of 1190 ns and the function and gain rows read
   ``wake``. The function check asks that ``ready`` holds through the gain
   window, since it now falls with ``en`` later in the same record. A hand
   run at tt (``signoff sim signoff/mixer.toml wake --corner tt``) read
   15.1768 dB and function 1, against 15.18 dB from ``convert`` in CI at
   3c7742c, and 0.792 mV, 749.46 ns, 8.331 mA and 1.1754 V, which are the
   earlier ``wake`` figures to the digits the README gives.

KLU
   Each transient deck was run with Sparse 1.3 and with KLU at one corner,
   one thread each, while other runs shared the machine. The figures agreed
   to the last printed digit except one Vce phase (1.16468 against
   1.16465 V) and a comparator trip point of 8e-9 mV: ``wake`` at tt took
   666 s against 645 s, ``powerdown`` at fast 278 s against 260 s,
   ``wake_steps`` at slow and 3.6 V 285 s against 215 s, ``core`` 35 s
   against 33 s, ``drift`` 65 s against 58 s and ``model`` 64 s against
   60 s. ``calibrate`` had given the same figures with KLU in an earlier
   side-by-side run. ``wake``, ``wake_steps``, ``calibrate``,
   ``powerdown`` and ``core`` now ask for KLU. In the first CI run with
   KLU the model's transistor run lost its operating point at fast
   ("timestep too small" on the bias core's npn), although tt had agreed,
   so the ``model`` and ``drift`` decks went back to Sparse, which passed
   at every corner and in all ten drift samples. ``bias`` and ``dac`` run
   in seconds and stay on Sparse, and so does every ``.noise`` run, which
   KLU breaks.

Cold high-supply record
   The row vce_cold_high_supply ran the whole ``wake`` record at slow and
   3.6 V, which signoff starts after every corner, so it set the wall time
   of CI (about 830 s from 1190 s in). Only the ramp and the wake steps
   move with the supply level, because the quad's Vce in the search and the
   burst is referred to vdda (1.273 V at 3.6 V against 1.301 V at 3.0 V
   in CI at 3c7742c). The row now reads ``wake_steps``: the supply ramp,
   the wake steps, ``en`` dropped at 460 ns after the first trial, and the
   shutdown, stopped at 660 ns. At slow and 3.6 V it read 1.2516 V (ramp
   1.1523 V, wake 1.2516 V, shutdown 1.2151 V) in 215 s, against 1.252 V
   for the wake steps of the whole record.

Time-outs under load
   With a 15-minute limit, the first ``wake`` run at tt and the first
   ``convert`` run at slow were stopped while nine ngspice processes shared
   the eight cores. The three whole-circuit benches now have 30 minutes.

ngspice fft
   ngspice's ``fft`` pads the record to a power of two, so a 200 ns coherent
   window no longer falls on whole bins. The benches write the waveform with
   ``wrdata`` and ``measure.waveform.tone`` takes one DFT bin at the exact
   frequency, sampled at 2.5 ps so that the LO harmonics do not fold onto it.

Co-simulation
-------------

sim_args case
   ngspice lowers the case of the ``sim_args`` path of d_cosim, so a path
   with capitals fails to open. Depending on the deck, the run then hangs or
   runs on with every output at 0. The sign-off tool links the compiled file
   into the run folder, which avoids the problem there.

Missing timescale
   Without a ``timescale`` Icarus uses 1 s units, and the ivlng shim never
   advances time. Every output then stays at 0 with no error. Both SystemVerilog
   files carry ``timescale 1ns / 1ps``.

Unknown check on a function result
   In Icarus, ``$isunknown`` applied directly to a function call returned
   true for a fully known value, so the first reset test counted 2816
   unknowns where there were none. The testbench now copies the outputs
   into a variable and tests that.

Enum state from the testbench
   Icarus refuses a cast to a type named through a hierarchical reference
   and has no ``$cast``, so the testbench could not scramble the state
   register. The state type now lives in ``cal_sequencer_pkg``, which the
   testbench casts to.

Vector order and delays
   ivlng maps the first node of a d_cosim vector to the most significant bit
   of the packed port, and the wrapper is ordered to match. d_cosim and the
   bridges default to 1 ns delays, so every delay is set explicitly (200 ps
   clock to output, as a kit flip-flop at typical).

Sequencer
---------

The figures in this section come from ``benches/cal_sequencer_tb.sv`` in
Icarus, run with ``python3 -m measure.sequencer`` and seed 1 (774 cases).

Synchroniser set behind the closed gate
   An ``en`` pulse that ended before ``active`` rose left ``en_meta`` and
   ``en_sync`` at 1 with the clock gated, and the next ``en`` rise woke the
   sequencer on its first edge, which the gate can shorten. On the earlier
   RTL the testbench counted 92 gate closures with ``en_sync`` set and
   ``ready`` as early as the 35th edge (296 failures in all). The
   synchroniser is now cleared asynchronously by ``rst_n & (en | active)``,
   which acts only while the gate is closed.

ready after a caught glitch
   With the synchroniser fixed, a short low glitch of ``en`` in DONE that
   the synchroniser caught let ``ready`` rise again when ``en`` returned,
   for up to two cycles ahead of the power-down that the glitch started
   (16 failures). ``ready`` now sets through a two-flop stage that ``en``
   low clears at once, so it returns two edges after ``en`` and only with
   the synchronised ``en`` high in DONE. The wake timing is unchanged:
   ``ready`` still comes on the 38th rising clock edge after ``en``.

Relative run folder
   The sequencer bench failed when ``SIGNOFF_DIR`` was a relative path,
   because vvp runs inside the folder. The folder is resolved first.

Model
-----

The figures in this section come from the ``model`` bench, run with
``signoff sim signoff/mixer.toml model --corner CORNER`` on the extracted
core, and from runs of its decks on a patched copy of the project.

Self-heating in the pair sweep
   npn13G2 has a thermal resistance of 3.26 K/mW with a pole near 30 MHz,
   so the DC sweep of the RF pair read G_m 2.6 % high (20.26 mS against
   19.74 mS from an AC run at 2.44 GHz, 0.22 dB of gain). Before the sweep
   each core device is held at its operating-point temperature, with its
   thermal resistance made negligible and ``dtemp`` set from its thermal
   node, and the DC G_m then reads 19.74 mS.

Clamp sweep about ground
   The first sweep of ``if_clamp`` ran about 0 V, where the
   collector-substrate junctions conduct for negative voltages and the
   curve came out lopsided. The clamp is now swept about the IF level.

Operating points in one session
   ngspice drops the vectors of one ``op`` when the next runs, which left
   "no such variable" errors. The values are kept in ``set`` variables.

Held IF level
   The pair sweep holds the IF nodes at their running level with a
   source. One correction with the drawn 540 ohm left 18 uA in that source
   at slow. A secant step now brings it to about 5 nA.

Singular matrix in gmin stepping
   At fast the clamp sweep prints a singular-matrix warning inside gmin
   stepping and then converges. It no longer counts as a failed run, while
   errors, aborts, too-small steps and non-convergence still do.

Error pattern of the block runs
   The model bench failed a block run on any log that held "rror", and
   the drift bench on any such standard error. Once ``ptat_bias`` brought
   out its mirror gates, the net ``mirror_gate`` matched it, in a printed
   operating point of the model's block runs and in a singular-matrix
   warning during gmin stepping in two drift samples of the first CI run.
   Both now ask for the word "error".

Two-tone levels
   At -30 and -20 dBm a tone the IF peaks near 0.6 V, where the clamp
   starts to conduct, and the IM3 slope read 3.21 (intercept 0.76 dBm at
   tt). The intercept now comes from -35 and -25 dBm, where the slope is
   2.98 to 3.00, and the product at -20 dBm is printed beside it.

Transistor two-tone runs
   ``make two_tone`` runs the extracted core in the macro's own fixture
   (bias, RF input, LO buffer, clamp, DAC at mid-scale, comparator with its
   strobe low, the macro's wire loads) from a dead supply, with two tones
   at 2.440 and 2.441 GHz from 250 ns and a 1 us record from 300 ns, at
   reltol 1e-4 and step limits of 5 and 2.5 ps. On the core with unit RF
   devices (the run started at 23:33 UTC on 2026-12-25 on the cells and
   layout of commit d54f889) it read at tt, for the lower and upper
   product against its neighbouring tone:

   ========  ==================  ==================  ==============
   Tone      5 ps                2.5 ps              model
   ========  ==================  ==================  ==============
   -25 dBm   -63.87, -65.93 dBc  -63.80, -65.90 dBc  -57.71 dBc
   -20 dBm   -48.16, -48.54 dBc  -48.17, -48.56 dBc  -46.10 dBc
   ========  ==================  ==================  ==============

   The two step limits agree within 0.1 dB, and the fundamentals are
   within 0.07 dB of the model's (-15.31 against -15.25 dBV at -25 dBm).
   The runs took 1112 to 1854 s each. The model's products come from the
   ``model`` bench at tt in the CI run at d54f889 (its -25 and -20 dBm
   records). The earlier core, with one RF device a side, read within
   0.11 dB of these figures.

   The transistors read 6 dB less IM3 than the model at -25 dBm, and the
   two sides differ by 2 dB. Scratch runs at -25 dBm and 5 ps found the
   comparator behind it. The core with its drive and no clamp, DAC or
   comparator (the model's own comparison fixture, from its operating
   point) read -57.39 dBc on both sides, and -46.82 dBc at -20 dBm.
   Adding the clamp left -57.36 dBc. The macro fixture without the
   comparator read -57.35 dBc on both sides, and without the DAC but with
   the comparator -63.93 and -65.85 dBc. So the comparator's input filter
   and preamp load the IF nodes with a nonlinear, frequency-dependent
   current that partly cancels the RF pair's third-order product, and its
   phase differs at 19 and 22 MHz. We have not separated the mechanism
   further. The model leaves the comparator out, so its IIP3 is the lower
   and safer figure, and the macro in its fixture is more linear than the
   iip3 row says.

Fault with short emitter resistors
   The planted fault was meant to change only the layout script. The match
   of the extraction against the schematic compares the W and L of each
   rppd within 1 %, so a layout-only change stopped ``make layout`` with a
   mismatch and left no netlist to simulate. The fault therefore resizes
   the resistors in the schematic as well, as a designer who chose the
   wrong size would.

Quadrature pair
---------------

The figures in this section come from the pair's benches (``lo_iq``,
``iq_core``, ``iq_wake``, ``iq_powerdown``) run with ``signoff sim`` on
the extracted core, and from *scratch* copies of their decks made while
sizing the LO buffer.

Third harmonic at fast
   With the low-pass ahead of the split alone and 0.5 mA followers, the
   phase error reached -0.99 degree at fast with the LO's third harmonic
   at 270 degrees (scratch). The split still passed -41 to -43 dBc of it,
   and Q carries three times I's share. An equal RC after each split
   output keeps the 90 degrees and takes the harmonic down again. The
   worst point then fell to about -0.53 degree.

Amplitude to phase in the limiters
   The RC spread leaves the split outputs 1.6 and 1.8 dB apart at slow
   and fast, and the first CML stage turns that into about 0.4 to
   0.5 degree. Emitter degeneration, half the split impedance and more
   stage current each moved it by less than 0.1 degree, so we kept about
   0.4 degree of it.

Incomplete limiting with wcs passives
   ``make crossings`` read an I/Q gain imbalance of 0.120 dB in ``iq_core``
   at ff_passives_wcs, over the 0.1 dB row. There the LO amplitudes at the
   quads were 0.234 and 0.259 V (``lo_iq``, 0.91 dB apart) and the quad
   drive 7.6 V_T, so the second stage no longer limited. The first stage's
   loads went from 870 ohm to 1.2 kohm. The same crossing then read
   0.068 dB and 8.7 V_T, the other crossings 0.009 to 0.024 dB, and slow
   0.016 dB with the phase error up from 0.47 to 0.61 degree.

Step limit and the IF phase
   A 20 ps step limit read the IF phase of ``iq_core`` up to 1 degree off
   (fast: -1.21 degree at 20 ps against -0.19 degree at 5 ps, scratch),
   which would fail the 1 degree row for nothing. ``iq_core`` first stepped
   at 5 ps with gear integration and recorded 70 ns, which read within
   0.0002 dB and 0.0004 degree of a 50 to 150 ns window. ``iq_wake`` keeps
   20 ps, so the phase and imbalance it prints are rough, and the rows take
   them from the ``iq_core`` circuit.

Trapezoidal rule on the pair's signal path
   The mismatch samples at slow and fast and the three harmonic phases
   would have taken CI past its budget at 5 ps. Against gear at 2.5 ps
   (copies of the CI run at d54f889, scratch), gear at 5 ps read the
   phase error 0.014, 0.025 and 0.005 degree off at tt, slow and fast,
   while the trapezoidal rule read 0.001 degree off at 5 ps at tt and slow,
   and 0.007, 0.036 and 0.018 degree off at 10 ps. In sample 1 the
   trapezoidal rule at 10 ps read 0.006 degree off, gear at 5 ps
   0.015 degree. The imbalance agreed within 0.0003 dB throughout. At
   10 ps a run takes half the time of gear at 5 ps at tt and two thirds at
   slow and fast, so the ``iq_core`` fixture steps at 10 ps with the
   trapezoidal rule. The whole-pair decks stay on gear: on a 200 ns cut of
   ``iq_wake`` the trapezoidal rule took a quarter fewer time points but
   only 5 % less time (scratch), and a 10 ns window start moved the phase
   of a fast sample by up to 0.012 degree, so the window still starts at
   20 ns.

Tolerance of the whole-pair runs
   The pair's added rows would have taken CI past its CPU budget, so
   ``iq_wake`` and ``iq_powerdown`` run at reltol 2e-3. Against the
   default 1e-3, whole ``iq_wake`` runs on the cells of d54f889 (the CI
   run's own at tt and slow, a side-by-side pair at fast, scratch) read
   the offsets within 0.003 mV, ``ready`` within 0.005 ns, the current
   within 0.002 mA, the largest Vce within 0.003 V and the smaller
   channel's gain within 0.06 dB, with a quarter fewer time points. At
   fast the run took 1003 s against 1340 s side by side. Its rough IF
   phase moved by up to 0.7 degree, which no row reads. ``iq_powerdown``
   at fast read 0.4259 uA either way.

The pair's corners outside CI
   CI at e5a4f6d still took 242 CPU-minutes, so ``iq_wake`` at slow and
   fast and ``iq_powerdown`` moved to ``make pair_corners``. Its first
   configuration included ``signoff/mixer.toml`` and ran ``signoff sim``
   with ``--corner slow,fast``, which replaces each row's corners, so
   iq_active_current, a tt row, was judged at fast (16.47 mA against
   15 mA), the command exited 1 and make stopped before ``iq_powerdown``.
   ``sweeps/pair_corners.toml`` now takes the macro's circuit from
   ``signoff/mixer.circuit.toml`` (the cells, the extraction, the spice
   includes and the ``iq_wake`` bench), which ``signoff/mixer.toml``
   includes too, with the locked limits, so it judges
   only its own rows.

Harmonic phase of the nominal rows
   The nominal rows first drove the LO's third harmonic at 330 degrees,
   the phase that moved the I/Q phase most at tt, and so judged the
   mildest case at fast. ``iq_phases`` now runs the ``iq_core`` circuit
   three times in one ngspice run (``alterparam`` and ``reset``), with the
   harmonic at 0, 120 and 240 degrees, and fits a constant and a sinusoid
   to the signed imbalance and phase deviation, whose worst is exact for a
   small harmonic. Its first record equalled a plain ``iq_core`` run at
   0 degrees sample for sample, and the fit predicted a separate run at
   330 degrees within 0.002 degree at tt and fast (``signoff sim`` runs of
   the benches before the LO buffer change, gear at 5 ps). The post script
   checks that the three records differ in the harmonic's phase alone and,
   for the weak-LO rows, that the LO has the level the row asks for. It
   reads the LO 0.2 % low from the 10 ps steps, so that check allows
   0.5 %.

Mirror wires of the pair
   ``mirror_gate`` and ``mirror_cascode`` carry the PTAT mirror's gates
   across the macro to ``bias_q``. Each is estimated at 400 um of Metal2
   (30 fF), with 2 fF to a Q IF line. A first estimate also ran each
   beside one Q LO line for 50 um (2 fF), which loaded that line alone and
   moved the I/Q phase at fast by 0.17 degree (0.197 against 0.026 degree
   at 330 degrees, ``signoff sim`` runs of ``iq_core``). The wires must
   therefore cross the LO lines at right angles and cross all four alike,
   which the netlists model as 0.5 fF a crossing. A 0.5 pF capacitor
   holds each net to vdda at ``bias_q``. More capacitance slows the wake:
   the Q tail settles within 1 % 56 ns after a wake at slow with none,
   87 ns with 0.5 pF, 119 ns with 1 pF and 183 ns with 2 pF, against the
   120 ns that ``iq_bias`` allows. ``iq_bias`` starts the bias core from a
   dead supply and re-enables it with ``bias_q``, the wires and the
   capacitors in place. The I and Q tails then read 100.0, 85.9 and
   117.8 uA at tt, slow and fast, equal to four digits.

Phase of the LO against the IF
   The LO buffer's block bench first judged the phase of the fundamental
   at the quad bases, which read 0.19 degree at tt while the IF read
   0.31 degree, because the quad switches on zero crossings. It now also
   prints the phase of tanh(v/2V_T) of the base voltage, which tracks the
   IF.

Sign of the quadrature
   The Q stage takes the high-pass branch crossed, so Q lags I at the
   quads and the Q channel's IF leads I's by 90 degrees with the RF above
   the LO. ``measure.iq`` first expected the other sign and read
   179.9 degrees. The planted fault uncrosses the Q stage and reads
   about 180 degrees.

KLU and the pair's operating point
   With KLU, ``iq_core`` lost its operating point at fast ("timestep too
   small"), so the ``iq_core`` decks stay on Sparse. ``iq_wake`` and ``iq_powerdown`` use KLU,
   which matched Sparse on a 300 ns cut within 8 uV on the IF and 1 uA on
   the supply (141 s against 236 s at slow).

Gain imbalance over mismatch
   The pair's row allows 0.3 dB of I/Q gain imbalance in each of ten
   fixed-seed samples of ``iq_core`` at tt. It was missed in three
   recorded attempts, each judged on those ten samples:

   ======================================================  ========  ============
   Attempt                                                 Worst     Samples over
   ======================================================  ========  ============
   first LO buffer (commit 38e19a6)                        0.444 dB  2
   first CML stage at 1.2 kohm (CI at 0435175)             0.433 dB  1
   RF pairs in four unit devices a side (CI at d54f889)    0.415 dB  3
   ======================================================  ========  ============

   The units halved the RF pairs' share (see the drawn core's section),
   but the kit draws a new number for every instance, so the ten samples
   of each attempt are different draws, and the worst of ten moves by
   about a tenth of a decibel from one set of draws to the next. The
   *scratch* runs below repeat the ten samples of the CI run at d54f889
   with the kit's mismatch on one group of devices and ``mm_ok = 0`` on
   every other kit device.

   ======================================  ================  =======  ==================
   Mismatch only in                        Imbalance         rms      Phase error
   ======================================  ================  =======  ==================
   RF units                                0.010 to 0.185    0.08 dB  0.29 to 0.36 deg
   every device but the RF units           0.001 to 0.488    0.19 dB  0.16 to 1.62 deg
   CML limiters' npn13G2, both stages      0.011 to 0.322    0.12 dB  0.02 to 2.50 deg
   MOS devices                             0.001 to 0.060    0.03 dB  0.20 to 0.42 deg
   rppd, rsil and rhigh                    0.009 to 0.077    0.04 dB  0.17 to 0.47 deg
   ======================================  ================  =======  ==================

   The limiters then set most of the spread. Their first stage saw about
   33 mV of LO at tt, so an offset of a few millivolts moved its zero
   crossings and took LO fundamental from that channel's quads. The LO
   buffer was then changed for matching (next entry), and the row is met.

Decomposition of the mismatch
   ``make decomposition`` reruns the ``iq_core`` samples with mismatch on
   one device group at a time. Imbalance is I less Q, and the phase
   deviation is each sample's phase error less the nominal run's. Before
   the LO buffer change (commit 1afd503, ten samples at tt and five at
   slow):

   =====================  ================  ========  ================  ========
   Mismatch only in       tt imbalance, dB  rms       tt phase, deg     rms
   =====================  ================  ========  ================  ========
   every device           -0.132 to +0.415  0.217     -0.94 to +1.90    0.83
   first CML stage        -0.102 to +0.574  0.186     -0.45 to +1.08    0.51
   second CML stage       -0.004 to +0.020  0.007     -1.11 to +2.01    0.98
   emitter followers      -0.001 to +0.002  0.001     -0.03 to +0.07    0.03
   quads                  -0.003 to +0.005  0.003     -0.25 to +0.20    0.16
   RF pairs               -0.185 to +0.057  0.081     -0.06 to +0.01    0.03
   passives               -0.049 to +0.053  0.034     -0.30 to +0.23    0.15
   MOS                    -0.060 to +0.054  0.030     -0.12 to +0.11    0.08
   =====================  ================  ========  ================  ========

   At slow the second stage alone spread the phase from -0.54 to
   +2.38 degree (1.34 degree rms) and the RF pairs the imbalance from
   -0.236 to +0.051 dB. After the change (commit 0f660fe, ten samples at
   tt, with the mirror wires and their decoupling, which draw every
   sample afresh):

   =====================  ================  ========  ================  ========
   Mismatch only in       tt imbalance, dB  rms       tt phase, deg     rms
   =====================  ================  ========  ================  ========
   every device           -0.132 to +0.152  0.098     -0.95 to +0.42    0.59
   first CML stage        -0.021 to +0.081  0.027     -0.48 to +0.83    0.41
   second CML stage       -0.006 to +0.013  0.005     -0.60 to +1.05    0.52
   emitter followers      -0.003 to -0.001  0.002     -0.04 to +0.09    0.04
   quads                  -0.005 to +0.001  0.003     -0.25 to +0.19    0.15
   RF pairs               -0.187 to +0.055  0.082     -0.06 to +0.01    0.03
   passives               -0.052 to +0.052  0.032     -0.14 to +0.32    0.14
   MOS                    -0.063 to +0.052  0.030     -0.12 to +0.10    0.07
   =====================  ================  ========  ================  ========

   More LO at the first stage cut its imbalance share by seven, and the
   lower first-stage load halved the second stage's phase spread. The RF
   pairs now set most of the imbalance and the two limiter stages most of
   the phase. The PTAT core's and the RF bias leg's npn13G2 are in no
   group.

LO buffer for matching
   The first CML stage saw 33 mV of LO at tt and 23 mV at slow, because
   the two-pole low-pass and the equal RC after the split each cost about
   10 dB. Its offset then moved the zero crossings far enough to take LO
   fundamental from one channel, and the second stage's input capacitance,
   drawn with the device's area, sat behind the first stage's 1.2 kohm.
   Three scratch attempts on the extracted cores, with ``iq_core`` at three
   harmonic phases and ten samples at tt, showed the trade:

   - without the RC after the split, a re-sized low-pass and a 675 ohm,
     97 fF split gave 86 mV at slow and at most 0.220 dB over mismatch,
     but the harmonic's worst phase error reached 1.14 degree at fast;
   - the same with 63 fF across each first-stage output moved the phase
     at the followers by up to 1 degree, so it went no further;
   - the old network with the first stages at 400 ohm and 0.45 mA took
     the amplitude-to-phase term to within 0.06 degree, but read up to
     0.67 dB over mismatch and 0.098 dB nominal at fast.

   A high-impedance RC after the split would keep more amplitude, but the
   first stage's 11 fF input capacitance is drawn with each device's area,
   and behind 2.3 kohm every femtofarad of difference moves the I/Q phase
   by about 1 degree (AC runs with one device at 1.1 times its area,
   scratch). The RC after the split therefore stays at low impedance
   (747 ohm and 55 fF, a pole near 3.1 GHz with the stage's own input), at
   0.36 degree per femtofarad, behind a 509 ohm, 129 fF split and a
   re-sized low-pass with a 94 ohm termination. A version sized for 70 mV
   at slow read 0.88 degree at fast nominally, so the network gives
   65.5 mV at slow (86 and 92 mV at tt and fast) for 0.59, 0.63 and
   0.82 degree (``lo_iq`` and the phase fit, before the mirror wires and
   with gear at 5 ps). The first stages run at 400 ohm and 0.45 mA, and
   the LO buffer draws 4.39 mA at tt, 0.33 mA more than before.

Quadrature trim
   Every row holds without a trim, but three samples at slow exceed the
   1 degree aim (1.09, 1.23 and 1.52 degree in CI), and the limiter stages
   set most of that spread. A trim to reach the aim would need a detector
   on the two LO fundamentals or on the IF, because one that multiplies
   the limited LO paths reads duty-cycle error as phase (about 6 degrees
   for a 1 sigma first-stage offset). Its steps must be under 1 fF, below
   the smallest MIM capacitor the rules allow (about 2 fF, a 0.8 to
   1.3 degree step on the split), and its search must run beside the
   offset search, since a 5-bit search after it puts ``ready`` near
   1050 ns. It gets a design review of its own before it is built.

Two-channel sequencer in Icarus
   Icarus refused a loop-variable index into a packed two-dimensional
   trim array on the left of an assignment, so ``trim`` is a flat vector
   indexed as 6 x channel + bit. The first parameterised RTL also used
   32-bit index arithmetic, which grew the routed one-channel sequencer
   from 242 to 255 cells. Indices sized to the trim width gave back a
   netlist equal to the earlier one.

Drawn LO buffer
---------------

``lo_buffer_iq`` is drawn by ``layout/lo_buffer_iq.py`` and extracted by
Magic through ``signoff extract``. Every pair bench simulates its merged
extraction, while the single mixer keeps the schematic ``lo_buffer``. The
figures in this section come from ``signoff run signoff/lo_buffer_iq.toml``
on commit 3d76087, from ``signoff sim`` runs of the pair's benches on the
same cells, and from *scratch* configurations that swap the extraction for
the schematic or scale its capacitors.

Floorplan
   The LO input, the two 3.7 pF coupling capacitors and the bias leg sit
   at the bottom edge. The two-pole low-pass and the RC-CR split stand on
   the block's axis above them, and the two channels above the split, with
   the followers' outputs at the top edge where ``mixer_iq`` meets them.
   One function draws a split half and one a channel, and each is placed
   twice, mirrored about the axis. The block is 202.1 um by 197.8 um
   (39964 um2) and carries 861.3 fF of extracted wiring capacitance. There
   is unused room beside the split, since the coupling capacitors set the
   width.

Mirror without a crossing
   The Q stage takes its inputs crossed in the schematic, so a Q channel
   drawn as the I channel's mirror image carries the other polarity from
   the first stage on: the mirror of amp_i_p is amp_q_n, and that of
   lobi_p is lobq_n. The script names the Q nets that way, so no wire
   crosses and every I node has a Q twin of the same shape. A twin pair
   such as lobi_p and lobq_n then sits on opposite sides of the two
   differential outputs (16.3 fF against 15.2 fF on the other side), so
   each channel has one output of each kind and both see the same loads.

Capacitor plates at the split
   A cap_cmim's bottom plate (its second pin, on Metal5) carries about
   1 fF to the substrate, and the schematic first put the Q series
   capacitors' plates on q_p and q_n (finding 23 of the design review).
   Those two capacitors are turned, top plate on the Q output, so the
   split's four outputs each carry one top plate. In the drawn split the
   resistor faces the resistor and the capacitor the capacitor, so i_p and
   q_p are each a resistor end, a top plate and the next resistor's end.
   The extracted capacitance (``node_caps``, parasitic elements only) is:

   .. list-table::
      :header-rows: 1

      * - Node
        - I
        - Q
      * - split output, p
        - 8.6087 fF
        - 8.6087 fF
      * - split output, n
        - 8.7083 fF
        - 8.7083 fF
      * - first stage input, p
        - 7.6115 fF
        - 7.6115 fF
      * - first stage input, n
        - 7.5958 fF
        - 7.5958 fF

   The twins agree to the 0.1 aF printed. Their neighbours differ: i_p's
   largest coupling is 1.97 fF to lo_bias and q_p's 1.74 fF to split_p,
   each to its own capacitor's bottom plate. Both therefore add to the
   element at the same place in the mirror, the I shunt and the Q series
   capacitor.

Dummies
   Each split half has a dummy column at its outer end, drawn like the
   live ones, with its resistors shorted by a Metal1 bar so that the whole
   column sits on lo_bias. LVS drops the eight dummies, and so does the
   finger merge.

Amplifier loads
   The first stages' 2.816 um loads are off the kit's 5 nm grid, and the
   DRC flagged the drawn body. They are drawn at 2.815 um, and the
   schematic now says the same (0.04 % less resistance).

Block bench of the LO buffer
   ``lo_phase`` (``benches/lo_buffer_iq.sp``) judges the LO buffer alone
   in ``signoff/lo_buffer_iq.toml``, fed by ideal 25, 50 and 20 uA into
   its reference diodes, at the same three harmonic phases and with the
   same fit as ``iq_phases``. Each follower output carries one quad's LO
   input and the 20 fF wire. The quad input comes from the base currents
   of both extracted cores in a ``lo_iq`` run at tt: 45 fF with 44 kohm at
   2.42 GHz and 2.7 uA of base current a side. The 44 kohm returns through
   10 pF, so that it draws no bias current. The fit gives -0.066 degree at
   330 degrees, where ``lo_iq`` reads -0.056 degree. On the schematic the
   worst phase error is 0.485, 0.715 and 0.641 degree at tt, slow and fast,
   at harmonic phases of 71, 224 and 99 degrees, so the 330 degrees of
   ``benches/lo_iq_drive.inc`` is no longer the worst phase at tt.

Merged LO buffer
   ``layout/merge_fingers.py CELL`` merges both drawn blocks. Each merged
   device takes the name of the schematic device with its model and nets,
   so device probes and the decomposition groups still find it; a
   resistor is matched with its ends either way round. Dummies with every
   terminal but the bulk on one net, such as a resistor tied to lo_bias at
   both ends, are dropped and counted. Parallel MIM units are
   merged only where the schematic has one capacitor, into one of their
   summed area and perimeter, which the kit's model both reads, and a MIM
   drawn with its plates the other way round keeps Magic's name, so that
   LVS refuses it.

Schematic against extraction
   The pair's nominal figures (``iq_phases``, worst over the harmonic's
   phase) with the LO buffer as schematic come from the CI run at
   ebce274, and with its extraction from ``signoff sim`` runs at 3d76087:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Imbalance, schematic
        - extracted
        - Phase error, schematic
        - extracted
      * - tt
        - 0.0024 dB
        - 0.0038 dB
        - 0.605 deg
        - 0.499 deg
      * - slow
        - 0.0059 dB
        - 0.0126 dB
        - 0.711 deg
        - 0.503 deg
      * - fast
        - 0.0225 dB
        - 0.0250 dB
        - 0.779 deg
        - 0.723 deg

   The LO buffer's own bench reads 0.485, 0.715 and 0.641 degree on the
   schematic and 0.438, 0.710 and 0.453 degree on the extraction, at
   0.013, 0.080 and 0.239 dB against 0.027, 0.113 and 0.275 dB of
   amplitude ratio at the followers. No imbalance moves by 0.05 dB.

   Only the pair's phase error at slow moves by more than 0.2 degree. Its
   fit is a constant and a sinusoid in the harmonic's phase, and both
   change. A *scratch* run with the schematic LO buffer at slow gave
   -0.251 degree and 0.461 degree of sinusoid, the extraction gives
   -0.100 and 0.403 degree, and the extraction with every parasitic
   capacitor at 60 % gives -0.124 and 0.427 degree. The sinusoid, which
   is the harmonic's share, shrinks as the wiring grows and extrapolates
   to the schematic's with no wiring. About 0.06 degree of the constant's
   0.15 degree scales with the wiring in the same way. The rest does not,
   and its source was not traced.

LO port on the extraction
   The bottom plates of the coupling capacitors put 26 fF to the
   substrate on each of lo_in_p and lo_in_n, and the split nodes carry 25
   to 29 fF. ``lo_iq`` at fast reads 10.29 dB of return loss on the
   extraction against 10.64 dB with the schematic (``signoff sim`` runs,
   the schematic one in a *scratch* configuration). In the CI run at
   0f73efd the return loss is 10.75, 11.04 and 10.29 dB (tt, slow, fast),
   and the first CML stage sees 75.4, 57.4 and 81.8 mV against 86.0, 65.5
   and 91.7 mV on the schematic, so the 70 mV aim of finding 21 is missed
   by more at slow. The mismatch rows still hold with 0.169 dB at worst.

Mismatch samples on the extraction
   The merged extraction lists the LO buffer's devices in another order
   than the schematic, so each sample draws other numbers for them, and
   sample numbers do not correspond to the runs before the LO buffer was
   drawn. In the CI run at 0f73efd the worst phase errors are 1.39 degree
   at tt (sample 8), 1.36 degree at slow (sample 2) and 1.005 degree at
   fast (sample 4), so the 1 degree aim is now missed at every corner,
   while the rows allow 2 degrees. The rms of the ten tt samples is
   0.72 degree against 0.59 degree in the decomposition run on the
   schematic, which ten samples cannot tell apart from a draw. A
   ``signoff sim`` run of ``iq_core`` at slow with ten samples, five more
   than the row takes, reached 1.77 degree in sample 8.

   The mismatch samples run with the LO harmonic at 330 degrees, which is
   no longer an extreme of the nominal fit on the extraction. The fits of
   ``iq_phases`` in that CI run read -0.08, -0.36 and +0.32 degree there
   (tt, slow, fast), against extremes of +0.50 and -0.47, +0.30 and
   -0.50, and +0.72 and -0.49 degree. If the harmonic adds the same
   sinusoid in every sample, which was not run, the worst samples would
   read about 1.79 degree at tt (sample 8), 1.51 degree at slow
   (sample 2) and 1.41 degree at fast (sample 4) at their worst harmonic
   phase, under the rows' 2 degrees. No row takes mismatch and the
   harmonic's worst phase at once.

Logic flow
----------

The flow figures come from ``python3 -m measure.flow``, which runs
``flow/run_flow.sh`` in an empty folder and times the routed sequencer at
the slow and fast Liberty corners of the kit's standard cells. It met both
rows on its first run, so no flow failure is recorded. The bench always
reruns the flow and checks that the RTL the flow read equals
``rtl/cal_sequencer.sv``, because the RTL changed during one of the first
runs and an old result would otherwise have been read.
