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

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, Icarus Verilog 13 and Python 3 with venv. Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has every failing item on signoff/pending, each with
its measured figure and reason.

Two commands do all the set-up on a fresh machine:

- `make demo` builds the calibration engine for d_cosim, calibrates the whole circuit at tt and
  writes build/phases.png with the three buffered phases after ready (about 20 minutes).
- `make test` runs the script tests and `signoff run signoff/braidphase.toml`, which is what CI
  runs (.ci/run).

`signoff sim signoff/braidphase.toml BENCH --corner tt` runs one bench at one corner while
designing.
