# braidphase

braidphase is a self-calibrating three-phase sine source for at-speed frequency-response
self-test of an optical receiver front end, in IHP SG13G2. A ring of three translinear npn13G2
Gm-R-C stages runs at a frequency set by its bias current. An 8-bit PMOS current DAC sets that
current, and a SystemVerilog successive-approximation engine counts the ring against a 50 MHz
reference until it runs at 250 MHz. Emitter followers buffer the three phases into copies of the
detector mixer's input pair, and one phase is squared up on the 1.2 V logic supply as the
counter's clock.

This is the first cut: every block is on transistors and simulated as a schematic. Nothing is
drawn yet, and the Python model and the logic's OpenROAD flow are not built.

## Block diagram

```
                  code[7:0]                       en, kick
 iref --> bp_dac --idac--> bp_bias --bias--> bp_core --a,b,c--> bp_buffer --oa,ob,oc--> mixer copies
            ^ code           ifix --------------^ (3 stages, 6 x 3 pF)      | oa_p
            |                                                              v cap_cmim
         bp_cal (SystemVerilog, ref_clk 50 MHz) <-------- osc_clk <------ bp_clkgen (vddd)
```

| Block | File | Contents |
|---|---|---|
| bp_stage | cells/bp_stage.spice | inverting npn13G2 pair (Nx 6), two diode loads (Nx 2), PMOS load sources, cascoded hv NMOS tail |
| bp_core | cells/bp_core.spice | three stages closed straight, 3 pF cap_cmim per side, hold switch on stage A, kick sink on a_p, off dummies |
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

Every figure below comes from one CI run on a clean clone on 23 December 2026
(`.ci/run`, which runs `signoff run signoff/braidphase.toml`). All are simulated on the
schematic, with junction areas and estimated wire loads; nothing is extracted yet and no figure
comes from a model. The worst value over the corners (tt, slow, fast) is given, with mismatch
samples where the row has them.

| Row | Limit | Worst | Where | Range over runs |
|---|---|---|---|---|
| calibrated frequency (function_tt at tt) | 240 to 260 MHz | 251.16 MHz | tt | 250.91 to 251.16 MHz |
| lowest code (range_low) | at most 200 MHz | 111.2 MHz | slow | 82.6 to 111.2 MHz |
| highest code (range_high) | at least 320 MHz | 371.3 MHz | fast | 371.3 to 461.6 MHz |
| start-up at code 0, 5 samples a corner (startup) | at most 300 ns | 113.9 ns | fast, sample 5 | 88.7 to 113.9 ns |
| clock start at code 0 (clock_startup) | at most 300 ns | 22.4 ns | slow | 11.0 to 22.4 ns |
| phase spacing, 20 samples (phase_spacing) | at most 3 deg | 0.53 deg | tt, sample 16 | 0.04 to 0.53 deg |
| third harmonic of oa - ob at 250 MHz (hd3) | at most -40 dBc | -68.1 dBc | tt | -71.3 to -68.1 dBc |
| largest npn13G2 Vce (vce) | at most 1.5 V | 1.006 V | slow | 0.898 to 1.006 V |
| power at 250 MHz (power) | at most 20 mW | 16.7 mW | tt | |
| logic bench failures and unknown outputs after reset | 0 | 0 | Icarus | |

The calibration settles at code 115 (tt), 93 (slow) and 145 (fast), with a final count of 80 at
every corner and the first trial counting 86, 95 and 74. The project's own rows hold the stage
gain between 2.3 and 2.8 (2.51 to 2.58 measured), the tail current at least 5% over three load
sources (11.0% at every corner, 8.4% in the worst of 20 mismatch samples), the clock at code 128
(52.4 ns at slow), and the DAC's step error (0.95 LSB in the worst of 20 mismatch samples) and
settling (3.3 ns). The planted fault, the followers' collectors returned straight to vdda, raises
the largest Vce to 1.78 V at slow and is caught by the vce row.

![Buffered phases after calibration](doc/phases.png)

doc/phases.png is generated: scripts/plot_phases.py drew it from the last 20 ns of the calibrate
run at tt in the same CI run (schematic), after ready.

Still open, and listed in signoff/pending: the drawn and extracted core (range_low, range_high
and hd3 are met on the schematic only), the Python model and its agreement row, the stretch rows,
the logic's OpenROAD flow rows, the layout, logic and model-moving faults, and start-up at slow
and fast with the tail surplus forced to its 5% bound.

CPU time of the same run, from the start and end of each run's log, one thread per ngspice run:

| Bench | Runs | CPU minutes |
|---|---|---|
| calibrate (d_cosim) | 3 | 33.7 |
| startup | 15 | 37.1 |
| dac | 23 | 32.4 |
| phase | 20 | 19.1 |
| stress | 3 | 12.7 |
| clock_trial | 3 | 11.3 |
| range | 3 | 10.3 |
| hd3 | 3 | 7.5 |
| clock | 3 | 6.7 |
| power | 1 | 2.0 |
| stage | 23 | 0.3 |
| planted fault (stress at three corners) | 3 | 13 |
| whole CI on 8 cores | | 186 CPU minutes, 27 minutes of wall time |

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, Icarus Verilog 13 and Python 3 with venv. Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending, each with
its measured figure and reason.

Two commands do all the set-up on a fresh machine:

- `make demo` builds the calibration engine for d_cosim, calibrates the whole circuit at tt and
  writes build/phases.png with the three buffered phases after ready (about 12 minutes).
- `make test` runs the script tests and `signoff run signoff/braidphase.toml`, which is what CI
  runs (.ci/run).

`make forced-ratio` is run outside CI. It applies a deliberate patch that brings the tail surplus
down to 5.6% to a copy of the project under build/, and runs the stage, settle, startup and
calibrate benches there at every corner (build/forced_ratio/results.txt).

`signoff sim signoff/braidphase.toml BENCH --corner tt` runs one bench at one corner while
designing.
