# umbramix-wake: 2.4 GHz Gilbert downconversion mixer macro

umbramix-wake is a double-balanced npn13G2 Gilbert-cell mixer for a 2.4 GHz
zero-IF receiver on IHP SG13G2. It converts a 2.44 GHz RF input to a 20 MHz
IF with the LO at 2.42 GHz. A CML buffer squares the LO, one PTAT core biases
every block, and a SystemVerilog sequencer wakes the blocks in order, runs a
6-bit offset search on a current DAC and raises `ready`. With `en` low the
macro draws only leakage.

The core resistor of the PTAT bias is silicided poly (rsil), whose rising
resistance cancels most of the PTAT slope. The tail current, and with it the
IF common mode and the quad's collector-emitter voltage, stay within 3 % from
-40 to 85 C.

The quad bases hang on 20 kohm pull-ups to vdda and the RF bias leg is a
follower, so no npn13G2 is left with two Vbe of headroom lost while the
supplies rise and the level shifters are still undefined. The largest Vce in
the supply ramp is 1.15 V at the cold corner with a 3.6 V supply.

```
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
```

The quadrature pair `mixer_iq` is a second top level for the zero-IF
receiver, built from the same leaves. One RF input drives two drawn cores,
and one LO buffer, `lo_buffer_iq`, low-passes the LO, splits it in an RC-CR
network and limits each branch in two CML stages, so the quads switch
90 degrees apart. Each channel has its own clamp, offset DAC and comparator,
and the sequencer, built with two channels, calibrates both at once in the
same 37 cycles.

```
                        +--> gilbert_core I --> ifi_p/ifi_n  (if_clamp, offset_dac, comparator)
 rf_p/rf_n --> rf_input +
                        +--> gilbert_core Q --> ifq_p/ifq_n  (if_clamp, offset_dac, comparator)
                                  ^ lob_i_p/n       ^ lob_q_p/n
 lo_p/lo_n --> lo_buffer_iq: low-pass, RC-CR, two CML stages a channel, four followers
               ptat_bias, and bias_q with the Q channel's outputs from the same core
 clk, en, rst_n --> and2 gate --> cal_sequencer (CHANNELS = 2) --> ready, trim_i[5:0], trim_q[5:0]
```

## Results

Every whole-circuit figure below is from the extracted layout of the
Gilbert core (Magic's capacitance extraction with the fingers merged) inside
the schematics of the other blocks, simulated in ngspice 45 with the kit
models, junction areas and estimated wire loads between the blocks. The
pair's figures come from two drawn blocks, the cores and its LO buffer
`lo_buffer_iq`, both extracted and merged the same way. The
iip3 and model_gain rows come from the Verilog-A model, whose parameters the
`model` bench takes from block runs at the same corner. "CI" is the run of
`.ci/run` on a clean clone at commit 0f73efd on 2026-12-26, with an empty
HOME. It ended SIGNOFF PASS for `signoff/gilbert_core.toml`,
`signoff/lo_buffer_iq.toml` and `signoff/mixer.toml` (45 of 45 items),
caught every planted fault (one in each drawn block's configuration, five
in the macro's), and ran with the pending list empty. Every figure of the
single mixer in it equals that of the CI run at d54f889, whose
single-mixer cells it shares. signoff's own tables say "met on the
schematic" for the macro rows, because some blocks in every run have no
layout. The active current at slow and fast, and the Vce of
each phase, are figures of the same `wake` runs that the rows do not judge.
The limits are the specification's. A dash means the row does not ask for
that corner.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| function_typical: wakes, calibrates and converts | at least 1 | 1 | - | - | extracted core |
| function_corners | at least 1 | 1 | 1 | 1 | extracted core |
| gain, RF 2.44 GHz to IF 20 MHz, whole circuit | at least 10 dB | 15.17 dB | 15.31 dB | 15.05 dB | extracted core |
| core_gain, the core with its RF input, LO buffer and bias | at least 10 dB | 15.31 dB | 15.46 dB | 15.17 dB | extracted core |
| offset after calibration | at most 8 mV | 0.79 mV | 0.72 mV | 0.87 mV | extracted core |
| offset_mismatch, 10 samples of `calibrate` | at most 8 mV | worst 2.56 mV (least 0.63 mV) | - | - | extracted core |
| ready_time | at most 1000 ns | 749.5 ns | 749.6 ns | 749.4 ns | extracted core |
| powerdown_current, after a wake and shutdown: the analog blocks and the interface cells only, because the bench runs the sequencer in co-simulation, which draws no current, and no bench of the project measures the sequencer's own leakage; with it counted, the single mixer's power-down current at fast lies just under the 2 uA limit | at most 2 uA | - | - | 0.24 uA (sequencer not counted) | extracted core |
| active_current | at most 15 mA | 8.33 mA | 7.02 mA (not judged) | 9.93 mA (not judged) | extracted core |
| vce, largest npn13G2 Vce over the whole wake run | at most 1.5 V | 1.175 V | 1.300 V | 1.141 V | extracted core |
| dac_span | at least 20 mV | 48.33 mV | 45.10 mV | 51.64 mV | extracted core |
| startup of the PTAT core | at least 1 | 1 | 1 | 1 | schematic |
| stability, bias loop phase margin | at least 60 deg | 180 deg | 180 deg | 180 deg | schematic |
| logic_reset, unknown outputs of the reset test | at most 0 | 0 | - | - | RTL (Icarus) |
| iip3, available source power | at least 0 dBm | 4.02 dBm | 3.11 dBm | 5.01 dBm | model |
| model_gain, model less transistors | at most 0.5 dB | 0.10 dB | 0.11 dB | 0.09 dB | model and extracted core |
| logic_bench, failed checks of the sequencer bench | at most 0 | 0 | - | - | RTL (Icarus) |
| logic_slack, routed sequencer, slow and fast | at least 0 ns | 0.1195 ns (hold, fast) | - | - | routed sequencer |
| logic_violations, routing and antenna | at most 0 | 0 | - | - | routed sequencer |
| drift_stretch (stretch), 10 samples, with the LO input held static in each of its two states, which leaves out the offset of the running LO; the drift with a running LO is larger and is not quoted | at most 10 mV | worst 0.61 mV (least 0.03 mV), LO static | - | - | extracted core |
| iip3_stretch (stretch) | at least 5 dBm | 4.02 dBm (missed) | 3.11 dBm (missed) | 5.01 dBm | model |
| vce_cold_high_supply (own row), slow at 3.6 V, `wake_steps` | at most 1.5 V | - | 1.252 V | - | extracted core |
| latchup_ties, LU.b by our own script (own row) | at most 0 | 0 | - | - | drawn core |
| wide_metal_spacing, by our own script (own row) | at most 0 | 0 | - | - | drawn core |
| reset_state (own row) | at most 0 | 0 | - | - | RTL (Icarus) |
| wake_order (own row) | at most 0 | 0 | - | - | RTL (Icarus) |
| shutdown_order (own row) | at most 0 | 0 | - | - | RTL (Icarus) |

The quadrature pair's rows are the project's own, in `signoff/mixer.toml`
beside the specification's, in `sweeps/pair_corners.toml` for the
whole pair at slow and fast, and in `signoff/lo_buffer_iq.toml` for the
drawn LO buffer alone. Gain imbalance and phase error come from
`iq_phases`, the pair's signal path from its operating point with the LO's
third harmonic at -30 dBc at 0, 120 and 240 degrees, read at the exact
worst over that phase; the mismatch rows come from `iq_core`, the same
circuit once in each sample. The whole-pair rows come from `iq_wake`, the
LO port's return loss from `lo_iq` and the mirror wires' start-up from
`iq_bias`. The tt column, and every figure of `iq_phases`, `iq_core`,
`lo_iq`, `iq_bias` and the LO buffer's own rows, is from the CI run;
`iq_wake` at slow and fast and `iq_powerdown` are from `make pair_corners`
(`signoff sim` on the cells of e6918c2, see Run time), marked "pc". Every
pair figure except the bias rows comes from two drawn blocks, the
extracted cores and the extracted LO buffer.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| iq_function: the pair wakes, calibrates both channels and converts | at least 1 | 1 | 1 (pc) | 1 (pc) | extracted cores and LO buffer |
| iq_gain, the smaller channel | at least 10 dB | 15.14 dB | 15.27 dB (pc) | 14.98 dB (pc) | extracted cores and LO buffer |
| iq_gain_imbalance, nominal devices, worst over the harmonic's phase | at most 0.1 dB | 0.0038 dB | 0.0126 dB | 0.0250 dB | extracted cores and LO buffer |
| iq_phase_error, the same | at most 1 deg | 0.50 deg | 0.50 deg | 0.72 deg | extracted cores and LO buffer |
| iq_gain_imbalance_weak_lo, -3 dBm of LO (own row) | at most 0.1 dB | 0.0073 dB | 0.0260 dB | 0.0492 dB | extracted cores and LO buffer |
| iq_phase_error_weak_lo, -3 dBm of LO (own row) | at most 1 deg | 0.48 deg | 0.40 deg | 0.65 deg | extracted cores and LO buffer |
| iq_gain_imbalance_mismatch and _corners, 10 samples at tt, 5 at slow and fast | at most 0.3 dB | worst 0.169 dB (sample 10) | worst 0.117 dB (sample 2) | worst 0.116 dB (sample 3) | extracted cores and LO buffer |
| iq_phase_error_mismatch and _corners, the same samples | at most 2 deg | worst 1.39 deg (sample 8) | worst 1.36 deg (sample 2) | worst 1.00 deg (sample 4) | extracted cores and LO buffer |
| lo_return_loss, against 100 ohm at 2.42 GHz (own row) | at least 10 dB | 10.75 dB | 11.04 dB | 10.29 dB | extracted cores and LO buffer |
| lo_quadrature, I/Q phase at the LO buffer's followers, worst over the harmonic's phase (own row) | at most 1 deg | 0.44 deg | 0.71 deg | 0.45 deg | extracted LO buffer alone |
| split_output_balance and stage_input_balance, extracted capacitance of I against Q (own rows) | at most 0.2 fF | 0 fF | - | - | drawn LO buffer |
| iq_bias_startup, with the mirror wires' loads (own row) | at least 1 | 1 | 1 | 1 | schematic |
| iq_bias_stability, the same (own row) | at least 60 deg | 180 deg | 180 deg | 180 deg | schematic |
| iq_offset, the larger channel | at most 8 mV | 0.79 mV | 0.72 mV (pc) | 0.86 mV (pc) | extracted cores and LO buffer |
| iq_ready_time | at most 1000 ns | 749.5 ns | 749.6 ns (pc) | 749.4 ns (pc) | extracted cores and LO buffer |
| iq_active_current | at most 15 mA | 13.80 mA | 11.60 mA (pc, not judged) | 16.47 mA (pc, not judged) | extracted cores and LO buffer |
| iq_powerdown_current: the analog blocks and the interface cells only, with the two-channel sequencer in co-simulation, which draws no current; with the sequencer's leakage counted, the pair's power-down current at fast is over 2 uA, so this row is failing (pending) | at most 2 uA | - | - | 0.43 uA (pc, sequencer not counted) | extracted cores and LO buffer |
| iq_vce, over the whole pair run | at most 1.5 V | 1.139 V | 1.284 V (pc) | 1.077 V (pc) | extracted cores and LO buffer |
| iq_logic_bench, two channels | at most 0 | 0 | - | - | RTL (Icarus) |
| iq_logic_reset, two channels (own addition) | at most 0 | 0 | - | - | RTL (Icarus) |
| iq_logic_slack, routed two-channel sequencer | at least 0 ns | 0.1245 ns (hold, fast) | - | - | routed sequencer |
| iq_logic_violations | at most 0 | 0 | - | - | routed sequencer |

The pair draws 16.47 mA at fast (3.6 V, 85 C), over the 15 mA that its row
judges at tt, because every bias current rises at that corner. The
nominal imbalance and phase error give 43.8 to 47.2 dB of image rejection at
the corners and the mismatch samples 36.2 to 56.3 dB (see the datasheet). The
aim of 0.2 dB over mismatch holds at every corner. The aim of 1 degree is
missed by sample 8 at tt (1.39 degree), sample 2 at slow (1.36 degree) and
sample 4 at fast (1.005 degree), where the rows allow 2 degrees. The
extraction lists the LO buffer's devices in another order than its
schematic, so every sample draws other numbers than in the runs before
the LO buffer was drawn, and sample numbers do not correspond between the
two. `make decomposition` at tt (on the cells of 0f660fe, with the
schematic LO buffer, ten samples) gives the share of each device group:

| Mismatch only in | Imbalance rms, before | after | Phase rms, before | after |
|---|---|---|---|---|
| every device | 0.217 dB | 0.098 dB | 0.83 deg | 0.59 deg |
| first CML stage | 0.186 dB | 0.027 dB | 0.51 deg | 0.41 deg |
| second CML stage | 0.007 dB | 0.005 dB | 0.98 deg | 0.52 deg |
| emitter followers | 0.001 dB | 0.002 dB | 0.03 deg | 0.04 deg |
| quads | 0.003 dB | 0.003 dB | 0.16 deg | 0.15 deg |
| RF pairs | 0.081 dB | 0.082 dB | 0.03 deg | 0.03 deg |
| passives | 0.034 dB | 0.032 dB | 0.15 deg | 0.14 deg |
| MOS | 0.030 dB | 0.030 dB | 0.08 deg | 0.07 deg |

"Before" is the LO buffer of commit 1afd503, "after" that of 0f660fe, with
more LO at the first CML stage and that stage at 400 ohm and 0.45 mA (see
the design notes).

The drawn core is 67.1 um by 87.6 um (5875 um2), has no DRC error in the
kit's deck, matches its schematic in LVS and carries 222.3 fF of extracted
wiring capacitance (CI). Each side of its RF pair is four Nx = 1 units on
emitter resistors of their own, in one row with both sides' centroids on
the core's axis, because the kit draws each npn13G2 instance's area on its
own and only separate units average the draw.

The pair's drawn LO buffer is 202.1 um by 197.8 um (39964 um2), has no DRC
error, matches its schematic in LVS and carries 861.3 fF of extracted
wiring capacitance (CI). Its split and its two channels are each drawn
once and placed mirrored about the block's axis, so the split's I and Q
outputs carry equal extracted capacitance (8.61 and 8.71 fF, p and n) and
so do the first stages' inputs (7.61 and 7.60 fF). Our own LU.b and
wide-metal script finds no violation in either drawn block.

The planted faults were all caught in CI: the swapped quad collectors fail
the core's LVS, the split's I and Q halves drawn on each other's side fail
the LO buffer's LVS, the start-up drain on the wrong net fails startup,
the short RF-pair emitter resistors fail iip3, the sequencer trim left out
of the reset fails logic_reset, the inverted search decision fails
logic_bench, and the Q channel of `lo_buffer_iq` copied with the I
channel's polarity, in its layout and its schematic alike, fails
iq_phase_error (180.3 to 180.5 degrees). The datasheet, `doc/datasheet.rst`, gives the
characteristics, the sequence and the typical curves.

The largest Vce of each phase of the `wake` run (CI) shows where the margin
to 1.5 V is smallest. The slow corner at 3.6 V is the shorter `wake_steps`
record, which stops after a shutdown from the first trial and holds no
search window or burst.

| Phase | tt | slow | fast | slow at 3.6 V |
|---|---|---|---|---|
| supply ramp, `en` low | 0.937 V | 1.051 V | 0.821 V | 1.152 V |
| wake steps | 1.175 V | 1.215 V | 1.141 V | 1.252 V |
| search, offset window and -30 dBm tone | 1.162 V | 1.205 V | 1.124 V | - |
| 0 dBm burst | 1.165 V | 1.300 V | 1.125 V | - |
| shutdown | 1.162 V | 1.205 V | 1.126 V | 1.215 V |
| peak device | LO follower, 369 ns | quad, 1088 ns | LO follower, 368 ns | LO follower, 370 ns |

The bias loop gain peaks at -9.3 dB (tt), -9.1 dB (slow) and -9.3 dB (fast)
in CI, so it never reaches 0 dB and the margin row reads 180 degrees.
The crossings of the specification's ranges are recorded in
`doc/crossings.rst`.

Rows not met or not yet measurable are listed with their reasons in
`signoff/pending`, which CI prints. Every row of the three configurations
is met. Every row of `sweeps/pair_corners.toml` is met by its bench, but
`iq_powerdown_current` is failing: `iq_powerdown` runs the two-channel
sequencer in co-simulation, which draws no current, and with the
sequencer's leakage counted the pair's power-down current at fast is over
its 2 uA row. No bench of the project measures that leakage yet. The list
holds this row and one from `make crossings`, outside CI: with -3 dBm of
LO the pair's gain imbalance reads 0.113 dB at the ff_passives_wcs
crossing on the extracted LO buffer, against its 0.1 dB row (see
`doc/crossings.rst`).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.08 to 1.32 V | latch, level shifter inputs and logic |
| vss | ground | 0 V | common ground |
| rf_p, rf_n | input | AC coupled | RF, 100 ohm differential, terminated on chip |
| lo_p, lo_n | input | AC coupled | LO, 0 dBm from 100 ohm, terminated on chip |
| if_p, if_n | output | about vdda - 1.1 V | IF, DC coupled, rated for 1 pF per side and 10 kohm differential |
| clk | input | vddl | 50 MHz sequencer clock |
| en | input | vddl | high wakes the macro, low powers it down |
| rst_n | input | vddl | active-low reset of the sequencer, held low while the supplies rise |
| ready | output | vddl | high once the trim is found |
| trim[5:0] | output | vddl | the trim code, for test |

`mixer_iq` has the same ports, with ifi_p, ifi_n (I) and ifq_p, ifq_n (Q)
in place of if_p and if_n, each rated for the same load, and trim_i[5:0]
and trim_q[5:0] in place of trim[5:0]. The Q IF leads the I IF by
90 degrees for an RF above the LO.

## Operation

The supplies must rise with `rst_n` low, which clears every sequencer flop.
When `en` rises the clock passes the gate, and after a two-stage
synchroniser the sequencer starts the bias core. The DAC's wake bleed then
pulls both IF nodes down, the tail is enabled, the bleed is released four
cycles later and the LO buffer comes on last. With the RF input idle the
search then sets each trim bit, strobes the comparator two cycles later and
keeps or clears the bit on the third. `ready` rises once the last bit is
decided, 37 clock cycles after `en` rises.

Taking `en` low clears `ready` at once and runs the wake steps backwards.
The clock must keep running for eight cycles after `en` falls, because the
clock gate stays open on the sequencer's `active` flag until the last
enable is off. The power-down current has settled 400 ns after `en`
falls. While the gate is closed the `en` synchroniser is held clear, so an
`en` pulse too short to reach the state machine leaves nothing behind, and
an `en` glitch while the macro runs starts a full power-down and then a
new calibration.

## Building and testing

The project needs these tools on the PATH: ngspice, OpenVAF, Icarus Verilog
(`iverilog`, `vvp`), Magic, netgen, KLayout, Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME` (platform ihp-sg13g2), GNU make,
and `signoff`, the sign-off command installed on this machine. The IHP
SG13G2 kit must be under `$PDK_ROOT`, and `$PYTHON_EXE` must name a Python
that loads the kit's KLayout PCells. Python 3 needs numpy, pytest and the
`klayout` module, which `.ci/install` adds where they are missing, and
matplotlib for `make plots`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Two commands do the whole set-up on a fresh machine. The first installs
what is missing, builds the sequencer, the core's GDS and its extraction,
and runs the main bench, `wake` (wake-up, calibration, a -30 dBm
conversion, a 0 dBm burst and power-down), at the typical corner:

    make convert

The second is what CI runs. It installs what the tests use, checks for the
tools, prints `signoff/pending`, and calls `make test`, which runs the unit
tests and the whole sign-off of three configurations,
`signoff/gilbert_core.toml` (the drawn core alone: DRC, LVS, extraction and
`core_gain`), `signoff/lo_buffer_iq.toml` (the pair's drawn LO buffer
alone: DRC, LVS, extraction, the I/Q phase at its followers and the
capacitance of its split's I and Q nodes) and `signoff/mixer.toml` (the
macro):

    bash .ci/run

Other targets are `make layout` (the drawn blocks' GDS, Magic's
extractions and the merged netlists into `build/`), `make model` (the model's OSDI file), `make flow`
(the sequencer through the OpenROAD flow into `build/flow`), `make images`
(the pictures of the drawn blocks), `make plots` (the datasheet's curves from
the last sign-off run), `make crossings` (the block benches and the pair's
`iq_phases`, `lo_iq` and `iq_bias` at the crossings of the specification's
ranges, outside CI), `make pair_corners` (the whole pair at slow and fast and
its power-down run, outside CI, see Run time), `make two_tone` (transistor
two-tone runs of the macro's fixture at tt, outside CI, about 30 minutes on
four cores) and `make decomposition` (the pair's `iq_core` mismatch samples
rerun with the kit's mismatch on one device group at a time, outside CI,
into `build/decomposition/<corner>/table.md`; ten samples at tt took 12
minutes on three cores). Its variables
`DECOMPOSITION_CORNER`, `DECOMPOSITION_SAMPLES`, `DECOMPOSITION_GROUPS` (`all`,
or some of `first_stage,second_stage,followers,quads,rf_pairs,passives,mos`)
and `DECOMPOSITION_JOBS` default to tt, 10, all and 3.

### Run time

The CI run at 0ea4e79, which changed documents only, ran on a new
session's machine (8 cores of an AMD EPYC of family 25, model 1, at about
2445 MHz as `/proc/cpuinfo` gives) with an empty HOME and nothing else
running. It ended SIGNOFF PASS for all three configurations (45 of 45
items for the macro, every planted fault caught), and each of the 47 row
figures of the macro's report (the judged value of each row) equals the
one the docs quote; the figures of single corners were not compared. It
took 4062 s of wall time and 18253 s of user CPU time (304 CPU-minutes),
by the `time` that `.ci/run` prints, so CI is still over the budget of 200 CPU-minutes here; on two
cores of this machine it would take at least 152 minutes (an estimate:
304 CPU-minutes shared by two cores), past the 120-minute limit. Its
single-thread runs, from the run folders' file times while the runs
shared the machine: `calibrate` 636 to 761 s a sample, `wake` 1085, 1297
and 1069 s (tt, slow, fast), `iq_wake` 1693 s, `powerdown` 451 s,
`wake_steps` 385 s, `iq_phases` 156 to 324 s, `iq_core` 39 to 117 s and
`lo_iq` 25 to 41 s; the planted faults took 727 s at the end.

The CI run at 58fb83f, on this session's machine (8 cores of an AMD EPYC
of family 23, model 1, at 1996 MHz as `/proc/cpuinfo` gives), took 3780 s
of wall time and 19499 s of user CPU time (325 CPU-minutes), read by
`/usr/bin/time` around `.ci/run` with nothing else running. It ended
SIGNOFF PASS for all three configurations, and every figure of the three
reports equals that of the run at cad4532; the row figures that the docs
quote from the run at 0f73efd read the same. That is over the budget of
200 CPU-minutes, and on two cores of this machine CI would take at least
162 minutes (an estimate: 325 CPU-minutes shared by two cores), past the
120-minute limit. The circuits did not change since 0f73efd, and the
simulated benches of the table below took about 1.6 to 1.9 times as long a
run as there: `calibrate` 667 to 808 s a sample, `wake` 1165, 1351 and
1253 s, `iq_wake` 1373 s, `powerdown` 484 s, `wake_steps` 400 s,
`iq_phases` 166 to 327 s, `iq_core` 58 to 125 s and `lo_iq` 30 to 45 s
(run folders' file times, runs sharing the machine). Here the
whole-circuit runs of the locked rows alone, `calibrate`'s ten samples and
`wake` at three corners, took 11312 s of single-thread run time, about 189
CPU-minutes. The run at cad4532 on the same machine, one commit of the
layout scripts earlier, took 4511 s and 22966 s (383 CPU-minutes) for the
same figures, so the machine's speed also moved within the session. A
*scratch* profile (`perf`) of the first 150 ns of one `calibrate` run
spent 84 % of ngspice's analysis time loading the matrix, and 52 % of its
samples in the kit's PSP103 MOS model and 18 % in the maths library, so
the budget on this machine needs faster runs of those benches; no such
change was made or tried.

The CI run on dfd505c that did not land (2193 s wall and 10124 s user,
as CI printed it) lost the build of a planted fault to two layout
scripts that deleted each other's files; cad4532 mends that (design
notes, section Builds side by side).

The CI run at 0f73efd took 2334 s of wall time on the 8-core machine and
11328 s of user CPU time (189 CPU-minutes, against the budget of 200 that
lets CI land within 120 minutes on two cores), read by `/usr/bin/time`
around `.ci/run` with nothing else running. That is 534 s over the
30-minute aim. The pole of the wall time is the pair's `iq_wake` run at
tt, which started 17 minutes in, once most of the single mixer's runs had
freed the cores, and the five planted faults after it (445 s, of which
the Q channel's polarity fault, which rebuilds the LO buffer's extraction
and runs `iq_phases` at three corners, took 439 s). That is
25 CPU-minutes more than the CI run at ebce274 (2140 s and
164 CPU-minutes), which had the LO buffer as a schematic. The drawn LO
buffer adds its extraction to every pair run, its own configuration and a
longer row for the polarity fault, and the machine was slower too (below).

The CI run at 54809b3, after three clean-ups of the code (one unwrapping
helper and one reader of a row's LO level for both phase benches, the
node-capacitance script on the finger merge's netlist parser, one branch
fewer in the merge) and with one row of `make crossings` on the pending
list, read every figure the same, in 2258 s of wall time and 10795 s of
user time (180 CPU-minutes), with nothing else running.

Single-thread run times in the run at 0f73efd, from the run folders' file
times while the other runs shared the machine:

| Bench | Runs | Seconds a run |
|---|---|---|
| `calibrate` | 10 mismatch samples at tt | 394 to 453 |
| `wake` | tt, slow, fast | 688, 796, 673 |
| `wake_steps` | slow at 3.6 V | 237 |
| `powerdown` | fast | 258 |
| `iq_wake` | tt | 863 |
| `iq_phases` | tt, slow, fast, each at 0 dBm and -3 dBm of LO, three harmonic phases a run | 103 to 215 |
| `iq_core` | 10 samples at tt, 5 at slow and 5 at fast | 30 to 71 |
| `model` | tt, slow, fast | 63 to 71 |
| `drift` | 10 mismatch samples at tt | 58 to 71 |
| `flow` | both widths, two threads each | 151 |
| `lo_iq` | tt, slow, fast | 15 to 28 |

In the CI run at ebce274 the same benches took 372 to 417, 622 to 729,
226, 240, 940, 71 to 112, 24 to 43, 59 to 73, 52 to 58, 123 and 12 to
17 s. The benches that did not change took 5 to 23 % longer here, so
the machine was slower too. `iq_phases` and `iq_core` grew by more than
that (up to 1.9 and 1.7 times), and they are runs that now simulate the
extracted LO buffer. `make pair_corners` on the cells of e6918c2, with
nothing else running, took 992 and 884 s for `iq_wake` at slow and fast
side by side and 479 s for `iq_powerdown` (24 minutes of wall time and
2356 s of user CPU time for the target), and met every row of
`sweeps/pair_corners.toml`.

The CI run at ebce274 took 2140 s and 9819 s of user time
(164 CPU-minutes), and the one at 91ac5e8, on the same circuits before
three clean-ups of the code and configuration (one angle-wrapping helper,
a loop in the `iq_phases` deck, one definition of the `iq_wake` bench),
took 2214 s and 10274 s (171 CPU-minutes) and read every figure the same.

The first CI run of the matching work, at e5a4f6d, ended SIGNOFF PASS for
both configurations but took 2663 s and 14501 s of user time
(242 CPU-minutes), over the budget. In it `iq_wake` took 1157, 1256 and
1159 s (tt, slow, fast), `iq_powerdown` 554 s and `calibrate` 417 to
502 s a sample; the benches that had not changed since d54f889 took 16 to
33 % longer than in that run, so the machine was slower too (a fixed
25 ns `iq_core` cut took 12.2 s alone at 01:00 UTC and 17.7 s alone at
04:10 UTC that night, and 24.5 s beside seven other jobs). `iq_wake` at slow and fast
and `iq_powerdown`, about 50 of those CPU-minutes, therefore moved to
`make pair_corners` (`sweeps/pair_corners.toml`), which judges them in
rows of their own; their tt rows stay in CI. `make pair_corners` on the
cells of 91ac5e8, with nothing else running, took 1132 and 1057 s for
`iq_wake` at slow and fast side by side and 471 s for `iq_powerdown`
(an earlier run of the same decks that hour: 983, 922 and 457 s), and
met every row of `sweeps/pair_corners.toml`.

The CI run at d54f889 took 2368 s and 11882 s of user time
(198 CPU-minutes) with `iq_wake` at every corner: 1065, 1267 and 1157 s,
and `iq_powerdown` 579 s.

The CI run at 0435175, on the core with one RF device a side, took 2082 s
and 172 CPU-minutes. The six unit devices and resistors a side added in
each core cost part of the difference. In *scratch* runs side by side on
the same machine, a `wake` run at tt took 714 s of CPU against 668 s
(7 % more) and an `iq_core` run at tt 43 s against 36.5 s (18 % more, of
which a single emitter resistor a side would give back 6 %). The old
`wake` deck at tt took 667 s in that scratch run against 515 s in the CI
run at 0435175, both with other runs sharing the machine, so the
machine's speed moved too, and the two CI runs do not isolate the
design's share.

The pair added about 100 CPU-minutes, and the single mixer gave back most
of it (see the design notes). `convert` is folded into `wake`, which saves
a whole-circuit run at each corner (527 to 759 s each in the CI run at
bf639cc). The cold high-supply row reads the 660 ns `wake_steps` record
instead of a whole `wake` run at slow and 3.6 V (828 s at bf639cc). The
`wake`, `wake_steps`, `calibrate`, `powerdown` and `core` decks and the
pair's `iq_wake` and `iq_powerdown` use KLU, which gave the same figures
as Sparse and took 3 to 25 % less time in side-by-side runs. The last
CI runs before the pair, at bf639cc and 3c7742c, took 181 and
157 CPU-minutes.

A first CI run of the same work at d987245 took 2073 s and 10362 s of user
time (173 CPU-minutes) and failed: the model's transistor run lost its
operating point at fast with KLU, and two drift samples tripped the drift
bench's error check on a warning that named the net `mirror_gate`. Both
decks went back to Sparse and the check asks for the word "error" (see
the design notes). Every other figure of the two runs is the same.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per analog block, and the top levels `mixer.spice` and `mixer_iq.spice` |
| `rtl/` | the sequencer and its d_cosim wrappers for one and two channels |
| `model/` | the Verilog-A model of the mixer |
| `flow/` | the OpenROAD flow script of the sequencer, its configuration and constraints |
| `benches/` | ngspice testbenches |
| `measure/` | post-processing of the benches and the command benches (model, flow, sequencer, drift), in Python |
| `layout/` | the scripts that draw the Gilbert core and the pair's LO buffer, the module through which both load the kit's PCell library, the finger merge of their extractions, our own rule checks, the LO buffer's node capacitance and the picture script |
| `crossings/` | the corners and configurations of `make crossings` |
| `sweeps/` | the configurations of `make two_tone` and `make pair_corners` and the script of `make decomposition` |
| `signoff/` | the sign-off configurations, the macro's circuit and the pair's whole-circuit bench that they share with `make pair_corners` (`mixer.circuit.toml`), the specification's limits and the pending list |
| `tests/` | unit tests of `measure/`, their inputs in `tests/cases/`, and planted faults |
| `doc/` | the datasheet with its curves and their script, design notes, the design review table and the crossings record |
