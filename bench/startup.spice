* startup.spice    bias start-up from a supply ramp

* ==============================================================================
* Supply
* ==============================================================================
* The ramp shape sits in vramp so that the second transient can swap it with
* alter, and vdd follows it scaled to the corner supply.
vramp ramp 0 pwl(0 0 10u 1)
bvdd  vdd_src 0 v = {vdd} * v(ramp)
vsup  vdd_src vdd 0

* ==============================================================================
* Bias generator and its loads
* ==============================================================================
xbias vdd 0 ibp_conv ibn_conv ibn_int ibn_cmp vth vdump bias

* ibp_conv ends in a PMOS diode to VDD, as in the conveyor
vm_ibp_conv  vdd ibp_src 0
xd_ibp_conv  ibp_conv ibp_conv ibp_src vdd sg13_lv_pmos w=2u l=1u

* sourced outputs end in NMOS diodes to VSS
vm_ibn_conv  ibn_conv_d 0 0
xd_ibn_conv  ibn_conv ibn_conv ibn_conv_d 0 sg13_lv_nmos w=2u l=1u
vm_ibn_int   ibn_int_d 0 0
xd_ibn_int   ibn_int ibn_int ibn_int_d 0 sg13_lv_nmos w=1u l=1u
vm_ibn_cmp   ibn_cmp_d 0 0
xd_ibn_cmp   ibn_cmp ibn_cmp ibn_cmp_d 0 sg13_lv_nmos w=1u l=1u

* comparator input and integrator steering switch on the references
cload_vth    vth   0 5f
cload_vdump  vdump 0 50f

.save v(vdd) v(vth) v(vdump) i(vsup) i(vm_ibp_conv) i(vm_ibn_conv) i(vm_ibn_int) i(vm_ibn_cmp)

.control
set num_threads=1

* ==============================================================================
* 10 us ramp, then 1 ms ramp
* ==============================================================================
* settle_us is the last time any output sits outside 2 % of its final value,
* counted from the supply reaching 98 %. The final value is the last sample.
let settle_all = vector(2)
let ramp = 0
while ramp < 2
  if ramp = 0
    tran 20n 200u 0 100n
  else
    alter @vramp[pwl] = [ 0 0 1m 1 ]
    tran 100n 1.2m 0 1u
  end
  let last  = length(time) - 1
  let t98   = vecmax(time * (v(vdd) lt 0.98 * v(vdd)[last]))
  let late  = vector(6)
  let late[0] = vecmax(time * (abs(i(vm_ibp_conv) - i(vm_ibp_conv)[last]) gt 0.02 * abs(i(vm_ibp_conv)[last])))
  let late[1] = vecmax(time * (abs(i(vm_ibn_conv) - i(vm_ibn_conv)[last]) gt 0.02 * abs(i(vm_ibn_conv)[last])))
  let late[2] = vecmax(time * (abs(i(vm_ibn_int) - i(vm_ibn_int)[last]) gt 0.02 * abs(i(vm_ibn_int)[last])))
  let late[3] = vecmax(time * (abs(i(vm_ibn_cmp) - i(vm_ibn_cmp)[last]) gt 0.02 * abs(i(vm_ibn_cmp)[last])))
  let late[4] = vecmax(time * (abs(v(vth) - v(vth)[last]) gt 0.02 * abs(v(vth)[last])))
  let late[5] = vecmax(time * (abs(v(vdump) - v(vdump)[last]) gt 0.02 * abs(v(vdump)[last])))
  let settle = 1e6 * (vecmax(late) - t98)
  if settle < 0
    let settle = 0
  end
  echo "settle_us = $&settle"

  * settled values
  let ibp_conv_na = 1e9 * i(vm_ibp_conv)[last]
  let ibn_conv_na = 1e9 * i(vm_ibn_conv)[last]
  let ibn_int_na  = 1e9 * i(vm_ibn_int)[last]
  let ibn_cmp_na  = 1e9 * i(vm_ibn_cmp)[last]
  let vth_mv      = 1e3 * v(vth)[last]
  let vdump_mv    = 1e3 * v(vdump)[last]
  let bias_own_ua = 1e6 * i(vsup)[last] - 1e-3 * (ibp_conv_na + ibn_conv_na + ibn_int_na + ibn_cmp_na)
  if ramp = 0
    echo "ibp_conv_na = $&ibp_conv_na"
    echo "ibn_conv_na = $&ibn_conv_na"
    echo "ibn_int_na = $&ibn_int_na"
    echo "ibn_cmp_na = $&ibn_cmp_na"
    echo "vth_mv = $&vth_mv"
    echo "vdump_mv = $&vdump_mv"
    echo "bias_own_ua = $&bias_own_ua"
  end
  let ramp = ramp + 1
end
.endc

.end
