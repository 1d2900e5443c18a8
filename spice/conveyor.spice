* ------------------------------------------------------------------------------
* conveyor.spice    potentiostat conveyor with DEM current mirrors
* ------------------------------------------------------------------------------

.subckt conveyor VDD VSS we vcmd iout dem ibp_conv ibn_conv

* ==============================================================================
* Bias
* ==============================================================================

* bias inputs, 1 uA each; unit finger 2u/2u PMOS and 1u/2u NMOS at 0.2 uA
XPbias   ibp_conv ibp_conv VDD VDD sg13_lv_pmos w=10u  l=2u ng=5
XNbias   ibn_conv ibn_conv VSS VSS sg13_lv_nmos w=5u   l=2u ng=5

* OTA cascode gate, 0.2 uA into a narrow long diode
XNvcp    vcasp ibn_conv VSS VSS   sg13_lv_nmos w=1u   l=2u ng=2
XPvcp    vcasp vcasp VDD VDD      sg13_lv_pmos w=0.5u l=8u

* ==============================================================================
* OTA, folded cascode with PMOS input
* ==============================================================================

* 3 uA tail; the 80 um2 input devices run in weak inversion for about 11 MHz
* into the follower gates. A larger pair lowers the flicker noise but its gate
* leakage at WE is not copied (17 pA at tt for 320 um2), so it stays at 80 um2.
XPtail   tail ibp_conv VDD VDD    sg13_lv_pmos w=30u  l=2u ng=15
XPinL    foldl vcmd tail tail     sg13_lv_pmos w=80u  l=1u ng=8
XPinR    foldr we   tail tail     sg13_lv_pmos w=80u  l=1u ng=8

* 0.5 uA PMOS sources on top, so that they set no reference for gn
XPtopL   upl ibp_conv VDD VDD     sg13_lv_pmos w=5u   l=2u ng=4
XPtopR   upr ibp_conv VDD VDD     sg13_lv_pmos w=5u   l=2u ng=4
XPcasL   ol   vcasp upl VDD       sg13_lv_pmos w=4u   l=0.5u ng=2
XPcasR   gn   vcasp upr VDD       sg13_lv_pmos w=4u   l=0.5u ng=2

* The load mirror sits at the bottom, so gn is referred to VSS and a supply
* step does not reach WE through the OTA output (92 dB at DC). Sinks of W/L = 1
* at 2 uA keep the fold nodes near 0.3 V and add little to the offset.
XNcasL   ol    ol    foldl VSS    sg13_lv_nmos w=2u   l=1u
XNcasR   gn    ol    foldr VSS    sg13_lv_nmos w=2u   l=1u
XNsinkL  foldl foldl VSS VSS      sg13_lv_nmos w=4u   l=4u ng=4
XNsinkR  foldr foldl VSS VSS      sg13_lv_nmos w=4u   l=4u ng=4

* ==============================================================================
* Class-AB battery and followers
* ==============================================================================

* Nbat runs as a follower from VDD and only Pbat is a diode, so the battery
* stays out of triode at ff and 70 C; IQ = Ib / sqrt(5 x 6.25) ideally,
* 17 nA at tt and 12 to 26 nA over the corners from the bias block. Nbat is
* small and Pbat large, because the gate-drain capacitance of Nbat couples
* VDD steps straight onto gn.
XNbat    VDD gn mid VSS           sg13_lv_nmos w=25u  l=1u ng=5
XPbat    gp gp mid mid            sg13_lv_pmos w=250u l=1u ng=25
XNsinkB  gp ibn_conv VSS VSS      sg13_lv_nmos w=0.5u l=2u

* follower gates referred to VSS against supply steps, 300 fF and 150 fF
XCgn     gn VSS cap_cmim w=14u l=14u
XCgp     gp VSS cap_cmim w=10u l=10u

* Mp is wide for gp headroom at +50 nA and WE = 0.4 V at the slow corner;
* Mn is small because its gate-drain leakage lands on the PMOS mirror input
XMn      xp gn we VSS             sg13_lv_nmos w=5u   l=1u
XMp      xn gp we we              sg13_lv_pmos w=40u  l=1u ng=4

* ==============================================================================
* NMOS mirror, diode input and regulated output
* ==============================================================================

* pair A/B, swapped by dem; three 3u/10u in series give W/L = 0.1, which
* keeps the diode gate near 0.12 V at ff and 70 C and balances its gate
* leakage against the saturation margin
XNmirA1  na  xn  na1 VSS          sg13_lv_nmos w=3u l=10u ng=2
XNmirA2  na1 xn  na2 VSS          sg13_lv_nmos w=3u l=10u ng=2
XNmirA3  na2 xn  VSS VSS          sg13_lv_nmos w=3u l=10u ng=2
XNmirB1  nb  xn  nb1 VSS          sg13_lv_nmos w=3u l=10u ng=2
XNmirB2  nb1 xn  nb2 VSS          sg13_lv_nmos w=3u l=10u ng=2
XNmirB3  nb2 xn  VSS VSS          sg13_lv_nmos w=3u l=10u ng=2
* minimum-width switches, so their charge and gate current stay small
XSna1    na demb xn VSS           sg13_lv_nmos w=0.3u l=0.13u
XSna2    na demt dn2 VSS          sg13_lv_nmos w=0.3u l=0.13u
XSnb1    nb demt xn VSS           sg13_lv_nmos w=0.3u l=0.13u
XSnb2    nb demb dn2 VSS          sg13_lv_nmos w=0.3u l=0.13u

* output regulation, dn2 follows xn; 20 nA tail, 60 um2 pair and 480 um2
* loads hold the offset sigma near 0.4 mV. A 120 um2 pair halved the offset
* spread but loaded xn, and the slower DEM settling cost more than it gained.
XPa2t    a2t ibp_conv VDD VDD     sg13_lv_pmos w=1u   l=10u
XPa2d    a2d xn  a2t a2t          sg13_lv_pmos w=6u    l=10u ng=2
* 0.7% narrower to centre the error of the extracted layout over the
* corners; iout moves by about 35 pA per mV of offset at ff, 13 at tt
XPa2o    cn2 dn2 a2t a2t          sg13_lv_pmos w=5.96u l=10u ng=2
* Long load stacks keep their transconductance low against the pair's, so
* their mismatch adds less to the offset. Their gate stays above 0.1 V at
* ff, like the mirror.
XNa2d1   a2d  a2d a2d1 VSS        sg13_lv_nmos w=3u  l=40u
XNa2d2   a2d1 a2d a2d2 VSS        sg13_lv_nmos w=3u  l=40u
XNa2d3   a2d2 a2d a2d3 VSS        sg13_lv_nmos w=3u  l=40u
XNa2d4   a2d3 a2d VSS  VSS        sg13_lv_nmos w=3u  l=40u
XNa2o1   cn2  a2d a2o1 VSS        sg13_lv_nmos w=3u  l=40u
XNa2o2   a2o1 a2d a2o2 VSS        sg13_lv_nmos w=3u  l=40u
XNa2o3   a2o2 a2d a2o3 VSS        sg13_lv_nmos w=3u  l=40u
XNa2o4   a2o3 a2d VSS  VSS        sg13_lv_nmos w=3u  l=40u
* 0.73 pF puts the loop crossover below the dn2 pole at 4 nA and lets dn2
* settle within a DEM half phase
XCn2     cn2 VSS cap_cmim w=22u l=22u
XNcas2   iout cn2 dn2 VSS         sg13_lv_nmos w=4u  l=0.5u

* ==============================================================================
* PMOS mirror, diode input and regulated output
* ==============================================================================

* pair C/D, swapped by dem; 80 um2 each for a pair sigma near 1.2%, and
* W/L = 5 keeps xp above WE + 0.1 V at -50 nA at the slow corner
XPmirC   pc xp VDD VDD            sg13_lv_pmos w=20u l=4u ng=4
XPmirD   pd xp VDD VDD            sg13_lv_pmos w=20u l=4u ng=4
XSpc1    pc demt xp VDD           sg13_lv_pmos w=0.5u l=0.13u
XSpc2    pc demb dp2 VDD          sg13_lv_pmos w=0.5u l=0.13u
XSpd1    pd demb xp VDD           sg13_lv_pmos w=0.5u l=0.13u
XSpd2    pd demt dp2 VDD          sg13_lv_pmos w=0.5u l=0.13u

* output regulation, dp2 follows xp; 40 nA tail. Each swap moves the
* charge of the PMOS drains across this offset, about 13 pA of error per
* mV, so the pair is 80 um2. A larger pair or larger loads slowed dp2 and
* cost the loop its phase margin at the slow corner.
XNa3t    a3t ibn_conv VSS VSS     sg13_lv_nmos w=0.5u l=10u
XNa3d    a3d xp  a3t VSS          sg13_lv_nmos w=4u  l=20u ng=2
XNa3o    a3o dp2 a3t VSS          sg13_lv_nmos w=4u  l=20u ng=2
XPa3d    a3d a3d VDD VDD          sg13_lv_pmos w=6u  l=10u ng=2
XPa3o    a3o a3d VDD VDD          sg13_lv_pmos w=6u  l=10u ng=2
* 1 pF to VDD, because a3o must follow VDD on a supply step and a load to
* VSS made the output lag the diode
XCp2     a3o VDD cap_cmim w=26u l=26u

* cascode gate shifted down from a3o so the amplifier stays out of triode
XNf3     VDD a3o cp2 VSS          sg13_lv_nmos w=4u  l=1u
XNf3s    cp2 ibn_conv VSS VSS     sg13_lv_nmos w=0.5u l=10u

* small cascode: its junction and gate leakage land on iout
XPcas2   iout cp2 dp2 VDD         sg13_lv_pmos w=2u  l=0.5u

* ==============================================================================
* dem phases
* ==============================================================================

* two inverters give demt, a pass gate and one inverter give demb, so both
* switch phases see about the same delay from dem
XPinv1   dem1 dem  VDD VDD        sg13_lv_pmos w=0.6u l=0.13u
XNinv1   dem1 dem  VSS VSS        sg13_lv_nmos w=0.3u l=0.13u
XPinv2   demt dem1 VDD VDD        sg13_lv_pmos w=0.6u l=0.13u
XNinv2   demt dem1 VSS VSS        sg13_lv_nmos w=0.3u l=0.13u
XPpass   dem2 VSS  dem VDD        sg13_lv_pmos w=0.6u l=0.13u
XNpass   dem2 VDD  dem VSS        sg13_lv_nmos w=0.3u l=0.13u
XPinv3   demb dem2 VDD VDD        sg13_lv_pmos w=0.6u l=0.13u
XNinv3   demb dem2 VSS VSS        sg13_lv_nmos w=0.3u l=0.13u

.ends conveyor
