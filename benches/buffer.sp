braidphase npn13G2 collector-emitter voltage and copy tails in bp_buffer at the core's rest level

* LOAD DIODE CURRENT
* 0.6 I_L flows in each of the core's load diodes at rest, so the inputs sit one VBE below vdda.
* The bench takes the lowest and the highest code.
.param iload = 38u

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvss vss 0 0

* CORE OUTPUTS AT REST
* Each input is held by a copy of the stage's load diode carrying the load current.
xd_a_p vdda vdda a_p vss npn13G2 Nx=2 selft=0
xd_a_n vdda vdda a_n vss npn13G2 Nx=2 selft=0
xd_b_p vdda vdda b_p vss npn13G2 Nx=2 selft=0
xd_b_n vdda vdda b_n vss npn13G2 Nx=2 selft=0
xd_c_p vdda vdda c_p vss npn13G2 Nx=2 selft=0
xd_c_n vdda vdda c_n vss npn13G2 Nx=2 selft=0
iload_a_p a_p vss {iload}
iload_a_n a_n vss {iload}
iload_b_p b_p vss {iload}
iload_b_n b_n vss {iload}
iload_c_p c_p vss {iload}
iload_c_n c_n vss {iload}

* BIAS CHAIN
* The buffer's currents come from bp_bias, fed by bp_dac at code 0 from the reference current of
* the whole-circuit benches, and the cascode current ends in the core's reference as in bp_top.
isink iref_src vss 20u
rsink iref_src vss 5meg    ; bench source output resistance
viref iref iref_src 0
xdac vdda vddd vss iref vss vss vss vss vss vss vss vss vss vss idac ifix en_hv kick_hv bp_dac
xbias vdda vss ifix icas bbias tbias bp_bias
xref vdda vss idac icas nbias pbias kbias bp_ref
xw_idac idac vss cparasitic c=20f
xw_ifix ifix vss cparasitic c=20f
xw_icas icas vss cparasitic c=20f
xw_bbias bbias vss cparasitic c=20f
xw_tbias tbias vss cparasitic c=20f

* BUFFER AND ITS LOADS
* The clock generator on oa_p and the mixer routes are those of bp_top and the whole-circuit benches.
xdut vdda vss bbias tbias a_p a_n b_p b_n c_p c_n oa_p oa_n ob_p ob_n oc_p oc_n bp_buffer
xclock vddd vss oa_p clk_raw bp_clkgen
xw_clk_raw clk_raw vss cparasitic c=3f
xw_oa_p oa_p vss cparasitic c=20f
xw_oa_n oa_n vss cparasitic c=20f
xw_ob_p ob_p vss cparasitic c=20f
xw_ob_n ob_n vss cparasitic c=20f
xw_oc_p oc_p vss cparasitic c=20f
xw_oc_n oc_n vss cparasitic c=20f

.options method=gear reltol=1e-4 sparse

.control
set num_threads=1

* DEVICE LIST
* Collector and emitter nets of every npn13G2 in bp_buffer, in the same order as the names.
set devices = ( xdut.xqcol )
set collectors = ( vdda )
set emitters = ( xdut.fcol )
foreach phase a b c
  foreach side p n
    set devices = ( $devices xdut.xqf{$phase}_{$side} xdut.xqd{$phase}_{$side}1 xdut.xqd{$phase}_{$side}2 )
    set collectors = ( $collectors xdut.fcol vdda xdut.md{$phase}_{$side} )
    set emitters = ( $emitters o{$phase}_{$side} xdut.md{$phase}_{$side} xdut.mc{$phase}_{$side} )
  end
  set devices = ( $devices xdut.xqm{$phase}_p xdut.xqm{$phase}_n )
  set collectors = ( $collectors xdut.mc{$phase}_n xdut.mc{$phase}_p )
  set emitters = ( $emitters xdut.t{$phase} xdut.t{$phase} )
end
let device_count = $#devices
echo "npn_count = $&device_count"

let vce_max = -1
let tail_error = -1
let worst_load = 0
set worst_device = none

* OPERATING POINTS AT CODES 0 AND 255
foreach load 38u 191u
  alterparam iload = $load
  reset
  op

  * Each device reads the larger of its terminal voltage on the listed nets and the junction
  * voltage the model reports, so that a device wired away from its listed nets is still seen.
  let k = 1
  dowhile k <= device_count
    set device = $devices[$&k]
    set collector = $collectors[$&k]
    set emitter = $emitters[$&k]
    unlet vce
    let terminal = v($collector) - v($emitter)
    let junction = @q.{$device}.qnpn13g2[vbe] - @q.{$device}.qnpn13g2[vbc]
    let vce = terminal
    if junction > terminal
      let vce = junction
    end
    if vce > vce_max
      let vce_max = vce
      let worst_load = $load
      set worst_device = $device
    end
    let k = k + 1
  end

  * MIXER-INPUT COPY TAILS
  * Each tail against twelve times the current in its reference diode.
  let reference = @n.xdut.xmtref.nsg13_hv_nmos[ids]
  foreach phase a b c
    let error = 100*(@n.xdut.xmt{$phase}.nsg13_hv_nmos[ids]/(12*reference) - 1)
    let tail_ua = 1e6*@n.xdut.xmt{$phase}.nsg13_hv_nmos[ids]
    let node_v = v(xdut.t{$phase})
    echo "copy tail $phase at $load: $&tail_ua uA against 12 x $&reference A, tail node $&node_v V"
    if abs(error) > tail_error
      let tail_error = abs(error)
    end
  end
end
rusage time

let worst_ua = worst_load*1e6
echo "vce_max_v = $&vce_max"
echo "copy_tail_error_pct = $&tail_error"
echo "worst npn13G2: $worst_device with $&worst_ua uA in each load diode"
.endc
.end
