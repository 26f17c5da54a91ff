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
At code 0 the ring then runs at 96 MHz at tt with about 95 mV of differential swing (range bench,
tt). The stage bench prints the surplus and the gain at codes 0, 80 and 255, and the project holds
both at every corner.

## The operating point failed at the fast corner

Every bench that holds the whole ring stopped at fast (125 C) with "timestep too small" on a pair
transistor of stage A.

Cause: two separate effects. The kit's npn13G2 self-heating node went to NaN in the operating
point above about 100 C, and even without it the ring's DC solution, a point of unstable
equilibrium with a loop gain of 27, was not found by gmin or source stepping.

Fix: self-heating is off in every npn13G2 (selft=0). The hottest device, the buffer's shared
diode at 1.5 mA, would rise under 2 K. The transient benches start from zero with uic and ramp
both supplies in 20 ns and the reference current after them, which is also a real power-up. The
stage bench still takes an operating point and now converges at every corner.

## The decks could not measure a differential voltage

`meas tran ... when v(oa_p,oa_n)=0` is refused in a control block with saved vectors. The
differential is formed with `let` first and measured by name.
