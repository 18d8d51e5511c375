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

Every figure below is from the schematic (ngspice 45, kit models, junction
areas and estimated wire loads), because the core is not drawn yet. A run
named `BENCH CORNER` was made with `signoff sim signoff/mixer.toml BENCH
--corner CORNER` on the commit that carries this table. The limits are the
specification's. A dash means the corner was not run in this session.

@@RESULTS@@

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

@@TIMES@@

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
