Design notes
============

These notes record what went wrong on the way to the first whole-circuit
runs, with the cause and the fix. Figures come from schematic simulations
(ngspice, kit models). Runs marked *scratch* were made while sizing a block
with stand-in bias currents and are not part of the repository. The
sign-off runs are reproduced with ``signoff sim signoff/mixer.toml BENCH
--corner CORNER``.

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
   the mean, as for a square LO, and the search ended between codes 29 and
   36 in the same ten samples.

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
