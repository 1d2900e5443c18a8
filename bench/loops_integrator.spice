* loops_integrator.spice    phase margin of the integrator's local loops

* ==============================================================================
* Supply, reference and bias
* ==============================================================================
vdd       vdd       0 {vdd}
iref      0         iref     56n
cref      iref      0        100f
ibn_int   0         ibn_int  250n
cbn_int   ibn_int   0        20f
vdump_src vdump_src 0        0.5
rdump     vdump_src vdump    5k
iout      0         iout     0
ciout     iout      0        20f

* Both references are steered onto vint, which a source holds at each level.
* At loop frequencies the 4 pF is close to a short anyway.
vint      vint      0        0.5
vpos      ref_pos   0        {vdd}
vneg      ref_neg   0        {vdd}
ven       int_en    0        0

xdut vdd 0 iout iref vint vdump int_en ref_pos ref_neg ibn_int integrator

* ==============================================================================
* Injection points
* ==============================================================================
* Every loop is measured by two AC current injections, one at each of two
* nodes on the loop (g, the driving node, and b, the returned node). With the
* four transimpedances Zgg, Zbg, Zgb and Zbb the return ratio of the
* amplifier that drives g from b is T = -Zgb Zbg / (Zgg Zbb), and it needs no
* break in the loop. The buffer's feedback from g to b is the resistor alone,
* which is reciprocal, so its part of Zgb is taken out:
* T = (Zbg - Zgb) Zbg / (Zgg Zbb - Zbg^2).
ineg_g 0 xdut.g_neg   dc 0 ac 0
ineg_b 0 xdut.n_neg   dc 0 ac 0
ipos_g 0 xdut.g_pos   dc 0 ac 0
ipos_b 0 xdut.p_pos   dc 0 ac 0
ibuf_g 0 xdut.n_gate  dc 0 ac 0
ibuf_b 0 xdut.n_sense dc 0 ac 0
ifol_g 0 xdut.p_gate  dc 0 ac 0
ifol_b 0 xdut.q_p     dc 0 ac 0

.save v(xdut.g_neg) v(xdut.n_neg) v(xdut.g_pos) v(xdut.p_pos)
.save v(xdut.n_gate) v(xdut.n_sense) v(xdut.p_gate) v(xdut.q_p)

.control
set num_threads=1

* ==============================================================================
* Four loops at three levels of vint
* ==============================================================================
* 0 and 1 are the I_REF- and I_REF+ regulators, 2 the buffer onto the NMOS
* output gates and 3 the follower that closes the PMOS input diode.
foreach level 0.32 0.5 0.68
  alter vint dc = $level
  foreach loop 0 1 2 3
    if $loop = 0
      set name = i_ref_neg
      set source = ineg
      set node_g = xdut.g_neg
      set node_b = xdut.n_neg
    end
    if $loop = 1
      set name = i_ref_pos
      set source = ipos
      set node_g = xdut.g_pos
      set node_b = xdut.p_pos
    end
    if $loop = 2
      set name = gate_buffer
      set source = ibuf
      set node_g = xdut.n_gate
      set node_b = xdut.n_sense
    end
    if $loop = 3
      set name = input_follower
      set source = ifol
      set node_g = xdut.p_gate
      set node_b = xdut.q_p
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
.endc

.end
