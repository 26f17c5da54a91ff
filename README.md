# braidphase

braidphase is a self-calibrating three-phase sine source for at-speed frequency-response
self-test of an optical receiver front end, in IHP SG13G2. A ring of three translinear npn13G2
Gm-R-C stages runs at a frequency set by its bias current. An 8-bit PMOS current DAC sets that
current, and a SystemVerilog successive-approximation engine counts the ring against a 50 MHz
reference until it runs at 250 MHz. Emitter followers buffer the three phases into copies of the
detector mixer's input pair, and one phase is squared up on the 1.2 V logic supply as the
counter's clock.

Every block is on transistors. The core (bp_core) is drawn, with the references of its own
mirrors and a star-fed supply, and the whole-circuit benches simulate its extracted netlist. The
other blocks are simulated as schematics. A Python model of the ring, DAC and counter (model/)
takes its parameters from block decks at each corner and is held to the whole circuit at five
codes. The calibration engine goes through the stock OpenROAD flow for the kit's standard cells.

The braidphase datasheet (doc/datasheet.md) gives the pins, operating conditions, calibration
timing, the drawn core, the logic flow, the model and every figure by corner and block.

## Block diagram

```
                  code[7:0]                         en, kick
 iref --> bp_dac --idac----------------------> bp_core --a,b,c--> bp_buffer --oa,ob,oc--> mixer copies
            ^ code  --ifix--> bp_bias --icas------^ (3 stages,        ^   | oa_p
            |                         --bbias, tbias-------------------+   v cap_cmim
         bp_cal (SystemVerilog, ref_clk 50 MHz) <-------- osc_clk <------ bp_clkgen (vddd)
```

Currents, not gate voltages, pass between the blocks. The tails' reference and the load sources'
reference sit inside the core beside the devices they feed, so each mirror's reference shares its
copies' ground and supply.

| Block | File | Contents |
|---|---|---|
| bp_stage | cells/bp_stage.spice | inverting npn13G2 pair (Nx 6), two diode loads (Nx 2), PMOS load sources, cascoded hv NMOS tail |
| bp_ref | cells/bp_ref.spice | tail reference, load-source reference, cascode diode and kick bias, placed inside the core |
| bp_core | cells/bp_core.spice, layout/bp_core.tcl | bp_ref, three stages closed straight, 2.4 pF cap_cmim per side on the stage's vdda plate, a hold switch across every stage, kick sink on a_p |
| bp_dac | cells/bp_dac.spice | 20 uA reference mirror, base of 64 units, steered binary bits, level shifters for code, en and kick |
| bp_bias | cells/bp_bias.spice | fixed currents for the core's cascode diode, the buffer's followers and its copy tails |
| bp_buffer | cells/bp_buffer.spice | six followers on one shared collector diode, three mixer-input copies on their own tail line, clock-tap dummies |
| bp_clkgen | cells/bp_clkgen.spice | cap_cmim coupling, self-biased long-channel sg13_lv stage, inverter chain |
| bp_top | cells/bp_top.spice | the blocks above with a kit standard-cell buffer on every logic pin |
| bp_cal | rtl/bp_cal.sv | calibration engine and counter |

## Ports of bp_top

| Port | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |
| iref | input | 19 to 21 uA, 20 uA typical, sunk from a PMOS diode (datasheet, Operating conditions) |
| code7 to code0 | input | DAC code from bp_cal, I_L = (64 + code) uA |
| en | input | high runs the ring; low holds it biased at its rest point |
| kick | input | high for two reference cycles after en rises |
| osc_clk | output | ring clock on vddd for the counter |
| oa_p to oc_n | output | three buffered differential phases |

bp_cal holds en low after reset until the bias has settled. Its reset input is synchronised into
both clock domains, and en rises on the 14th reference edge after rst_n rises (325 ns with rst_n
released at 50 ns and start high), with kick high for the two reference cycles after it. rst_n
must be released no earlier than when the supplies and iref are up. start is a level. Its rise
clears ready and cal_error and starts a calibration, holding it keeps the ring running, and its
fall lowers en, kick, ready and cal_error at any point and keeps the code.

## Results

Every figure in this section comes from one CI run of commit 9d3c7cd on a clean clone with an
empty HOME (`.ci/run`, which runs `signoff run` on every configuration in signoff/). The core is
simulated as extracted, capacitance only, in every whole-circuit bench, and the other blocks as
schematics with junction areas and estimated wire loads. The worst value over tt, slow and fast
is given, with mismatch samples where the row has them. The datasheet gives every figure by
corner and block, and the crossings.

| Row | Limit | Worst | Where | Range over runs | Taken on |
|---|---|---|---|---|---|
| calibrated frequency (function_tt at tt, calibrated_frequency) | 240 to 260 MHz | 251.87 MHz | tt | 250.31 to 251.87 MHz | extracted core, logic in d_cosim |
| lowest code (range_low) | at most 200 MHz | 130.6 MHz | slow | 95.5 to 130.6 MHz | extracted core |
| highest code (range_high) | at least 320 MHz | 430.2 MHz | fast | 430.2 to 540.6 MHz | extracted core |
| start-up at code 0, 5 samples a corner, en at 325 ns (startup) | at most 300 ns | 94.7 ns | fast, sample 2 | 77.2 to 94.7 ns | extracted core |
| clock start at code 0 (clock_startup) | at most 300 ns | 45.6 ns | slow | 10.3 to 45.6 ns | extracted core |
| phase spacing, 20 samples (phase_spacing) | at most 3 deg | 0.73 deg | tt, sample 19 | 0.07 to 0.73 deg | extracted core |
| third harmonic of oa - ob at 250 MHz (hd3) | at most -40 dBc | -64.9 dBc | tt | -71.2 to -64.9 dBc | extracted core |
| largest npn13G2 Vce (vce) | at most 1.5 V | 1.23 V | fast | 1.21 to 1.23 V | extracted core |
| power at 250 MHz (power) | at most 20 mW | 15.85 mW | tt | | extracted core |
| model against transistors at five codes (model_agreement) | at most 3% | 0.99% | tt | 0.76 to 0.99% | model against extracted core |
| swing with en low after code 255 and at power-up (held_swing, project row) | at most 1 mV | 0.130 mV | slow | 0.00003 to 0.130 mV | extracted core |
| swing at code 255 (running_swing_code255, project row) | at least 100 mV | 181.2 mV | slow | 181.2 to 263.8 mV | extracted core |
| logic bench failures and unknown outputs after reset | 0 | 0 | Icarus | | |
| flow setup and hold slack, 5% derate | at least 0 ns | 0.524 and 0.115 ns | slow, fast | | routed layout |

All four configurations ended in SIGNOFF PASS: signoff/braidphase.toml (every locked and project
row, and five planted faults, each caught by the row its entry names), signoff/core.toml (zero DRC
errors, an LVS match, the core's rows and the planted layout fault), signoff/core_supply.toml (the
supply row on the core extracted with wire resistance, 0.041 mV at worst against 0.35 mV) and
signoff/crossings.toml (both crossings, with the stress bench's held swing, running swing and Vce
rows: 1.24 V at hot). signoff/pending lists what is not met: the phase-noise stretch row, which
gates nothing, and the npn13G2 tap resistance that signoff's rc netlist leaves out, for which a
table computed from the drawn cuts stands in (datasheet, Not met, not built or estimated).

### CPU time

CPU time of the same CI run, with one thread per ngspice run. The whole run's user plus system time
comes from `/usr/bin/time`. Each bench's figure adds up, over its run folders, the time from the
first file to the last. The runs are single-threaded except the flow's, but they shared the
8 cores, so these figures add up to more than the measured total.

| Bench | Runs | Minutes |
|---|---|---|
| calibrate (d_cosim, 50 ps maximum step) | 3 | 39.0 |
| startup | 15 | 15.7 |
| stress (three passes, 50 ps maximum step) | 3 | 10.8 |
| model | 3 | 10.3 |
| phase | 20 | 9.2 |
| clock (code 0 and code 128) | 6 | 6.4 |
| range | 3 | 6.1 |
| settle | 3 | 3.7 |
| hd3 | 3 | 3.4 |
| dac | 23 | 3.2 |
| flow (2 cores, 2.2 minutes of wall time) | 1 | 3.1 |
| stage | 23 | 1.3 |
| core (signoff/core.toml) | 3 | 1.2 |
| power | 1 | 0.8 |
| dac_settle | 3 | 0.6 |
| core_dc (signoff/core_supply.toml) | 3 | 0.6 |
| buffer, logic | 4 | 0.1 |
| crossings: stress, range, stage, clock, dac, buffer | 31 | 16.3 |
| planted faults: the two model faults rerun the model bench at every corner | 8 | 55.2 |
| planted faults: follower, logic (two) and layout faults | | under 1 |
| whole CI on 8 cores, with building, layout, extraction, DRC, LVS and script tests | | 156.8 CPU minutes, 32.3 minutes of wall time |

The longest single run is calibrate at fast. The suite stays under the 180 CPU minutes that a
2-core machine allows within CI's 120 minutes. The CI run of commit 384df65 took 145.8 CPU
minutes, and the additions since are the stress bench at a 50 ps step with a power-up pass at code
255 and at both crossings, and the calibrate bench at a 50 ps step. The model faults' spans count
the time their runs waited for a core, which is why they read more than the 35.7 minutes of the
earlier run.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, Icarus Verilog 13, Magic 8.3, Yosys and OpenROAD with the OpenROAD flow scripts
(FLOW_HOME), Python 3 with venv, and a Python with the klayout module (PYTHON_EXE). Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending, each with
its measured figure and reason.

Two commands do all the set-up on a fresh machine:

- `make demo` builds the calibration engine for d_cosim, calibrates the whole circuit at tt and
  writes build/phases.png with the three buffered phases after ready (about 30 minutes).
- `make test` runs the script tests, draws and extracts the core (`make extracted`), and runs
  `signoff run` on every configuration in signoff/, which is what CI runs (.ci/run).

`make forced-ratio` is run outside CI. It applies a deliberate patch that brings the tail surplus
down to 5.6% to a copy of the project under build/, and runs the stage, settle, startup and
calibrate benches there at every corner on the schematics, because the patched reference lies
inside the drawn core (build/forced_ratio/results.txt).

`make crossings-long` runs the start-up bench under mismatch at both crossings, outside CI.

`make core-rc` runs the core bench on the core extracted with wire resistance at codes 0, 128 and
255 at every corner, outside CI, and is run after every change to the layout (doc/core_rc.txt).

`make logic-flow` runs the stock OpenROAD flow on bp_cal and prints its figures (about 4 CPU
minutes on 2 cores).

`make straps` reads each stage capacitor's strap resistance from the core extracted with wire
resistance and fails above 0.5 ohm.

`make model-sweeps` runs the model at every code and corner and the DAC under mismatch, outside CI
(doc/model_sweeps.txt, tests/cases/model_curves.txt), and ends with `make frequency-plot`, which
redraws doc/frequency.png from those curves and a model bench run at three corners.

`make drift` runs bp_top and the model at a held code over temperature and supply, outside CI
(doc/drift.txt, about 10 CPU minutes on 2 cores).

`signoff sim signoff/braidphase.toml BENCH --corner tt` runs one bench at one corner while
designing.
