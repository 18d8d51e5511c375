umbramix-wake: 2.4 GHz Gilbert downconversion mixer
=====================================================

umbramix-wake is a double-balanced Gilbert-cell downconversion mixer for a
2.4 GHz zero-IF receiver, built as a hard macro on IHP SG13G2. It converts
a 2.44 GHz RF input to a 20 MHz IF with the LO at 2.42 GHz, at a voltage
gain of about 15 dB into a load of 1 pF per side and 10 kohm differential.
The switching quad and the RF pair are npn13G2 devices, the tail is an
sg13_hv NMOS that takes the supply's excess, and the loads and emitter
resistors are rppd. A CML buffer squares the LO, and its emitter followers
set the quad's base level. One PTAT bias core feeds every block. Its core
resistor is rsil, whose rising resistance cancels most of the PTAT slope,
so the tail current, the IF common mode and the quad's headroom stay nearly
flat from -40 to 85 C.

When ``en`` rises, an on-chip sequencer wakes the blocks in a fixed order,
then cancels the IF differential DC offset with a 6-bit successive
approximation on a current DAC that steers into either IF load, and raises
``ready``. When ``en`` falls the blocks are switched off in the reverse
order, and the macro draws only leakage.

Block diagram
-------------

::

            vdda 3.0..3.6 V                                        vddl 1.08..1.32 V
               |                                                         |
 rf_p/n --> rf_input --> gilbert_core (RF pair, quad, hv tail, rppd loads) --+--> if_p/n
                               ^ quad bases         ^ tail     ^ IF nodes    | if_clamp across
 lo_p/n --> lo_buffer (CML, emitter followers) -----+          |             RC filter
                               ^ bias currents                  |             v
             ptat_bias ------------------------------> offset_dac     comparator (hv preamp,
               ^ enables and trim through level_up (vddl to vdda)      latch on vddl)
               |                                                        | decision
 clk, en, rst_n --> and2 clock gate --> cal_sequencer (vddl) <-----------+ --> ready, trim[5:0]

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - ``gilbert_core``
     - RF pair of four Nx = 1 units a side, each on a 111 ohm rppd emitter
       resistor (28 ohm a side), Nx = 4 quad in common centroid, sg13_hv
       tail at 4 mA, 540 ohm rppd IF loads. This block is drawn.
   * - ``if_clamp``
     - two Nx = 10 npn13G2 diodes each way across the IF outputs
   * - ``rf_input``
     - MIM coupling, 2 x 50 ohm termination, RF base bias follower
   * - ``lo_buffer``
     - MIM coupling, 2 x 50 ohm termination, CML pair, two emitter followers,
       20 kohm pull-ups and keep-alive sinks on the quad bases
   * - ``ptat_bias``
     - 1:8 delta-Vbe core on rsil, cascoded hv PMOS mirror, start-up, one
       switched output for each consumer
   * - ``offset_dac``
     - six binary-weighted hv NMOS sources (1.67 uA unit) steered to if_p
       or if_n, and a switched wake bleed on each IF node
   * - ``comparator``
     - two-pole RC filter, hv NMOS preamp on vdda, StrongARM latch on vddl
   * - ``level_up``
     - cross-coupled hv PMOS level shifter, vddl to vdda
   * - ``cal_sequencer``
     - synthesisable SystemVerilog on vddl, kit standard cells

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - latch, level shifter inputs and logic
   * - vss
     - ground
     - 0 V
     - common ground
   * - rf_p, rf_n
     - input
     - AC coupled
     - 2.44 GHz RF, terminated on chip in 100 ohm differential
   * - lo_p, lo_n
     - input
     - AC coupled
     - 2.42 GHz LO, 0 dBm from 100 ohm, terminated on chip
   * - if_p, if_n
     - output
     - about vdda - 1.1 V
     - IF, DC coupled, rated for 1 pF per side and 10 kohm differential
   * - clk
     - input
     - vddl
     - 50 MHz sequencer clock
   * - en
     - input
     - vddl
     - high wakes and calibrates the macro, low powers it down
   * - rst_n
     - input
     - vddl
     - active-low asynchronous reset of the sequencer
   * - ready
     - output
     - vddl
     - high once the trim code is found
   * - trim[5:0]
     - output
     - vddl
     - the trim code, for test

Note that ``ready`` and ``trim`` leave the sequencer without an output
register, so they can change shortly after a clock edge and ``ready`` falls
as soon as ``en`` does, without waiting for the clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Analog supply vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Logic and latch supply vddl
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Ambient temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     -
     - 50 MHz
     -
   * - LO level, available from 100 ohm differential
     -
     - 0 dBm
     -

The three corners of the characteristics below are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Passives and HBT
     - vdda
     - vddl
     - Temperature
   * - tt
     - typical
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - fast
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 85 C

Electrical characteristics
--------------------------

Every figure below is a simulation in ngspice with the kit's models. The
source column says whether it comes from the extracted layout of the
Gilbert core (inside the schematics of the other blocks), from the
schematic, from the Verilog-A model or from the routed sequencer, and names
the bench that made it. Unless a figure says otherwise, it comes from the
CI run of ``.ci/run`` at commit 0f73efd on a clean clone (every single-mixer figure equals that of the CI run at d54f889). The RF and LO are driven from
100 ohm differential sources, the LO at 2.42 GHz and 0 dBm, the RF at
2.44 GHz and -30 dBm, into the rated IF load. Limits are the
specification's. A dash means the figure was not taken at that corner.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 12 34

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source and run
   * - Voltage conversion gain, RF pins to IF pins
     - 15.17 dB
     - 15.31 dB
     - 15.05 dB
     - at least 10 dB
     - extracted core, ``wake``
   * - Conversion gain of the core with its RF input, LO buffer and bias
     - 15.31 dB
     - 15.46 dB
     - 15.17 dB
     - at least 10 dB
     - extracted core, ``core`` of the core's own configuration
   * - Conversion gain, model
     - 15.40 dB
     - 15.56 dB
     - 15.26 dB
     -
     - model, ``model``
   * - Model gain less transistor gain, magnitude
     - 0.10 dB
     - 0.11 dB
     - 0.09 dB
     - at most 0.5 dB
     - model against a 100 ns run of the extracted core with its drive and
       clamp, ``model``
   * - Input IP3, available source power
     - 4.02 dBm
     - 3.11 dBm
     - 5.01 dBm
     - at least 0 dBm (stretch 5 dBm)
     - model, two tones at 2.440 and 2.441 GHz, -35 and -25 dBm a tone,
       IM3 slope 2.99, 3.00 and 2.98, ``model``
   * - IM3 at -20 dBm a tone, relative to one tone
     - -46.1 dBc
     - -45.2 dBc
     - -42.4 dBc
     -
     - model, ``model``
   * - Input 1 dB compression point, available source power
     - -11.2 dBm
     - -10.7 dBm
     - -11.9 dBm
     -
     - model, ``model``
   * - Differential input impedance at 2.44 GHz
     - 132 - j41 ohm
     - 143 - j39 ohm
     - 121 - j44 ohm
     -
     - extracted core loading the RF input, AC run of ``model``
   * - IF offset before calibration (trim at mid-scale)
     - 0.79 mV
     - 0.73 mV
     - 0.87 mV
     -
     - extracted core, ``wake``
   * - IF offset after calibration
     - 0.79 mV
     - 0.72 mV
     - 0.87 mV
     - at most 8 mV
     - extracted core, ``wake``
   * - IF offset after calibration, ten mismatch samples
     - worst 2.56 mV
     - -
     - -
     - at most 8 mV
     - extracted core, ``calibrate``
   * - IF offset before calibration, ten mismatch samples
     - 0.38 to 8.97 mV
     - -
     - -
     -
     - extracted core, ``calibrate``
   * - Residual offset bound, one DAC code plus the comparator's trip point
     - 1.70 mV
     - 1.57 mV
     - 1.84 mV
     -
     - block runs of the DAC and the comparator without mismatch, ``model``
   * - Trimmed offset drift from 27 C to -40 C or 85 C, ten samples, with
       the LO input held static in each of its two states, which leaves
       out the offset of the running LO; the drift with a running LO is
       larger and is not quoted
     - worst 0.61 mV
     - -
     - -
     - at most 10 mV (stretch)
     - extracted core, ``drift``
   * - DAC half-range about mid-scale, the smaller side
     - 48.3 mV
     - 45.1 mV
     - 51.6 mV
     - at least 20 mV
     - schematic, ``dac``
   * - Enable to ready
     - 749.5 ns
     - 749.6 ns
     - 749.4 ns
     - at most 1000 ns
     - extracted core, ``wake``
   * - Analog supply current, running
     - 8.33 mA
     - 7.02 mA
     - 9.93 mA
     - at most 15 mA at tt
     - extracted core, ``wake``
   * - Power-down current, both supplies, clock and LO running: the
       analog blocks and the interface cells only, because the bench runs
       the sequencer in co-simulation, which draws no current, and no
       bench of the project measures the sequencer's own leakage; with it
       counted, the power-down current at fast lies just under the 2 uA
       limit
     - -
     - -
     - 0.24 uA
     - at most 2 uA at fast
     - extracted core, ``powerdown``
   * - Largest npn13G2 collector-emitter voltage over the whole wake run
     - 1.175 V
     - 1.300 V
     - 1.141 V
     - at most 1.5 V
     - extracted core, ``wake``
   * - The same at the slow corner with vdda at 3.6 V, over the supply
       ramp, the wake steps and a shutdown
     - -
     - 1.252 V
     - -
     - at most 1.5 V
     - extracted core, ``wake_steps``
   * - Bias core start-up from a dead start
     - yes
     - yes
     - yes
     - must start
     - schematic, ``bias``
   * - Bias loop gain peak, and phase margin
     - -9.3 dB, 180 deg
     - -9.1 dB, 180 deg
     - -9.3 dB, 180 deg
     - at least 60 deg
     - schematic, ``bias``
   * - Worst slack of the routed sequencer, 50 MHz, 5 % derate
     - 0.12 ns (hold at the fast corner)
     - -
     - -
     - at least 0 ns
     - routed sequencer at its own slow and fast Liberty corners, ``flow``
   * - Routing and antenna violations of the sequencer
     - 0
     - -
     - -
     - none
     - routed sequencer, ``flow``

The residual offset after calibration is the comparator's own offset plus
up to one DAC code (about 1.7 mV), because a search driven by a sign
comparator stops on one side of its trip point. A sample whose raw offset
is already small can therefore come out a little larger after trim, as
sample 7 does (0.38 mV before, 1.36 mV after).

Power-up and power-down
-----------------------

The supplies must rise with ``rst_n`` low, which clears every flop of the
sequencer and holds each block off. ``rst_n`` can be released once vddl is
up. ``en`` is asynchronous. The clock reaches the sequencer through an AND
gate whose other input is ``en`` or the sequencer's ``active`` flag, so
the clock can run all the time and stops inside the macro while it sleeps.

.. list-table::
   :header-rows: 1

   * - Step after ``en`` rises
     - Clock cycles at 50 MHz
   * - ``en`` synchroniser
     - 2
   * - bias core start and settle, consumers off
     - 6
   * - wake bleed on, tail on, bleed off
     - 5
   * - LO buffer on, IF and filter settle
     - 4
   * - successive approximation, 6 bits of 3 cycles
     - 18
   * - ``ready``
     - 2
   * - total
     - 37

The RF input should stay idle until ``ready`` rises, because the search
reads the IF differential DC. The LO must already run when the LO buffer is
enabled, because the offset is trimmed with the quad switching. In the
benches it runs from the start. Each bit sets its trial value, strobes the
comparator two cycles later and keeps or clears the bit on the third edge.

When ``en`` falls, ``ready`` clears at once and the sequencer runs the wake
steps backwards from whatever state it is in: LO buffer off, bleed on, tail
off, then the bias core and the bleed off, with the trim code back at
mid-scale. The clock must keep running for eight cycles after ``en``
falls, because the gate stays open on ``active`` until the last enable is
off. The supply current settles to leakage within 400 ns. An ``en`` pulse
too short to pass the synchroniser does nothing, and an ``en`` glitch while
the macro runs starts a full power-down followed by a new calibration.

Typical curves
--------------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the run
folders of a sign-off run of ``signoff/mixer.toml``, here the CI run named
above.

.. figure:: img/if_spectrum.png
   :width: 80%

   IF differential spectrum over the 100 ns gain window of ``wake`` at tt,
   with -30 dBm at 2.44 GHz from 885 ns, after the offset window (extracted
   core). The 20 MHz
   tone reads -20.5 dBV. The LO and RF cancel in the differential output,
   and the largest spur is the sum of LO and RF at 4.86 GHz, 26 dB below
   the IF tone.

.. figure:: img/gain_compression.png
   :width: 80%

   IF amplitude over the source EMF against available RF power, from the
   level sweep of the model at tt in ``model``. The 1 dB compression point
   is marked. The curve sits about 4.7 dB below the voltage gain at the
   pins, because the input is not matched to 100 ohm and the pins see more
   than half the EMF.

.. figure:: img/offset_trim.png
   :width: 80%

   IF differential offset of the ten mismatch samples of ``calibrate`` at
   tt before calibration (trim at mid-scale, just before the first strobe)
   and after it (extracted core).

.. figure:: img/wake.png
   :width: 80%

   ``wake`` at tt (extracted core). ``en`` rises at 61 ns, the search
   strobes the comparator six times from 470 ns, ``ready`` rises at
   810 ns, a -30 dBm tone starts at 885 ns, a 0 dBm RF burst runs from
   1020 to 1120 ns (off the IF scale) and ``en`` falls at 1140 ns. The IF difference is also shown averaged over
   one LO period, which shows each trim step.

Quadrature pair
---------------

``mixer_iq`` is the quadrature version of the macro for the zero-IF
receiver, in which the wanted channel and its image fold onto the same IF
unless I and Q are kept apart. It is a second top level built from the
same leaves: one ``rf_input`` drives the RF pairs of two drawn Gilbert
cores, and one LO buffer, ``lo_buffer_iq``, drives their quads 90 degrees
apart. Each channel has its own clamp, offset DAC and comparator, and one
sequencer with two channels searches both trim words at once on a shared
strobe, so ``ready`` still comes 37 clock cycles after ``en``.

::

                        +--> gilbert_core I --> ifi_p/ifi_n  (if_clamp, offset_dac, comparator)
 rf_p/rf_n --> rf_input +
                        +--> gilbert_core Q --> ifq_p/ifq_n  (if_clamp, offset_dac, comparator)
                                  ^ lob_i_p/n       ^ lob_q_p/n
 lo_p/lo_n --> lo_buffer_iq: coupling, termination, low-pass, RC-CR, two CML stages a channel, four followers
               ptat_bias, and bias_q with the Q channel's outputs from the same core
 clk, en, rst_n --> and2 gate --> cal_sequencer, CHANNELS = 2 --> ready, trim_i[5:0], trim_q[5:0]

The LO is terminated near 100 ohm differential and low-passed in two RC
poles, then split by a series-R, shunt-C branch (I) and a series-C,
shunt-R branch (Q) of 509 ohm and 129 fF. The two outputs are 90 degrees
apart for any RC spread, and an equal RC after each (747 ohm and 55 fF)
keeps them so while it takes the LO's third harmonic down again. Two CML
stages per channel (0.45 mA into 400 ohm, then 0.5 mA into 520 ohm) limit
the filtered LO, and four 0.4 mA followers with the pull-ups and
keep-alive sinks of ``lo_buffer`` drive the quads. Q lags I at the quads, so with the RF above
the LO the Q channel's IF leads I's by 90 degrees.

Pins
~~~~

The pins of ``mixer_iq`` are those of ``mixer`` except these:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ifi_p, ifi_n
     - output
     - I channel IF, DC coupled, rated for 1 pF per side and 10 kohm
       differential
   * - ifq_p, ifq_n
     - output
     - Q channel IF, the same load, leading I by 90 degrees for an RF above
       the LO
   * - trim_i[5:0], trim_q[5:0]
     - output
     - the two trim codes, for test

LO purity
~~~~~~~~~

The RC-CR split is exact for a sine only, and its high-pass branch passes
three times the low-pass branch's share of a third harmonic. The pair is
characterised with the LO's third harmonic at -30 dBc at the pins. The
nominal imbalance and phase error are the worst over the harmonic's phase,
from runs at 0, 120 and 240 degrees, and the mismatch samples take it at
330 degrees. The low-pass ahead of the split brings it to -39.4 dBc at tt
(``lo_iq``). The LO at the pins must therefore be a sine with its third
harmonic at -30 dBc or less. A square or trapezoid LO gives tens of
degrees of error. The LO input's return loss against 100 ohm is at least
10.2 dB at 2.42 GHz, and the pair keeps its balance with the LO 3 dB
down (-3 dBm).

Characteristics
~~~~~~~~~~~~~~~

Figures are simulations of two drawn blocks, the extracted Gilbert cores
and the extracted LO buffer, inside the schematics of the other blocks.
The tt column comes from the CI run named above. ``iq_wake`` at slow and
fast and ``iq_powerdown`` run outside CI, in ``make pair_corners``
(``signoff sim`` on the cells of commit e6918c2), to keep CI within its
CPU budget; the
other slow and fast figures come from the CI run. ``iq_phases`` runs the
pair's signal path from its operating point three times, with the LO's
third harmonic (-30 dBc) at 0, 120 and 240 degrees, and the rows take the
exact worst over that phase from a constant and a sinusoid through the
three runs. ``iq_core`` runs the same circuit once in each mismatch
sample. ``iq_wake`` takes the whole pair through wake-up, calibration, a
-30 dBm tone, a 0 dBm burst and power-down. The limits are the pair's own
rows in ``signoff/mixer.toml`` and ``sweeps/pair_corners.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 12 28

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source and run
   * - Conversion gain, I and Q
     - 15.16, 15.14 dB
     - 15.31, 15.27 dB
     - 15.03, 14.98 dB
     - at least 10 dB
     - ``iq_wake``; slow and fast in ``make pair_corners``
   * - Gain imbalance, nominal devices, worst over the harmonic's phase
     - 0.0038 dB
     - 0.0126 dB
     - 0.0250 dB
     - at most 0.1 dB
     - ``iq_phases``
   * - Phase error from 90 degrees, the same
     - 0.50 deg
     - 0.50 deg
     - 0.72 deg
     - at most 1 deg
     - ``iq_phases``
   * - Image rejection from the two above
     - 47.2 dB
     - 47.0 dB
     - 43.8 dB
     -
     - calculated
   * - Gain imbalance with -3 dBm of LO, nominal devices
     - 0.0073 dB
     - 0.0260 dB
     - 0.0492 dB
     - at most 0.1 dB
     - ``iq_phases`` at -3 dBm
   * - Phase error with -3 dBm of LO, nominal devices
     - 0.48 deg
     - 0.40 deg
     - 0.65 deg
     - at most 1 deg
     - ``iq_phases`` at -3 dBm
   * - Gain imbalance over mismatch, worst sample
     - 0.169 dB, sample 10
     - 0.117 dB, sample 2
     - 0.116 dB, sample 3
     - at most 0.3 dB in every sample
     - ``iq_core``, 10 samples at tt and 5 at slow and fast
   * - Phase error over mismatch, worst sample
     - 1.39 deg, sample 8
     - 1.36 deg, sample 2
     - 1.00 deg, sample 4
     - at most 2 deg in every sample
     - ``iq_core``, the same samples
   * - Image rejection over mismatch, lowest sample
     - 36.2 dB, sample 8
     - 37.3 dB, sample 2
     - 39.9 dB, sample 3
     -
     - calculated for each sample
   * - LO input return loss against 100 ohm, 2.42 GHz
     - 10.75 dB
     - 11.04 dB
     - 10.29 dB
     - at least 10 dB
     - ``lo_iq``
   * - Residual offset after calibration, larger channel
     - 0.79 mV
     - 0.72 mV
     - 0.86 mV
     - at most 8 mV
     - ``iq_wake``; slow and fast in ``make pair_corners``
   * - Enable to ready
     - 749.5 ns
     - 749.6 ns
     - 749.4 ns
     - at most 1000 ns
     - ``iq_wake``; slow and fast in ``make pair_corners``
   * - Analog supply current, calibrated, LO running
     - 13.80 mA
     - 11.60 mA
     - 16.47 mA
     - at most 15 mA at tt
     - ``iq_wake``; slow and fast in ``make pair_corners``
   * - Power-down current, both supplies: the analog blocks and the
       interface cells only, because the bench runs the two-channel
       sequencer in co-simulation, which draws no current, and no bench of
       the project measures the sequencer's own leakage; with it counted,
       the pair's power-down current at fast is over its 2 uA row, which
       is therefore failing (pending list)
     - -
     - -
     - 0.43 uA
     - at most 2 uA at fast
     - ``iq_powerdown`` in ``make pair_corners``
   * - Largest npn13G2 Vce over the whole run
     - 1.139 V
     - 1.284 V
     - 1.077 V
     - at most 1.5 V
     - ``iq_wake``; slow and fast in ``make pair_corners``

The image rejection is 10 log((1 + 2g cos p + g^2) / (1 - 2g cos p + g^2))
for a gain ratio g and a phase error p, taken for the nominal rows from
the worst imbalance and the worst phase error together, which may fall at
different phases of the harmonic. The current row is judged at tt as the
single mixer's is. At fast, 3.6 V and 85 C the pair draws 16.5 mA,
because every bias current rises with the supply's corner and the
temperature. Of the pair's current, the LO buffer draws 4.39, 3.74 and
5.21 mA at tt, slow and fast (``lo_iq``). The slow Vce peak is on a quad of the I core in the
0 dBm burst, as in the single mixer. In the supply ramp the pair's largest
Vce is 1.139 V at tt and 1.275 V at slow, on the first CML stage of the LO
buffer. The whole-pair run steps at 20 ps, which reads the IF phase up to
about a degree off, so its phase figures are not quoted.

The worst mismatch samples are these (``iq_core``, CI run named above).
The kit draws each npn13G2 instance's area on its own, and the
decomposition in the design notes (``make decomposition`` at tt, ten
samples, on the cells of commit 0f660fe, with the LO buffer as a
schematic) finds that the RF pairs set most
of the imbalance (0.082 dB rms with mismatch on them alone) and the two
CML stages of each channel most of the phase spread (0.41 and
0.52 degree rms).

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - Imbalance, I less Q
     - Phase from 90 degrees
     - Image rejection
     - Worst in
   * - tt, sample 10
     - +0.169 dB
     - -0.83 deg
     - 38.3 dB
     - imbalance
   * - tt, sample 8
     - -0.166 dB
     - -1.39 deg
     - 36.2 dB
     - phase and image rejection
   * - slow, sample 2
     - -0.117 dB
     - -1.36 deg
     - 37.3 dB
     - imbalance, phase and image rejection
   * - fast, sample 3
     - +0.116 dB
     - +0.87 deg
     - 39.9 dB
     - imbalance and image rejection
   * - fast, sample 4
     - +0.077 dB
     - +1.00 deg
     - 40.2 dB
     - phase

Every sample meets the rows of 0.3 dB and 2 degrees, and the aim of
0.2 dB. The aim of 1 degree is missed by sample 8 at tt (1.39 degree),
sample 2 at slow (1.36 degree) and sample 4 at fast (1.005 degree); the
design notes say what a quadrature trim would need to reach it. The phase
deviation is the sample's phase less 90 degrees, with the LO harmonic at
330 degrees in every sample.

.. figure:: img/iq_outputs.png
   :width: 80%

   I and Q IF outputs of ``iq_wake`` at tt over its gain window, with
   -30 dBm at 2.44 GHz (extracted cores and LO buffer, CI run at 0f73efd),
   averaged over one LO period. Q leads I by 90 degrees.

Layout
------

.. image:: img/gilbert_core.png
   :width: 50%

The Gilbert core is drawn by ``layout/gilbert_core.py``. It measures
67.1 um by 87.6 um (5875 um2), has no error in the kit's DRC deck, matches
its schematic in LVS and carries 222.3 fF of extracted wiring capacitance
(``make layout`` and the CI run). The quad is a 2 x 2 common centroid. The
RF pair's eight units stand in one row below it in the order p n n p p n n
p, each over its own emitter resistor, so both sides have their centroid
on the core's axis. The ports of the core are labelled on Metal1 inside
it.

.. image:: img/lo_buffer_iq.png
   :width: 60%

The pair's LO buffer ``lo_buffer_iq`` is drawn by
``layout/lo_buffer_iq.py``. It measures 202.1 um by 197.8 um (39964 um2),
has no error in the kit's DRC deck, matches its schematic in LVS and
carries 861.3 fF of extracted wiring capacitance (``make layout`` and the
CI run). The LO input and its 3.7 pF coupling capacitors sit at the bottom
edge, the low-pass and the RC-CR split on the block's axis, and the two
channels mirrored about that axis, with the four follower outputs at the
top edge. The split's I and Q outputs carry 8.61 and 8.71 fF (p and n) and
the first stages' inputs 7.61 and 7.60 fF, equal in I and Q. The other
blocks are schematics with estimated wire loads between them.

Behavioural model
-----------------

``model/mixer.va`` is a Verilog-A model of the mixer from its RF and LO
inputs to the IF pins, compiled by OpenVAF (``make model``). It is meant
for system simulation, where the transistor macro is too slow, and it
covers gain, compression, IIP3 and residual offset. Its equations follow
the signal path:

- a series coupling capacitor and a termination to ground on each RF input;
- the degenerated RF pair, whose differential current is
  I_T tanh(v / 2 V_T) with the base voltage split as
  V_d = v + R_E I_T tanh(v / 2 V_T), solved on an internal node;
- the quad emitter nodes, where the extracted capacitance shunts the quad's
  emitter conductance I_T / 2 V_T;
- the quad's steering, tanh(v_LO / 2 V_T) of the LO voltage at its bases;
- the IF loads, R_out with C_out on each side, to the IF common mode;
- the clamp across the IF outputs, a diode pair with a series resistance;
- the residual offset after calibration, as a source at the IF pins.

The ``model`` bench takes every parameter from block runs at the corner it
is given, and none from a conversion gain run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
     - slow
     - fast
   * - coupling and termination
     - AC run of ``rf_input`` loaded by the core at 2.44 GHz
     - 0.40 dB loss
     - 0.31 dB loss
     - 0.53 dB loss
   * - I_T, R_E (with the device's own), G_m
     - DC sweep of the RF pair with the quad held switched
     - 4.03 mA, 36.6 ohm, 19.8 mS
     - 3.38 mA, 41.2 ohm, 18.4 mS
     - 4.82 mA, 32.5 ohm, 21.5 mS
   * - quad emitter capacitance, each side
     - capacitors on col_p and col_n in the simulated netlist
     - 18.2 fF
     - 18.2 fF
     - 18.2 fF
   * - LO amplitude at the quad bases
     - transient run of ``lo_buffer``
     - 356 mV
     - 333 mV
     - 383 mV
   * - R_out, C_out, each side
     - AC impedance of the IF nodes at 20 MHz
     - 549 ohm, 35 fF
     - 598 ohm, 37 fF
     - 500 ohm, 34 fF
   * - clamp series resistance
     - DC sweep of ``if_clamp`` about the IF level
     - 1.3 ohm
     - 1.8 ohm
     - 1.0 ohm
   * - residual offset
     - comparator trip point and one DAC code
     - 1.70 mV
     - 1.57 mV
     - 1.84 mV

The model reads 0.09 to 0.11 dB above a 100 ns transistor run of the
extracted core with its RF input, LO buffer, bias and clamp. The
transistor two-tone runs of ``make two_tone`` (the extracted core in the
macro's fixture with its DAC and comparator, reltol 1e-4, 1 us record,
outside CI) read at tt:

.. list-table::
   :header-rows: 1

   * - Tone level
     - Transistors, lower and upper IM3, 5 ps
     - The same, 2.5 ps
     - Model
   * - -25 dBm
     - -63.9, -65.9 dBc
     - -63.8, -65.9 dBc
     - -57.7 dBc
   * - -20 dBm
     - -48.2, -48.5 dBc
     - -48.2, -48.6 dBc
     - -46.1 dBc

The comparator on the IF nodes takes about 6 dB off the transistors' IM3 at
-25 dBm. Without it the same fixture reads -57.4 dBc, as the model does,
so the model's IIP3 is the safer figure (see the design notes). The model has no noise, no supply or enable
pins, and no wake-up; it describes the macro after calibration.
