linredox local loops, every feedback amplifier besides the potentiostat

* ==============================================================================
* loops.spice    phase margin of the regulating and buffer loops
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd      vdd    0      {vdd}

* ==============================================================================
* Bias generator, vdump buffer
* ==============================================================================

* The one bias block feeds the integrator and the conveyor below, and the
* comparator's input devices.
.include $ROOT/bench/include/bias_feed.spice

* The buffer follows vth with unity feedback, so its loop gain is H / (1 - H)
* with H = vdump / vth. The AC drive reaches vth through 1 F, which leaves the
* operating point to the bias generator's own reference. The drive is off
* for the later loops.
vac b_drive 0 dc 0 ac 1
cac b_drive vth 1
idump 0 vdump 0

* ==============================================================================
* Integrator, references and buffers
* ==============================================================================

iref 0 i_iref 56n
cref i_iref 0 100f
iout 0 i_iout 0
ciout i_iout 0 20f

* Both references are steered onto vint, which a source holds at each level.
* At loop frequencies the 4 pF is close to a short anyway.
vint i_vint 0 0.5
vpos i_ref_pos 0 {vdd}
vneg i_ref_neg 0 {vdd}
ven i_int_en 0 0

xint vdd 0 i_iout i_iref i_vint vdump i_int_en i_ref_pos i_ref_neg ibn_int integrator

* Every loop is measured by two AC current injections, one at each of two
* nodes on the loop (g, the driving node, and b, the returned node). With the
* four transimpedances Zgg, Zbg, Zgb and Zbb the return ratio of the
* amplifier that drives g from b is T = -Zgb Zbg / (Zgg Zbb), and it needs no
* break in the loop. The buffer's feedback from g to b is the resistor alone,
* which is reciprocal, so its part of Zgb is taken out:
* T = (Zbg - Zgb) Zbg / (Zgg Zbb - Zbg^2).
ineg_g 0 xint.g_neg dc 0 ac 0
ineg_b 0 xint.n_neg dc 0 ac 0
ipos_g 0 xint.g_pos dc 0 ac 0
ipos_b 0 xint.p_pos dc 0 ac 0
ibuf_g 0 xint.n_gate dc 0 ac 0
ibuf_b 0 xint.n_sense dc 0 ac 0
ifol_g 0 xint.p_gate dc 0 ac 0
ifol_b 0 xint.q_p dc 0 ac 0

* ==============================================================================
* Conveyor, mirror regulation
* ==============================================================================

.param iin = 1n


Vcmd c_vcmd_s 0 0.5
Rcmd c_vcmd_s c_vcmd 1k
Vce c_vce_s 0 0.5
Rce c_vce_s c_vce 100

Rs c_we c_e 5k
Cdl c_e c_vce 1n
Rct c_e c_vce 100meg
Iin c_vce c_e {iin}

Vout c_iout 0 0.5

Vdemi c_dem_in 0 0
Xdembuf c_dem c_dem_in vdd 0 sg13g2_buf_2

Xconv vdd 0 c_we c_vcmd c_iout c_dem ibp_conv ibn_conv conveyor

* Each loop is cut into an amplifier (input node to output node) and a return
* path (output node back to input node). A test current into the input node
* gives the amplifier gain as output over input, one into the output node
* gives the return path as input over output, and the loop gain is minus
* their product. This is exact for one-way blocks; the small gate-capacitance
* path back through the cascode enters both ratios. The injections carry no
* DC current.
Inn_in 0 xconv.dn2 DC 0 AC 0
Inn_out 0 xconv.cn2 DC 0 AC 0
Inp_in 0 xconv.dp2 DC 0 AC 0
Inp_out 0 xconv.a3o DC 0 AC 0

.save v(vth) v(vdump)
.save v(xint.g_neg) v(xint.n_neg) v(xint.g_pos) v(xint.p_pos)
.save v(xint.n_gate) v(xint.n_sense) v(xint.p_gate) v(xint.q_p)
.save v(xconv.dn2) v(xconv.cn2) v(xconv.dp2) v(xconv.a3o)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Bias generator, at three dumped currents
* ------------------------------------------------------------------------------
let loads = vector(3)
let loads[0] = -120e-9
let loads[1] = 0
let loads[2] = 120e-9
let index = 0
while index < 3
  let load = loads[index]
  alter idump dc = $&load
  ac dec 50 100 1g
  let gain  = v(vdump) / v(vth)
  let loop  = gain / (1 - gain)
  let mag   = vdb(loop)
  meas ac fc when mag=0 fall=1
  let phase = 180 + 180 / pi * cph(loop)
  meas ac pm find phase at=fc
  let pm_deg = pm
  let fc_khz = fc / 1e3
  echo "pm_deg = $&pm_deg"
  echo "crossover_khz = $&fc_khz"
  let index = index + 1
end
alter idump dc = 0
alter vac ac = 0

* ------------------------------------------------------------------------------
* Integrator, four loops at three levels of vint
* ------------------------------------------------------------------------------
* 0 and 1 are the I_REF- and I_REF+ regulators, 2 the buffer onto the NMOS
* output gates and 3 the follower that closes the PMOS input diode.
foreach level 0.32 0.5 0.68
  alter vint dc = $level
  foreach loop 0 1 2 3
    if $loop = 0
      set name = i_ref_neg
      set source = ineg
      set node_g = xint.g_neg
      set node_b = xint.n_neg
    end
    if $loop = 1
      set name = i_ref_pos
      set source = ipos
      set node_g = xint.g_pos
      set node_b = xint.p_pos
    end
    if $loop = 2
      set name = gate_buffer
      set source = ibuf
      set node_g = xint.n_gate
      set node_b = xint.n_sense
    end
    if $loop = 3
      set name = input_follower
      set source = ifol
      set node_g = xint.p_gate
      set node_b = xint.q_p
    end

    alter {$source}_g ac = 1
    ac dec 20 1 1g
    set plot_g = $curplot
    alter {$source}_g ac = 0
    alter {$source}_b ac = 1
    ac dec 20 1 1g
    alter {$source}_b ac = 0
    let zgg = {$plot_g}.v($node_g)
    let zbg = {$plot_g}.v($node_b)
    let zgb = v($node_g)
    let zbb = v($node_b)
    if $loop = 2
      let gain = (zbg - zgb) * zbg / (zgg * zbb - zbg * zbg)
    else
      let gain = -(zgb * zbg) / (zgg * zbb)
    end
    let gain_db = db(gain)
    let phase = cph(gain) * 180 / pi
    meas ac crossover when gain_db = 0 fall = 1
    meas ac phase_at find phase at = crossover
    let pm = 180 + phase_at
    echo "pm_deg = $&pm"
    let dc_gain = gain_db[0]
    echo "loop $name at vint $level: dc gain $&dc_gain dB, crossover $&crossover Hz"
    destroy $plot_g
  end
end

* ------------------------------------------------------------------------------
* Conveyor, last because it resets the circuit for each input current
* ------------------------------------------------------------------------------
* Counters live in the const plot, which destroy all leaves alone.
destroy all
setplot const
* loops: NMOS output regulation (dn2 to cn2), PMOS output regulation (dp2 to a3o)
set loop_in  = ( inn_in  inp_in  )
set loop_out = ( inn_out inp_out )
set node_in  = ( xconv.dn2 xconv.dp2 )
set node_out = ( xconv.cn2 xconv.a3o )
set run_iin  = ( 1n 50n -50n )

let point = 1
while point <= 3
  alterparam iin = $run_iin[$&point]
  reset
  let which = 1
  while which <= 2
    alter $loop_in[$&which] ac = 1
    alter $loop_out[$&which] ac = 0
    ac dec 40 1 100meg
    let forward = v($node_out[$&which]) / v($node_in[$&which])
    set forward_plot = $curplot
    alter $loop_in[$&which] ac = 0
    alter $loop_out[$&which] ac = 1
    ac dec 40 1 100meg
    let back  = v($node_in[$&which]) / v($node_out[$&which])
    let loop  = -1 * {$forward_plot}.forward * back
    let gain  = db(loop)
    let phase = 180 / pi * cph(loop)
    meas ac f_unity when gain = 0 fall = 1
    meas ac phase_unity find phase at = f_unity
    let pm = 180 + phase_unity
    echo "pm_deg = $&pm"
    alter $loop_out[$&which] ac = 0
    destroy all
    let which = which + 1
  end
  let point = point + 1
end
.endc

.end
