Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was shown with a concrete
failing case, fixed in the plan or the circuit, and is covered by the test or run named in the last
column. Cases S1 and S2 come from a second reading of the plan and were checked against the first-cut
transistors. Cases R11, R12, R14 and R18 come from the review of the first cut, and their figures are
from single-bench runs on the schematic, named in the design notes. R13, R15 and R20 come from
the review of the first cut. R16 and R17 come from the reading of the plan for the logic flow,
and their flow figures from one `signoff sim` run of the flow bench.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Identical stages with a crossed return are non-inverting, so the phases sit 60 degrees apart,
       (oa - ob) doubles the third harmonic, and an inverting stage with the crossing kept latches.
     - serious
     - Inverting stages closed straight, C driving A, DC loop gain -27.
     - phase bench, three fundamental phases at tt without mismatch; hd3 bench, (oa - ob) and
       (oa + ob)
   * - R2
     - Equal emitter areas run the pair at three times the load's current density, and emitter
       resistance drops the gain below 2 at slow, code 255.
     - serious
     - Pair devices have three times the load's emitter area (Nx 6 against Nx 2).
     - stage bench gain rows at codes 0, 80 and 255 at every corner; range bench
   * - R3
     - A model with one effective capacitance cannot follow the bend from R_E and the load current.
     - serious
     - The model integrates the ring's node equations, with each pair device's currents and
       capacitances tabulated against its own base-emitter voltage and each load against its
       output voltage, from decks of bp_stage fed by bp_bias at the bias current of each code.
       Emitter resistance and the load current's bend are inside the tables.
     - row model_agreement (model bench, codes 0, 64, 128, 192 and 255 at every corner)
   * - R4
     - With the tails switched off while disabled, the sources park all outputs at vdda, and the
       ring starts in a large-swing mode at 13 to 22 MHz that spoils the first trial.
     - serious
     - The ring stays biased while disabled, a hold switch shorts stage A's outputs, and a kick of
       I_L/4 on a_p starts small-signal growth. No switch sits in a tail.
     - startup bench, every period for the first microsecond; calibrate bench, first-trial count;
       stress bench at the enable edge
   * - R5
     - The load current is the tail less two sources, so a tail error appears three times over in
       the frequency, and enable switches in the tails bent the code curve by 9 to 19%.
     - serious
     - No tail switches, tails cascoded to the reference's drain voltage.
     - stage bench, tail-to-source ratio at codes 0, 80 and 255 at every corner
   * - R6
     - "90% of final amplitude" and "full-swing clock" can be read on a wrong transient, and 1.2 V
       cannot be reached at 1.08 V.
     - moderate
     - startup and clock_startup defined on every half-cycle peak and every period, clock levels at
       10% and 90% of vddd.
     - startup and clock benches
   * - R7
     - The clock chain was shown only at code 0, but the first trial runs at up to 466 MHz, and a
       7-bit counter wraps.
     - moderate
     - Long-channel self-biased stage, 9-bit saturating counter, a project row on the clock at
       code 128.
     - clock_trial bench at every corner (301 MHz at slow); one clock_trial run outside CI at the
       cold crossing (383 MHz, the fastest first trial of this circuit); logic bench with osc_clk
       at 490 and 820 MHz
   * - R8
     - A window edge in the toggle flop's setup window makes a runt derived clock, and a dead
       oscillator leaves the previous count in place.
     - moderate
     - Window synchronised into osc_clk as the toggle flop's enable, clear in the osc_clk domain,
       closing handed back through two flops, time-out to cal_error.
     - logic bench: eight phase steps of osc_clk, osc_clk stopped and absent
   * - R9
     - The CI time table counted too few runs.
     - moderate
     - Recounted; range takes both codes in one run, hd3 trims in at most three runs.
     - CPU minutes of each bench in the README, from one whole CI run
   * - S1
     - At a tail-to-source ratio of exactly three, a large swing reproduces itself, so only small
       losses bound the amplitude, and a few percent of tail error lets the swing grow until the
       frequency collapses.
     - serious
     - Held on transistors: with the ratio at three the ring settled at 200 mV per side and
       50 MHz at code 0. The sources now carry 0.9 I_L, so the tail is 11% over three sources,
       a large swing shrinks by about that much each half period, and the stage gain is 2.5.
     - stage bench rows on the surplus (every corner, and 20 mismatch samples) and on the gain;
       startup bench under mismatch. Start-up and calibration with the surplus forced to its
       5% bound are not run yet and stand on the pending list.
   * - S2
     - Nothing said whether start is a pulse or a level, or what lowers en.
     - moderate
     - start is a level. Its rise clears ready and cal_error and starts a calibration, holding it
       keeps the ring running, and its fall lowers en, kick, ready and cal_error at any point and
       keeps the code.
     - logic bench: one-cycle start pulse, start dropped mid-search, second start after ready
   * - R11
     - The start-up measurement held every half-cycle peak within 10% of final, so a ring with
       13 mV of differential offset (alternate peaks of 100 and 127 mV) never read as settled.
     - moderate
     - Amplitude taken over whole periods, half the peak-to-peak value between like crossings of
       the final swing's centre. The row's meaning is kept.
     - known-answer script tests with an offset ring and a late dip; startup bench at tt, 5 samples
   * - R12
     - The stage bench lost its operating point in 2 of 20 mismatch samples at the hot ring corner,
       and the driving stage's offset took the measured gain to 3.2.
     - moderate
     - No driving stage. Each pair sits at its own output common mode and is measured at its own
       balance point, found by a DC sweep of a bench differential source.
     - stage bench at every corner with 20 samples, and at the hot and cold ring corners from a
       private configuration
   * - R14
     - The hd3 bench printed only the third harmonic, so a fifth or a total distortion could grow
       unseen.
     - minor
     - hd5_dbc and thd_dbc (orders 2 to 9) of oa - ob from the same spectrum, printed with no limit.
     - known-answer script tests with known 2nd, 3rd, 5th, 7th, 9th and 11th harmonics; hd3
       bench at tt
   * - R18
     - The CI budget was already spent: 130 to 186 CPU minutes before the crossing rows, the drawn
       core, the model and the flow. The dac bench spent about 32 CPU minutes on a 1.45 us
       transient for static figures, and the planted follower fault needed the long stress bench
       at three corners.
     - serious
     - Code currents from one operating point per code, settling in the short dac_settle bench,
       and a buffer bench that solves bp_buffer alone at its rest point for the buffer_vce row.
       Every transient deck at reltol 1e-3 with the KLU solver; the operating-point benches keep
       1e-4 with Sparse.
     - dac bench with 20 samples at tt against the old transient; buffer bench clean and with the
       planted fault at slow. The CI run of commit 0c4ce56 took 89.6 CPU minutes in all, after
       every deck moved to reltol 1e-3 and the KLU solver; an earlier run at reltol 1e-4 on a
       shared machine had taken 332. The CI run of commit 384df65, with the later additions, took
       145.8 (README, CPU time).
   * - R13
     - After a code step the ring's period starts up to 36% off and comes within 0.3% of final
       42 to 70 ns after the step (settle bench at tt, slow and fast, schematic), while the search
       opened its window 60 ns after each step.
     - moderate
     - The window opens 140 ns after each step (SETTLE_CYCLES 6), twice the worst nominal time and
       43 ns beyond the 97.0 ns measured at fast with the tail surplus forced to 5.6%.
     - settle bench and code_settle row at every corner (0 to 128, 128 to 64 and 64 to 96); logic
       bench check that no window opens sooner than 140 ns after a code change; settle bench in
       make forced-ratio
   * - R15
     - Start-up and calibration had not been run with the tail surplus at its 5% bound (11% nominal,
       8.4% in the worst of 20 mismatch samples).
     - moderate
     - A deliberate patch, applied only to a copy of the project, gives the load source reference
       19 fingers, so the tail is 5.6% over three sources (5.43 to 5.44% on the stage bench).
       Calibration at tt, slow and fast ended at 250.35 to 251.56 MHz with no cal_error, start-up
       took at most 122.6 ns (fast, 5 samples a corner), and settling rose to 97.0 ns at fast,
       inside the 140 ns wait.
     - make forced-ratio, outside CI: stage, settle, startup (5 samples) and calibrate benches at
       tt, slow and fast in the patched copy; figures in Design notes, "Start-up and calibration at
       the surplus bound"
   * - R10
     - range_high was 298.4 MHz at the hot crossing (ff, 125 C, 3.0 V, res, cap and hbt wcs) with
       3 pF per side, while code 0 ran 136.6 MHz at the cold crossing (ss, -40 C, 3.6 V, bcs). The
       range was off centre, not too narrow.
     - serious
     - Stage capacitors cut from 3 pF to 2.4 pF (39.9 um square), which scales every frequency by
       about 1.24. Range bench on the schematic: 169.6 MHz at code 0 at the cold crossing and
       369.8 MHz at code 255 at the hot crossing, 15% margin on each side. The DAC and the
       current at 250 MHz per unit of capacitance are unchanged, so power at 250 MHz falls.
     - rows range_low and range_high of the crossings configuration at both crossings, on the
       extracted core
   * - R19
     - Centring puts the first trial (code 128) at the cold crossing near 480 MHz with vddd at
       1.08 V, above the 301 MHz that CI showed the clock chain at. A chain that dropped every
       other edge there would halve the first count and the search would settle near 500 MHz.
     - serious
     - Scaling chosen only after the chain was run at the cold crossing with 2.4 pF (clock bench,
       schematic): at code 128 the clock followed the ring at 476.9 MHz, every period right
       54.6 ns after en; at code 192 it followed at 619.0 MHz (64.7 ns). At code 255 (745.8 MHz)
       the chain stays flat and the post reports 3 clock edges, so its limit lies between 619 and
       746 MHz, 30% or more above the first trial. The search never sets a code above 128 while
       the ring at 128 runs above 250 MHz, so it never asks for more.
     - row clock_trial of the crossings configuration (code 128 at the cold crossing); the code
       192 and 255 runs were made once outside CI
   * - R16
     - ``saturated = (&upper) & toggle`` in the toggle's enable put the 375 MHz upper count in
       front of the 750 MHz toggle flop, about 1.8 ns of path at slow against one osc_clk period
       of 1.33 ns (worked by hand).
     - serious
     - The upper count stops at its own maximum and the toggle's enable is the window phase
       alone, so a saturated count reads 510 or 511. The upper count runs on a named kit NAND
       after the toggle (upper_clock_gate), which carries the generated clock upper_clk of
       2.667 ns. The worst setup path is now the toggle's own loop, 0.53 ns of slack at slow.
     - flow bench, setup slack at slow and fast; logic bench case with a saturating count (a
       1.7 GHz ring, every read 510 or 511, code 0 with cal_error); the planted fault
       upper_count_wraps.patch, caught by logic_bench (12 failures, with the model's curves
       replaced by the bench's linear ring)
   * - R17
     - The count bus {upper, toggle} is a third clock crossing, read by READ on ref_clk. The
       timing tool allowed it 1.33 ns, or 5 ps with the period typed as 1.333, for about 2.2 ns of
       path.
     - moderate
     - The handshake holds the bus still from CLOSED to READ, so the SDC gives it one reference
       period (20 ns) of data path, clock latency ignored, and no hold check. The window phase and
       its return get one oscillator period of data path into their two-flop synchronisers.
     - flow bench, setup and hold slack (the bus's data path is 1.93 ns at slow in a separate
       one-corner session on the flow's final database); logic bench check at every READ that the
       count equals the edges counted in the window and has been still for at least 40 ns, and
       the case that reads the count at the earliest READ (a 100.5 MHz ring at ten phases, read
       60.12 ns after its last change)
   * - R20
     - A model whose effective capacitance or any other constant is fitted to the ring frequency of
       bp_top agrees with the transistors by construction, so model_agreement would prove nothing.
     - serious
     - Every parameter comes from the model bench's own block decks at the corner (stage DC and
       AC, DAC operating points, .noise of one stage) and the extracted wiring; the five-code run
       of bp_top is read only for the comparison.
     - row model_agreement; planted fault tests/faults/dac_bits_swapped.patch, which only the
       five-code run can see

Review of the drawn core, the model and the flow
------------------------------------------------

The signed-off design was read again as netlists, layout, model and logic, and run outside CI
where a finding needed a figure. The failing cases below are the review's. The fixes were made in
one piece of work, and each figure in the fix column names the run that made it. The CI run of
commit 384df65 met every row named in the last column and caught every planted fault named there
(README, Results).

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - The core's vss and vdda buses were 0.6 um of metal3 fed from one end. At tt and code 255 a
       DC solve of the core extracted with wire resistance put the tail sources 13 to 17, 33 to
       36 and 43 to 44 mV above the vss port for stages a, b and c, and stages b and c's outputs
       9.4 and 15.0 mV above stage a's, so their loads carried about 30% and 44% less current. A
       transient of that extraction oscillated at code 0 only and settled to a static point from
       code 36 up.
     - serious
     - The references of the tails and of the load sources moved into the core (bp_ref), so that
       bp_bias sends idac and icas as currents. Each stage has a metal5 plate over its tails and
       one over its sources, reached through via arrays and joined to the ports in the middle of
       the core by TopMetal1 and TopMetal2 straps, stage b joined only under the ports. The
       tail reference, the source reference and the copy stack each sit on the plate of the
       devices they mirror, and the copy stack's current returns on a line of its own. At code
       255 and fast the tail straps sit 1.16 to 1.25 mV above the port and the tail reference
       0.94 mV, so the branches differ by about 0.3 mV (DC solve of the core extracted with wire
       resistance, room-temperature resistance).
     - row core_cm_spread of the core supply configuration, the spread of the three stages'
       output common mode at code 255, at most 0.35 mV at tt, slow and fast (2% of one load's
       current moves it 0.55 to 0.71 mV); ``make core-rc``, the core bench on the extraction
       with wire resistance at codes 0, 128 and 255 at every corner (doc/core_rc.txt)
   * - R21
     - bp_cal raised en on the first reference edges after start, while the startup and clock
       benches raised it 300 ns after the supplies. With en at 60 ns the ring at fast settled at
       252.1 ns, and five samples with en at 100 ns took 214 to 258 ns.
     - serious
     - bp_cal synchronises rst_n into each clock domain and holds the first en for BIAS_CYCLES
       (11) reference cycles after the synchronised release, so en rises on the 14th reference
       edge after rst_n. With rst_n released at 50 ns that edge is at 325 ns, and the startup,
       clock and settle benches raise en and kick then. By 325 ns icas, nbias and pbias are
       within 1% of final at every corner (278 ns after iref at slow, the latest), while the
       stage currents are still 2.5 to 3.4% high (design run of bp_top, schematic core).
     - row startup (5 samples at each corner) with en at 325 ns, 77.5 to 103.5 ns in the CI run
       of 384df65; logic bench case that counts
       the reference edges from reset to en with start high; ``make crossings-long``
   * - R25
     - FINAL_LOW = 77 raised no cal_error for a ring at 237.5 MHz (76 periods in the window), 5%
       slow. The logic bench never held the model's curves to 4%.
     - serious
     - The final-count window is derived from the target as ceil(0.96 t) + 1 to
       floor(1.04 t) - 1, 78 to 82 at 80. The bench now requires every curve of the model's
       file to end within 4% with no cal_error, and runs rings 5% slow and 5% fast at every
       code, which must end in cal_error.
     - row logic_bench
   * - R23
     - The planted logic fault (the upper count wraps) was caught only by a synthetic 1.7 GHz
       ring, and every corner and model-curve case passed with it applied.
     - serious
     - A second planted fault, tests/faults/bit_decision_inclusive.patch, clears a bit when the
       trial count equals the target. The bench's own search on the model's curves finds the
       code one step low on every curve (16 failures in a patched copy). The 1.7 GHz case stays
       as an ordinary case, and upper_count_wraps stays planted.
     - row logic_bench, through the fault's entry
   * - R24
     - The planted model fault swapped two DAC bits inside bp_top, which the model's decks never
       see, so only the transistor side of model_agreement moved.
     - serious
     - The swap stays as the proof that nothing is fitted to bp_top. A second fault,
       tests/faults/dac_bit_weights.patch, exchanges the unit counts of bits 5 and 6 inside
       bp_dac, so the currents after bit 6 jump from 63 to 96 units. The model reads the DAC from
       its own deck, and its 16-cycle calibrated error rose to 11.6% at tt in a patched copy
       (extracted core), against at most 0.76% without the patch.
     - new row short_window_error (model, at most 4%), through the fault's entry
   * - R26
     - The mixer-copy tails carried 281 uA against 311 uA at slow, with their node at 0.38 to
       0.42 V against about 0.8 V on the reference diode.
     - moderate
     - The error is channel-length modulation (-6.4% at slow, +6.2% at fast with 1 um devices),
       not width. The copy tails have a line of their own (tbias) with a 36/3 um reference fed
       with 25 uA from bp_bias, and each tail is 432/3 um. The follower sinks keep their 1 um
       line, which would otherwise take over a microsecond to charge.
     - new row copy_tail_error (at most 3%), buffer bench at every corner and crossing
   * - R27
     - The core bench fed ideal idac and ifix, ideal 50 ps en and kick steps and no buffer load;
       the DAC fixture loaded idac with a small diode and 300 fF; the stage bench drove from
       ideal sources with no next-pair base current.
     - moderate
     - The core bench takes idac from cascoded 1/2 um PMOS units with the DAC's cascode bias,
       icas through copies of the bias block's mirrors, en_hv and kick_hv through hv inverters
       like the DAC's level-shifter outputs, and loads every ring net with a buffer follower
       (benches/core_feed.inc). These are copies of the blocks' devices and not the blocks
       themselves, because a configuration of kind analog judges its rows on drawn blocks only.
       The DAC fixture loads idac with the core at rest and ifix with bp_bias. The stage bench
       drives each stage from a stage, loads it with the next pair and the stage capacitors, and
       the buffer bench takes its bias from bp_dac, bp_bias and bp_ref. idac and ifix in the
       stage bench stay ideal with 500 kohm, because the bench needs I_L exactly.
     - core, dac, dac_settle, stage and buffer benches
   * - R28
     - The core configuration simulated Magic's raw netlist with self-heating on, and the
       whole-circuit benches the merged one with it off. merge_fingers.py never reset at
       ``.subckt`` and would have accepted half of Magic's capacitance.
     - moderate
     - Every configuration simulates a merged netlist, capacitance only for the ring and with
       wire resistance for the supply check. merge_fingers.py starts afresh at each ``.subckt``,
       refuses devices outside one, and requires the capacitance, the resistor count and the
       junction areas to come out as they went in.
     - tests/test_merge_fingers.py; core and supply rows
   * - R29
     - Wiring on the ring nets ran from 101 fF (a_p) to 141 fF (c_n), and the bipolar rows had no
       end dummies.
     - moderate
     - Each stage's capacitors sit under it on straight 3 um leads, and the ring tracks run the
       whole core at 2 um pitch between vss shields, with neighbouring tracks 60 degrees apart.
       Wiring is now 172.9 to 184.6 fF per ring net (about 55 fF more on each). An end dummy
       npn13G2 sits at each end of each bipolar row, in the schematic too.
     - extraction of the core configuration (wiring per ring net); LVS; phase row
   * - R30
     - The phase-noise estimate left out the DAC and reference noise, applied the bias noise
       shared by all sources and tails as independent noise, and counted the pair's shot noise
       twice. The text said flicker noise was left out.
     - moderate
     - One noise deck holds the DAC at the calibrated code, bp_bias, bp_ref and three stages.
       Each device is counted once: loads and sources at their outputs, pair collector noise
       between output and tail, tail devices at the tail, and the whole bias chain and DAC as
       one coherent modulation of the ring. The 1 MHz densities hold flicker noise. The rppd
       and rhigh resistors make their 4kTR noise in .noise. The stretch row stays unmet: at a
       fixed frequency the noise goes as 1/(I_L A^2) with the swing pinned, so the 14.5 dB
       missing at slow (-85.5 dBc/Hz, CI run of 384df65) need about 28 times the core current,
       far beyond the 20 mW row.
     - model bench (phase_noise, printed, gating nothing); tests/test_model_bench.py
   * - R31
     - The flow counted routing DRC, antenna and unrouted nets only. rst_n was released into the
       oscillator domain with no synchroniser. phase_response had no known-answer test.
     - moderate
     - The flow bench also counts slew, capacitance and fanout violations and unconstrained
       endpoints, into the one violations figure. rst_n is synchronised into both domains by two
       flops each. tests/test_model_phase_response.py injects charge on two nodes at three
       points of a limit cycle and compares the phase shift with the response.
     - row flow_violations; flow setup and hold slack; script tests
   * - R32
     - The power row covered bp_top and left out bp_cal.
     - moderate
     - The flow bench prints bp_cal's power at 250 MHz from report_power on the routed layout
       with the typical library (power_250mhz_typical_mw, an estimate with the tool's default
       activities). The datasheet gives it beside the power row, which stays on bp_top.
     - flow bench
   * - R33
     - Comments disagreed with the devices: the kick source is 0.225 I_L, not I_L/4; the DC loop
       gain is about -16, not -27; the cold crossing was called fast process; the self-heating
       note named the wrong device. The README still said the model's curves were absent.
     - moderate
     - Corrected. The self-heating note names the buffer's shared collector diode (1.40 mW at
       slow) and the single-unit followers (about 2.6 K rise at slow), from a transient of
       bp_top with en low (schematic).
     - reading

Two smaller findings of the same review:

- .ci/run checked PYTHON_EXE only where a plot or the layout needed it. It now checks it with the
  other tools at its start, so that a machine without a Python that has the klayout module fails
  with one line.
- ``make crossings-long`` ran the start-up samples at the cold crossing only, because a sampled
  row without ``corners`` runs at the first corner. The row now names both crossings. Run once
  with en at 325 ns (schematic core, 5 samples each), start-up took 72.9 to 83.4 ns at cold and
  101.7 to 115.8 ns at hot.

Review of the repaired design at the corners and crossings
----------------------------------------------------------

The repaired design was run whole, outside CI, at the corners and both crossings. The failing cases
below are that review's. The figures in the fix column name their runs: design runs name their
commit, and the rows named in the last column were met in the CI run of commit 9d3c7cd (README,
Results).

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R40
     - The open item "the ring stops at code 255 at slow" was the simulator's. The stress bench
       set a 200 ps maximum step, and gear at that step damps the ring's rest mode at slow, code
       255 (882 MHz, growing at 50 ps), so a running ring appeared to stop after the step from
       128 to 255 and a held one never started from en.
     - serious
     - Every transient of the ring states its maximum step, as a deck parameter where a bench is
       halved: 50 ps in stress, range, clock, calibrate, settle, phase, hd3, power, core and the
       model's bp_top run, 100 ps in startup (code 0, at most 200 MHz). At slow the stress bench
       reads 552.07 MHz and 181.1 mV after the step and 552.23 MHz and 181.4 mV from en (commit
       f09bf40, core before the strap redraw). The pending item is gone.
     - stress bench at tt, slow, fast and both crossings (running_swing_code255); step-halving
       record (design notes)
   * - R41
     - With en low only stage a was held, by a 505 ohm switch at slow against a load 1/gm of
       108 ohm at code 255, so the ring ran on at 84 mV (slow, 255) after start fell.
     - serious
     - A hold switch across every stage, all on en_hv, 40/0.45 um: 257 ohm at slow and 199 ohm
       at tt from operating points of the held core at code 255. The single-pole held loop gain
       is 0.31 at slow, 0.21 at the cold crossing and at most 0.14 elsewhere. The running ring
       moved by 0.55% at most in frequency and not at all in power (core bench, commits 3d688c3
       and 26a7bc0). The en level shifter's output devices are twice the size, which keeps
       en_hv's edges at 0.88 and 0.73 ns at slow.
     - rows held_swing (at most 1 mV) and running_swing_code255 (at least 100 mV), stress bench
       at tt, slow, fast and both crossings; LVS of the core
   * - R42
     - From power-up with code 255 applied, idac rose to 2.77 V at slow while icas was still
       charging, and with one stage held the ring ran before en.
     - moderate
     - No change to the bias. With every stage held the ring stays still before en (130 uV at
       slow, the bias's own settling). idac peaks at 2.82 V at slow while icas charges and is
       within 1% of final at least 42 ns before en at every corner and crossing, and the largest
       npn13G2 Vce is 1.241 V (hot). bp_cal resets the code to 0, so this is not the product's
       sequence (commit f09bf40; code 0 in design runs of the same pass).
     - stress bench's power-up pass at code 255, row vce at every corner and both crossings;
       design notes
   * - R43
     - About 5.9 ohm in series with each 2.4 pF capacitor moved the ring 20% fast at code 255 on
       the rc extraction, and single-cut npn13G2 taps, which the rc netlist leaves out, moved it
       about 10% slow, so the signed-off view held only by a cancellation.
     - serious
     - The capacitors sit on each stage's vdda plate, which is their bottom plate, reached from
       the labelled track by a via stack of every level: straps 0.29 to 0.36 ohm top and bottom
       together (make straps, rc extraction of commit a1ae45e). Every npn13G2 terminal is on a
       via array, 0.27 to 0.45 ohm per load terminal (tap table, design notes). The rc view runs
       0.58 to 0.71% faster than capacitance only at codes 0, 128 and 255 at every corner. The
       rc netlist's missing taps stand in signoff/pending with a 'tool:' reason.
     - make core-rc record (doc/core_rc.txt); make straps; core rows; signoff/pending
   * - R44
     - The model's curves for the logic bench, the model sweeps record and the frequency plot
       came from the first drawn core.
     - moderate
     - Each is generated by its make target from the netlists of the redrawn core and names its
       generator and commit (make model-sweeps and make frequency-plot at commit b79d8c5).
     - logic bench; datasheet, Model and Curves
   * - R45
     - Nothing stated how long a calibration holds.
     - moderate
     - make drift runs bp_top and the model at code 82 held from power-up at tt over four
       temperatures and two supplies. bp_top moves +26.1% at -40 C and -22.7% at 125 C from 27 C,
       and +0.56% from 3.0 to 3.6 V. The model follows within 0.12% of drift at every point
       (doc/drift.txt, commit b79d8c5). The datasheet asks for a new calibration after 5 K.
     - doc/drift.txt; datasheet, Calibration drift
   * - R49
     - A flat 1% step-halving test cannot judge a held swing of solver residue and is loose on
       frequency, because gear's error goes as the step squared.
     - moderate
     - range, stress, startup and clock were run at half their step at the cold crossing and
       judged against a tenth of each figure's margin, a frequency against 0.75%, and a held or
       started ring as a state. The largest change was +0.57% at 716 MHz, so no bench needed a
       finer step (commit f09bf40).
     - step-halving record (design notes)
   * - R50
     - With a load of 108 ohm at slow, code 255, a 1 ohm strap still moves the ring about 3.2%,
       and the taps had no limit of their own.
     - moderate
     - Straps at most 0.36 ohm and load taps at most 0.45 ohm per terminal, as for R43. With the
       taps and the output tracks put back into the rc netlist in a design run, the ring stays
       within 1.2% of capacitance only.
     - make straps (at most 0.5 ohm); tap table; make core-rc record
   * - R51
     - iref had no bounds, and 10% low takes code 255 at the hot crossing below 320 MHz.
     - moderate
     - iref is bounded to 19 to 21 uA.
     - datasheet, Operating conditions; README, Ports of bp_top
