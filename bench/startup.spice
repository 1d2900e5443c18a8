* startup.spice    bias start-up from a supply ramp

* ==============================================================================
* Supply
* ==============================================================================
* The ramp shape sits in vramp so that the transients can swap it with alter,
* and vdd follows it scaled to the corner supply.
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

* Forced start for the working point. At zero supply, where each transient
* begins, the only solution is zero, so the guess cannot start a dead core.
.nodeset v(xbias.pg)={vdd - 0.36} v(xbias.nd)=0.19

.save v(vdd) v(vth) v(vdump) i(vsup) i(vm_ibp_conv) i(vm_ibn_conv) i(vm_ibn_int) i(vm_ibn_cmp)

.control
set num_threads=1

* ==============================================================================
* Working point
* ==============================================================================
* The operating point at full supply, solved from a forced start, is the
* working point that a started core must reach. Each value must also lie in
* its window, which spans the unit current's corner spread of -20 to +35 %
* and four sigma of mismatch (ibp_conv has the widest, 6 % at fast), so a
* dead or wrong bias cannot pass.
alter @vramp[pwl] = [ 0 1 1 1 ]
op
let point = vector(6)
let point[0] = i(vm_ibp_conv)
let point[1] = i(vm_ibn_conv)
let point[2] = i(vm_ibn_int)
let point[3] = i(vm_ibn_cmp)
let point[4] = v(vth)
let point[5] = v(vdump)
let point0 = point[0]
let point1 = point[1]
let point2 = point[2]
let point3 = point[3]
let point4 = point[4]
let point5 = point[5]
set point0 = $&point0
set point1 = $&point1
set point2 = $&point2
set point3 = $&point3
set point4 = $&point4
set point5 = $&point5

* windows           ibp_conv  ibn_conv  ibn_int  ibn_cmp  vth    vdump
compose low  values 0.60e-6   0.65e-6   160e-9   320e-9   0.42   0.42
compose high values 1.85e-6   1.60e-6   400e-9   800e-9   0.58   0.58
let outside = vecmax((point lt low) + (point gt high))
let tracking = abs(point[5] - point[4])
set outside = "$&outside"
set tracking = "$&tracking"
let wp_ibp_conv_na = 1e9 * point[0]
let wp_ibn_conv_na = 1e9 * point[1]
let wp_ibn_int_na  = 1e9 * point[2]
let wp_ibn_cmp_na  = 1e9 * point[3]
let wp_vth_mv      = 1e3 * point[4]
let wp_vdump_mv    = 1e3 * point[5]
echo "wp_ibp_conv_na = $&wp_ibp_conv_na"
echo "wp_ibn_conv_na = $&wp_ibn_conv_na"
echo "wp_ibn_int_na = $&wp_ibn_int_na"
echo "wp_ibn_cmp_na = $&wp_ibn_cmp_na"
echo "wp_vth_mv = $&wp_vth_mv"
echo "wp_vdump_mv = $&wp_vdump_mv"

* ==============================================================================
* 10 us ramp, then 1 ms ramp
* ==============================================================================
* settle_us is the last time any output sits outside 2 % of its working point
* or of its own final value, counted from the supply reaching 98 %. An output
* that ends outside 2 % of its working point never settles, and then the
* settle time is the whole run. A working point outside its window, or vdump
* more than 20 mV from vth, reads 10 ms.
foreach ramp 0 1
  if $ramp = 0
    alter @vramp[pwl] = [ 0 0 10u 1 ]
    tran 20n 200u 0 100n
  else
    alter @vramp[pwl] = [ 0 0 1m 1 ]
    tran 100n 1.2m 0 1u
  end
  let last  = length(time) - 1
  let t98   = vecmax(time * (v(vdd) lt 0.98 * v(vdd)[last]))
  let wp = vector(6)
  let wp[0] = $point0
  let wp[1] = $point1
  let wp[2] = $point2
  let wp[3] = $point3
  let wp[4] = $point4
  let wp[5] = $point5
  let late  = vector(12)
  let late[0] = vecmax(time * (abs(i(vm_ibp_conv) - i(vm_ibp_conv)[last]) gt 0.02 * abs(i(vm_ibp_conv)[last])))
  let late[1] = vecmax(time * (abs(i(vm_ibn_conv) - i(vm_ibn_conv)[last]) gt 0.02 * abs(i(vm_ibn_conv)[last])))
  let late[2] = vecmax(time * (abs(i(vm_ibn_int) - i(vm_ibn_int)[last]) gt 0.02 * abs(i(vm_ibn_int)[last])))
  let late[3] = vecmax(time * (abs(i(vm_ibn_cmp) - i(vm_ibn_cmp)[last]) gt 0.02 * abs(i(vm_ibn_cmp)[last])))
  let late[4] = vecmax(time * (abs(v(vth) - v(vth)[last]) gt 0.02 * abs(v(vth)[last])))
  let late[5] = vecmax(time * (abs(v(vdump) - v(vdump)[last]) gt 0.02 * abs(v(vdump)[last])))
  let late[6] = vecmax(time * (abs(i(vm_ibp_conv) - wp[0]) gt 0.02 * abs(wp[0])))
  let late[7] = vecmax(time * (abs(i(vm_ibn_conv) - wp[1]) gt 0.02 * abs(wp[1])))
  let late[8] = vecmax(time * (abs(i(vm_ibn_int) - wp[2]) gt 0.02 * abs(wp[2])))
  let late[9] = vecmax(time * (abs(i(vm_ibn_cmp) - wp[3]) gt 0.02 * abs(wp[3])))
  let late[10] = vecmax(time * (abs(v(vth) - wp[4]) gt 0.02 * abs(wp[4])))
  let late[11] = vecmax(time * (abs(v(vdump) - wp[5]) gt 0.02 * abs(wp[5])))
  let settle = 1e6 * (vecmax(late) - t98)
  if settle < 0
    let settle = 0
  end
  if $outside > 0
    let settle = 1e4
  end
  if $tracking > 0.02
    let settle = 1e4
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
  if $ramp = 0
    echo "ibp_conv_na = $&ibp_conv_na"
    echo "ibn_conv_na = $&ibn_conv_na"
    echo "ibn_int_na = $&ibn_int_na"
    echo "ibn_cmp_na = $&ibn_cmp_na"
    echo "vth_mv = $&vth_mv"
    echo "vdump_mv = $&vdump_mv"
    echo "bias_own_ua = $&bias_own_ua"
  end
end
.endc

.end
