# braidphase

braidphase is a self-calibrating three-phase sine source for at-speed frequency-response
self-test of an optical receiver front end, in IHP SG13G2. A ring of three translinear npn13G2
Gm-R-C stages runs at a frequency set by its bias current. An 8-bit PMOS current DAC sets that
current, and a SystemVerilog successive-approximation engine counts the ring against a 50 MHz
reference until it runs at 250 MHz. Emitter followers buffer the three phases into copies of the
detector mixer's input pair, and one phase is squared up on the 1.2 V logic supply as the
counter's clock.

Every block is on transistors. The core (bp_core) is drawn and the whole-circuit benches simulate
its extracted netlist; the other blocks are simulated as schematics. A Python model of the ring,
DAC and counter takes its parameters from block decks at each corner and is held to the whole
circuit at five codes. The calibration engine goes through the stock OpenROAD flow (see Logic
flow).

The braidphase datasheet (doc/datasheet.md) gives the pins, operating conditions, calibration timing and figures over the corners.

## Block diagram

```
                  code[7:0]                       en, kick
 iref --> bp_dac --idac--> bp_bias --bias--> bp_core --a,b,c--> bp_buffer --oa,ob,oc--> mixer copies
            ^ code           ifix --------------^ (3 stages, 6 x 2.4 pF)    | oa_p
            |                                                              v cap_cmim
         bp_cal (SystemVerilog, ref_clk 50 MHz) <-------- osc_clk <------ bp_clkgen (vddd)
```

| Block | File | Contents |
|---|---|---|
| bp_stage | cells/bp_stage.spice | inverting npn13G2 pair (Nx 6), two diode loads (Nx 2), PMOS load sources, cascoded hv NMOS tail |
| bp_core | cells/bp_core.spice, layout/bp_core.tcl | three stages closed straight, 2.4 pF cap_cmim per side, hold switch on stage A, kick sink on a_p, off dummies |
| bp_dac | cells/bp_dac.spice | 20 uA reference mirror, base of 64 units, steered binary bits, level shifters for code, en and kick |
| bp_bias | cells/bp_bias.spice | tail and load-source mirrors from idac, fixed currents for the buffers and the cascodes |
| bp_buffer | cells/bp_buffer.spice | six followers on one shared collector diode, three mixer-input copies, clock-tap dummies |
| bp_clkgen | cells/bp_clkgen.spice | cap_cmim coupling, self-biased long-channel sg13_lv stage, inverter chain |
| bp_top | cells/bp_top.spice | the blocks above with a kit standard-cell buffer on every logic pin |
| bp_cal | rtl/bp_cal.sv | calibration engine and counter |

## Ports of bp_top

| Port | Direction | Description |
|---|---|---|
| vdda, vddd, vss | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic, ground |
| iref | input | 20 uA sunk by the bench from a PMOS diode |
| code7 to code0 | input | DAC code from bp_cal, I_L = (64 + code) uA |
| en | input | high runs the ring; low holds it biased at its rest point |
| kick | input | high for two reference cycles after en rises |
| osc_clk | output | ring clock on vddd for the counter |
| oa_p to oc_n | output | three buffered differential phases |

Allow 300 ns after the supplies and iref are up before en rises, so that the bias block's cascode
line has charged. bp_cal's start input is a level. Its rise clears ready and cal_error and starts a calibration,
holding it keeps the ring running, and its fall lowers en, kick, ready and cal_error at any point
and keeps the code.

## Results

Every figure in this section comes from one CI run of commit 0c4ce56 on a clean clone on
23 December 2026 (`.ci/run`, which runs `signoff run` on signoff/braidphase.toml, signoff/core.toml and
signoff/crossings.toml). The core (bp_core) is simulated as extracted, capacitance only, in every
whole-circuit bench; the other blocks are simulated as schematics with junction areas and
estimated wire loads. No figure comes from a model. The worst value over the corners (tt, slow,
fast) is given, with mismatch samples where the row has them.

The CI run of commit 6c29b65, which adds the model, the logic flow and their planted faults,
ended in SIGNOFF PASS on all three configurations, repeated every transistor figure below to at
least four significant digits, and caught all four planted faults. Its model and flow figures
equal those of the single runs given under Model and Logic flow.

| Row | Limit | Worst | Where | Range over runs | Taken on |
|---|---|---|---|---|---|
| calibrated frequency (function_tt at tt, calibrated_frequency) | 240 to 260 MHz | 251.46 MHz | slow | 250.54 to 251.46 MHz | extracted core |
| lowest code (range_low) | at most 200 MHz | 133.7 MHz | slow | 98.2 to 133.7 MHz | extracted core |
| highest code (range_high) | at least 320 MHz | 442.7 MHz | fast | 442.7 to 553.7 MHz | extracted core |
| start-up at code 0, 5 samples a corner (startup) | at most 300 ns | 102.8 ns | fast, sample 5 | 81.1 to 102.8 ns | extracted core |
| clock start at code 0 (clock_startup) | at most 300 ns | 19.7 ns | slow | 9.7 to 19.7 ns | extracted core |
| phase spacing, 20 samples (phase_spacing) | at most 3 deg | 0.53 deg | tt, sample 15 | 0.03 to 0.53 deg | extracted core |
| third harmonic of oa - ob at 250 MHz (hd3) | at most -40 dBc | -65.6 dBc | fast | -70.5 to -65.6 dBc | extracted core |
| largest npn13G2 Vce (vce) | at most 1.5 V | 0.99 V | slow | 0.89 to 0.99 V | extracted core |
| power at 250 MHz (power) | at most 20 mW | 15.6 mW | tt | | extracted core |
| logic bench failures and unknown outputs after reset | 0 | 0 | Icarus | | |

The calibration settles at code 83 (tt), 64 (slow) and 109 (fast), with a final count of 80, 81
and 80 and the first trial counting 103, 115 and 88; ready rises 5.39 us after reset. The hd3
bench trims to 250.5 MHz at tt (code 82) and also prints the fifth harmonic and the total
distortion of oa - ob with no limit: -45.0 dBc and -44.9 dBc at worst (tt), so the fifth
dominates. Power at tt is 4.71 mA from vdda and 0.07 mA from vddd at 250.5 MHz.

The project's own rows in the same run hold the stage gain between 2.3 and 2.8 (2.51 to 2.58),
the tail current at least 5% over three load sources (10.97% at every corner, 8.38% in the worst
of 20 mismatch samples), the clock at code 128 (55.0 ns at slow), the DAC's step error (0.95 LSB
in the worst of 20 mismatch samples, from operating points) and settling (3.3 ns), the ring's
settling after a code step within the search's 140 ns wait (76.0 ns at fast), and the buffer's
largest Vce (0.91 V at slow). The planted follower fault is caught by buffer_vce.

signoff prints "met on the schematic" for every row of this kind of configuration. The run's
cells.spice for range, hd3 and the other whole-circuit benches holds bp_core "extracted by the
project", the finger-merged Magic netlist described under Drawn core; bp_dac, bp_bias, bp_buffer
and bp_clkgen are schematics.

### Crossings

signoff/crossings.toml keeps two corners that the specification's ranges allow beyond the three
locked ones: cold (ss, 3.6 V, -40 C, res, cap and hbt bcs, vddd 1.08 V), where the ring runs
fastest and the logic supply is lowest, and hot (ff, 3.0 V, 125 C, res, cap and hbt wcs, vddd
1.32 V), where the ring runs slowest. Same CI run, extracted core:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| range_low | at most 200 MHz | 162.7 MHz (85.0 at hot) | cold |
| range_high | at least 320 MHz | 358.2 MHz (718.8 at cold) | hot |
| clock_trial, code 128 | at most 300 ns | 56.0 ns | cold |
| stage gain | 2.3 to 2.8 | 2.52 to 2.55 | both |
| tail surplus | at least 5% | 10.92% (8.69% worst of 20 samples at hot) | both |
| dac_dnl | at most 2 LSB | 6.7e-5 LSB | both |
| buffer_vce | at most 1.5 V | 0.90 V | cold |

signoff/crossings.toml ended in SIGNOFF PASS.

Run once outside CI at the crossings (schematic core, single `signoff sim` runs, before the core
was drawn): start-up at code 0 over 5 mismatch samples took 101.2 to 109.0 ns at hot and 73.9 to
81.7 ns at cold (signoff/outside_ci/crossings_long.toml, `make crossings-long`); the clock chain
followed the ring at 476.9 MHz at code 128 and 619.0 MHz at code 192 at cold, and stayed flat at
code 255 (745.8 MHz). The first trial is the fastest clock the counter sees, so the chain has 30%
in hand there.

### Drawn core

bp_core is drawn by one Magic script, layout/bp_core.tcl, which `make layout` runs to write
build/layout/bp_core.gds. It places kit devices only: the MOS and cap_cmim from the kit's Magic
generators with no guard ring, and npn13G2 from the kit's cell in sg13g2_pr.gds. Each stage is a
row of sixteen npn13G2 (both diode loads at each end, the pair interdigitated ABBA about the row's
centre), the two load sources above it and the tail with its cascode below. The three stages sit
side by side. The ring nets run on metal3 tracks in the channels on either side of the bipolar
row and in one channel under the stages, from which the hold switch, the kick sink with its five
dummies and the 2 x 3 array of stage capacitors (columns a, b, c, rows _p over _n) take them.
Every capacitor has the same tab and metal4 lead, although the lower row's leads run about 46 um
longer under the upper capacitors. Every port is labelled on metal3 at the left end of its bus.

signoff/core.toml checks the layout alone: DRC, LVS against cells/bp_core.spice, and the ring
frequency of the extracted core at the bias currents of codes 0 and 255 (I_L of 64 uA and
319 uA), fed from a mirror of the bias block's devices in benches/core.sp. The planted layout
fault (tests/faults/cascode_via_missing.patch, the via from each cascode drain to its lead left
out) is caught by LVS. `make extracted` merges the fingers of Magic's extraction into
multi-finger devices and turns npn13G2 self-heating off, as in the schematic, and the
whole-circuit benches of signoff/braidphase.toml and signoff/crossings.toml simulate that netlist.

`signoff run signoff/core.toml` in the same CI run ended in SIGNOFF PASS: zero DRC errors in the
kit's KLayout deck, a unique LVS match, both core rows met and the layout fault caught.

| Figure | Value |
|---|---|
| bp_core area (bp_core.area_um2) | 58,162 um2 |
| wiring capacitance (bp_core.wiring_fF, from the core's own sign-off run before this one) | 1,685 fF |
| wiring on a ring net (same) | 101 fF (a_p) to 141 fF (c_n) |

| Corner | core.low_mhz (code 0, at most 200) | core.high_mhz (code 255, at least 320) |
|---|---|---|
| tt | 110.9 | 493.3 |
| slow | 128.8 | 540.9 |
| fast | 94.1 | 429.9 |

The c nets carry about 40 fF more wiring than the a nets, because their tracks close the ring
across the whole core. At tt the range bench gives 121.6 MHz at code 0 and 531.2 MHz at code 255
with the schematic core (2.4 pF, estimated wire loads) and 115.7 and 506.9 MHz with the extracted
core, 4.8% lower (two single `signoff sim` runs after the CI run, one with --schematic).

![Layout of bp_core](doc/bp_core_layout.png)

doc/bp_core_layout.png is generated: scripts/plot_layout.py drew it with the kit's layer colours
from the build/layout/bp_core.gds that `make layout` wrote at the commit that added the image.

![Buffered phases after calibration](doc/phases.png)

doc/phases.png is generated: scripts/plot_phases.py drew it (`make plots`) from the last 20 ns of
the calibrate run at tt in the CI run of commit 0c4ce56, after ready, with the extracted 2.4 pF
core and the other blocks as schematics.

### Open

signoff/pending lists what is not met or not built. The phase-noise estimate misses its stretch
row, which is printed and gates nothing (see Model).

### CPU time

CPU time of the last CI run, of commit 6c29b65 on a clean clone with an empty HOME. It ran with
one thread per ngspice run. Each bench's figure adds up the time from the start to the end of its
runs, which are single-threaded except the flow's. The whole run's user plus system time comes
from `/usr/bin/time`. The machine also carried one or two unrelated single-threaded simulations
for the first minutes of the run.

| Bench | Runs | CPU minutes |
|---|---|---|
| calibrate (d_cosim) | 3 | 31.4 |
| startup | 15 | 14.8 |
| model | 3 | 11.2 |
| phase | 20 | 9.8 |
| clock (code 0 and code 128) | 6 | 7.1 |
| core (signoff/core.toml) | 3 | 5.9 |
| range | 3 | 5.5 |
| stress | 3 | 4.9 |
| settle | 3 | 4.4 |
| hd3 | 3 | 4.1 |
| flow (2 cores, 2.7 minutes of wall time) | 1 | about 4 |
| dac | 23 | 2.6 |
| power | 1 | 0.9 |
| dac_settle | 3 | 0.6 |
| stage | 23 | 0.4 |
| buffer, logic | 4 | under 0.1 |
| crossings: range, clock, stage, dac, buffer | 29 | 5.0 |
| the four planted faults (the model fault reruns the model bench at three corners), building, layout, extraction, DRC, LVS and script tests | | about 10 |
| whole CI on 8 cores | | 122.7 CPU minutes, 24.9 minutes of wall time |

The longest single run is calibrate at fast. The suite stays under the 180 CPU minutes that a
2-core machine allows within CI's 120 minutes. The CI run of commit 0c4ce56, before the model and
the flow, took 89.6 CPU minutes and 14.7 minutes of wall time. An earlier run took 332 CPU
minutes, at reltol 1e-4 with the Sparse solver and on a machine shared with other simulations
(design notes, the suite ran over its CPU budget).

## Logic flow

bp_cal is taken from rtl/bp_cal.sv to a routed layout by the stock OpenROAD flow for
ihp-sg13g2. flow/config.mk and flow/bp_cal.sdc set it up, and flow/run_flow.py (the flow bench,
or `make logic-flow`) runs it in build/flow on 2 cores and reads its reports. The flow repairs
the kit's slow and fast Liberty corners (1.08 V and 125 C, 1.32 V and -40 C) in one session,
with a 5% derate (0.95 early, 1.05 late). The script then times the final database and its
extracted parasitics with one corner loaded at a time, and each row takes the worse of those
figures and the flow's own finish figures. The die is 150 um square with a 110 um core.

| Clock | Period | Defined on | Registers |
|---|---|---|---|
| ref_clk | 20 ns | port ref_clk | search, start synchroniser, return of the window phase |
| osc_clk | 1.333 ns (750 MHz) | port osc_clk | toggle (count LSB), window synchroniser, clear |
| upper_clk | 2.667 ns, osc_clk divided by 2 | upper_clock_gate/Y, a kit NAND after the toggle | upper count |

| Crossing | Scheme | Constraint |
|---|---|---|
| window phase, ref_clk to osc_clk | Gray code, two flops | one osc_clk period of data path, no hold check |
| its return, osc_clk to ref_clk | Gray code, two flops | one osc_clk period of data path, no hold check |
| count bus {upper, toggle} to ref_clk | held still by the handshake from CLOSED to READ | one ref_clk period of data path, no hold check |
| clear_osc to the upper count | released only where upper_clk falls | recovery timed, removal dropped |
| start, rst_n | start through two flops, rst_n released with the ring held | 4 ns input delay on ref_clk, none into osc_clk |

The figures below come from a single `signoff sim signoff/braidphase.toml flow` run of the flow
bench on 23 December 2026, on the flow's routed layout with OpenRCX parasitics.

| Figure | slow | fast | Row |
|---|---|---|---|
| worst setup slack | 0.529 ns | 1.005 ns | flow_setup_slack, at least 0: 0.529 ns |
| worst hold slack | 0.267 ns | 0.112 ns | flow_hold_slack, at least 0: 0.112 ns |
| routing DRC, antenna and unrouted nets | 0, 0, 0 | | flow_violations, at most 0: 0 |

The worst setup path is the toggle's own loop at slow, and the worst hold path is the return
synchroniser (back_meta to back) at fast. The flow's own finish metrics give 0.529 ns and
0.113 ns for both corners together. The block has 296 standard cells (4,761 um2, 51
flops). The run took 3.7 CPU minutes (3.65 from the script's own count of its child processes),
within the 15 that the flow bench may spend.

The logic bench (`make logic-bench`) reads the model's frequency-against-code curves from
tests/cases/model_curves.txt (tt, slow, fast and worst_step, one line `CURVE CODE FREQ_MHZ`
per code) and checks that each search ends on a code that the counter can resolve on that curve.
A missing or unreadable file counts as a failure. That file is written by the model, which is not
in the tree yet, so the bench now reports failures = 1. With a file of the same format made from
the bench's own linear ring (`make build/logic/linear_curves.txt`, then
`make logic-bench LOGIC_CURVES=build/logic/linear_curves.txt`) it reports failures = 0 and
unknown_outputs = 0 over 30 calibration cases, among them a saturating ring at 1.7 GHz that ends at
code 0 with cal_error, and a 100.5 MHz ring whose count is read 60.12 ns after its last change,
the earliest READ that the handshake allows. The planted fault tests/faults/upper_count_wraps.patch
takes the hold at the maximum off the upper count, and gives 12 failures with the same file.

After the change to the counter, one calibrate run at tt (`signoff sim`, extracted core, logic in
d_cosim) calibrated to 250.93 MHz at code 83, with a first count of 103 and a final count of 80,
no cal_error and ready at 5.39 us, as in the CI run of commit 0c4ce56.

## Model

The model (scripts/ring_model.py) integrates the ring's own node equations with scipy. Its state
is the six ring nets and the three tails, and each node obeys C(v) dv/dt = i(v). The currents
are tables from DC sweeps of bp_stage fed by bp_bias at the bias current of each code: each pair
device's collector and base current against its own base-emitter voltage and output, the loads
against the output, and the cascoded tail against the tail voltage. The capacitances come from AC
of the same stage, with every port held by a source, at six base-emitter offsets, and the
entries that belong to one pair device follow that device's voltage. Every capacitor of the
extracted core's wiring on the ring nets and tails is read from the netlist that signoff
simulates. The DAC is its base and eight bit currents from operating points, fed from the
whole-circuit benches' 20 uA reference.

The specification's f0 = sqrt(3) I_L / (4 pi V_T C) assumes small-signal stages. The ring limits
on its load diodes instead, with a swing set by the tail current's 11% surplus over three load
sources, and the model finds the swing and the frequency together. With C the stage capacitor
plus device capacitance and wiring (2.35 to 2.83 pF per side) the model runs at 0.88 to 0.71 of
f0, falling as I_L rises, because the swing grows with the current (92 to 108 mV from code 0 to
code 255 at tt). The tail's capacitance trims the swing and is what lifts the ring to these
ratios (design notes).

The model bench (`model`, scripts/model_bench.py) runs its own decks at each corner: the DAC, the
stage tables at codes 0, 64, 128, 192 and 255, the same tables at the calibrated code, and
.noise of one stage. It then runs bp_top once, steps the code through the five codes and
measures each code's frequency on oa after the ring has settled. The tables below come from three
single runs, `signoff sim signoff/braidphase.toml model --corner X` at tt, slow and fast, model
against the extracted core, with each run's CPU time from `/usr/bin/time`.

| Corner | Code 0 | Code 64 | Code 128 | Code 192 | Code 255 | freq_error_pct |
|---|---|---|---|---|---|---|
| tt, model | 116.50 MHz | 223.34 MHz | 324.55 MHz | 420.51 MHz | 510.31 MHz | 1.03 |
| tt, extracted | 115.75 MHz | 221.70 MHz | 322.48 MHz | 417.10 MHz | 505.13 MHz | |
| slow, model | 134.47 MHz | 254.52 MHz | 364.60 MHz | 466.11 MHz | 558.77 MHz | 1.03 |
| slow, extracted | 133.75 MHz | 252.69 MHz | 362.09 MHz | 461.34 MHz | 553.66 MHz | |
| fast, model | 98.99 MHz | 190.51 MHz | 278.56 MHz | 363.74 MHz | 445.17 MHz | 0.75 |
| fast, extracted | 98.27 MHz | 189.11 MHz | 276.49 MHz | 361.04 MHz | 442.71 MHz | |

| Figure (same runs, from the model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| phase_noise_dbc_hz at 1 MHz, estimate | -86.4 | -85.9 | -87.2 | at most -100 (stretch, not met) |
| long_window_error_pct, 256 reference cycles | 0.34 | 0.35 | 0.54 | at most 1.5 (stretch) |
| 16-cycle window error, % | 0.94 | 1.09 | 1.10 | |
| calibrated code | 81 | 61 | 107 | |
| phase spacing error from the wiring, degrees | 0.11 | 0.10 | 0.12 | |
| CPU minutes of the run (ngspice and Python) | 3.1 | 3.2 | 3.8 | 6 |

ngspice has no periodic noise analysis, so the phase noise is an estimate. The noise current of
each output and tail comes from .noise of one stage at its balance point (Sparse solver, because
KLU breaks .noise), and it acts through the phase response of the model's limit cycle at the
calibrated code, found as the periodic solution of the adjoint equation. The noise is taken as
stationary and flicker noise is not included. Calibration errors are the worst over every
outcome of the counter's quantization (each window counting either whole number of periods
around its true count), with the model's frequency at every code.

The planted fault tests/faults/dac_bits_swapped.patch swaps code5 and code6 at the DAC inside
bp_top, which the block decks cannot see. In a single run at tt in a patched copy the model bench
printed freq_error_pct = 31.8 (169.48 MHz at code 64 against 223.34 MHz from the model).

`make model-sweeps` (outside CI) sweeps all 256 codes at each corner and the DAC under 20
mismatch samples, and records the results in doc/model_sweeps.txt, with the curves for the logic
bench in tests/cases/model_curves.txt. In its run at the commit that added both files, the
worst DAC step under mismatch was -0.94 LSB into code 128 (sample 6), and with each sample's DAC
the calibrated error at tt stayed within 1.24% with the 16-cycle window and within 0.72% with the
256-cycle window (model, extracted core).

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, Icarus Verilog 13, Magic 8.3 and Python 3 with venv. Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending, each with
its measured figure and reason.

Two commands do all the set-up on a fresh machine:

- `make demo` builds the calibration engine for d_cosim, calibrates the whole circuit at tt and
  writes build/phases.png with the three buffered phases after ready (about 30 minutes).
- `make test` runs the script tests, draws and extracts the core (`make extracted`), and runs
  `signoff run` on every configuration in signoff/, which is what CI runs (.ci/run).

`make forced-ratio` is run outside CI. It applies a deliberate patch that brings the tail surplus
down to 5.6% to a copy of the project under build/, and runs the stage, settle, startup and
calibrate benches there at every corner (build/forced_ratio/results.txt).

`make crossings-long` runs the start-up bench under mismatch at both crossings, outside CI.

`make logic-flow` runs the stock OpenROAD flow on bp_cal and prints its figures (about 4 CPU
minutes on 2 cores).

`make model-sweeps` runs the model at every code and corner and the DAC under mismatch, outside CI
(doc/model_sweeps.txt, tests/cases/model_curves.txt).

`signoff sim signoff/braidphase.toml BENCH --corner tt` runs one bench at one corner while
designing.
