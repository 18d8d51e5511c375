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

## Results

Every transistor figure below is from the schematic (ngspice 45, kit models,
junction areas and estimated wire loads), because the core is not drawn yet;
none is from the model or the extracted layout. "CI" is the run of `.ci/run`
(`signoff run signoff/mixer.toml`) on a clean clone at commit 56f6864 on
2026-12-25, which ended SIGNOFF OPEN with the pending rows below. The active
current at slow and fast comes from hand runs of `signoff sim
signoff/mixer.toml wake --corner CORNER --samples 0` at the same commit; the
row judges the typical corner only. The limits are the specification's. A
dash means the row does not ask for that corner.

| Row | Limit | tt | slow | fast | From | Run |
|---|---|---|---|---|---|---|
| function_typical: wakes, calibrates and converts | at least 1 | 1 | - | - | schematic | CI |
| function_corners | at least 1 | 1 | 1 | 1 | schematic | CI |
| gain, RF 2.44 GHz to IF 20 MHz | at least 10 dB | 15.18 dB | 15.31 dB | 15.06 dB | schematic (the row asks for the extracted core) | CI |
| offset after calibration | at most 8 mV | 0.79 mV | 0.73 mV | 0.87 mV | schematic | CI |
| offset_mismatch, 10 samples | at most 8 mV | worst 2.95 mV (least 0.15 mV) | - | - | schematic | CI |
| ready_time | at most 1000 ns | 749.5 ns | 749.6 ns | 749.4 ns | schematic | CI |
| powerdown_current, after a wake and shutdown | at most 2 uA | - | - | 0.24 uA | schematic | CI |
| active_current | at most 15 mA | 8.17 mA | 6.89 mA (not judged) | 9.75 mA (not judged) | schematic | CI at tt, `wake` hand runs at slow and fast |
| vce, largest npn13G2 Vce over the whole wake run | at most 1.5 V | 1.297 V | 1.489 V | 1.187 V | schematic | CI |
| dac_span | at least 20 mV | 48.34 mV | 45.11 mV | 51.65 mV | schematic | CI |
| startup of the PTAT core | at least 1 | 1 | 1 | 1 | schematic | CI |
| stability, bias loop phase margin | at least 60 deg | 180 deg | 180 deg | 180 deg | schematic | CI |
| logic_reset, unknown outputs of the reset test | at most 0 | 0 | - | - | RTL (Icarus) | CI |
| iip3 | at least 0 dBm | pending | | | model not built | - |
| model_gain | at most 0.5 dB | pending | | | model not built | - |
| logic_bench | at most 0 | pending | | | bench not built | - |
| logic_slack, logic_violations | at least 0 ns, at most 0 | pending | | | flow not built | - |
| drift_stretch (stretch), 10 samples | at most 10 mV | worst 0.243 mV (least 0.016 mV) | - | - | schematic | CI |
| iip3_stretch (stretch) | at least 5 dBm | pending | | | model not built | - |
| reset_state (own row) | at most 0 | 0 | - | - | RTL (Icarus) | CI |
| wake_order (own row) | at most 0 | 0 | - | - | RTL (Icarus) | CI |
| shutdown_order (own row) | at most 0 | 0 | - | - | RTL (Icarus) | CI |

Rows not met or not yet measurable are listed with their reasons in
`signoff/pending`, which CI prints.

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
falls.

## Building and testing

The project needs these tools on the PATH: ngspice, Icarus Verilog
(`iverilog`, `vvp`), Python 3 with numpy and pytest, GNU make, and
`signoff`, the sign-off command installed on this machine. The IHP SG13G2
kit must be under `$PDK_ROOT`. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Run the `convert` bench at the typical corner:

    make convert

Run the tests, the measurement unit tests and the whole sign-off:

    make test

CI runs `.ci/run`, which installs what it uses and calls `make test`.

The slow-corner `convert` run (design review finding 5) took 870 s on one
thread in that CI run, read from its run folder's file times, while the
other runs of the same sign-off kept all 8 cores busy; a hand run before the
last LO buffer change took 874 s. The whole of `.ci/run` took 1689 s of wall
time on the 8-core machine, 1682 s of it in the `spec` stage.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per analog block, and the top level `mixer.spice` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `measure/` | post-processing of the benches, in Python |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | unit tests of `measure/`, their inputs in `tests/cases/`, and planted faults |
| `doc/` | design notes and the design review table |
