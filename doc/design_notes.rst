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

Calibration
-----------

Half-code sink
   A fixed half-code sink on if_n shifts every comparison of the search by
   the same amount, so the search still ends with the IF difference between
   zero and one code above the comparator's trip point. It cannot centre the
   residual. We left it out. The residual is at most one code (about 1.6 mV)
   plus the comparator's own offset.

Measurements
------------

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

Vector order and delays
   ivlng maps the first node of a d_cosim vector to the most significant bit
   of the packed port, and the wrapper is ordered to match. d_cosim and the
   bridges default to 1 ns delays, so every delay is set explicitly (200 ps
   clock to output, as a kit flip-flop at typical).
