conveyor local loops bench
* ------------------------------------------------------------------------------
* loops.spice    phase margin of the regulating amplifier loops
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Conveyor
* ==============================================================================

.param iin = 1n

Vdd      vdd    0      {vdd}
Ibp      ibp    0      1u
Ibn      vdd    ibn    1u

Vcmd     vcmd_s 0      0.5
Rcmd     vcmd_s vcmd   1k
Vce      vce_s  0      0.5
Rce      vce_s  vce    1k

Rs       we     e      5k
Cdl      e      vce    1n
Rct      e      vce    100meg
Iin      vce    e      {iin}

Vout     iout   0      0.5

Vdemi    dem_in 0      0
Xdembuf  dem    dem_in vdd 0 sg13g2_buf_2

Xdut     vdd 0 we vcmd iout dem ibp ibn conveyor

* Each loop is cut into an amplifier (input node to output node) and a return
* path (output node back to input node). A test current into the input node
* gives the amplifier gain as output over input, one into the output node
* gives the return path as input over output, and the loop gain is minus
* their product. This is exact for one-way blocks; the small gate-capacitance
* path back through the cascode enters both ratios. The injections carry no
* DC current.
Inn_in   0 xdut.dn2 DC 0 AC 0
Inn_out  0 xdut.cn2 DC 0 AC 0
Inp_in   0 xdut.dp2 DC 0 AC 0
Inp_out  0 xdut.a3o DC 0 AC 0

* ==============================================================================
* Conveyor loops
* ==============================================================================

.control
set num_threads=1
save xdut.dn2 xdut.cn2 xdut.dp2 xdut.a3o

* loops: NMOS output regulation (dn2 to cn2), PMOS output regulation (dp2 to a3o)
set loop_in  = ( inn_in  inp_in  )
set loop_out = ( inn_out inp_out )
set node_in  = ( xdut.dn2 xdut.dp2 )
set node_out = ( xdut.cn2 xdut.a3o )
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
