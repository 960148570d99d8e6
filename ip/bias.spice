* bias generator: 1 uA drawn out of ib sets every current as a count of units

.subckt bias ib vbp vcp vgn vcn vdd vss

* reference diode, pmos unit 4u/2u at 1 uA
xmb ib ib vdd vdd sg13_lv_pmos w=4u l=2u
* rb and cb filter vbp, so it follows vdd above a few MHz and the pmos sources stay quiet
xrb ib vbp vss rppd w=1u l=40u b=0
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
.ends bias
