* bias generator: 1 uA drawn out of ib sets every current as a count of units

.subckt bias ib pd pdb vbp vcp vgn vcn vdd vss

* reference diode, pmos unit 4u/2u at 1 uA
xmb ref ref vdd vdd sg13_lv_pmos w=4u l=2u
* rb and cb filter vbp, so it follows vdd above a few MHz and the pmos sources stay quiet
xrb ref vbp vss rppd w=1u l=40u b=0
xcb vbp vdd cap_cmim w=20u l=20u

* nmos cascode gate, vcn = vgn + 7 Ib RN
* rn about 17.4 kohm: m5 and its cascode m7 share d1, 0.34 to 0.36 V when fast and hot
* the drop sits below mid-window, since d1 falls by about 11 mV at the low settled output
* and only m7 sees it
xmb1 vcn vbp vdd vdd sg13_lv_pmos w=28u l=2u ng=7
xrn1 vcn rn vss rppd w=1u l=33.5u b=0
xrn2 rn vgn vss rppd w=1u l=33.5u b=0
* nmos unit 2u/2u, seven of them at 7 uA
xmb2 vgn vgn vss vss sg13_lv_nmos w=14u l=2u ng=7

* pmos cascode gate, vcp = vbp - 7 Ib RP
* rp about 10 kohm: m11 and m13 share mp1's vsg, centred for the resistor spread when fast and hot
* mb4 is its own diode at the density of mb, so its drain sits at vbp without closing a loop
xmb4 rp4 rp4 vdd vdd sg13_lv_pmos w=28u l=2u ng=7
xrp1 rp4 rp vss rppd w=1u l=19u b=0
xrp2 rp vcp vss rppd w=1u l=19u b=0
xmb3 vcp vgn vss vss sg13_lv_nmos w=14u l=2u ng=7

* power-down
* pdb for every cell, a minimum inverter
xip pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
* ib to vss and the reference diode opened from it, so the reference may keep drawing its 1 uA,
* from vss; a transmission gate, because ref sits only about vtp below vdd when slow and cold
xsib ib pd vss vss sg13_lv_nmos w=0.3u l=0.13u
* 1 um a side, a few mV at 1 uA
xsrn ref pdb ib vss sg13_lv_nmos w=1u l=0.13u
xsrp ref pd ib vdd sg13_lv_pmos w=1u l=0.13u
* every unit source off, minimum size, since each line's own source stops with vbp
xpbp vbp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpcp vcp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpgn vgn pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpcn vcn pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* wake kick
* from pd falling, vbp and vcp are sunk until a copy of three mb units on vbp outruns a weak
* pull-down, about half their running current, because ib alone takes over a microsecond to
* bring vbp from vdd through its 5 pF, and a kick that ends past the level leaves vbp to creep
* back with that same slowness while the replica and the dac follow it
xkd sense vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3
* 1.3 to 1.5 uA over the corners, paid in supply current while running
xkw sense pdb vss vss sg13_lv_nmos w=0.3u l=30u
* sense at vdd in power-down, so the kick is off and nothing flows
xkh sense pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* a minimum inverter
xkop kick sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkon kick sense vss vss sg13_lv_nmos w=0.3u l=0.13u
* about 10 uA on vbp, slow enough for the sense to stop it near the level
xkb vbp kick vss vss sg13_lv_nmos w=0.3u l=4u
* about 20 uA on vcp, which runs on 7 uA
xkc vcp kick vss vss sg13_lv_nmos w=0.3u l=2u
.ends bias
