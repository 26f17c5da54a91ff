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
- third harmonic of oa - ob at or below -64 dBc at 250 MHz, because the thirds of the phases cancel
- start-up within 95 ns of en at code 0, calibration done 5.51 us after rst_n is released
- 15.7 mW at tt, 3.3 V and 250 MHz, and about 0.38 mW more in bp_cal
- drawn core of 51,618 um2 with a star-fed supply, the references of its own mirrors and its
  capacitors on the vdda plates

Every transistor, model and flow figure in this datasheet comes from the CI run of commit 9d3c7cd
on a clean clone (`.ci/run`, which runs `signoff run` on every configuration in signoff/), unless
its text names another run. Model figures are marked as such.

## Block diagram

```
                  code[7:0]                         en, kick
 iref --> bp_dac --idac----------------------> bp_core --a,b,c--> bp_buffer --oa,ob,oc--> mixer copies
            ^ code  --ifix--> bp_bias --icas------^ (3 stages,        ^   | oa_p
            |                         --bbias, tbias-------------------+   v cap_cmim
         bp_cal (SystemVerilog, ref_clk 50 MHz) <-------- osc_clk <------ bp_clkgen (vddd)
```

Each stage is an inverting npn13G2 pair with a cascoded tail of 3 I_L, two diode-connected loads
and a 2.4 pF cap_cmim on each side, and a PMOS source of 0.9 I_L on each output. The tail is 11%
over three sources, which bounds the swing and sets the stage gain near 2.5. The ring is closed
straight, so it cannot latch. While en is low the ring stays biased and a switch across each
stage's outputs holds every stage, so the ring rests at any code. When en rises, kick draws 0.225 I_L from a_p for two reference cycles to start it.

Currents pass between the blocks, not gate voltages. idac goes straight to the tail reference
inside the core, which also holds the load-source reference, the cascode diode fed by icas and the
kick bias (bp_ref), each beside the devices it feeds. bp_bias sends the fixed currents: icas to the
core, bbias to the buffer's followers and tbias to its mixer-input copy tails.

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
| rst_n | input | asynchronous | low resets, outputs low, code 0; released into each clock domain through two flops |
| start | input | ref_clk (synchronised) | level: rise starts a calibration, fall stops the source |
| osc_clk | input | osc_clk | from bp_top, counted in the window |
| code[7:0] | output | ref_clk | to code7 to code0 |
| en | output | ref_clk | to en |
| kick | output | ref_clk | to kick |
| ready | output | ref_clk | high when the search is done |
| cal_error | output | ref_clk | high with ready when the final count is outside 78 to 82 or the ring is dead |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| analog supply vdda | 3.0 | 3.3 | 3.6 | V |
| logic supply vddd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| reference current iref | 19 | 20 | 21 | uA |
| reference clock ref_clk | | 50 | | MHz |

Every code's frequency scales with iref, because one DAC unit is iref/20, so the range rows hold
only within these bounds: scaled from the range bench's extracted-core figures in the CI run of
9d3c7cd, code 255 at the hot crossing would run at about 332 MHz with iref at 19 uA and code 0 at
the cold crossing at about 166 MHz with iref at 21 uA, while with iref 10% low code 255 at the hot
crossing falls to about 315 MHz, below its limit of at least 320 MHz.

The figures are taken at three corners and at two crossings of these ranges. The corners are the
specification's, and the crossings are where the ring runs fastest (cold) and slowest (hot).

| Name | MOS process | vdda | Temperature | Resistors, capacitors, HBT | vddd | Configuration |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V | braidphase, core, core_supply |
| slow | ss | 3.0 V | -40 C | wcs | 1.08 V | braidphase, core, core_supply |
| fast | ff | 3.6 V | 125 C | bcs | 1.32 V | braidphase, core, core_supply |
| cold | ss | 3.6 V | -40 C | bcs | 1.08 V | crossings |
| hot | ff | 3.0 V | 125 C | wcs | 1.32 V | crossings |

rst_n must be released no earlier than when the supplies and iref are up. bp_cal then holds en
low for BIAS_CYCLES, so en rises on the 14th reference edge after rst_n, 325 ns with rst_n
released at 50 ns. By then icas, nbias and pbias are within 1% of their final values at every
corner (278 ns after iref at slow, the latest), while the stage currents are still 2.5 to 3.4%
high and settle to 1% 349 to 375 ns after iref (design run of bp_top with en held low, schematic
core). The startup, clock and settle benches raise en at 325 ns and kick to 365 ns, as bp_cal
does with start high from reset. The calibrate bench releases rst_n at 50 ns and raises start at
150 ns, and en follows at 325 ns.

## Start-up and calibration

bp_cal treats start as a level, synchronised by two flops. Once the bias wait after reset has
passed, its rise clears ready and cal_error, sets the code to 0 and raises en and kick. Holding start high keeps the ring running, and its
fall lowers en, kick, ready and cal_error at any point and keeps the code.

The search sets one bit per trial from the MSB down. Each trial waits for the ring to settle,
counts osc_clk for a window of 16 reference cycles (80 counts at 250 MHz), and clears the trial bit
when the count exceeds 80. A ninth window counts at the held code, and cal_error is raised with
ready if that count lies outside ceil(0.96 t) + 1 to floor(1.04 t) - 1 for the target t, 78 to 82
at 80, which keeps the ring within 4% whichever way the window's quantization fell. A window whose handshake does not return within 15
cycles, as with a dead ring, ends the search with cal_error.

| Step | Reference cycles | Time | Parameter of bp_cal |
|---|---|---|---|
| rst_n to the first en, on the 14th reference edge | 13 to 14 | 260 to 280 ns | BIAS_CYCLES, with the reset and start synchronisers |
| kick high after en | 2 | 40 ns | KICK_CYCLES |
| en to the first code step (code 128) | 16 | 320 ns | STARTUP_CYCLES |
| code step to window open | 7 | 140 ns | SETTLE_CYCLES + 1 |
| counting window | 16 | 320 ns | WINDOW_CYCLES |
| one trial, with the handshake and read | 27 | 540 ns | |
| dead-ring time-out after the window closes | 15 | 300 ns | TIMEOUT_CYCLES |

In every calibrate run rst_n rose at 50 ns, en at 325 ns and ready at 5506 ns. That is the bias
wait, the 320 ns wake-up and nine windows of 27 cycles each, from which the trial length above is
taken.

| Calibrate run (whole circuit, bp_cal in d_cosim) | tt | slow | fast |
|---|---|---|---|
| final code | 87 | 66 | 114 |
| first-trial count (code 128) | 101 | 113 | 86 |
| final count | 80 | 80 | 80 |
| cal_error | 0 | 0 | 0 |
| ready | 5506 ns | 5506 ns | 5506 ns |
| frequency after ready (40 periods of oa) | 251.87 MHz | 250.31 MHz | 250.55 MHz |

## Calibration drift

A calibration holds a code, not a frequency. I_L comes from the fixed bench reference, so at a
held code the ring follows 1/V_T and slows as the die warms. The table gives bp_top with the
extracted core and the model at code 82 held from power-up at tt (`make drift` at commit b79d8c5,
doc/drift.txt). Drift is against the same source at 27 C and 3.3 V.

| Temperature | vdda | bp_top, extracted core | Drift | Model | Drift, model |
|---|---|---|---|---|---|
| -40 C | 3.3 V | 307.81 MHz | +26.09% | 309.81 MHz | +25.98% |
| 27 C | 3.3 V | 244.12 MHz | | 245.92 MHz | |
| 85 C | 3.3 V | 207.62 MHz | -14.95% | 209.07 MHz | -14.98% |
| 125 C | 3.3 V | 188.74 MHz | -22.69% | 189.99 MHz | -22.74% |
| 27 C | 3.0 V | 243.40 MHz | -0.30% | 245.19 MHz | -0.30% |
| 27 C | 3.6 V | 244.76 MHz | +0.26% | 246.57 MHz | +0.26% |

The frequency goes as T^-0.91 in absolute temperature, -0.31% per kelvin at 27 C and steeper
when cold, and the model shows the same drift within 0.12% at every point. The analog supply
moves it by 0.56% over its whole range.

A calibration must be repeated once the die temperature has moved by more than 5 K since it was
made. The calibration's own error takes up to 1.24% of the 4% window (16-cycle window, model with
the DAC under mismatch, doc/model_sweeps.txt) and the whole supply range 0.56%, which leaves about
2.2%, and a 2% window holds for 5.2 K at worst (warming from -40 C). A change of the analog supply
alone never calls for a new calibration.

## Electrical characteristics

All figures are from the CI run of commit 9d3c7cd. Typ is the tt figure. Min and max are taken
over the corners and crossings listed in the last but one column. Where a row has mismatch samples,
typ gives the range over the tt samples.

The netlist column says what was simulated:

- extracted core: the whole circuit, with bp_core as Magic's extraction (capacitance only, fingers
  merged into multi-finger devices by scripts/merge_fingers.py) and every other block as its
  schematic with junction areas and estimated wire loads. Every run folder of these benches holds
  that core in its cells.spice.
- extracted core alone: bp_core as above, fed and loaded by copies of the DAC's, bias block's and
  buffer's devices in the deck (signoff/core.toml), or extracted with wire resistance
  (signoff/core_supply.toml).
- schematic: the block alone as its schematic.

signoff prints "met on the schematic" for every row of a models configuration, including the rows
whose benches simulate the extracted core.

### Whole circuit

| Parameter | Min | Typ | Max | Limit | Unit | Over | Netlist, bench |
|---|---|---|---|---|---|---|---|
| calibrated frequency | 250.31 (slow) | 251.87 | 251.87 (tt) | 240 to 260 | MHz | tt, slow, fast | extracted core, calibrate |
| frequency at code 0 | 82.94 (hot) | 112.78 | 158.12 (cold) | at most 200 | MHz | all five | extracted core, range |
| frequency at code 255 | 349.68 (hot) | 492.25 | 698.47 (cold) | at least 320 | MHz | all five | extracted core, range |
| start-up at code 0, 5 samples a corner, en at 325 ns | 77.15 (slow) | 81.33 to 85.71 | 94.66 (fast) | at most 300 | ns | tt, slow, fast | extracted core, startup |
| core amplitude at code 0, least of a, b and c | 64.0 (slow) | 81.4 to 89.1 | 118.4 (fast) | | mV | tt, slow, fast | extracted core, startup |
| clock start at code 0 | 10.27 (tt) | 10.27 | 45.63 (slow) | at most 300 | ns | tt, slow, fast | extracted core, clock |
| clock start at code 128 | 9.85 (fast) | 43.45 | 55.87 (slow) | at most 300 | ns | tt, slow, fast, cold | extracted core, clock |
| phase spacing error, 20 samples, code 105 | 0.07 | 0.07 to 0.73 | 0.73 | at most 3 | deg | tt | extracted core, phase |
| third harmonic of oa - ob at 250 MHz | -71.19 (slow) | -64.92 | -64.92 (tt) | at most -40 | dBc | tt, slow, fast | extracted core, hd3 |
| fifth harmonic of oa - ob | -45.59 (fast) | -44.99 | -44.99 (tt) | | dBc | tt, slow, fast | extracted core, hd3 |
| total distortion of oa - ob, orders 2 to 9 | -45.39 (fast) | -44.82 | -44.82 (tt) | | dBc | tt, slow, fast | extracted core, hd3 |
| buffered amplitude after calibration (oa, differential) | 77.8 (slow) | 97.2 | 126.5 (fast) | | mV | tt, slow, fast | extracted core, calibrate |
| largest npn13G2 Vce | 1.20 (cold) | 1.22 | 1.24 (hot) | at most 1.5 | V | all five | extracted core, stress |
| swing of oa with en low, after running at code 255 and before en at power-up with code 255 | 0.00003 (fast) | 0.00053 | 0.130 (slow) | at most 1 | mV | all five | extracted core, stress |
| swing of oa at code 255, after the step from 128 and from en | 164.4 (cold) | 212.6 | 269.6 (hot) | at least 100 | mV | all five | extracted core, stress |
| power at 250 MHz, 3.3 V | | 15.85 | | at most 20 | mW | tt | extracted core, power |
| ring settling after a code step | 56.2 (slow) | 64.3 | 75.4 (fast) | at most 140 | ns | tt, slow, fast | extracted core, settle |
| bp_cal power at 250 MHz, typical library, estimate | | 0.377 | | | mW | typical library | routed layout, flow |

The hd3 bench trims the code to 250 MHz in up to three runs: code 86 at 250.31 MHz (tt), 66 at
250.26 MHz (slow) and 113 at 249.22 MHz (fast). Power at tt is 4.78 mA from vdda and 0.07 mA from
vddd at code 86 and 250.4 MHz. The power row covers bp_top. bp_cal adds about 0.38 mW at 250 MHz,
estimated by report_power on the routed layout with the tool's default switching activities. The
buffered amplitudes are those that scripts/plot_phases.py prints for the last 20 ns of each
calibrate run (half the peak-to-peak value), and the three phases of a run lie within 0.2 mV of each other. The
phase bench runs untrimmed at code 105 (265 to 291 MHz over the tt samples). The fifth harmonic,
not the third, sets the distortion of oa - ob. The largest Vce is on a mixer-input copy in the
stress run that powers up with code 255 applied, while the bias lines charge before en. The held
swing is the larger of two windows: 100 to 150 ns after en falls with the ring running at code
255, and before en rises at power-up with code 255, where the 0.130 mV at slow is the bias's own
settling and not an oscillation. The ring's stop at code 255 at slow that the previous revision
listed as open was the stress bench's 200 ps maximum step, at which gear damps the ring's rest
mode. At 50 ps the ring runs on after the step from 128 to 255 (540.5 MHz at slow) and starts
from en at code 255 (540.8 MHz).

### Blocks

| Parameter | Min | Typ | Max | Limit | Unit | Over | Netlist, bench |
|---|---|---|---|---|---|---|---|
| stage gain at codes 0, 80 and 255 | 2.486 (hot) | 2.512 to 2.541 | 2.574 (slow) | 2.3 to 2.8 | | all five | schematic, stage |
| tail surplus over three load sources | 10.92 (hot) | 10.97 | 11.00 (cold) | at least 5 | % | all five | schematic, stage |
| tail surplus, 20 samples | 7.15 (tt) | 7.15 to 11.87 | 11.87 (tt) | at least 5 | % | tt, hot | schematic, stage |
| DAC step error at codes 1, 64, 128 and 255 | 3e-7 (cold) | 5e-7 | 7e-5 (fast) | at most 2 | LSB | all five | schematic, dac |
| DAC step error, 20 samples | 0.017 | 0.017 to 0.947 | 0.947 | at most 2 | LSB | tt | schematic, dac |
| DAC settling after the 127 to 128 step | 2.18 (fast) | 2.26 | 3.31 (slow) | at most 40 | ns | tt, slow, fast | schematic, dac_settle |
| largest npn13G2 Vce in bp_buffer | 0.76 (fast) | 0.85 | 0.91 (slow) | at most 1.5 | V | all five | schematic, buffer |
| mixer-input copy tail against 12 times its reference | 0.40 (tt) | 0.40 | 2.48 (slow) | at most 3 | % | all five | schematic, buffer |

The stage bench drives each stage from a stage and loads it with the next pair and the stage
capacitors, and takes the gain from a DC sweep at the stage's own balance point. At the hot
crossing the 20 tail surplus samples lie between 7.61% and 11.81%.

### Drawn core

| Parameter | Min | Typ | Max | Limit | Unit | Over | Netlist, bench |
|---|---|---|---|---|---|---|---|
| ring frequency at the code-0 bias | 95.58 (fast) | 112.86 | 130.62 (slow) | at most 200 | MHz | tt, slow, fast | extracted core alone, core |
| ring frequency at the code-255 bias | 433.52 (fast) | 498.70 | 548.07 (slow) | at least 320 | MHz | tt, slow, fast | extracted core alone, core |
| spread of the three stages' output common mode at code 255 | 0.033 (slow) | 0.037 | 0.041 (fast) | at most 0.35 | mV | tt, slow, fast | extracted core alone with wire resistance, core_dc |
| strap of a stage capacitor, top and bottom together | 0.294 (b_n) | | 0.363 (c_p) | | ohm | | extraction with wire resistance (make straps, commit a1ae45e) |
| wiring capacitance | | 2,920 | | | fF | | extraction |
| wiring on a ring net | 222.0 (c_n) | | 236.5 (b_n) | | fF | | extraction (commit a1ae45e) |
| area | | 51,618 | | | um2 | | layout |

In the same run signoff/core.toml and signoff/core_supply.toml found zero DRC errors in the kit's
KLayout deck and a unique LVS match against cells/bp_core.spice, and ended in SIGNOFF PASS, with
the planted layout fault (tests/faults/cascode_via_missing.patch) caught by LVS. That deck does
not report the spaces beside wide lines (Mn.e, TM2.bR), which the layout holds by its own
dimensions (design notes, the kit's deck does not report the spaces beside wide lines).
signoff/crossings.toml and signoff/braidphase.toml ended in SIGNOFF PASS. The Icarus logic bench
reported 0 failures and 0 unknown outputs after reset.

## Drawn core

bp_core is drawn by one Magic script, layout/bp_core.tcl, which `make layout` runs to write
build/layout/bp_core.gds. It places kit devices only: the MOS, rppd and cap_cmim from the kit's
Magic generators with no guard ring, and npn13G2 from the kit's cell in sg13g2_pr.gds. Magic
leaves the rppd's EXTBlock layer out of its GDS, so scripts/gds_extblock.py adds it afterwards.

Each stage is a row of npn13G2 (both diode loads at each end, the pair interdigitated ABBA about
the row's centre and an end dummy at each end of the row), the two load sources above it and the
tail with its cascode below. The three stages sit side by side, each with its two capacitors on
its own vdda plate above the source row, _p at its left edge and _n at its right. The vdda plate is
the capacitors' bottom plate, and each output reaches its top plate from the labelled track at the
stage's edge through a via stack of every level, so each strap is 0.29 to 0.36 ohm, top and bottom
together (`make straps`, rc extraction of commit a1ae45e). Every npn13G2 terminal sits on a via
array, 0.27 to 0.45 ohm per load terminal (design notes, tap table). The ring nets run the whole
core on metal3 tracks at 2 um pitch between vss shields, with neighbouring tracks 60 degrees apart
in phase, and the three hold switches and the kick sink with its five dummies take them from the
channel under the stages.

The supply is a star. Each stage has a metal5 plate over its tails and one over its bipolar row,
sources and capacitors, reached from every strap through via arrays, and the plates meet the vss and vdda ports in the
middle of the core on TopMetal1 and TopMetal2 straps, stages a and c on their own halves and stage
b only under the ports. bp_ref's devices sit on the plates of the devices they mirror: the tail
reference and the cascode diode beside stage b's tails, the copy stack beside stage c's, the
load-source reference beside stage b's sources and the kick bias beside stage a. The copy stack's
current returns on a line of its own, so the pbias gate line carries none, and icas enters at the
cascode diode. Every port is labelled on metal in the top cell.

`make extracted` merges the fingers of Magic's extraction into multi-finger devices and turns
npn13G2 self-heating off, as in the schematic, for the capacitance-only netlist that every ring
bench simulates and for the netlist with wire resistance that the supply check simulates.
scripts/merge_fingers.py requires the capacitance, the resistor count and the junction areas to
come out as they went in.

| Configuration | Checks | Row on the core alone |
|---|---|---|
| signoff/core.toml | DRC, LVS, capacitance-only extraction, planted layout fault | ring frequency at the bias of codes 0 and 255 (core_low, core_high) |
| signoff/core_supply.toml | DRC, LVS, extraction with wire resistance | spread of the three stages' output common mode at code 255 (core_cm_spread), at most 0.35 mV |

One percent of a load's current moves its output by about 0.26 mV, so the supply row fails a stage
whose load current is 2% off (0.55 mV at tt and 0.71 mV at fast with 2% of stage b's load current
drawn off, design runs of the supply deck with load_error = 0.02). The core bench feeds the core
from copies of the DAC's and bias block's output devices and loads every ring net with a buffer
follower (benches/core_feed.inc), because a configuration of kind analog judges its rows on drawn
blocks only.

| Corner | core_low, code 0 (at most 200 MHz) | core_high, code 255 (at least 320 MHz) | core_cm_spread (at most 0.35 mV) |
|---|---|---|---|
| tt | 112.86 MHz | 498.70 MHz | 0.037 mV |
| slow | 130.62 MHz | 548.07 MHz | 0.033 mV |
| fast | 95.58 MHz | 433.52 MHz | 0.041 mV |

These come from the CI run of commit 9d3c7cd, on the extracted core alone. Run once outside CI at
the crossings before the capacitors moved onto the vdda plates (commit 384df65, single `signoff
sim` runs of both configurations with the cold and hot corners added), the core ran at 162.2 MHz
at code 0 and 726.7 MHz at code 255 at cold and 84.7 and 360.6 MHz at hot, and the common-mode
spread was 0.037 mV at cold and 0.048 mV at hot. In a DC solve of the core extracted with wire
resistance at code 255 and fast, before the same redraw (commit fdadb2e), the tail straps sit 1.16
to 1.25 mV above the vss port and the tail reference 0.94 mV, so about 0.94 mV is the drop inside
each device's own straps, which every reference shares with its copies, and the branches to the
stages differ by about 0.3 mV. The source straps sit 0.55 to 0.63 mV below the vdda port and their
reference 0.60 mV. The extraction holds room-temperature resistance, so each drop is about 1.4
times larger at 125 C. Wiring on the six ring nets lies between 222.0 fF (c_n) and 236.5 fF (b_n).

`make core-rc` runs the core bench on the extraction with wire resistance and on the
capacitance-only one. At codes 0, 128 and 255 at tt, slow and fast the rc view runs 0.58 to 0.71%
faster and its swing is 0.9 to 1.0% smaller (doc/core_rc.txt, layout of commit a1ae45e). The rc
netlist carries no npn13G2 tap resistance. With the taps and output tracks put back in design
runs the ring stays within 1.2% of capacitance only (design notes).

![Layout of bp_core](bp_core_layout.png)

bp_core as drawn by layout/bp_core.tcl: the three stages with their references, each stage's two
capacitors on its vdda plate at the top, the ring channels below the stages, and the hold switches
and kick sink at the bottom left.
Drawn by scripts/plot_layout.py with the kit's layer colours from build/layout/bp_core.gds at the
commit that added the image.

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
| ref_clk | 20 ns | port ref_clk | reset synchroniser, bias wait, search, start synchroniser, return of the window phase |
| osc_clk | 1.333 ns (750 MHz) | port osc_clk | reset synchroniser, toggle (count LSB), window synchroniser, clear |
| upper_clk | 2.667 ns, osc_clk divided by 2 | upper_clock_gate/Y, a kit NAND after the toggle | upper count |

| Crossing | Scheme | Constraint |
|---|---|---|
| rst_n into each domain | two flops a domain, asserted at once, released on the domain's clock | port false path, recovery and removal timed from the synchronisers |
| window phase, ref_clk to osc_clk | Gray code, two flops | one osc_clk period of data path, no hold check |
| its return, osc_clk to ref_clk | Gray code, two flops | one osc_clk period of data path, no hold check |
| count bus {upper, toggle} to ref_clk | held still by the handshake from CLOSED to READ | one ref_clk period of data path, no hold check |
| clear_osc to the upper count | released only where upper_clk falls | recovery timed, removal dropped |
| start | two flops | 4 ns input delay on ref_clk |

The oscillator domain leaves reset on its second osc_clk edge, which comes only once en has
started the ring. The violations figure adds up routing DRC, antenna violations, unrouted nets,
slew, capacitance and fanout violations and unconstrained endpoints. The fanout count is the
flow's own finish figure, because the fanout check crashes openroad in a session that reads one
corner. The flow bench also estimates bp_cal's power at the calibrated rate from report_power on
the routed layout, with the kit's typical library (1.2 V, 25 C), osc_clk at 250 MHz and the
tool's default switching activities.

The figures below come from the flow bench of the CI run of commit 9d3c7cd, on the flow's routed
layout with OpenRCX parasitics.

| Figure | slow | fast | Row |
|---|---|---|---|
| worst setup slack | 0.524 ns | 1.004 ns | flow_setup_slack, at least 0: 0.524 ns |
| worst hold slack | 0.273 ns | 0.115 ns | flow_hold_slack, at least 0: 0.115 ns |
| routing DRC, antenna, unrouted nets | 0, 0, 0 | | flow_violations, at most 0: 0 |
| slew, capacitance and fanout violations, unconstrained endpoints | 0, 0, 0, 0 | | in flow_violations |
| power at 250 MHz, typical library (estimate) | 0.377 mW | | none |

The worst setup path is the toggle's own loop at slow, and the worst hold path is the return
synchroniser at fast. The run took 3.7 CPU minutes on 2 cores.

The logic bench (`make logic-bench`) runs the engine in Icarus against tabulated rings. It reads
the model's frequency-against-code curves from tests/cases/model_curves.txt (tt, slow, fast and
worst_step, one line `CURVE CODE FREQ_MHZ` per code), generated by `make model-sweeps`, and
requires each search to end on a code that the counter can resolve on that curve, within 4% of
250 MHz and without cal_error. A missing or unreadable file counts as a failure. Linear rings at
the corners and crossings, rings 5% slow and 5% fast at every code (which must end in cal_error),
window edges at every oscillator phase, a saturating count at 1.7 GHz, the earliest READ the
handshake allows, start dropped, reset and a dead ring mid-search, and start held high from reset
(en on the 14th reference edge) are its other cases. Two planted faults must make it fail:
tests/faults/upper_count_wraps.patch (the upper count wraps) and
tests/faults/bit_decision_inclusive.patch (a count equal to the target clears the bit, so every
search ends one code low).

## Model

The model (model/ring_model.py) integrates the ring's own node equations with scipy. Its state is
the six ring nets and the three tails, and each node obeys C(v) dv/dt = i(v). The currents are
tables from DC sweeps of bp_stage fed by bp_ref and bp_bias at the bias current of each code: each
pair device's collector and base current against its own base-emitter voltage and output, the
loads against the output, and the cascoded tail against the tail voltage. The capacitances come
from AC of the same stage, with every port held by a source, at six base-emitter offsets, and the
entries that belong to one pair device follow that device's voltage. Every capacitor of the
extracted core's wiring on the ring nets and tails is read from the netlist that signoff
simulates. The DAC is its base and eight bit currents from operating points, fed from the
whole-circuit benches' 20 uA reference.

The specification's f0 = sqrt(3) I_L / (4 pi V_T C) assumes small-signal stages. The ring limits
on its load diodes instead, with a swing set by the tail current's 11% surplus over three load
sources, and the model finds the swing and the frequency together. It runs at 0.88 to 0.71 of f0
with C the stage capacitor plus device capacitance and wiring, falling as I_L rises, because the
swing grows with the current. The tail's capacitance trims the swing and lifts the ring to these
ratios (design notes).

The model bench (`model`, model/bench.py) runs its own decks at each corner: the DAC, the stage
tables at codes 0, 64, 128, 192 and 255, the same tables at the calibrated code, and one noise
deck. It then runs bp_top once, steps the code through the five codes and measures each code's
frequency on oa after the ring has settled. That run is read only for the comparison, so nothing
in the model is fitted to bp_top. Calibration errors are the worst over every outcome of the
counter's quantization (each window counting either whole number of periods around its true
count), with the model's frequency at every code.

The tables below come from the model bench of the CI run of commit 9d3c7cd, model against the
extracted core.

| Corner | Code 0 | Code 64 | Code 128 | Code 192 | Code 255 | freq_error_pct |
|---|---|---|---|---|---|---|
| tt, model | 113.53 MHz | 217.64 MHz | 316.23 MHz | 409.69 MHz | 497.13 MHz | 0.99 |
| tt, extracted | 112.80 MHz | 216.07 MHz | 314.25 MHz | 406.63 MHz | 492.26 MHz | |
| slow, model | 131.34 MHz | 248.55 MHz | 355.98 MHz | 455.02 MHz | 545.39 MHz | 0.98 |
| slow, extracted | 130.62 MHz | 246.81 MHz | 353.53 MHz | 450.60 MHz | 540.65 MHz | |
| fast, model | 96.22 MHz | 185.17 MHz | 270.72 MHz | 353.48 MHz | 432.57 MHz | 0.76 |
| fast, extracted | 95.50 MHz | 183.82 MHz | 268.78 MHz | 350.83 MHz | 430.18 MHz | |

| Figure (same runs, from the model) | tt | slow | fast | Limit |
|---|---|---|---|---|
| short_window_error_pct, 16 reference cycles | 0.86 | 0.82 | 0.90 | at most 4 (project row) |
| long_window_error_pct, 256 reference cycles | 0.39 | 0.58 | 0.15 | at most 1.5 (stretch) |
| phase_noise_dbc_hz at 1 MHz, estimate | -86.1 | -85.6 | -86.8 | at most -100 (stretch, not met) |
| of which the bias chain and DAC | -89.9 | -89.8 | -90.3 | |
| of which the pairs' collector noise | -91.3 | -90.3 | -92.4 | |
| of which the loads and sources | -92.9 | -92.2 | -93.8 | |
| of which the tail devices | -98.0 | -98.0 | -98.5 | |
| calibrated code | 85 | 65 | 112 | |
| phase spacing error from the wiring, degrees | 0.20 | 0.19 | 0.22 | |
| ratio to f0, code 0 to code 255 | 0.89 to 0.78 | 0.87 to 0.73 | 0.91 to 0.82 | |

ngspice has no periodic noise analysis, so the phase noise is an estimate. One noise deck holds
the DAC at the calibrated code, bp_bias, bp_ref and three stages whose ports are held at the rest
point, and ngspice's list of each device's share counts every source once where it acts: loads
and sources at their outputs, each pair device's collector noise between its output and its tail,
the tail devices at the tail, and the bias chain with the DAC as one coherent modulation of the
ring. Each acts through the phase response of the model's limit cycle at the calibrated code,
found as the periodic solution of the adjoint equation. The densities at 1 MHz hold flicker
noise. The kit's rppd and rhigh make their thermal noise in .noise (design notes). The stretch row
stays out of reach: at a fixed frequency the capacitance scales with I_L and the swing is pinned,
so the noise falls only as 1/(I_L A^2), and the 14.4 dB missing at slow call for about 28 times
the core current, far beyond the 20 mW row.

Two planted faults are aimed at the model bench. tests/faults/dac_bits_swapped.patch swaps code5
and code6 at the DAC inside bp_top, which the block decks cannot see, so only model_agreement can
catch it. tests/faults/dac_bit_weights.patch exchanges the unit counts of bits 5 and 6 inside
bp_dac, which the model's DAC deck reads, so the currents after bit 6 jump from 63 to 96 units and
the model's 16-cycle calibrated error leaves the 4% of row short_window_error where 250 MHz falls
in that gap.

`make model-sweeps` (outside CI) sweeps all 256 codes at each corner and the DAC under 20 mismatch
samples, and records the results in doc/model_sweeps.txt, with the curves for the logic bench in
tests/cases/model_curves.txt, and then draws doc/frequency.png (`make frequency-plot`). Each file
names the commit that its runs were made from. In the run of commit b79d8c5 (model, extracted
core with the capacitors on the vdda plates) the worst DAC step under mismatch was -0.94 LSB into
code 128 (sample 6), and with each sample's DAC the calibrated error at tt stayed within 1.24%
with the 16-cycle window and within 0.54% with the 256-cycle window. `make drift` runs the model
and bp_top at a held code over temperature and supply (Calibration drift).

## Curves

Each image is generated and committed with its script. `make plots` draws the start-up, phase,
spectrum and layout images from the run folders of a whole `signoff run` (PLOT_RUN, by default
build/signoff/braidphase/spec) and its GDS (PLOT_GDS). The images below were drawn with PLOT_RUN
and PLOT_GDS set to the build folder of the CI run of commit 9d3c7cd.

![Frequency against code](frequency.png)

Ring frequency against code at tt, slow and fast: the model's curves (tests/cases/model_curves.txt,
`make model-sweeps` at commit b79d8c5) and bp_top with the extracted core at codes 0, 64, 128, 192
and 255, from a model bench run of the same commit (`make frequency-plot`, which `make
model-sweeps` ends with). Drawn by scripts/plot_frequency.py, which prints the run under the plot.

![Start-up envelope at code 0](startup.png)

Start-up at code 0: the whole-period amplitude of a (half the peak-to-peak differential) after en,
at mismatch sample 1 of each corner, with a dot where the ring is settled (every whole period of
every phase within 10% of its final amplitude and 2% of its final period). Drawn by
scripts/plot_startup.py from startup.txt of the startup runs tt_sample_1, slow_sample_1 and
fast_sample_1, extracted core, with en at 325 ns. The bend near 40 ns is the end of the kick. The
dashed line is the 300 ns limit.

![Buffered phases after calibration](phases.png)

The three buffered phases (differential) in the last 20 ns of the calibrate run at tt, after
ready, with the code held at 87. Drawn by scripts/plot_phases.py from phases.txt of that run,
extracted core.

![Spectrum of oa - ob](spectrum.png)

Spectrum of oa - ob over the last 20 whole periods of the hd3 run at tt (code 86, 250.3 MHz), Hann
window, levels against the fundamental. The third harmonic, at -64.9 dBc, cancels in the
difference, and the fifth, at -45.0 dBc, is the largest. Drawn by scripts/plot_spectrum.py from
hd3.txt of that run, extracted core, with the same transform that the hd3 row uses.

## Not met, not built or estimated

Every row of the specification is built and met in the CI run of commit 9d3c7cd, and signoff/pending
lists what is not met.

| Row | Limit | Status |
|---|---|---|
| model agreement, model against transistors at five codes, every corner | at most 3% | met, 0.99% at worst (tt, model against the extracted core) |
| estimated phase noise at 1 MHz offset (stretch) | at most -100 dBc/Hz | not met, -85.6 dBc/Hz at worst (slow), an estimate |
| calibrated error with a long window, from the model (stretch) | at most 1.5% | met, 0.58% at worst (slow) |
| logic flow, worst setup and hold slack at slow and fast with a 5% derate | at least 0 ns | met, 0.524 ns (slow) and 0.115 ns (fast) |
| logic flow, routing DRC, antenna, unrouted nets, slew, capacitance, fanout, unconstrained endpoints | 0 | met, 0 |
| planted logic faults (the upper count wraps; a count equal to the target clears the bit) | caught | caught by logic_bench (12 and 15 failures) |
| planted circuit fault that only bp_top sees (code5 and code6 swapped at the DAC) | caught | caught by model_agreement (30.8 to 32.1%) |
| planted circuit fault that moves a model figure (bits 5 and 6 with each other's unit counts) | caught | caught by short_window_error (13.6% at tt) |
| planted follower fault | caught | caught by buffer_vce (1.75 V at slow) |
| planted layout fault (a cascode via left out) | caught | caught by LVS |

- Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent
  in transient, so the model takes each device's noise from .noise at the rest point and applies
  it through the limit cycle's phase response. The densities at 1 MHz hold flicker noise.
- signoff's rc netlist places every npn13G2 terminal on its net's root node, so the taps' cuts
  and the tracks from each tap to its net's label carry no resistance there. The tap resistances
  are computed from the drawn cuts instead (design notes), and a design run with the taps and
  output tracks put back stays within 1.2% of capacitance only. The item stands in
  signoff/pending with a 'tool:' reason.
- From power-up with code 255 applied, idac overshoots to 2.82 V at slow while icas charges, with
  en low and every stage held, and is within 1% of its final value at least 42 ns before en. bp_cal
  resets the code to 0, so this is not the product's sequence, and the stress bench's power-up pass
  holds the Vce row over it at every corner and crossing.
- The bias voltages are within 1% when en rises at 325 ns, but the stage currents are still 2.5
  to 3.4% high and settle to 1% about 50 ns later. Start-up and calibration meet their rows with it.
- The tail reference's cascode runs in triode at fast, so every copy of I_L carries slightly more
  than its ratio. The tails and load sources share the error, and calibration trims the absolute
  current (design notes, the tail reference's cascode runs in triode).
- Only bp_core is drawn. bp_dac, bp_bias, bp_buffer and bp_clkgen are schematics with estimated
  wire loads, and the ring benches extract the core with capacitance only.
- The calibration holds a code, so the frequency drifts -0.31% per kelvin near 27 C, and a new
  calibration is needed after 5 K (Calibration drift).
- Phase spacing is taken under mismatch at tt only. Start-up under mismatch at the crossings was
  run only outside CI, with the schematic core and en at 325 ns: 72.9 to 83.4 ns at cold and
  101.7 to 115.8 ns at hot (`make crossings-long`, 5 samples each).
