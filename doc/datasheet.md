# braidphase datasheet

braidphase is a self-calibrating three-phase sine source in IHP SG13G2 for at-speed
frequency-response self-test of an optical receiver front end. A ring of three translinear
npn13G2 Gm-R-C stages runs at a frequency set by its load current I_L. An 8-bit PMOS current DAC
sets I_L = (64 + code) x iref/20 from a 20 uA reference, and the calibration engine bp_cal counts
the ring against a 50 MHz reference and sets the code by successive approximation until the ring
runs at 250 MHz. Emitter followers buffer the three phases into copies of the detector mixer's
input pair, and one phase is squared up on the logic supply as the counter's clock.

- 250 MHz within 4% after calibration, from -40 to 125 C, 3.0 to 3.6 V and 1.08 to 1.32 V
- three differential phases 120 degrees apart (b leads a, c leads b)
- third harmonic of oa - ob at or below -65 dBc at 250 MHz, because the thirds of the phases cancel
- start-up within 103 ns of en at code 0, calibration done 5.24 us after start
- 15.6 mW at tt, 3.3 V and 250 MHz
- drawn core of 58,162 um2

Every transistor figure in this datasheet comes from the CI run of commit 0c4ce56 on a clean clone
(`.ci/run`, which runs `signoff run` on signoff/braidphase.toml, signoff/core.toml and
signoff/crossings.toml). Model figures are marked as such and come from the model bench of the
CI run of commit 6c29b65 (README, Model).

## Block diagram

```
                  code[7:0]                       en, kick
 iref --> bp_dac --idac--> bp_bias --bias--> bp_core --a,b,c--> bp_buffer --oa,ob,oc--> mixer copies
            ^ code           ifix --------------^ (3 stages, 6 x 2.4 pF)    | oa_p
            |                                                              v cap_cmim
         bp_cal (SystemVerilog, ref_clk 50 MHz) <-------- osc_clk <------ bp_clkgen (vddd)
```

Each stage is an inverting npn13G2 pair with a cascoded tail of 3 I_L, two diode-connected loads
and a 2.4 pF cap_cmim on each side, and a PMOS source of 0.9 I_L on each output. The tail is 11%
over three sources, which bounds the swing and sets the stage gain near 2.5. The ring is closed
straight, so it cannot latch. While en is low the ring stays biased and a switch shorts a_p to
a_n. When en rises, kick draws I_L/4 from a_p for two reference cycles to start it.

## Pins

### bp_top

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | analog | 3.0 to 3.6 V |
| vddd | supply | logic | 1.08 to 1.32 V, input buffers, clock chain |
| vss | supply | both | ground |
| iref | input | vdda | 20 uA drawn out of the pin by an external sink (PMOS diode to vdda), one DAC unit is iref/20 |
| code7 to code0 | input | vddd | DAC code, I_L = (64 + code) units |
| en | input | vddd | high runs the ring, low holds it biased at its rest point |
| kick | input | vddd | high for two reference cycles after en rises |
| osc_clk | output | vddd | ring clock for bp_cal, from oa_p through cap_cmim and an inverter chain |
| oa_p, oa_n | output | vdda | phase a, buffered, differential |
| ob_p, ob_n | output | vdda | phase b, leads a by 120 degrees |
| oc_p, oc_n | output | vdda | phase c, leads b by 120 degrees |

Every logic input enters through a kit standard cell (sg13g2_buf_1) on vddd, and osc_clk leaves
through sg13g2_buf_2.

### bp_cal

| Pin | Direction | Domain | Function |
|---|---|---|---|
| ref_clk | input | ref_clk | 50 MHz reference |
| rst_n | input | asynchronous | low resets, outputs low, code 0 |
| start | input | ref_clk (synchronised) | level: rise starts a calibration, fall stops the source |
| osc_clk | input | osc_clk | from bp_top, counted in the window |
| code[7:0] | output | ref_clk | to code7 to code0 |
| en | output | ref_clk | to en |
| kick | output | ref_clk | to kick |
| ready | output | ref_clk | high when the search is done |
| cal_error | output | ref_clk | high with ready when the final count is outside 77 to 81 or the ring is dead |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| analog supply vdda | 3.0 | 3.3 | 3.6 | V |
| logic supply vddd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| reference current iref | | 20 | | uA |
| reference clock ref_clk | | 50 | | MHz |

The figures are taken at three corners and at two crossings of these ranges. The corners are the
specification's, and the crossings are where the ring runs fastest (cold) and slowest (hot).

| Name | MOS process | vdda | Temperature | Resistors, capacitors, HBT | vddd | Configuration |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V | braidphase, core |
| slow | ss | 3.0 V | -40 C | wcs | 1.08 V | braidphase, core |
| fast | ff | 3.6 V | 125 C | bcs | 1.32 V | braidphase, core |
| cold | ss | 3.6 V | -40 C | bcs | 1.08 V | crossings |
| hot | ff | 3.0 V | 125 C | wcs | 1.32 V | crossings |

The supplies and iref must be up for 300 ns before en rises, because the bias block's cascode line
charges from a 20 uA source. The startup and clock benches raise en 300 ns after the supplies. The
calibrate bench raises start 120 ns after iref is up and en follows about 55 ns later, and the
first window still opens 460 ns after en.

## Start-up and calibration

bp_cal treats start as a level, synchronised by two flops. Its rise clears ready and cal_error,
sets the code to 0 and raises en and kick. Holding start high keeps the ring running, and its
fall lowers en, kick, ready and cal_error at any point and keeps the code.

The search sets one bit per trial from the MSB down. Each trial waits for the ring to settle,
counts osc_clk for a window of 16 reference cycles (80 counts at 250 MHz), and clears the trial bit
when the count exceeds 80. A ninth window counts at the held code, and cal_error is raised with
ready if that count lies outside 77 to 81. A window whose handshake does not return within 15
cycles, as with a dead ring, ends the search with cal_error.

| Step | Reference cycles | Time | Parameter of bp_cal |
|---|---|---|---|
| kick high after en | 2 | 40 ns | KICK_CYCLES |
| en to the first code step (code 128) | 16 | 320 ns | STARTUP_CYCLES |
| code step to window open | 7 | 140 ns | SETTLE_CYCLES + 1 |
| counting window | 16 | 320 ns | WINDOW_CYCLES |
| one trial, with the handshake and read | 27 | 540 ns | |
| dead-ring time-out after the window closes | 15 | 300 ns | TIMEOUT_CYCLES |

In every calibrate run start rose at 150 ns and ready at 5386 ns, 5.24 us later. That is the
synchroniser, the 320 ns wake-up and nine windows of 27 cycles each, from which the trial length
above is taken.

| Calibrate run (whole circuit, bp_cal in d_cosim) | tt | slow | fast |
|---|---|---|---|
| final code | 83 | 64 | 109 |
| first-trial count (code 128) | 103 | 115 | 88 |
| final count | 80 | 81 | 80 |
| cal_error | 0 | 0 | 0 |
| ready after start | 5.24 us | 5.24 us | 5.24 us |
| frequency after ready (40 periods of oa) | 250.93 MHz | 251.46 MHz | 250.54 MHz |

## Electrical characteristics

All figures are from the CI run of commit 0c4ce56. Typ is the tt figure. Min and max are taken
over the corners and crossings listed in the last but one column. Where a row has mismatch samples,
typ gives the range over the tt samples.

The netlist column says what was simulated:

- extracted core: the whole circuit, with bp_core as Magic's extraction (capacitance only, fingers
  merged into multi-finger devices by scripts/merge_fingers.py) and every other block as its
  schematic with junction areas and estimated wire loads. Every run folder of these benches holds
  that core in its cells.spice.
- Magic extraction: bp_core alone as Magic extracted it, fed from a mirror of the bias block's
  devices in the deck (signoff/core.toml).
- schematic: the block alone as its schematic.

signoff prints "met on the schematic" for every row of a models configuration, including the rows
whose benches simulate the extracted core.

### Whole circuit

| Parameter | Min | Typ | Max | Limit | Unit | Over | Netlist, bench |
|---|---|---|---|---|---|---|---|
| calibrated frequency | 250.54 | 250.93 | 251.46 | 240 to 260 | MHz | tt, slow, fast | extracted core, calibrate |
| frequency at code 0 | 84.98 (hot) | 115.73 | 162.68 (cold) | at most 200 | MHz | all five | extracted core, range |
| frequency at code 255 | 358.18 (hot) | 505.13 | 718.76 (cold) | at least 320 | MHz | all five | extracted core, range |
| start-up at code 0, 5 samples a corner | 81.07 (slow) | 85.81 to 94.06 | 102.81 (fast) | at most 300 | ns | tt, slow, fast | extracted core, startup |
| core amplitude at code 0, least of a, b and c | 61.3 (slow) | 78.0 to 101.6 | 132.7 (fast) | | mV | tt, slow, fast | extracted core, startup |
| clock start at code 0 | 9.66 (tt) | 9.66 | 19.74 (slow) | at most 300 | ns | tt, slow, fast | extracted core, clock |
| clock start at code 128 | 9.06 (fast) | 44.09 | 55.99 (cold) | at most 300 | ns | tt, slow, fast, cold | extracted core, clock |
| phase spacing error, 20 samples, code 105 | 0.03 | 0.03 to 0.53 | 0.53 | at most 3 | deg | tt | extracted core, phase |
| third harmonic of oa - ob at 250 MHz | -70.50 (tt) | -70.50 | -65.65 (fast) | at most -40 | dBc | tt, slow, fast | extracted core, hd3 |
| fifth harmonic of oa - ob | -45.55 (fast) | -44.97 | -44.97 (tt) | | dBc | tt, slow, fast | extracted core, hd3 |
| total distortion of oa - ob, orders 2 to 9 | -45.44 (fast) | -44.90 | -44.90 (tt) | | dBc | tt, slow, fast | extracted core, hd3 |
| buffered amplitude after calibration (oa, differential) | 78.4 (slow) | 97.9 | 127.4 (fast) | | mV | tt, slow, fast | extracted core, calibrate |
| largest npn13G2 Vce | 0.89 (fast) | 0.96 | 0.99 (slow) | at most 1.5 | V | tt, slow, fast | extracted core, stress |
| power at 250 MHz, 3.3 V | | 15.64 | | at most 20 | mW | tt | extracted core, power |
| ring settling after a code step | 53.6 (slow) | 62.9 | 76.0 (fast) | at most 140 | ns | tt, slow, fast | extracted core, settle |

The hd3 bench trims the code to 250 MHz in up to three runs: code 82 at 250.49 MHz (tt), 63 at
250.91 MHz (slow) and 108 at 249.63 MHz (fast). Power at tt is 4.71 mA from vdda and 0.07 mA from
vddd at 250.5 MHz. The buffered amplitudes are those that scripts/plot_phases.py prints for the
last 20 ns of each calibrate run (half the peak-to-peak value), and the three phases of a run lie
within 2 mV of each other. The phase bench runs untrimmed at code 105 (284 MHz at tt). The fifth
harmonic, not the third, sets the distortion of oa - ob.

### Blocks

| Parameter | Min | Typ | Max | Limit | Unit | Over | Netlist, bench |
|---|---|---|---|---|---|---|---|
| stage gain at codes 0, 80 and 255 | 2.513 (fast) | 2.519 to 2.549 | 2.578 (slow) | 2.3 to 2.8 | | all five | schematic, stage |
| tail surplus over three load sources | 10.92 (hot) | 10.97 | 11.00 (cold) | at least 5 | % | all five | schematic, stage |
| tail surplus, 20 samples | 8.38 (tt) | 8.38 to 12.25 | 12.25 (tt) | at least 5 | % | tt, hot | schematic, stage |
| DAC step error at codes 1, 64, 128 and 255 | 3e-7 (cold) | 5e-7 | 7e-5 (fast) | at most 2 | LSB | all five | schematic, dac |
| DAC step error, 20 samples | 0.017 | 0.017 to 0.947 | 0.947 | at most 2 | LSB | tt | schematic, dac |
| DAC settling after the 127 to 128 step | 2.31 (fast) | 2.37 | 3.34 (slow) | at most 40 | ns | tt, slow, fast | schematic, dac_settle |
| largest npn13G2 Vce in bp_buffer | 0.76 (fast) | 0.85 | 0.91 (slow) | at most 1.5 | V | all five | schematic, buffer |

At the hot crossing the 20 tail surplus samples lie between 8.69% and 12.20%.

### Drawn core

| Parameter | Min | Typ | Max | Limit | Unit | Over | Netlist, bench |
|---|---|---|---|---|---|---|---|
| ring frequency at the code-0 bias, I_L = 64 uA | 94.14 (fast) | 110.93 | 128.75 (slow) | at most 200 | MHz | tt, slow, fast | Magic extraction, core |
| ring frequency at the code-255 bias, I_L = 319 uA | 429.93 (fast) | 493.25 | 540.90 (slow) | at least 320 | MHz | tt, slow, fast | Magic extraction, core |
| area | | 58,162 | | | um2 | | layout |

In the same run signoff/core.toml found zero DRC errors in the kit's KLayout deck and a unique LVS
match against cells/bp_core.spice, and ended in SIGNOFF PASS. signoff/crossings.toml ended in
SIGNOFF PASS. The Icarus logic bench reported 0 failures and 0 unknown outputs after reset.

## Curves

Each image is generated and committed with its script. `make plots` draws all four from the run
folders of a whole `signoff run` (PLOT_RUN, by default build/signoff/braidphase/spec) and its GDS
(PLOT_GDS). The images below were drawn with PLOT_RUN and PLOT_GDS set to the build folder of the
CI run of commit 0c4ce56.

![Frequency against code](frequency.png)

Ring frequency against code at tt, slow and fast: the model's curves (tests/cases/model_curves.txt,
generated by `make model-sweeps`) and the whole circuit with the extracted core at codes 0, 64,
128, 192 and 255, from the model bench of the CI run of commit 6c29b65. The largest model error is
1.03% (tt and slow) and 0.75% (fast). Drawn by scripts/plot_frequency.py from those runs'
command.log files, outside `make plots`.

![Start-up envelope at code 0](startup.png)

Start-up at code 0: the whole-period amplitude of a (half the peak-to-peak differential) after en,
at mismatch sample 1 of each corner, with a dot where the ring is settled (every whole period of
every phase within 10% of its final amplitude and 2% of its final period). Drawn by
scripts/plot_startup.py from startup.txt of the startup runs tt_sample_1, slow_sample_1 and
fast_sample_1, extracted core. The bend near 40 ns is the end of the kick. The dashed line is the
300 ns limit.

![Buffered phases after calibration](phases.png)

The three buffered phases (differential) in the last 20 ns of the calibrate run at tt, after
ready, with the code held at 83. Drawn by scripts/plot_phases.py from phases.txt of that run,
extracted core.

![Spectrum of oa - ob](spectrum.png)

Spectrum of oa - ob over the last 20 whole periods of the hd3 run at tt (code 82, 250.5 MHz), Hann
window, levels against the fundamental. The third harmonic, at -70.5 dBc, cancels in the
difference, and the fifth, at -45.0 dBc, is the largest. Drawn by scripts/plot_spectrum.py from
hd3.txt of that run, extracted core, with the same transform that the hd3 row uses.

![Layout of bp_core](bp_core_layout.png)

bp_core as drawn by layout/bp_core.tcl: three stages side by side above the hold switch, the kick
sink and the 2 x 3 array of stage capacitors. Drawn by scripts/plot_layout.py with the kit's layer
colours from build/layout/bp_core.gds of the CI run, which gives the same image as the one
committed with the layout.

## Not met, not built or estimated

Every row of the specification is built. The CI run of commit 6c29b65 (README, Results and
Model) holds the model, the logic flow and all four planted faults, and signoff/pending lists
what is not met.

| Row | Limit | Status |
|---|---|---|
| model agreement, model against transistors at five codes, every corner | at most 3% | met, 1.03% at worst (model against the extracted core) |
| estimated phase noise at 1 MHz offset, from .noise of one stage (stretch) | at most -100 dBc/Hz | not met, -85.9 dBc/Hz at worst (slow), an estimate |
| calibrated error with a long window, from the model (stretch) | at most 1.5% | met, 0.54% at worst (fast) |
| logic flow, worst setup slack at slow and fast with a 5% derate | at least 0 ns | met, 0.529 ns (slow) |
| logic flow, worst hold slack at slow and fast with a 5% derate | at least 0 ns | met, 0.112 ns (fast) |
| logic flow, routing DRC, antenna and unrouted nets | 0 | met, 0 |
| planted logic fault (upper count wraps) | caught | caught by logic_bench |
| planted circuit fault that moves a model figure (code5 and code6 swapped at the DAC) | caught | caught by model_agreement |

- Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent
  in transient, so the model takes each node's noise from .noise of one stage at its balance
  point and applies it through the limit cycle's phase response. Flicker noise is left out.
- The transistor figures in the tables above are from the CI run of commit 0c4ce56. The circuits
  are unchanged since, and the later run repeats them (README, Results).
- The tail reference's cascode in bp_bias runs in triode at fast, so every copy of I_L carries
  slightly more than its ratio. The tails and load sources share the error, and calibration trims
  the absolute current (design notes, the tail reference's cascode runs in triode).
- Only bp_core is drawn. bp_dac, bp_bias, bp_buffer and bp_clkgen are schematics with estimated
  wire loads, and the core is extracted with capacitance only.
- Phase spacing is taken under mismatch at tt only. Start-up under mismatch at the crossings was
  run only outside CI, on the schematic core before it was drawn
  (signoff/outside_ci/crossings_long.toml).
