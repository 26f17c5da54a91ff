# Design notes

Each failure met while bringing up the first cut, with its cause and fix. Figures are from
schematic runs, named by bench and corner.

## The ring ran at half its frequency with a 200 mV swing

The first bp_top transient at tt and code 0 (a 800 ns design run with the tail exactly three
times each load source) settled at 50 MHz, against 113 MHz from the small-signal formula, with
200 mV of swing on each output.

Cause: with the tail at exactly three sources the stage gain is exactly three, and that is also
the point where a fully switched ring reproduces its own swing. An output whose pair is off rises
at I_L/C with its load diode cut off, and the other falls at 2 I_L/C, so nothing pulls a large
swing back except base currents and output conductance. The small-signal growth carried the ring
straight into that mode.

Fix: the load sources carry 0.9 I_L (20 fingers in the bias block's reference diode against 18 in
each source), so the tail is 11% over three sources. A large swing now shrinks by about that much
each half period, and the stage gain drops to 2.5, still well above the 2 that three stages need.
At code 0 the ring then runs at 96.3 MHz at tt (range bench, tt, schematic), and a nominal startup
run at tt showed 94 mV of differential swing on stage A. The stage bench prints the surplus and the gain at codes 0, 80 and 255, and the project holds
both at every corner.

## The operating point failed at the fast corner

Every bench that holds the whole ring stopped at fast (125 C) with "timestep too small" on a pair
transistor of stage A.

Cause: two separate effects. The kit's npn13G2 self-heating node went to NaN in the operating
point above about 100 C, and even without it the ring's DC solution, a point of unstable
equilibrium with a loop gain of 27, was not found by gmin or source stepping.

Fix: self-heating is off in every npn13G2 (selft=0). The hottest device, the buffer's shared
diode at 1.5 mA, would rise under 2 K. For the ring itself two cures are in use. The range,
calibrate and stress benches start from zero with uic and ramp both supplies, with the reference
current after them, which is also a real power-up. The startup, clock, phase and hd3 benches take
the operating point with the KLU solver, which converges at fast (a_p = b_p = c_p = 2.978 V,
nbias 0.586 V). KLU moved the tt start-up figures by under 0.5%, and it stays out of the
project-wide options because it breaks .noise. The stage bench converges at every corner with
the default solver.

## The decks could not measure a differential voltage

`meas tran ... when v(oa_p,oa_n)=0` is refused in a control block with saved vectors. The
differential is formed with `let` first and measured by name.

## The calibration logic counted every clock edge twice

In the first whole-circuit calibration runs the engine ran twice as fast as its reference: en to
the first trial took 160 ns instead of 320 ns, and both the window and the count were halved and
doubled, so the engine still landed near 250 MHz by accident.

Cause: the adc_bridge between the clock buffers and d_cosim had a band between 0.4 V and 0.8 V
that reads as unknown. Icarus takes both 0 to x and x to 1 as rising edges.

Fix: the bridges have one threshold at half of vddd. The logic bench in Icarus never saw an
unknown clock, so it could not catch this. A 1.2 us copy of the calibrate bench at tt that logs
ref_b, en, kick and the code bits then showed kick high for 40 ns, the first trial 320 ns after
en, and 460 ns (23 reference cycles) for that trial.

## The whole-circuit calibration took too long

The first calibrate runs took over 30 CPU minutes for 5 us, about ten times the range bench's
rate. ngspice lowers trtol to 1 when XSPICE devices are present, and the run used the project's
reltol of 1e-4. The bench now sets xtrtol=7 and reltol=1e-3, which halves the time again. The
same reltol moved the range bench's figures at tt by 0.5% (96.28 to 96.78 MHz at code 0, 420.3
to 422.9 MHz at code 255), well inside the 4% of the calibrated row.

## The clock chain never saw the plan's fastest trial clock

The plan proved the clock chain at 381 MHz (slow) and 466 MHz (cold crossing) for the first
trial. With 1.0 uA per LSB and the 11% tail surplus the ring runs 301 MHz at code 128 at slow,
so the clock_trial bench reaches only that in CI. Its fastest case in this circuit is the cold
crossing (fast process and capacitors, -40 C, vddd 1.08 V), which a run of clock_trial outside CI
put at 383 MHz with every clock period right 42 ns after en. The plan's 466 MHz does not arise
with the present currents.

## Start-up was slow when enable followed power-up closely

With the benches starting from zero, a start-up run at fast with en 100 ns after power-up settled
only after 214 to 258 ns (five mismatch samples), and a clock_trial run at slow took 206 ns. With
en at 200 ns the nominal fast start-up took 142 ns, and with en at 300 ns 112 ns, the same as from
a solved operating point (113 ns).

Cause: the bias block's cascode line (ncas) drives the gates of every tail cascode and charges
from a 20 uA source, so it needs about 250 ns after the reference current is up.

Fix: none in the circuit yet. The startup and clock benches raise en 300 ns after the supplies,
and the datasheet asks for the same wait. The calibration engine raises en about 200 ns after
start, and its first trial opens 320 ns later.

## Start-up read a ring with a differential offset as never settled

A ring whose differential carried about 13 mV of offset had alternate half-cycle peaks of 100 and
127 mV, so the start-up measurement, which held every half-cycle peak within 10% of the final
mean, reported it as never settled.

Cause: a steady offset adds to one half cycle and subtracts from the next, so no half-cycle peak
can sit near the mean of both.

Fix: the amplitude is now taken over whole periods, as half the peak-to-peak value between two
crossings of the final swing's centre in the same direction, starting on rising and falling
crossings alike. The periods are taken at the same level. The startup bench at tt (5 mismatch
samples, schematic) gave 94.05 to 107.19 ns, against 94.06 to 107.22 ns from the old measurement
on the same records.

## The stage bench lost its operating point under mismatch

With fixed-seed mismatch, the stage bench stopped with "timestep too small" in 2 of 20 samples at
the hot ring corner (ff, 3.0 V, 125 C, res, cap and hbt wcs). gmin and source stepping had both
failed, and the kit's rppd model reported a voltage above its range. A first repair, which fed
the pair from behavioural sources that followed the driving stage's common mode, still lost 10 of
20 samples at fast, on a pair transistor of the driving stage. The measured gain also reached 3.23
at tt (20 samples), because the driving stage's output offset unbalanced the pair under test, and
the load current is the small difference of pair and source currents.

Cause: the self-biased driving stage, whose inputs were tied to its outputs, was the part that
the solver could not find, and its offset set the point at which the gain was taken.

Fix: the driving stage is gone. Each pair's inputs sit at its own output common mode, as in the
ring, plus a bench differential source. A DC sweep finds where the output difference is zero, and
the gain is the 1 MHz AC gain at that point. Every run since converged by dynamic gmin stepping:
20 samples each at tt, slow and cold, 60 at fast and 80 at hot over several seeds (`signoff sim`
of the stage bench, schematic, the hot and cold corners from a private configuration). The gain
stayed between 2.38 and 2.70 in every sample, and the least surplus was 7.98% (hot, seed 2).

## The DAC bench spent most of its time on static figures

The dac bench took every code current from a 1.45 us transient, about 32 CPU minutes over the 23
runs of a CI run, mostly in the 20 mismatch samples at tt.

Fix: the currents now come from one operating point per code, with the code read back from the
DAC's pins after each alterparam. A run keeps its mismatch draw across alterparam and reset, so
the step error compares codes of one DAC. Settling and the level shifter edges are in a 135 ns
transient of their own (dac_settle), which runs at the three corners only. At tt the step error
from operating points agrees with the transient's within 0.002 LSB in each of 20 samples (worst
0.947 against 0.948 LSB, sample 6, schematic), and the settling time is unchanged (2.37 ns).

## The drawn core failed LVS on its wire loads

The first match of the drawn bp_core stopped before comparing anything: the schematic still held
the estimated wire loads (cparasitic) of bp_core and bp_stage, which are ideal elements and cannot
be drawn. They are gone from both cells, and the extraction now gives the wiring. The stage bench
simulates bp_stage without them too.

## The kit's generators in a batch Magic run

Three traps met while writing layout/bp_core.tcl:

- The MOS generator stops with "Box tool must be present" when the box has never been set with
  explicit corners. The script sets it with `box values` before every generated device.
- `move by` is not a Magic command. Devices are centred with `move e|w|n|s DISTANCE`.
- The cap_cmim generator clamps w and l to its 30 um maximum without a word, which drew 1.37 pF
  in place of 2.4 pF. The script raises wmax and lmax to 40 um for the 39.9 um capacitors, which
  the kit's DRC accepts.

## The first drawn core broke three DRC rules

KLayout's DRC of the first GDS reported:

- NW.e1: the hold switch's n-well enclosed its thick-oxide tie by 0.6 um, against 0.62 um. The
  well now starts 0.8 um from the tie.
- LU.a: the middle of each load-source pair was more than 20 um from an n-well tie. A third tie
  sits between the two sources.
- LU.b: the tail, cascode and kick devices were more than 20 um from a substrate tie, because
  the generator draws no guard ring with guard 0. A substrate tie now runs under the vss bus of
  every stage, broken where the gate leads pass, and one sits between the kick units.

## The ring tracks coupled the two sides of a stage

The first extraction had 114 fF between a_p and a_n and 107 fF between a_n and b_p, because every
ring track ran the whole width of the core in each of its three channels at 1 um pitch. A stage's
two sides move in opposite directions, so that coupling counts twice against the 2.4 pF stage
capacitor. The tracks now run only between their outermost taps, at 1.5 um pitch, and the largest
coupling between ring nets is 41 fF (c_p to c_n, whose tracks close the ring across the whole
core).

## The search counted before the ring had settled

The calibration engine opened each counting window three reference cycles (60 ns) after a code
step, plus the two flops into osc_clk. The settle bench steps the code from 0 to 128, 128 to 64
and 64 to 96, the largest relative steps of the search, and times every period of oa after each
step. With the 2.4 pF capacitors the ring came within 0.3% of its final period (a quarter count
of 80) 42 to 58 ns after a step at tt, 37 to 53 ns at slow and 48 to 70 ns at fast (settle bench
at each corner, schematic), the longest each time after the 128 to 64 step. At fast the first
periods of a window were therefore still off.

Cause: the ring's frequency follows its swing, and after a step the swing moves to its new value
only by about the tail surplus each half period. Right after the 0 to 128 step the period is 36%
short at tt, and after the 128 to 64 step 34% long. The error then falls by e about every two
periods (6 ns after the first step and 8 ns after the second, same run at tt).

Fix: SETTLE_CYCLES is 6, so the window opens 140 ns after the step. That is twice the worst time
above. With the tail surplus forced down to 5.6% (the deliberate patch behind make forced-ratio)
the same steps took 97.0 ns at fast (settle bench, fast, in a copy with that patch, schematic), so
the wait still holds at the surplus bound. The code_settle row holds settle_ns to 140 ns at every corner, and the logic
bench checks that no window opens sooner after a code change. The search takes 9 x 80 ns longer,
and the calibrate bench now runs to 6 us. At tt it then calibrated to code 77 with a first count of
106 and a final count of 80, 250.10 MHz after ready at 5.39 us (calibrate bench, tt, schematic).

## The clock-tap dummies loaded their phases more than the tap

bp_clkgen hangs a 10 um by 10 um coupling capacitor on oa_p, and the other five outputs carry
dummies so that all six see the same load. The dummies had a 5 um by 5 um cap_cmim and a 0.5 um
by 10 um rhigh behind their coupling capacitor. A design run outside the benches drove bp_clkgen
and each candidate dummy with a 250 MHz sine of 50 and 75 mV on 2.3 V (the single-ended swing at
oa_p in the settle runs) at tt, slow and fast, and took the fundamental of each input current
(schematic). The real tap loads its phase with 18 to 27 fF and 19 to 59 uS, and the old dummy
with 33 to 36 fF.

Cause: the tap's input is not a plain gate. The self-biased stage's feedback resistor and its
gain set both parts of the admittance, and the route into the tap adds 5 fF.

Fix: each dummy has the route's 5 fF, the same coupling capacitor, a 3 um by 3 um cap_cmim and a
0.5 um by 8 um rhigh, which load the phase with 23 to 26 fF and 21 to 48 uS at the same corners.
The cap_cmim is under the kit's 7 um default size, which is the generator's default and not a
rule (MIM.a and MIM.f allow 1.14 um and 1.30 um2). A minimum-size capacitor would have left each
dummy at 11 to 15 fF. At tt without mismatch the phase spacing error fell from 0.075 to 0.030
degrees (phase bench, tt, nominal, schematic).

## Start-up and calibration at the surplus bound

The tail_surplus rows let the tail sit as little as 5% over three load sources, against 11% in
the circuit. `make forced-ratio` applies a deliberate patch to a copy of the project that gives the
load source reference 19 fingers against 18 in each source, and runs the stage, settle, startup
and calibrate benches there at tt, slow and fast. Every figure below comes from one such run
(schematic). The stage bench printed a surplus of 5.43 to 5.44% and a stage gain of 2.72 to 2.75.

| Figure | tt | slow | fast |
|---|---|---|---|
| calibrated frequency | 251.56 MHz | 251.12 MHz | 250.35 MHz |
| final code | 116 | 92 | 143 |
| first and final count | 85, 81 | 96, 81 | 75, 80 |
| cal_error | 0 | 0 | 0 |
| start-up at code 0, 5 samples | 90.3 to 117.1 ns | 85.6 to 111.4 ns | 102.2 to 122.6 ns |
| settling after a code step (settle_ns) | 85.5 ns | 74.9 ns | 97.0 ns |

Every calibration ended without cal_error, with a final count of 80 or 81. With less surplus
the swing is larger and the ring slower, so the code rises (116 at tt against 77 with the circuit's
own surplus, calibrate bench at tt above) and the first trial at fast counts 75, which keeps bit 7.
Start-up stays well inside 300 ns, and settling stays inside the 140 ns wait at every corner.

The copy was taken before the stage bench was rebuilt around each pair's own balance point, so its
mismatch samples used the old bench. They read a least surplus of 2.7 to 3.0% at tt and slow, and
one sample at fast lost its operating point, the failure that the rebuilt bench removes. These
mismatch figures carry the driving stage's offset and are not a measure of the patched circuit.

## The extracted core simulated four times slower, with self-heating back on

The first whole-circuit run on the extracted core, a range bench at tt, took 13.8 CPU minutes
against 3.4 on the schematic. Magic lists every MOS finger as a device of its own (318 in place
of 27), and it writes every npn13G2 without selft=0, so the kit's self-heating, which stalls the
operating point above about 100 C, came back in every bench.

Fix: `make extracted` runs `signoff extract` and then scripts/merge_fingers.py, which merges
fingers that share gate, bulk, length and both diffusion nets into one multi-finger device (w,
junction areas and perimeters summed, ng counted) and gives each npn13G2 selft=0, as in the
schematic. Every extracted capacitor is kept. signoff/braidphase.toml and signoff/crossings.toml
simulate that netlist, and signoff checks that it matches the schematic and holds Magic's
capacitance. The range bench at tt then took 7.7 CPU minutes on a loaded machine (115.7 MHz at
code 0 and 506.9 MHz at code 255, extracted), against 120.2 and 525.1 MHz on the schematic.
signoff/core.toml still judges Magic's own netlist.

## The suite ran over its CPU budget

The CI run after the centring and the drawn core took 332 CPU minutes against 180. Two causes:
every analog bench ran at reltol 1e-4 with ngspice's default SPARSE solver, and that run shared
the machine with other simulations, which inflated every figure of its CPU table (a start-up run
at tt took 1.8 CPU minutes on an idle machine against 2.5 to 4.4 in that run).

Fix: signoff/braidphase.toml, signoff/crossings.toml and signoff/core.toml set reltol 1e-3 and
the KLU solver for every deck. The block benches that solve operating points (stage, dac,
dac_settle, buffer) keep their own reltol of 1e-4 and the Sparse solver, because with KLU the
stage bench lost its operating point in mismatch sample 6 at the hot crossing (CI run of commit
fbc3781). With Sparse all 20 samples solve there again, with the least surplus 8.69% as before. Start-up at tt, mismatch sample 1, four runs side by side on an otherwise idle machine:

| Options | CPU seconds | t90 | amplitude | frequency |
|---|---|---|---|---|
| reltol 1e-4, SPARSE | 106.4 | 85.834 ns | 78.063 mV | 128.154 MHz |
| reltol 1e-3, SPARSE | 64.0 | 85.806 ns | 78.017 mV | 128.162 MHz |
| reltol 1e-4, KLU | 93.8 | 85.834 ns | 78.063 mV | 128.154 MHz |
| reltol 1e-3, KLU | 57.6 | 85.806 ns | 78.019 mV | 128.163 MHz |

With the new options, single `signoff sim` runs (extracted core) gave range 115.72 and 505.13 MHz
at tt (506.9 MHz at reltol 1e-4), core.low and core.high 110.93 and 493.25 MHz at tt (as in CI),
the worst phase spacing 0.527 degrees over 20 samples at tt (0.53), hd3 -65.6 dBc at fast (-65.3)
and calibrate codes 83, 64 and 109 with final counts 80, 81 and 80 (as in CI), at 9.4, 10.0 and
11.1 CPU minutes. A larger time step was tried and dropped: tran 200p in place of 100p cut the
start-up run by only 10% (the time goes into Newton iterations, not output points) and moved the
frequency by 0.4%.

## Open: the tail reference's cascode runs in triode

An operating point of the stage bench's slices at fast (ff, 3.6 V, 125 C) shows the cascode of
bp_bias's tail reference (xm_ref_cascode) with 7 to 57 mV across it: idac sits at 0.592, 0.670 and
0.776 V and ref_foot at 0.585, 0.652 and 0.718 V for I_L of 64, 144 and 319 uA, while ncas is
1.70 V. The diode that makes ncas (W/L 2/4 at 20 uA) puts it far above a cascode's Vgs plus a
Vdsat, so the reference's own foot can never reach the 0.86 to 0.97 V at which the copy and the
stage tails sit. The reference device therefore runs at a lower drain voltage than every device
that copies it, and the copies carry slightly more than their ratio of I_L.

Not mended in this revision. The error is common to the tails and the load sources, which sit at
equal drain voltages, so the gain and the tail surplus stay where they are designed (10.97% at
every corner in CI), and the absolute current is what calibration trims. A lower ncas, which
would put every foot near 0.3 V and keep the reference cascode saturated, changes the headroom of
every tail and needs the whole suite again at the corners and crossings.

## The toggle's enable waited on the upper count

The review of the logic flow plan found that the toggle flop's enable held `saturated =
(&upper) & toggle`, so the timing tool sees one osc_clk period (1.33 ns) from the 375 MHz upper
count to the 750 MHz toggle, for about 1.8 ns of path at slow. That figure was worked by hand in
the review. The old RTL was never run through the flow.

Fix: the upper count stops at its own maximum, and the toggle's enable is the window phase alone,
so a saturated count reads 510 or 511, still far above 81. The upper count runs on the rising
edge of a named kit gate after the toggle (upper_clock_gate), where the SDC places the generated
clock upper_clk at 2.667 ns. The worst setup path of the flow is now the toggle's own loop, with
0.53 ns of slack at slow (flow bench, one `signoff sim` run). The logic bench has a saturating
case, a ring at 1.7 GHz at every code, in which every read is 510 or 511 and the search ends at
code 0 with cal_error. The calibrate bench at tt still ends at code 83 with a first count of 103
and a final count of 80 (250.93 MHz, one `signoff sim` run, extracted core, logic in d_cosim).

## The clock tree builder crashed on the generated clock

The first flow run put the divided clock on a kit inverter (sg13g2_inv_1), and
clock_tree_synthesis stopped with a segmentation fault.

Cause: the flow runs repair_clock_inverters just before it builds the tree. It cloned the inverter
next to each of the eight upper registers and removed the original, so the pin that upper_clk was
defined on no longer existed. In a separate OpenROAD session, set_dont_touch on the inverter kept
it, but the stock flow has no setting for that.

Fix: the gate is a sg13g2_nand2_1 with both inputs on the toggle, which the repair leaves alone.
The RTL says why, and the logic benches simulate the kit's own model of that cell.

## The upper count's clear failed its removal check

The first complete flow run ended with -0.50 ns of hold slack at fast on eight endpoints, the
removal check of clear_osc at every upper register.

Cause: the timing tool checks the release of the clear against a rising edge of upper_clk at the
same oscillator edge. The clear is released only at the oscillator edge after the window phase
reaches COUNT, where the toggle rises and upper_clk falls. On every other release (after reset,
or when start falls during the settling wait) the toggle is held low and upper_clk has no edge.

Fix: the SDC drops the removal check from clear_osc to upper_clk, with that reason. The recovery
check against the next rising edge, one oscillator period later, stays timed and has 1.18 ns of
slack at slow with that corner alone loaded (flow bench, one `signoff sim` run).

## Icarus traps in the curve reader

Two faults of Icarus 13 were met while writing the logic bench's reader for the model's curves:

- Calling a string method on an element of a string array (words[1].atoi()) crashes vvp with a
  segmentation fault. The reader copies each word into a plain string first.
- "\r" is not an escape in Icarus and compares as the letter r, which split words at every r.
  A carriage return is compared as 8'd13.

## The first ring model ran 8% slow

The model integrates the ring's node equations with each stage's currents taken from DC tables
of bp_stage fed by bp_bias. Its first form had only the six ring nets as states, with the pair
currents tabulated against the differential input and a constant capacitance matrix from AC at
balance. At tt and 64 uA it gave 106.6 MHz with 100.5 mV of differential swing, where the whole
circuit ran 115.9 MHz with 93 mV at code 0 (design runs of the model decks and of the five-code
transient, extracted core).

Cause: the pair's tail node carries about 150 fF of device capacitance and 76 to 82 fF of
extracted wiring. The tail follows the higher base and moves about 35 mV at twice the ring
frequency, so its capacitor takes a share of the tail current during each switch. That trims the
swing, and the ring's frequency follows its swing. A bare ring of three schematic stages with
200 fF added on each tail ran 4.7% faster than without (transient design runs outside the
benches, tt, 64 uA).

Fix: each tail is a state of its own. The stage decks hold the tail at a swept voltage through the
schematic's node name (xdut.tail), so the tables give each pair device's collector and base
current against its own base-emitter voltage and the tail sink against the tail voltage. On the
same bare ring the model then gave 116.86 MHz against 116.76 MHz on transistors, and 35.4 mV of
tail swing against 35.6 mV. From the same block runs as above the model of the whole ring rose
from 106.6 to 114.4 MHz.

## Capacitances at balance left the model slow at the top code

With the tails in place the bare ring still ran 1.4% slow in the model at 319 uA (516.5 against
523.3 MHz on transistors, 523.9 MHz at reltol 1e-4 and a 10 ps step).

Cause: the capacitance between a pair device's base, collector and the tail grows with its
current (diffusion charge and the transfer current's delay), and at the top code a switched pair
spends most of the cycle far from balance.

Fix: the AC deck drives every port at six base-emitter offsets from -0.20 to +0.05 V, and the
entries that belong to one pair device follow that device's own base-emitter voltage in the
model. The two sides of the stage are mirror images away from balance, so only the p ports are
driven there. The bare ring then came to 527.9 MHz at 319 uA (+0.9%) and 117.27 MHz at 64 uA
(+0.4%).

## The model's DAC ran 2% short of the whole circuit's

After those fixes the model still ran 1.6% slow at tt and 1.9% slow at fast against the
five-code run, while a ring of the schematic core with its buffers, fed from ideal 64 uA and
20 uA sources, agreed with the model within 0.03% (118.80 MHz on transistors, 118.83 MHz from the
model).

Cause: the DAC deck took its reference from an ideal 20 uA sink, as the dac bench does. The
whole-circuit benches draw 20 uA with 5 Mohm across the source, which adds about 0.45 uA at the
reference diode's voltage, so the DAC gave 65.48 uA at code 0 in bp_top against 64.00 uA in the
deck (current meters in a copy of bp_top at tt, 500 to 600 ns).

Fix: the model's DAC deck uses the whole-circuit benches' reference. The model then ran 0.7% to
1.0% fast at every corner.

## The stage tables took a minute at fast

The DC sweep of five stage slices took 58 CPU seconds at fast against about 12 at tt, at about 15
Newton iterations a point. With the output drop as the inner sweep and the base-emitter voltage as
the outer one, the same grid took half as long, and the grid was narrowed to what the ring uses at
every corner (-0.20 to +0.05 V of base-emitter voltage, -0.14 to +0.06 V of output drop).

## The stage tables lost their operating point with thirteen slices at fast

The first `make model-sweeps` stopped at fast: with thirteen bias currents in one stage deck the
tail sweep's first point failed gmin and source stepping ("timestep too small" on a pair device
of slice 0's rest stage), although the five-slice deck of the model bench had solved at every
corner.

Cause: each slice held its own rest stage, whose inputs follow its outputs through a behavioural
source, and the table deck had to find that loop's operating point again at the start of every
sweep and AC run.

Fix: the rest points come from a deck of their own, and the table deck holds every port of the
stage under test from fixed voltages about them. The model bench gave the same figures at fast
as before (freq_error_pct 0.748, single `signoff sim` run, extracted core).

## The phase-noise estimate treated the bias as independent noise on every node

The first estimate took one noise current per output and per tail from .noise of one stage fed by
bp_bias, and applied each of the nine independently through the model's phase response. The DAC was
not in that deck, the bias lines' noise reached all six sources and three tails as if from nine
unrelated sources, and each pair device's collector noise was counted once at its output and again
at the tail.

Fix: one deck holds the DAC at the calibrated code with the benches' reference, bp_bias and bp_ref,
loading three stages whose ports are all held at the rest point by quiet sources. ngspice lists
each device's share of a .noise run, so each noise source is counted once, where it acts:

- the load diode and source of each output, at that output;
- each pair device's collector noise, between its output and its tail (the difference of the two
  phase responses);
- each tail's own devices (the tail and its cascode), at the tail;
- the bias chain and the DAC as one frequency modulation. A behavioural probe sums every held
  current with the mean phase response of its node, so the same gate noise on nbias, icas and pbias
  reaches all nine nodes coherently.

The summed phase response of a common change of the sources and tails varies by only 1.6% rms over
the cycle (its first component sits at six times the ring frequency), so the bias chain's noise
near the carrier is left out. The base current's shot noise, about a hundredth of the collector's,
is left out too.

The model bench (schematic, one run at each corner) now gives -85.5 dBc/Hz at 1 MHz at tt, -85.1 at
slow and -86.1 at fast. At tt that is -89.2 from the bias chain and DAC, -90.7 from the pairs,
-92.3 from the loads and sources and -97.3 from the tails, and the other corners divide it alike.
The device list of the same deck, run at tt with the bench's weights as a design run, puts most of
the bias chain's share in the load-source copy of bp_ref (xm_copy -92.2 and xm_source_ref -93.8
dBc/Hz alone), ahead of the DAC's reference diode (-99.1) and the tail reference (-103.9). The load
current is the difference of the pair's 1.5 I_L and the source's 0.9 I_L, so a fractional change of
the sources alone moves the frequency 3.9 times as much as the same change of I_L. Filtering pbias
well below 1 MHz, or taking the sources and tails from one leg, would remove most of it.

The densities at 1 MHz hold flicker noise, and it is upconverted through the mean of the phase
response. At tt it is 26% of the tails' density at 1 MHz, 17% of the bias chain's at the probe, 1%
of the loads' and nothing of the pairs'.

The row phase_noise (at most -100 dBc/Hz) stays out of reach. At a fixed frequency the ring's
capacitance scales with I_L, and the swing is pinned by the tail surplus and V_T, so the noise
falls only as 1/(I_L A^2) with the same A. The 14.9 dB missing at slow call for about 31 times the
core current, far beyond the 20 mW of the power row.

## Poly resistors in .noise

A deck of one rppd (w = 1 um, l = 2 um) and one rhigh of the same size, each fed by a test current,
gave 3.111 nV/rtHz and 7.187 nV/rtHz at 1 MHz, exactly sqrt(4kTR) for their 583.8 and 3116.5 ohm at
27 C. With 100 uA through the rppd it gave 3.140 nV/rtHz, the excess being the model's flicker
noise. The kit's resistors therefore make noise in .noise, and xr_nbias is in the estimate.

## The model bench stopped on a DAC whose bits were not binary

With bit 5 of the DAC given 64 unit sources (the first planted fault below), the model bench at
slow stopped with "x must be strictly increasing sequence" (patched copy, `signoff sim ... model
--corner slow --schematic`).

Cause: bit 5 then steered as much as bit 6, so the calibrated code could have the current of one of
the five codes, and the code curve was given that current twice.

Fix: the calibrated code's point joins the curve only with a current of its own, and the code curve
refuses two equal currents with a message.

## The first planted DAC fault upset the five-code run

The first planted fault gave bit 5 of the DAC 64 unit sources instead of 32. In a patched copy the
whole-circuit run at tt stopped at code 0 (halves of the window at 122.07 and 121.64 MHz, 0.36%
against the 0.3% settling check), and at fast the 16-cycle error was only 2.12%.

Cause: the 32 extra unit sources change the DAC's start from power-up, which the code-0 window sees
(not traced further), and at fast the gap that the fault opens ends 2.1% below 250 MHz.

Fix: the planted fault exchanges the unit counts of bits 5 and 6, which keeps every unit source in
place. With it the model bench prints a 16-cycle error of 7.51% at tt, 0.53% at slow and 0.76% at
fast, and model_agreement stays met (0.57% at tt), since the DAC deck and the whole circuit see the
same DAC.

## The planted bp_top fault stopped applying

The patch that swaps code5 and code6 at bp_top's DAC carried the old bias and core lines as
context, so it no longer applied once the core's references moved into bp_ref. It now carries one
line of context on each side.

## The core's supply buses starved stages b and c

The first drawn core fed vss and vdda on 0.6 um metal3 buses from one end. At tt and code 255, a
DC solve of that core extracted with wire resistance put the tail sources 13 to 17, 33 to 36 and
43 to 44 mV above the vss port for stages a, b and c, and stage b's and c's outputs 9.4 and
15.0 mV above stage a's, so their load diodes carried about 30% and 44% less current. A transient
of the core bench on that extraction oscillated at code 0 only (design review, R22). Every
simulation extracts capacitance only, so nothing in CI saw it.

Cause: the ring lives on the tails' 11% surplus over three load sources. Each load carries half
its tail (1.5 I_L) less its source (0.9 I_L), so 1 mV under a tail (0.75% of its current) moves
the load current by about 2%, and a bus that drops tens of millivolts along the core stops it.

Fix: layout/bp_core.tcl draws each stage's supply as metal5 plates over its tail row and its
source row. Every tail, reference and source strap reaches its plate through a via3 row along the
strap and a via4 array, so a finger of a reference sees the same strap as a finger of its copies.
The plates meet the vss and vdda ports in the middle of the core through TopMetal1 and TopMetal2
straps, stages a and c on their own halves and stage b only under the ports, and each branch is
sized for well under 1 mV at 2.9 mA and 125 C. bp_ref's devices sit in slots beside each stage's
tail and source rows: the tail reference and the cascode diode beside stage b's tail, the copy
stack beside stage c's, the load-source reference beside stage b's sources and the kick bias
beside stage a's. signoff/core_supply.toml simulates the core extracted with resistance, fed at
code 255 through the same cascoded PMOS units as the DAC's and the bias block's mirrors, and holds
the spread of the three stages' output common mode to 0.35 mV (core_cm_spread). The stage decks
put 1% of a load's current at about 0.26 mV.

| Run (core_dc, extracted with resistance, commit fdadb2e) | tt | slow | fast |
|---|---|---|---|
| common-mode spread | 0.043 mV | 0.039 mV | 0.047 mV |
| spread with 2% of stage b's load current drawn off (load_error = 0.02) | 0.554 mV | | 0.713 mV |
| idac at code 255 | 326.3 uA | 325.1 uA | 327.6 uA |

The row therefore fails a stage whose load current is 2% off, while the nominal spread stays
under a seventh of the limit. In the same solve at fast the tail straps sit 1.16 to 1.25 mV above the vss port (mean
over the fingers, largest finger 1.41 mV) and the tail reference's 0.94 mV, so about 0.94 mV is
the drop inside a device's own straps, which every reference shares with its copies, and the
branches to stages a and c add about 0.3 mV. The source straps sit 0.55 to 0.63 mV below the
vdda port and the source reference's 0.60 mV. The extraction holds the metal's room-temperature
resistance, so at 125 C each figure is about 1.4 times larger. The tails then sit about 0.2 to
0.3 mV above their reference, which lowers every load current by about 0.5% alike.

## The copy stack's current ran along the pbias bus

The first supply check of the redrawn core gave a common-mode spread of 0.82 mV at tt, with stage c's
outputs 0.8 mV above the others, although the tail and source straps of the three stages sat
within 0.1 mV of each other (core_dc at tt, extracted with resistance, design run).

Cause: the copy stack beside stage c's tail drew its I_L (about 320 uA) from the load-source
reference beside stage b's sources through the pbias bus, 140 um of 0.6 um metal3 or about 20 ohm.
The gates of stage c's sources sat 2 to 3.5 mV below the reference's own gate, so those sources
carried about 2% more than 0.9 I_L and stage c's loads about 3% less. A capacitance-only
extraction gave no spread at all.

Fix: the copy's drain returns on a metal5 line of its own to the reference's drain, and the pbias
bus joins the reference only there, so no current flows on it. The icas port sits at the cascode
diode for the same reason. The spread fell to 0.058 mV (same run after the change).

## Traps met redrawing the core

- The load-source reference sat over the load diodes' supply vias, and the generator draws the
  gate strap on both edges of a device. The bottom gate strap (pbias) touched the vias of the
  diodes' collectors (vdda), so LVS found pbias joined to vdda. The npn supply bus moved 3 um
  down, clear of every source row.
- Magic leaves EXTBlock (111/0) out of its rppd, and the kit's LVS then sees no resistor.
  scripts/gds_extblock.py adds the layer over each rppd's pSD after Magic writes the GDS, and
  `make layout` fails unless exactly one rppd was found.
- TopVia1 needs 0.42 um of TopMetal1 around it (TV1.d). Via arrays are drawn inside explicit
  TopMetal1 pads, not only the via area.
- A direct operating point of the core with bp_dac at fast stops with the rppd beyond its voltage
  range ("timestep too small"). The supply check ramps the supplies and reads the outputs after
  1.5 us instead, and prints how far stage c's common mode moved in the last 0.3 us (0 uV at every
  corner).
- signoff's rc extraction gives the npn13G2 wires no resistance, so the load diodes, the pair's
  emitters and the diodes' collectors hang on the port nets and the tail nets directly. The supply
  check therefore sees the tail and source straps but not the drop to the load diodes, which are
  drawn the same way in every stage.

## The ring nets' wiring followed the stage order

In the first drawn core the ring nets carried 101 fF (a_p) to 141 fF (c_n) of wiring, because
stage c's outputs run back across the whole core to stage a, and the bipolar rows had no end
dummies (design review, R29).

Fix: every track in the channels below the bipolar rows and in the ring channel spans the whole
core, at 2 um pitch, with a vss shield at each end of each channel, so every track has two
neighbours of the same length. Neighbouring tracks are 60 degrees apart in phase (a_p, b_n, c_p,
a_n, b_p, c_n), never the two sides of one stage. Each stage's two output tracks above its
bipolar row sit between a vdda shield and the vdda bus at equal spacing, every lead crosses the
whole ring channel, and each stage's two capacitors sit under it, _p at its left edge and _n at
its right. An end dummy npn13G2 at each end of each bipolar row has all three terminals on vdda,
in the layout and in cells/bp_core.spice.

| Ring net | a_p | a_n | b_p | b_n | c_p | c_n |
|---|---|---|---|---|---|---|
| wiring (fF, capacitance extraction, commit fdadb2e) | 181.5 | 179.5 | 174.3 | 184.6 | 178.0 | 172.9 |

The spread is now 11.7 fF (about 7%) against 40 fF, at about 55 fF more on each net. The core
covers 59,010 um2.

## The ring stopped on the wire resistance in front of its capacitors

With the supplies mended, the core bench on the core extracted with resistance still settled to a
static point at every code and corner (core-rc run at commit 0fa60db: swing under 0.4 mV between
400 and 500 ns, tt, slow and fast, codes 0, 128 and 255), while the capacitance extraction ran at
116 and 513 MHz at tt.

Cause: each stage capacitor hung off its output through the ring channel: a 0.4 um metal4 lead,
a 0.6 um metal3 track and single via cuts of about 9 ohm each, 34 to 80 ohm from the labelled
output to the top plate. In series with 2.4 pF this adds a conductance of about w^2 R C^2 to each
output, which at code 255 and 500 MHz is several times the load diode's own 7 mS, so the stage
gain fell below the 2 that three stages need. A design run with the ring nets' wire resistance
scaled by 0.1 oscillated again (123.2 and 686.4 MHz at tt).

Fix: each output leaves its 2 um track above the bipolar row on a 3 um metal4 lead straight down
to its own capacitor's tab, with via arrays at every level, and taps the channels below and ring
on the way. The ring nets are labelled at the top of that lead, because signoff's rc netlist puts
every npn13G2 terminal on the labelled node. From there to each top plate the extraction now has
3.4 to 3.6 ohm. The devices along the 2 um track add roughly another 1 to 2.5 ohm that the
netlist does not show.


## One merged netlist for every core bench

signoff/core.toml judged Magic's own netlist, with every MOS finger a device and every npn13G2
self-heating, while the whole-circuit benches simulated the merged netlist with self-heating off.
scripts/merge_fingers.py also kept its finger groups across `.subckt` lines, so a second
subcircuit would have merged into the first and been written twice.

Fix: the merge starts afresh at every `.subckt`, refuses a MOS outside one or a nested one, and
compares the capacitance, the resistor count and the MOS junction area of its output with its
input, so a dropped or garbled capacitor stops `make extracted`. core.toml and core_supply.toml
name their merged netlists through [vars] merged, which `make extracted` empties while it runs
`signoff extract`, and signoff checks each merged netlist against the schematic and Magic's
capacitance. On the rc netlist the merge changes nothing but self-heating, because every finger
has its own strap pieces.

## The core bench helped the core

benches/core.sp fed the core from ideal idac and ifix currents and 50 ps en and kick steps, with
no load on the ring nets (design review, R27). The bench now takes a copy of what the DAC, the
bias block and the buffer present to the core (benches/core_feed.inc): idac from cascoded 1u/2u
PMOS units with the DAC's own cascode bias, icas through the bias block's fixed-current mirrors
from a cascoded ifix, en_hv and kick_hv from two hv inverters sized as the DAC's level-shifter
outputs, driven by 1 ns edges, and on each ring net one of the buffer's followers with its sink and
the shared collector diode. A bench that instantiated bp_dac, bp_bias and bp_buffer themselves
failed both core rows, because signoff holds a row to the schematic while any block of its bench
has no layout, so the copies keep the core's configuration on the drawn core alone.

| core bench, capacitance extraction, commit fdadb2e | tt | slow | fast |
|---|---|---|---|
| code 0 (core_low, at most 200 MHz) | 115.46 MHz | 133.37 MHz | 98.01 MHz |
| code 255 (core_high, at least 320 MHz) | 510.08 MHz | 559.38 MHz | 444.54 MHz |

## The core with wire resistance runs faster at the top code

`make core-rc` runs the core bench on the rc extraction (doc/core_rc.txt). At commit fdadb2e the
ring oscillates at every corner and code, but at code 255 it runs 15 to 25% faster than on the
capacitance extraction (612.3 against 510.1 MHz at tt, 699.9 against 559.4 at slow, 510.9
against 444.5 at fast), and at code 0 about 4% faster. The swing at code 255 is 160 mV against
215 mV. Design runs at tt, code 255, with the extracted resistances of some nets scaled by 0.1
show where it comes from: every net 520.8 MHz, the ring nets alone 538.0 MHz, vss and vdda alone
584.9 MHz, the tail nets alone 614.1 MHz. So the few ohms left on the ring nets, between the
labelled outputs, the sources, the switches and the capacitors, cost most of the swing, and the
supply pieces the rest. Not mended in this revision. The whole-circuit benches simulate the
capacitance extraction, which is the slower and so the safer side for range_high. At code 0 the
ring runs about 4% faster than those benches show, which range_low (at most 200 MHz) must absorb.


## The bias settles in voltage before en, but the stage currents settle later

The startup, clock and settle benches raised en 300 ns after the supplies, a time the calibration
engine never produced. They now raise en on the reference edge at 325 ns and hold the kick to
365 ns, which is what the engine does with start high from reset once it waits for the bias. To
see what that wait buys, a design run of bp_top (schematic core, en held low, code 0, supplies
ramped over 20 ns and iref from 20 to 30 ns as in the benches) timed each bias net against its
value at 1.1 to 1.2 us.

| Corner | icas, nbias and vdda - pbias within 1% | stage A's tail and source currents within 1% | currents at 325 ns |
|---|---|---|---|
| tt | 260 ns after iref | 360 ns after iref | +2.7% and +3.0% |
| slow | 278 ns | 375 ns | +3.0% and +3.4% |
| fast | 268 ns | 349 ns | +2.5% and +2.9% |

So the gate voltages are within 1% about 17 ns before en at slow, but each current is still
2.5 to 3.4% high when en rises, and the load current (the difference) about 2.4% high at slow.
The icas line is the last to settle, because it charges the cascode gates of three tails from
20 uA. Start-up does not mind. With en at 325 ns the startup bench (5 mismatch samples,
schematic core) settled 85.2 to 97.1 ns after en at tt, 81.0 to 88.3 ns at slow and 92.2 to
105.2 ns at fast, and 72.9 to 83.4 ns at the cold crossing and 101.7 to 115.8 ns at the hot one.
A wait to 1% of the stage currents would put en near 420 ns.

## The mixer-input copy tails ran 6% off at slow and fast

At slow the copy tails carried 281 uA against 300 uA for twelve times the buffer's reference, and
at fast 6% more than that.

Cause: the tail node sits at vdda - 3 VBE, 0.38 to 0.42 V at slow and 1.5 V at fast, while the
reference diode sits at its own Vgs of 0.71 to 0.89 V. With 1 um devices that drain-voltage
difference alone moved the tails by -6.4% at slow and +6.2% at fast (operating points of the
buffer bench with the tails and reference lengthened and widened together). More width only lowers
Vdsat, which was already 0.17 V. Longer devices cut the error to +-3.5% at 2 um, -2.5 to +2.1% at
3 um and -1.9 to +1.6% at 4 um. Lengthening all nine sinks on the one gate line would have put
about 10,000 um2 of gate (about 30 pF) on 25 uA, more than 1 us to charge after power-up, and the
follower sinks feed the clock tap.

Fix: the tails and a reference diode of their own (36/3 um) have a line of their own, tbias, fed
with 25 uA by a new source in bp_bias (xm_copy_tails), and each tail is 432/3 um. The follower
sinks keep the 1 um line. The buffer bench now feeds the buffer from bp_dac, bp_bias and bp_ref
and prints copy_tail_error_pct, held to 3% by the copy_tail_error row: 0.40% at tt, 2.48% at slow
(312.5 uA against 320.5 uA), 2.03% at fast, 0.53% at the cold crossing and 0.61% at the hot one
(buffer bench, schematic). The tail nodes stay at 0.38 to 0.41 V at slow, so the copies keep the
mixer's operating point, and buffer_vce is unchanged (0.913 V at slow). The reference from
bp_bias is itself 26.7 to 27.5 uA rather than 25 uA, because its PMOS copies sit at lower drain
voltages than their diode, so the tails run at 312 to 337 uA.

## The stage bench with a driver and a next stage lost its operating point

The stage bench now drives each DUT from a bp_stage and loads it with a third bp_stage's pair and a
cap_cmim stage capacitor on every output, three stages on one bp_ref as in bp_core. Its first
form took the bias ratios from an operating point at the balance point and the gain from .ac
there. That operating point failed in 11 of 20 mismatch samples at the hot crossing, and the
first sweep point in a few samples at fast.

Cause: with two inverting stages and the next pair in cascade, the balance point is a high-gain
point that gmin and source stepping do not reach from scratch, while the saturated end of the
sweep solves.

Fix: the bias ratios and the gain come from a second sweep that runs in 0.5 mV steps from the
saturated end to 1 mV past the balance point, and the gain is the DUT's own output difference over
its input difference across the last 2 mV. gmin is 1e-11 and rshunt 1e12. A sweep point other
than zero at the balance index leaves the figures unprinted. Every sample solved at tt and slow
(20 each) and at both crossings (20 each). Without mismatch the gain was 2.486 (hot) to 2.574
(slow) and the surplus 10.92% to 11.00% over tt, slow, fast and both crossings, against 2.51 to
2.58 for the gain with the old bench in CI. Under mismatch the least surplus was 7.15% at tt and 7.61%
at the hot crossing, and the gain stayed between 2.42 and 2.72 (schematic). The samples are not
the old bench's samples, because the added devices take their own mismatch draws. At fast, 1 of
20 mismatch samples still lost a sweep point. No row runs samples at fast, but that corner is
open.

## The self-heating note named the wrong device

The note in bp_stage named the buffer's shared collector diode as the hottest device. A transient
of bp_top to 1 us with en held low (schematic, codes 0 and 255, dissipation Vce x Ic of every
npn13G2 at the end) shows that diode dissipating most, 1.40 mW at slow and 1.24 mW at fast, and
each single-unit emitter follower dissipating 0.23 mW at slow and 0.20 mW at fast. With the
kit's thermal resistance of 3260 (4/Nx)^0.9 K/W, the followers rise about 2.6 K at slow and
2.3 K at fast, and the diode about 2.0 and 1.8 K. The note now names both. A pair device at code
255 dissipates 0.41 mW and rises about 0.9 K.

## The ring seemed to stop after the 128 to 255 step at slow

In the stress bench at slow (schematic core) the ring ran at 373.9 MHz with 161 mV of swing at
code 128, and within 50 ns of the step to code 255 at 800 ns its swing fell below 0.1 mV and
stayed there. en_hv stayed high, idac and nbias moved from 0.890 to 0.947 V, and icas dipped by
55 mV for about 20 ns. The same bench gave the same result with the circuit before the core's
references moved into bp_core (1.26e-7 V of swing at code 255). At fast the ring ran on at code
255 (463.6 MHz, 255 mV), and the range bench at slow, which steps from code 0 to 255 at 650 ns, ran
at 577.3 MHz. No row reads the stress bench's swing figures, so nothing caught it.

The stress bench's device list names the extracted core's flattened nets (xstage_a_tail), so with
the schematic core it stops on the first missing vector. The runs above used a copy of the bench
with the schematic's hierarchical names.

With the redrawn core extracted the stress bench reads the same (2.5e-5 V of swing at code 255 at
slow, CI run of 384df65). Three design runs of bp_top at slow with the extracted core (commit
54fbdf1, en and kick at 325 ns, 2.5 us) narrowed it down:

| Run | Swing of a, peak to peak |
|---|---|
| code 128, step to 255 at 800 ns | 160 mV before the step, 1.1 mV 50 to 150 ns after, 1.2e-12 V 1.6 us after |
| code 128, step to 192 at 800 ns | 168 mV 1.6 us after, 458.8 MHz |
| code 255 from en and the kick | 1.3e-11 V, never started |

So at slow the rest point at code 255 is stable, and the ring oscillates there only on its
large-signal limit cycle, reached from below when the code moves up while it runs (the range
bench's step from 0 to 255 gives 552.0 MHz). The search never sets a code above 128 at slow or at
the cold crossing, because the first count at code 128 is well above 80 there (115 at slow), so the
calibration does not meet it. The core alone, fed and loaded by the copies in the core bench,
starts from en and the kick at the code-255 bias and runs at 559.4 MHz at slow (core_high, CI run of
384df65), so the difference lies in what bp_top adds around the core, not in the drawn core
itself. It is not a starved bias: with bp_top at code 255 and the ring at rest, stage a's load
carries 195.8 uA and each pair device 487 uA at slow, against 196.9 and 490 uA at tt (design run at
commit 54fbdf1, extracted core). The item stood in signoff/pending until the cause was found: the
stress bench's 200 ps step (below, the stress bench's step stopped the ring at slow). The ring did
not stop, and the item has left signoff/pending.

## Every stage held, with switches of half the resistance

With every stage's hold switch on en_hv (commit 3d688c3) each 20/0.45 um switch read 505 ohm at
slow and 391 ohm at tt, against a load 2/gm of 219 ohm at slow, code 255. By the single-pole
estimate a held stage keeps 2.5 R_sw / (R_sw + 2/gm), and the held loop that gain cubed over 8,
which came to 0.66 at slow and 0.51 at the cold crossing, too close to 1 to count as held.

The switches are now 40/0.45 um in four 10 um fingers (commit 26a7bc0). The figures below come
from operating points of the held core at code 255 (schematic, en low, fed by benches/core_feed.inc).
R_sw is 1/gds of the switch at zero drain-source voltage and 1/gm the intrinsic load diode's. The
emitter resistance (about 14 ohm) is left out of the load, which makes the estimate pessimistic.

| Corner | R_sw | load 1/gm | held stage gain | held loop gain |
|---|---|---|---|---|
| tt | 199 ohm | 142.6 ohm | 1.03 | 0.14 |
| slow | 257 ohm | 109.7 ohm | 1.35 | 0.31 |
| fast | 169 ohm | 191.5 ohm | 0.77 | 0.06 |
| cold crossing | 197 ohm | 109.5 ohm | 1.18 | 0.21 |
| hot crossing | 221 ohm | 191.6 ohm | 0.92 | 0.10 |

A design copy of the core bench with en held low (code 255, 600 ns at a 50 ps maximum step)
shows the ring still from 200 ns on. The differential peak to peak from 200 to 600 ns is what is
left of the supply ramp:

| Capacitance extraction | Corner | Stage a | Stage b | Stage c | Stage a, 500 to 600 ns |
|---|---|---|---|---|---|
| 26a7bc0 | slow | 0.18 mV | 0.19 mV | 0.07 mV | 7e-7 mV |
| 26a7bc0 | cold crossing | 0.16 mV | 0.12 mV | 0.04 mV | 5e-7 mV |
| a1ae45e (redrawn straps and taps) | slow | 0.18 mV | 0.17 mV | 0.07 mV | 7e-7 mV |
| a1ae45e (redrawn straps and taps) | cold crossing | 0.17 mV | 0.11 mV | 0.03 mV | 4e-7 mV |

The switches alone must leave the running ring alone. The core bench on the capacitance
extraction, with the core's supply current read through a sense source, before (3d688c3) and
after (26a7bc0):

| Corner, code | Frequency | Swing | Core power |
|---|---|---|---|
| tt, 0 | 115.46 to 114.82 MHz (-0.55%) | 183.24 to 183.34 mV | 2.232 to 2.232 mW |
| tt, 255 | 510.20 to 507.38 MHz (-0.55%) | 215.13 to 215.26 mV | 11.082 to 11.082 mW |
| slow, 0 | 133.37 to 132.70 MHz (-0.50%) | 145.52 to 145.59 mV | 2.012 to 2.012 mW |
| slow, 255 | 559.51 to 556.68 MHz (-0.51%) | 183.52 to 183.84 mV | 10.034 to 10.034 mW |

The frequency falls by the larger switches' drain and overlap capacitance on each ring net.

en_hv now drives three gates of 40/0.45 um, about 0.25 pF. A design run of bp_dac (schematic, slow)
with the gates on en_hv, their drains and sources at the held common mode, gave these edges, 10 to
90%, and delays from en. The first row keeps two 1.4 um gates in place of the other two switches.

| Load on en_hv | Output devices | Rise | Fall | Delay, rise and fall |
|---|---|---|---|---|
| one 20 um gate (before 3d688c3) | 2u/1u | 0.61 ns | 0.45 ns | 1.68 and 2.02 ns |
| three 20 um gates (3d688c3) | 2u/1u | 0.93 ns | 0.74 ns | 1.93 and 2.14 ns |
| three 40 um gates | 2u/1u | 1.51 ns | 1.23 ns | 2.34 and 2.33 ns |
| three 40 um gates | 4u/2u | 0.88 ns | 0.73 ns | 2.31 and 2.35 ns |
| three 40 um gates | 6u/3u | 0.72 ns | 0.62 ns | 2.55 and 2.51 ns |

The en shifter's output devices are now twice the others' (bp_dac_shift drive=2 on xlen), which
brings the edges back to those of 3d688c3 at the same delay. Three times the size sharpens the
edges a little more, but loads the latch and lengthens the delay. The bit shifters keep drive 1.
The core bench's en driver in benches/core_feed.inc follows the shifter.

## The stage capacitors moved onto the vdda plate

Each stage capacitor hung 75 um below its stage on a 3 um metal4 lead, and its bottom plate
returned to vdda through metal5 joins and a TopMetal2 finger. scripts/strap_resistance.py, which
reads the rc netlist and solves the resistor network from each capacitor terminal to its labelled
net and from the bottom plate to the vdda port, gave 3.44 to 3.55 ohm on top and 2.31 to 2.36 ohm
below, 5.76 to 5.91 ohm per capacitor (rc extraction of 26a7bc0, whose capacitors are those of
3d688c3). That is what ran the rc view 15 to 25% fast at code 255.

The capacitors now sit on each stage's vdda metal5 plate over the source row, _p at the stage's
left edge and _n at its right, so the plate is their bottom plate and the return path is the plate
itself. Each output leaves its 2 um track at the stage's edge, where the net is labelled, through a
metal3 pad and a via stack of every level (96 via3, 344 via4 and 96 TopVia1 cuts) beside the plate,
and a TopMetal1 tab joins the stack to the top plate. Every piece is drawn relative to the
output's track, so the six nets carry the same wiring. The lead down across the channels below and
ring stays, but carries no capacitor current. vdda's TopMetal1 is cut into one piece per stage
between the capacitors' top plates, and TopMetal2 joins the pieces to the port as before.

| Ring net | Top plate to net | Bottom plate to vdda | Together |
|---|---|---|---|
| a_p | 0.204 ohm | 0.128 ohm | 0.333 ohm |
| a_n | 0.204 ohm | 0.125 ohm | 0.329 ohm |
| b_p | 0.204 ohm | 0.093 ohm | 0.297 ohm |
| b_n | 0.204 ohm | 0.090 ohm | 0.294 ohm |
| c_p | 0.204 ohm | 0.159 ohm | 0.363 ohm |
| c_n | 0.204 ohm | 0.151 ohm | 0.355 ohm |

Run: `make straps` (scripts/strap_resistance.py with a 0.5 ohm limit) on the rc
extraction of a1ae45e (typical resistances of Magic's extraction). Stage b's bottom plate sits
under the port, so it has the shortest return. The ring nets carry more wiring than before, because
of the via stacks beside the plate and the wider emitter leads:

| Ring net | a_p | a_n | b_p | b_n | c_p | c_n |
|---|---|---|---|---|---|---|
| wiring (fF, capacitance extraction, commit a1ae45e) | 236.4 | 230.1 | 228.4 | 236.5 | 232.6 | 222.0 |

The spread is 14.5 fF (about 6%) against 11.7 fF before, at 49 to 55 fF more on each net, so the
capacitance view runs about 1.7% slower at code 255 (498.70 against 507.38 MHz at tt). The core
covers 51,618 um2 against 59,010 um2, because the capacitor row under the hold switches is gone.
With wire resistance the core bench now runs within 0.71% of capacitance only at codes 0, 128 and
255 at tt, slow and fast (doc/core_rc.txt), against 15 to 25% before.

## Every npn13G2 terminal on a via array

Every npn13G2 terminal reached its net through single cuts, 9 ohm each at every level, about 10 to
22 ohm per drawn device. Each terminal now has an array:

- Load collector and base: a pad left of the device from metal1 to metal4 with 66 cuts of via1,
  via2, via3 and via4 each, straight up into the vdda plate, which now runs over the bipolar row.
- Load emitter: a metal2 lead as wide as the emitter's pad (1.85 um) and 16 via2 cuts onto the
  output track.
- Pair collector: a 1.2 um metal1 lead and 3 by 3 arrays of via1 and via2 onto the output track.
- Pair base: a 1.2 um metal1 lead and 3 by 3 arrays onto a pad on the input track.
- Pair emitter: a 0.6 um metal2 lead and a 3 by 3 via2 array onto a pad on the tail bus.
- Dummies: 3 by 3 arrays of via1 and via2 at the vdda bus.

The cut counts were read from the GDS of a1ae45e and are the same in all three stages. The via
values are the kit's Magic extraction rules (ihp-sg13g2-extract.tech, typical: 9 ohm per via1 to
via4 cut, 2.2 ohm per TopVia1 cut, metal1 0.110 and metal2 to metal5 0.088 ohm per square), the
same via values as the kit's ITF (sg13g2_typ.itf). Leads run from the kit cell's strap or pad to
the array. A schematic load (Nx=2) is two drawn devices and a pair device (Nx=6) six, in parallel.

| Terminal | Cuts | Cut resistance | Lead | Per drawn device | Per schematic device |
|---|---|---|---|---|---|
| load collector and base | 4 levels of 66 | 0.545 ohm | none | 0.55 ohm | 0.27 ohm |
| load emitter, _p | 16 via2 | 0.563 ohm | 3.3 um of 1.85 um metal2, 0.16 ohm | 0.72 ohm | 0.36 ohm |
| load emitter, _n | 16 via2 | 0.563 ohm | 7.1 um of 1.85 um metal2, 0.34 ohm | 0.90 ohm | 0.45 ohm |
| pair collector, _p | 9 via1, 9 via2 | 2.0 ohm | 3.0 um of 1.2 um metal1, 0.27 ohm | 2.27 ohm | 0.38 ohm |
| pair collector, _n | 9 via1, 9 via2 | 2.0 ohm | 6.8 um of 1.2 um metal1, 0.62 ohm | 2.62 ohm | 0.44 ohm |
| pair base | 9 via1, 9 via2 | 2.0 ohm | 4.5 to 14.5 um of 1.2 um metal1, 0.41 to 1.33 ohm | 2.41 to 3.33 ohm | 0.40 to 0.55 ohm |
| pair emitter | 9 via2 | 1.0 ohm | 18.1 um of 0.6 um metal2, 2.65 ohm | 3.65 ohm | 0.61 ohm |
| dummy, every terminal | 9 via1 and 9 via2, or 9 via2 | 1.0 to 2.0 ohm | | | no current |

The base lead's length depends on which of the tracks below the row, 2 um apart, carries the
stage's input. The kit's extraction rules give 20 ohm per via1 to via4
cut at their high-end corner, which would raise each cut figure 2.2 times. The kit cell's own
eight via1 cuts under the emitter (about 1.1 ohm per drawn device) are part of the device and not
counted.

signoff's rc netlist connects each schematic npn13G2 to the root node of every net it touches (the
labelled ring nets, vdda, the tail nets and vss). It therefore leaves out, for every npn13G2:

- the cuts and leads in the table above;
- the 2 um output track from each collector and load-emitter tap to the label at the stage's edge,
  from about 7.5 um (0.3 ohm) for the nearest load to 120 um (5.3 ohm) for the farthest;
- the input track from each base tap to its ring net's root, and the tail bus from each emitter
  tap to the tail net's root;
- the vdda plate and star from each load's collector pad to the vdda port.

The table stands in as the check for the first item. The tracks were laid out the same way before
the redraw, so the rc record does not see them either way.

Two design runs of the core bench put these resistances back into the rc netlist of a1ae45e as
series resistors at each npn13G2 terminal. The first adds the table's figures as one lump per
schematic device. The second splits every load and pair device into its drawn devices, each with
its own tap and its own length of output track to the label. Input tracks and the tail bus stay
out of both. Frequencies in MHz, code 0 from the low slice:

| Corner, code | C only | RC | RC with taps | RC with taps and output tracks |
|---|---|---|---|---|
| tt, 0 | 112.86 | 113.58 | 113.44 | 113.09 |
| tt, 255 | 498.70 | 501.57 | 498.95 | 493.91 |
| slow, 0 | 130.62 | 131.40 | 131.21 | 130.72 |
| slow, 255 | 548.07 | 551.27 | 547.48 | 541.60 |

The taps move the ring by at most 0.7% and the output tracks by at most another 1.1%, so with
both the ring stays within 1.2% of capacitance only.

## The vdda plate over the capacitors broke the slit rule

The first DRC of the redrawn core failed Slt.c.M5 and Slt.c.TM1 in the middle of every stage's
vdda plate and Slt.c.TM2 once (signoff run signoff/core.toml --only drc,lvs on the working tree
after 26a7bc0). The rule asks for slits in metal wider than 30 um both ways, and the plate had
grown from 18 to 58 um tall. A 1 um slot now cuts the metal5 plate between the two capacitors,
whose own bottom plates keep the two halves joined at either side, and vdda's TopMetal1 pieces and
TopMetal2 band are split in two bands with their own vias. The first split left 1.7 um between the
TopMetal2 bands and failed TM2.b (2.0 um). The bands now stand 5 um apart, which TM2.bR asks
between TopMetal2 lines wider than 5 um that run side by side for more than 50 um, as these do.

## The stress bench's step stopped the ring at slow

The stress bench ran its transients with a 200 ps maximum step (`tran 50p ... 0 200p`), four times
that of the other whole-circuit benches. gear at that step damps the ring's rest mode at slow,
code 255, which grows at 50 ps, so a running ring decayed after the step from code 128 to 255 and
a held one never started from en (braidphase design review, R40). The range and core benches ran
at 50 ps, which is why they saw the ring run.

Fix: the stress bench takes 50 ps. Its maximum step is the deck parameter max_step, handed to the
control block through .csparam, and the range, startup, clock and calibrate benches do the same, so
`signoff sim CONFIG BENCH --at max_step=25p` halves it. signoff places an --at value after the
deck's own .param, which wins, and each run's log prints the step that tran was given. With the
stress bench at commit f09bf40 (extracted core of commit 3d688c3) the ring at slow runs on after
the 128 to 255 step (552.07 MHz, 181.1 mV) and starts from en at code 255 after power-up (552.23
MHz, 181.4 mV).

Every transient of the ring now gives its maximum step as the fourth field of tran. ngspice takes
tstep when the field is missing, so the benches that left it out ran at the step they now state.

| Bench | Maximum step | Fastest ring in the run |
|---|---|---|
| stress, range, clock | 50 ps (max_step) | code 255, 716 MHz at the cold crossing |
| calibrate | 50 ps (max_step), 100 ps before | code 128 in the first trial, 456 MHz at the cold crossing |
| startup | 100 ps (max_step) | code 0, at most 200 MHz (range_low) |
| settle, phase, hd3, power, core, the model's five codes on bp_top | 50 ps | code 255 in core and the model, 250 MHz or less in the rest |
| core_dc | 10 ns | ring held by en low, bias settling only |

core_dc keeps 10 ns because its ring is held and the run only waits for the bias. The stress
bench checks the held ring at 50 ps.

## Held and running swing in the stress bench

The stress bench now measures the ring in three runs. The first steps the code 0, 128, 255 with
the ring running and lowers en at 950 ns. The second brings vddd up first and enables at code 128.
The third ramps both supplies over 20 ns with code 255 already applied and raises en at 325 ns.
held_swing is the larger peak-to-peak swing of oa from 100 to 150 ns after en falls and over the
45 ns before en in the third run. running_swing_code255 is the smaller swing at code 255, after
the step and from en. The stress bench also joins signoff/crossings.toml, with a vce row there.

| stress, commit f09bf40, extracted core of 3d688c3 | tt | slow | fast | cold | hot |
|---|---|---|---|---|---|
| held, 100 to 150 ns after en falls | 1.5e-11 V | 2.2e-9 V | 1.9e-11 V | 1.5e-11 V | 1.9e-10 V |
| held, 280 to 325 ns at power-up, code 255 | 0.55 uV | 130 uV | 0.03 uV | 1.75 uV | 0.85 uV |
| running after the 128 to 255 step | 212.6 mV, 504.37 MHz | 181.1 mV, 552.07 MHz | 263.9 mV, 441.18 MHz | 164.1 mV, 716.26 MHz | 269.6 mV, 357.16 MHz |
| running from en at code 255 | 212.6 mV, 504.62 MHz | 181.4 mV, 552.23 MHz | 264.0 mV, 441.45 MHz | 164.4 mV, 716.54 MHz | 269.9 mV, 357.42 MHz |
| largest npn13G2 Vce | 1.223 V | 1.213 V | 1.226 V | 1.201 V | 1.241 V |
| CPU time of the run | 3.5 min | 3.3 min | 3.2 min | 3.1 min | 3.3 min |

The 130 uV at slow is the tail of the bias start-up in the third run (below), one slow excursion
with no oscillation. Every largest Vce is on a mixer-input copy (xqma or xqmb) in the third run,
6 to 88 ns before en while the bias lines charge, except at slow (21 ns after en).

## Step-halving record at the cold crossing

Each whole-circuit bench with its step as a parameter was run at the cold crossing, where the
ring runs fastest, at its own step and at half of it, at commit f09bf40 (extracted core of
3d688c3). startup ran once without mismatch, through a configuration that includes
signoff/outside_ci/crossings_long.toml and adds a startup row with no samples at cold
(STARTUP_NOMINAL below). The commands were

    signoff sim signoff/crossings.toml range --corner cold [--at max_step=25p]
    signoff sim signoff/crossings.toml stress --corner cold [--at max_step=25p]
    signoff sim signoff/crossings.toml clock --corner cold [--at max_step=25p]
    signoff sim STARTUP_NOMINAL.toml startup --corner cold --samples 0 [--at max_step=50p]

with STARTUP_NOMINAL holding `include = "signoff/outside_ci/crossings_long.toml"` and one row,
startup_nominal, on startup.t90_ns at most 300 ns with corners = ["cold"].

A figure fails the test when it moves by more than a tenth of its margin to its limit, or a
frequency by more than 0.75%. A held ring is judged as a state.

| Bench, figure | Own step | Half step | Change | Tenth of margin |
|---|---|---|---|---|
| range, low_mhz (50 ps) | 162.163 MHz | 162.287 MHz | +0.08% | 3.8 MHz |
| range, high_mhz | 716.267 MHz | 720.300 MHz | +0.56% | 39.6 MHz |
| stress, code 0 (50 ps) | 162.069 MHz | 162.189 MHz | +0.07% | |
| stress, code 128 | 456.134 MHz | 457.867 MHz | +0.38% | |
| stress, code 255 after the step | 716.261 MHz | 720.316 MHz | +0.57% | |
| stress, code 255 from en | 716.538 MHz | 720.586 MHz | +0.56% | |
| stress, running_swing_code255 | 164.14 mV | 165.88 mV | +1.74 mV | 6.4 mV |
| stress, held_swing | 1.75 uV | 1.76 uV | held in both | |
| stress, vce_max_v | 1.2011 V | 1.2012 V | +0.06 mV | 30 mV |
| startup, t90_ns (100 ps) | 76.53 ns | 76.45 ns | -0.08 ns | 22.3 ns |
| startup, frequency at code 0 | 161.60 MHz | 162.04 MHz | +0.27% | |
| startup, amplitude_mv | 72.36 mV | 72.38 mV | +0.02 mV | |
| clock, start_ns at code 128 (50 ps) | 54.52 ns | 54.37 ns | -0.15 ns | 24.5 ns |

Every figure passes, so no bench takes a finer step. The largest frequency change is 0.57% at 716
MHz. gear's error goes as the step squared, so the 50 ps figure sits about 0.75% below the
converged one there, and less at the calibration's codes. CPU time at own and half step: range 1.6
and 2.8 minutes, stress 3.1 and 5.7, startup 1.0 and 1.6, clock 1.4 and 2.0.

## Bias start-up at codes 0 and 255

From power-up with code 255 applied at slow, idac sits near 0.24 V until about 150 ns, then rises
to 2.82 V at 240 ns and falls back to its final 0.95 V by 280 ns. The DAC's current arrives while
icas is still near 0.6 V, so the reference's cascode cannot sink it until icas has charged the
cascode gates from its 20 uA. nbias follows idac through its rppd. At code 0 the same overshoot
reaches only 1.01 V. We ran the stress bench's third run (supplies over 20 ns, code applied from
power-up, en at 325 ns) at commit f09bf40: code 255 in the stress bench itself, code 0 with
`--at powerup_code=0` on a copy of the bench that runs only its third run and writes the bias
lines.

| Corner, code | idac at en | idac peak | last 1% departure: idac, nbias, icas | held oa, 280 to 325 ns | largest Vce |
|---|---|---|---|---|---|
| tt, 0 | 0.711 V | 0.822 V | 253, 261, 297 ns | 0.23 uV | 1.175 V |
| tt, 255 | 0.875 V | 2.441 V | 256, 268, 303 ns | 0.55 uV | 1.223 V |
| slow, 0 | 0.800 V | 1.006 V | 265, 274, 310 ns | 12.5 uV | 1.184 V |
| slow, 255 | 0.950 V | 2.818 V | 283, 287, 315 ns | 130 uV | 1.213 V |
| fast, 0 | 0.588 V | 0.598 V | 257, 262, 293 ns | 0.05 uV | 1.151 V |
| fast, 255 | 0.780 V | 1.595 V | 253, 260, 293 ns | 0.03 uV | 1.226 V |
| cold, 0 | 0.800 V | 0.929 V | 250, 257, 292 ns | 0.21 uV | 1.165 V |
| cold, 255 | 0.950 V | 2.668 V | 259, 264, 299 ns | 1.75 uV | 1.201 V |
| hot, 0 | 0.588 V | 0.628 V | 266, 273, 306 ns | 0.50 uV | 1.172 V |
| hot, 255 | 0.780 V | 1.984 V | 267, 274, 309 ns | 0.85 uV | 1.241 V |

"Last 1% departure" is the last time before en that the net lay more than 1% from its value at
en. idac is settled at least 42 ns before en and icas at least 10 ns before it at every corner
and both codes, and no npn13G2 exceeds 1.241 V. The overshoot is harmless: en is low, so
every stage is held (at slow, code 255, en_hv follows the ramping vdda to 1.36 V at 13 ns and is
low from 20 ns), and the tails' cascodes share icas, which is still below 0.8 V while idac
overshoots. The held ring shows one slow excursion of oa of about 50 mV
at 230 to 250 ns at slow, code 255, with no oscillation, and then settles. bp_cal resets the code
to 0, so code 255 from power-up is not the product's sequence, but the stress bench now runs it
at every corner and both crossings and its Vce counts in the locked vce row.

## The calibrate bench ran at a 100 ps step

calibrate.sp gave tran no maximum step (`tran 0.1n 6u uic`), so ngspice took tstep, 100 ps, while
the first trial runs the ring at code 128 (322 MHz at tt, 361 MHz at slow). The bench now takes
max_step, 50 ps. One run per corner at each step, at commit f09bf40 (extracted core of 3d688c3),
with `--at max_step=100p` for the old step:

| calibrate | tt, 100 ps | tt, 50 ps | slow, 100 ps | slow, 50 ps | fast, 100 ps | fast, 50 ps |
|---|---|---|---|---|---|---|
| first-trial count (code 128) | 103 | 103 | 115 | 116 | 88 | 88 |
| final code | 83 | 82 | 64 | 63 | 109 | 109 |
| final count, cal_error | 80, 0 | 80, 0 | 80, 0 | 80, 0 | 80, 0 | 80, 0 |
| frequency after ready | 250.08 MHz | 249.78 MHz | 250.79 MHz | 250.23 MHz | 249.72 MHz | 250.16 MHz |
| CPU time | 10.1 min | 12.2 min | 8.0 min | 10.3 min | 10.2 min | 12.2 min |

At 100 ps the ring reads slow, so at tt and slow the search ends one code higher. ready came at
5506 ns in every run. The three runs take 34.7 CPU minutes at 50 ps against 28.3 at 100 ps. The
CI run of commit 384df65 (100 ps, before every hold switch took en_hv) ended at codes 82, 63
and 109 and took 33.7 minutes for the three.

## The hd3 bench lost its operating point at fast

With the capacitors on the vdda plates and the larger hold switches, the hd3 bench's first
operating point at fast failed (CI run of commit 9225f9c: gmin and source stepping failed,
"Transient op failed, timestep too small"), so the hd3 row had no value at fast. It is the only
whole-circuit bench at more than one corner that starts from an operating point rather than from
ramped supplies. Design runs of that deck converged with gmin at 1e-10 S and failed with 1e-11 S,
with rshunt, more iterations, more gmin or source steps and the SPARSE solver.

Fix: the deck sets gmin to 1e-10 S, which adds 0.1 nA per junction at 1 V beside bias currents of a
microampere and more. At tt the row moved from -64.906 to -64.919 dBc and the trimmed frequency
from 250.304 to 250.31 MHz (signoff sim of the hd3 bench at commit 7ad3761 with the change), and at
fast it reads -65.52 dBc at code 113.

## The start-up plot's time axis ran 25 ns late

doc/startup.png put each corner's settled dot 25 ns after its start-up figure (110.7 against
85.7 ns at tt, plot from the CI run of commit 9d3c7cd), because `make plots` left
scripts/plot_startup.py at its default enable time of 300 ns while the benches raise en at 325 ns.
Fix: the plots target passes `--enable 325e-9`, and the dots now fall at the startup figures
(85.7, 81.2 and 92.6 ns at tt, slow and fast, sample 1).

## The kit's deck does not report the spaces beside wide lines

Metal2 to metal5 lines need 0.24 um beside a line wider than 0.39 um over a run of more than 1 um
(Mn.e), and TopMetal2 lines 5 um beside a line wider than 5 um over a run of more than 50 um
(TM2.bR). The kit's KLayout deck, which signoff runs, checks these rules as a separation between
a metal and its own wide part, and KLayout's default shielding lets the metal's own edge, lying on
the wide part's edge, hide every pair. On the metal2 of the GDS of commit f2fb409 that separation
finds 0 edge pairs with the default and 72 with shielding off, so a pass of the deck says nothing of
these spaces.
Fix: the layout script holds them by its own dimensions. Each pair transistor's base pad starts
0.275 um from its 0.6 um emitter line on metal2, with two by two cuts, and vdda's two
TopMetal2 bands, with the TopMetal1 pieces under them, stop at y = 50 um and start at y = 55 um.
On the working tree after f2fb409, a KLayout script kept outside the project, which takes every
space under Mn.e, M1.e, Mn.f and TM2.bR and keeps those with an edge on a wide part, found none;
signoff's drc and lvs passed (signoff run signoff/core.toml --only drc,lvs); the capacitor
straps read 0.295 to 0.363 ohm (make straps, extraction with wire resistance); and the core bench
at tt read 112.90 and 498.87 MHz (signoff sim, extracted core).
