"""ngspice decks of the model bench, written as text for one corner."""

import numpy as np

# TABLE GRIDS
# Base-emitter and output voltages from the balance point, in V. At the three corners the
# ring stays inside -0.11 to 0.03 V and -0.10 to 0.05 V, the tails inside 0 to 0.07 V; the
# limit cycle is checked against the grids and fails outside them.
X_GRID = (-0.20, 0.05, 0.01)
U_GRID = (-0.14, 0.06, 0.005)
TAIL_GRID = (-0.10, 0.10, 0.01)
CAP_X = (-0.20, -0.08, -0.015, 0.0, 0.02, 0.05)
CAP_HZ = 200e6
PAIR_OFF = -0.8
PORTS = ("in_p", "in_n", "out_p", "out_n", "tail")
MIRROR = (1, 0, 3, 2, 4)    # the port on the other side of the stage


def driven_ports(offset):
    """Ports driven at one base-emitter offset. Away from balance the n side is the mirror
    of the p side, so only the p ports and the tail are driven."""
    return PORTS if offset == 0.0 else ("in_p", "out_p", "tail")

CORE_PORTS = ("vdda", "vss", "idac", "icas", "en_hv", "kick_hv", "a_p", "a_n", "b_p", "b_n",
              "c_p", "c_n")


def grid(limits):
    start, stop, step = limits
    return np.round(np.arange(start, stop + step / 2, step), 6)


def spice_list(values):
    return " ".join(f"{value:.6g}" for value in values)


def frame(title, header, netlist, body, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", body,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      control, ".endc", ".end", ""])


# CORE DEVICES ON ONE PHASE

def instance_nodes(fields):
    """Nodes of an instance line: the fields before its model or subcircuit name."""
    names = [index for index, field in enumerate(fields) if "=" not in field]
    return fields[1:names[-1]]


def phase_a_devices(core_schematic, slice_index):
    """The devices of bp_core that hang on phase a, other than its stage, as lines for one
    slice: the stage capacitors, the hold switch and the kick sink with its dummy. The
    hold switch is off and the kick sink idle, as while the ring runs."""
    lines, inside = [], False
    for line in core_schematic.splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "bp_core":
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x"):
            lines.append(fields)
    if not lines:
        raise ValueError("no bp_core devices in the core schematic")
    chosen = [fields for fields in lines if {"a_p", "a_n"} & set(instance_nodes(fields))
              and "bp_stage" not in fields]
    inner = {node for fields in chosen for node in instance_nodes(fields)} - set(CORE_PORTS)
    chosen += [fields for fields in lines if fields not in chosen
               and inner & set(instance_nodes(fields))
               and not {"b_p", "b_n", "c_p", "c_n"} & set(instance_nodes(fields))]
    rename = {"a_p": f"out_p{slice_index}", "a_n": f"out_n{slice_index}", "vdda": "vdda",
              "vss": "vss", "en_hv": "vdda", "kick_hv": "vss", "kbias": f"kbias{slice_index}"}
    result = []
    for fields in chosen:
        nodes = instance_nodes(fields)
        mapped = [rename.get(node, f"{node}{slice_index}") for node in nodes]
        result.append(" ".join([f"{fields[0]}_s{slice_index}"] + mapped
                               + fields[1 + len(nodes):]))
    return "\n".join(result)


# DAC

DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)


def dac_deck(header, netlist):
    body = """
.param code = 0

* SUPPLIES
vvdda vdda vss {vdd}
vvddd vddd vss {vddd}
vvss vss 0 0

* DAC INTO THE BIAS BLOCK AND THE CORE'S REFERENCES
xdut vdda vddd vss iref en kick code7 code6 code5 code4 code3 code2 code1 code0 idac ifix en_hv kick_hv bp_dac
* bench reference as in the whole-circuit benches, 20 uA with 5 Mohm across it
isink iref_src vss 20u
rsink iref_src vss 5meg
viref iref iref_src 0
vidac idac nidac 0
vifix ifix nifix 0
xbias vdda vss nifix icas bbias tbias bp_bias
xref vdda vss nidac icas nbias pbias kbias bp_ref
xbuffer_reference bbias bbias vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.2p ad=2.3p ps=14u pd=13u    ; bp_buffer's reference diode
xtails_reference tbias tbias vss vss sg13_hv_nmos w=36u l=3u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u    ; bp_buffer's copy-tail reference

* LOGIC LEVELS
ven en vss {vddd}
vkick kick vss 0
vc7 code7 vss {vddd*(floor(code/128) - 2*floor(code/256))}
vc6 code6 vss {vddd*(floor(code/64) - 2*floor(code/128))}
vc5 code5 vss {vddd*(floor(code/32) - 2*floor(code/64))}
vc4 code4 vss {vddd*(floor(code/16) - 2*floor(code/32))}
vc3 code3 vss {vddd*(floor(code/8) - 2*floor(code/16))}
vc2 code2 vss {vddd*(floor(code/4) - 2*floor(code/8))}
vc1 code1 vss {vddd*(floor(code/2) - 2*floor(code/4))}
vc0 code0 vss {vddd*(code - 2*floor(code/2))}

.options method=gear reltol=1e-4 sparse
"""
    control = f"""
* One operating point per code. The code is read back from the pins, because alterparam
* keeps the old value silently when it fails.
foreach code {" ".join(str(code) for code in DAC_CODES)}
  alterparam code = $code
  reset
  op
  let applied = 0
  foreach bit 7 6 5 4 3 2 1 0
    let applied = applied + 2^$bit * (v(code$bit) gt v(vddd)/2)
  end
  let current = i(vidac)
  let fixed = i(vifix)
  echo "dac_point $code $&applied"
  print current fixed
end
"""
    return frame("braidphase model DAC bit currents", header, netlist, body, control)


# STAGE

REST_SLICE = """
* SLICE {k}: I_L = {current:.6g} A
idac{k} vdda idac{k} {current:.9g}
ifix{k} vdda ifix{k} {fixed:.9g}
xbias{k} vdda vss ifix{k} icas{k} bbias{k} tbias{k} bp_bias
xref{k} vdda vss idac{k} icas{k} nbias{k} pbias{k} kbias{k} bp_ref
xbuffer_reference{k} bbias{k} bbias{k} vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.2p ad=2.3p ps=14u pd=13u
xtails_reference{k} tbias{k} tbias{k} vss vss sg13_hv_nmos w=36u l=3u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u
xrest{k} vdda vss nbias{k} icas{k} pbias{k} rcm{k} rcm{k} rest_p{k} rest_n{k} bp_stage
brcm{k} rcm{k} 0 v=0.5*(v(rest_p{k}) + v(rest_n{k}))
"""

STAGE_SLICE = """
* SLICE {k}: I_L = {current:.6g} A, rest point {rest:.6f} V, tail {tail:.6f} V
idac{k} vdda idac{k} {current:.9g}
ifix{k} vdda ifix{k} {fixed:.9g}
xbias{k} vdda vss ifix{k} icas{k} bbias{k} tbias{k} bp_bias
xref{k} vdda vss idac{k} icas{k} nbias{k} pbias{k} kbias{k} bp_ref

* stage under test, every port held by a source that also carries the AC drive
vrcm{k} rcm{k} 0 {rest:.9g}
xdut{k} vdda vss nbias{k} icas{k} pbias{k} in_p{k} in_n{k} out_p{k} out_n{k} bp_stage
bin_p{k} in_p_src{k} 0 v=v(rcm{k}) + v(tail_offset) + v(base_offset)
vin_p{k} in_p_src{k} in_p{k} dc 0 ac 0
bin_n{k} in_n_src{k} 0 v=v(rcm{k}) + v(tail_offset) + v(base_offset)
vin_n{k} in_n_src{k} in_n{k} dc 0 ac 0
bout_p{k} out_p_src{k} 0 v=v(rcm{k}) - v(output_drop)
vout_p{k} out_p_src{k} out_p{k} dc 0 ac 0
bout_n{k} out_n_src{k} 0 v=v(rcm{k}) - v(output_drop)
vout_n{k} out_n_src{k} out_n{k} dc 0 ac 0
btail{k} tail_src{k} 0 v={tail:.9g} + v(tail_offset)
vtail{k} tail_src{k} xdut{k}.tail dc 0 ac 0

* loads of phase a in bp_top: the core's devices, the followers and the clock tap
{phase_devices}
xbuffer{k} vdda vss bbias{k} tbias{k} out_p{k} out_n{k} rcm{k} rcm{k} rcm{k} rcm{k} oa_p{k} oa_n{k} ob_p{k} ob_n{k} oc_p{k} oc_n{k} bp_buffer
xclock{k} vddd vss oa_p{k} clk_raw{k} bp_clkgen

* The three stages of the ring load the bias lines in balance, so the lines carry no signal
* there. Here one stage would move them, and these capacitors hold them still instead.
cquiet_pbias{k} pbias{k} vdda 1u
cquiet_nbias{k} nbias{k} vss 1u
cquiet_icas{k} icas{k} vss 1u
"""


def rest_deck(header, netlist, currents, fixed):
    """Rest point of a stage at each bias current: its inputs follow its own output common
    mode, as in the ring where every pair is driven by an identical stage. The stage tables
    are taken about this point, with every port held, so that no deck holds a loop that its
    operating point must find."""
    slices = [REST_SLICE.format(k=k, current=current, fixed=fixed)
              for k, current in enumerate(currents)]
    body = "\n".join(["", "* SUPPLIES", "vvdda vdda 0 {vdd}", "vvss vss 0 0"] + slices
                     + [".options method=gear reltol=1e-4 sparse"])
    lines = ["op"]
    for k in range(len(currents)):
        lines += [f"let rest = v(rcm{k})", f"let tail = v(xrest{k}.tail)",
                  f"echo \"rest_point {k} $&rest $&tail\""]
    return frame("braidphase model stage rest points", header, netlist, body, "\n".join(lines))


def stage_sources(count):
    return [f"v{port}{k}" for k in range(count) for port in PORTS]


def stage_deck(header, netlist, core_schematic, currents, fixed, rests, prefix="stage"):
    """DC tables and capacitance tables of one stage at each bias current, about the rest
    points (output common mode and tail) that rest_deck found.

    Each port source runs from its driving node into the port, so i() is the current into
    the stage and an AC magnitude of 1 sets the port to -1 V."""
    slices = [STAGE_SLICE.format(k=k, current=current, fixed=fixed, rest=rest, tail=tail,
                                 phase_devices=phase_a_devices(core_schematic, k))
              for k, (current, (rest, tail)) in enumerate(zip(currents, rests))]
    body = "\n".join(["", "* SUPPLIES", "vvdda vdda 0 {vdd}", "vvddd vddd 0 {vddd}", "vvss vss 0 0",
                      "", "* OFFSETS FROM BALANCE", "vbase base_offset 0 0",
                      "voutput output_drop 0 0", "vtailoffset tail_offset 0 0"] + slices
                     + [".options method=gear reltol=1e-4 sparse"])
    sources = stage_sources(len(currents))
    currents_list = " ".join(f"i({source})" for source in sources)
    lines = [
        "* PAIR, LOADS AND BASES",
        "* The output is the inner sweep, which takes half the iterations of the other order.",
        f"dc voutput {U_GRID[0]} {U_GRID[1]} {U_GRID[2]} vbase {X_GRID[0]} {X_GRID[1]} {X_GRID[2]}",
        f"wrdata {prefix}_dc.txt {currents_list}",
        "",
        "* LOADS AND TAIL SINK, PAIR OFF",
        f"alter vbase dc={PAIR_OFF}",
        f"dc voutput {U_GRID[0]} {U_GRID[1]} {U_GRID[2]}",
        f"wrdata {prefix}_load.txt {currents_list}",
        "alter voutput dc=0",
        f"dc vtailoffset {TAIL_GRID[0]} {TAIL_GRID[1]} {TAIL_GRID[2]}",
        f"wrdata {prefix}_tail.txt {currents_list}",
        "",
        "* CAPACITANCE",
        "* One port of every slice is driven at a time; the slices share no signal node.",
    ]
    driven = None
    for index, offset in enumerate(CAP_X):
        lines.append(f"alter vbase dc={offset}")
        for port in driven_ports(offset):
            for k in range(len(currents)):
                if driven is not None:
                    lines.append(f"alter v{driven}{k} acmag=0")
                lines.append(f"alter v{port}{k} acmag=1")
            driven = port
            lines.append(f"ac lin 1 {CAP_HZ:.6g} {CAP_HZ:.6g}")
            lines.append(f"wrdata {prefix}_ac_{index}_{port}.txt {currents_list}")
    return frame("braidphase model stage tables", header, netlist, body, "\n".join(lines))


# NOISE

NOISE_STAGE = """
xstage{k} vdda vss nbias icas pbias in_p{k} in_n{k} out_p{k} out_n{k} bp_stage
vin_p{k} in_p{k} 0 {rest:.9g}
vin_n{k} in_n{k} 0 {rest:.9g}
vout_p{k} out_p{k} 0 {rest:.9g}
vout_n{k} out_n{k} 0 {rest:.9g}
vtail{k} xstage{k}.tail 0 {tail:.9g}
"""

# ring node of each held port: stage k drives outputs 2k and 2k + 1 and owns tail 6 + k
HELD_PORTS = tuple((f"vout_p{k}", 2 * k) for k in range(3)) \
    + tuple((f"vout_n{k}", 2 * k + 1) for k in range(3)) \
    + tuple((f"vtail{k}", 6 + k) for k in range(3))


def code_levels(code):
    return "\n".join(f"vc{bit} code{bit} vss {'{vddd}' if (code >> bit) & 1 else 0}"
                      for bit in range(7, -1, -1))


def noise_deck(header, netlist, code, rest, tail, weights, frequencies):
    """Noise of the three stages and their bias at the rest point of the calibrated code.

    The bias chain is the DAC at that code with the benches' reference, bp_bias and bp_ref,
    loaded by three stages. Every stage port is held by a quiet source, so the current in
    each holding source is the noise that the ring's node receives from the devices on it.
    Two probes read stage A's output and tail, and a third sums every held current with the
    weights given per ring node, so that the bias chain's share arrives as one coherent
    frequency modulation. ngspice lists each device's share of every run."""
    if len(weights) != 9:
        raise ValueError("one weight per ring node")
    stages = "".join(NOISE_STAGE.format(k=k, rest=rest, tail=tail) for k in range(3))
    total = " + ".join(f"({weights[node]:.9g})*i({probe})" for probe, node in HELD_PORTS)
    body = f"""
* SUPPLIES
vvdda vdda vss {{vdd}}
vvddd vddd vss {{vddd}}
vvss vss 0 0

* REFERENCE, DAC AND BIAS
isink iref_src vss 20u
rsink iref_src vss 5meg
viref iref iref_src 0
xdac vdda vddd vss iref en kick code7 code6 code5 code4 code3 code2 code1 code0 idac ifix en_hv kick_hv bp_dac
xbias vdda vss ifix icas bbias tbias bp_bias
xref vdda vss idac icas nbias pbias kbias bp_ref
xbuffer_reference bbias bbias vss vss sg13_hv_nmos w=12u l=1u ng=2 as=2.2p ad=2.3p ps=14u pd=13u
xtails_reference tbias tbias vss vss sg13_hv_nmos w=36u l=3u ng=2 as=12.24p ad=6.84p ps=73.36u pd=36.76u
ven en vss {{vddd}}
vkick kick vss 0
{code_levels(code)}

* STAGES WITH EVERY PORT HELD
{stages}
* PROBES
* Behavioural sources are noiseless, so each probe adds nothing of its own.
bprobe_out probe_out 0 v=i(vout_p0)
bprobe_tail probe_tail 0 v=i(vtail0)
bprobe_ring probe_ring 0 v={total}
vdrive drive 0 dc 0 ac 1

* KLU breaks .noise, so this deck selects the Sparse solver over the project's options.
.options method=gear reltol=1e-4 sparse
"""
    lines = ["op", "let held = i(vout_p0)", "let held_tail = i(vtail0)",
             "echo \"noise_held $&held $&held_tail\""]
    for probe in ("probe_out", "probe_tail", "probe_ring"):
        for frequency in frequencies:
            # The spectral plot is the current one after each run; the bench checks that the
            # printed frequency is the one asked for.
            lines += [f"noise v({probe}) vdrive lin 1 {frequency:.6g} {frequency:.6g} 1",
                      f"echo \"noise_run {probe} {frequency:.6g}\"", "print all",
                      "echo \"noise_end\""]
    return frame("braidphase model ring noise", header, netlist, body, "\n".join(lines))


# WHOLE CIRCUIT

# Code 0 from power-up as in the range bench, then each code 100 ns after its step, which is
# beyond the settle bench's worst 76 ns; every window is checked for settling.
ENABLE = 100e-9
SCHEDULE = ((0, 0.0, 400e-9, 520e-9), (64, 520e-9, 620e-9, 690e-9),
            (128, 690e-9, 790e-9, 840e-9), (192, 840e-9, 940e-9, 980e-9),
            (255, 980e-9, 1080e-9, 1110e-9))    # code, step, window start and stop
EDGE = 50e-12


def bit_source(bit):
    points = [(0.0, 0)]
    for code, step, _, _ in SCHEDULE[1:]:
        level = (code >> bit) & 1
        previous = points[-1][1]
        if level != previous:
            points += [(step, previous), (step + EDGE, level)]
    text = " ".join(f"{time:.6g} {'{vddd}' if level else '0'}" for time, level in points)
    return f"vcode{bit} code{bit}_src 0 pwl({text})\nrc{bit} code{bit}_src code{bit} 500"


def top_deck(header, netlist, top_schematic):
    stop = SCHEDULE[-1][3]
    body = "\n".join([
        f".include {top_schematic}",
        "",
        "* SUPPLIES",
        "* The run starts from zero with the supplies ramping, as the range bench does.",
        "vvdda vdda 0 pwl(0 0 20n {vdd})",
        "vvddd vddd 0 pwl(0 0 20n {vddd})",
        "vvss vss 0 0",
        "",
        "* REFERENCE CURRENT",
        "isink iref_src 0 pwl(0 0 20n 0 30n 20u)",
        "rsink iref_src 0 5meg",
        "viref iref iref_src 0",
        "",
        "* ENABLE AND KICK",
        f"ven en_src 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + EDGE:.6g} {{vddd}})",
        f"vkick kick_src 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + EDGE:.6g} {{vddd}} "
        f"{ENABLE + 40e-9:.6g} {{vddd}} {ENABLE + 40e-9 + EDGE:.6g} 0)",
        "ren en_src en 500",
        "rkick kick_src kick 500",
        "",
        "* CODE STEPS",
        "\n".join(bit_source(bit) for bit in range(7, -1, -1)),
        "",
        "* SOURCE UNDER TEST",
        "xtop vdda vddd vss iref code7 code6 code5 code4 code3 code2 code1 code0 en kick osc_clk "
        "oa_p oa_n ob_p ob_n oc_p oc_n bp_top",
        "xw_osc osc_clk vss cparasitic c=20f",
    ])
    control = f"""save v(oa_p) v(oa_n)
tran 50p {stop:.6g} 0 50p uic
let oa = v(oa_p) - v(oa_n)
wrdata top.txt oa
rusage"""
    return frame("braidphase model five codes on the whole circuit", header, netlist, body,
                 control)
