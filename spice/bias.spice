* ==============================================================================
* bias.spice    self-biased current reference, vth and vdump
* ==============================================================================

.subckt bias VDD VSS ibp_conv ibn_conv ibn_int ibn_cmp vth vdump

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* Weak inversion, so the unit current is n*UT*ln(8)/R, about 250 nA at tt.
* rppd keeps the current within about -20 to +35 % over the corners, where
* rhigh would double that spread.
XP1     nd    pg    VDD   VDD   sg13_lv_pmos w=4u  l=2u
XP2     pg    pg    VDD   VDD   sg13_lv_pmos w=4u  l=2u
XN1     nd    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
* 8 units of XN1, cascoded so that supply steps do not move the ratio
XN2     n2    nd    ns    VSS   sg13_lv_nmos w=32u l=2u ng=8
XC2     pg    vc    n2    VSS   sg13_lv_nmos w=32u l=0.5u ng=8
XR1     ns    r1    VSS   rppd  w=0.5u l=250u
XR2     r1    VSS   VSS   rppd  w=0.5u l=250u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* A quarter unit through a copy of the mirror and cascode pair sets vc, so
* every cascoded NMOS mirror runs at the VDS of the XN1 diode. The SG13G2
* NMOS gains about 30 % of drain current from 0.2 V to 0.6 V of VDS at
* L = 2 um, against 3 % for the PMOS.
XPC     vc    pg    VDD   VDD   sg13_lv_pmos w=1u  l=2u
XCC     vc    vc    cm    VSS   sg13_lv_nmos w=1u  l=0.5u
XNC     cm    cm    VSS   VSS   sg13_lv_nmos w=1u  l=2u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The long pull-up draws about 70 nA (50 to 90 nA over the corners) and loses
* against one unit of core current in XSD, so XS1 is off once the core runs
* and pulls pg down only while the core is at zero current.
XSU1    su    VSS   VDD   VDD   sg13_lv_pmos w=0.15u l=40u
XSU2    start VSS   su    VDD   sg13_lv_pmos w=0.15u l=40u
XSD     start nd    VSS   VSS   sg13_lv_nmos w=4u    l=2u
* Minimum length, because a long device leaked 5 nA into pg at ff and 70 C
* with its gate at 12 mV, and that leak grew with the supply.
XS1     pg    start VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Current outputs
* ------------------------------------------------------------------------------
* ibn_conv, 4 units
XOC1    ibn_conv pg VDD   VDD   sg13_lv_pmos w=4u  l=2u
XOC2    ibn_conv pg VDD   VDD   sg13_lv_pmos w=4u  l=2u
XOC3    ibn_conv pg VDD   VDD   sg13_lv_pmos w=4u  l=2u
XOC4    ibn_conv pg VDD   VDD   sg13_lv_pmos w=4u  l=2u

* ibn_int, 1 unit
XOI1    ibn_int  pg VDD   VDD   sg13_lv_pmos w=4u  l=2u

* ibn_cmp, 2 units
XOK1    ibn_cmp  pg VDD   VDD   sg13_lv_pmos w=4u  l=2u
XOK2    ibn_cmp  pg VDD   VDD   sg13_lv_pmos w=4u  l=2u

* ibp_conv sink, 4 units
XOP1    op    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XOP2    op    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XOP3    op    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XOP4    op    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XOPC    ibp_conv vc op    VSS   sg13_lv_nmos w=16u l=0.5u ng=4

* ------------------------------------------------------------------------------
* Threshold reference
* ------------------------------------------------------------------------------
* One unit of PTAT current through rppd on top of a long NMOS diode. The
* diode's falling VGS cancels the PTAT drop against temperature, and its
* process shift opposes the PTAT shift at the paired slow and fast corners.
* The unit is cascoded from vcp, so that vth holds against supply steps.
XPV     pv    pg    VDD   VDD   sg13_lv_pmos w=4u  l=2u
XPVC    vth   vcp   pv    VDD   sg13_lv_pmos w=4u  l=0.5u
XPCB    vcp   vcp   VDD   VDD   sg13_lv_pmos w=0.5u l=8u
XNCB    vcp   nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XRV1    vth   rv1   VSS   rppd  w=0.5u l=600u
XRV2    rv1   rv2   VSS   rppd  w=0.5u l=600u
XRV3    rv2   rv3   VSS   rppd  w=0.5u l=600u
XRV4    rv3   rv4   VSS   rppd  w=0.5u l=600u
XNV     rv4   rv4   VSS   VSS   sg13_lv_nmos w=4u  l=4u
* filter against comparator kickback, 2 pF
XCV     vth   VSS   cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* vdump buffer
* ------------------------------------------------------------------------------
* Two stages with the dominant pole on the 15 pF load. The first stage has a
* low gain of about 3.5 (XB5 shunts its output), so its pole at the XB2 gate
* stays far above the crossover. XB2 carries the 1 uA sink of XB6..XB9 plus
* the dumped current, and is short so that its gate adds little to that pole.
* XB5 is long to set its share of the XB2 current near 1/32, which nulls the
* systematic offset.
XBT     bt    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XBTC    tail  vc    bt    VSS   sg13_lv_nmos w=4u  l=0.5u
XBA     da    vdump tail  VSS   sg13_lv_nmos w=4u  l=1u
XBB     dx    vth   tail  VSS   sg13_lv_nmos w=4u  l=1u
XB3     da    da    VDD   VDD   sg13_lv_pmos w=4u  l=2u ng=4
XB4     dx    da    VDD   VDD   sg13_lv_pmos w=3u  l=2u ng=3
XB5     dx    dx    VDD   VDD   sg13_lv_pmos w=0.5u l=8u
XB2     vdump dx    VDD   VDD   sg13_lv_pmos w=2u  l=0.5u
XB6     bs    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XB7     bs    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XB8     bs    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XB9     bs    nd    VSS   VSS   sg13_lv_nmos w=4u  l=2u
XBSC    vdump vc    bs    VSS   sg13_lv_nmos w=16u l=0.5u ng=4
* 15 pF, for 60 degrees of margin at ff and 70 C, where 10 pF left 51.5
XCD     vdump VSS   cap_cmim w=100u l=100u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cwire_pg    pg    VSS  5f
Cwire_nd    nd    VSS  5f
Cwire_dx    dx    VSS  2f
Cwire_vth   vth   VSS  5f
Cwire_vdump vdump VSS  10f

.ends bias
