* two-stage class-ab ota: pmos pair, gain-2 mirrors into cascoded d nodes,
* monticelli floating pairs and common-source outputs

.subckt ota ip in outp outn d1 d2 cmg vbp vcp vgn vcn vdd vss

* input pair, wells on the sources
* 10 pmos units in the tail, so 5 uA a side near weak inversion for gm/id about 25
xmt tail vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=10
* 80 um2 each for offset
xm1 a1 ip tail tail sg13_lv_pmos w=40u l=2u ng=4
xm2 a2 in tail tail sg13_lv_pmos w=40u l=2u ng=4

* diode loads and gain-2 mirrors
xm3 a1 a1 vss vss sg13_lv_nmos w=4u l=2u ng=2
xm4 a2 a2 vss vss sg13_lv_nmos w=4u l=2u ng=2
xm5 c1 a1 vss vss sg13_lv_nmos w=8u l=2u ng=4
xm6 c2 a2 vss vss sg13_lv_nmos w=8u l=2u ng=4
* cascodes at 0.25 uA/um; l=2u for the output resistance of stage 1 when fast and hot
xm7 d1 vcn c1 vss sg13_lv_nmos w=40u l=2u ng=4
xm8 d2 vcn c2 vss sg13_lv_nmos w=40u l=2u ng=4

* upper sources: about 2 uA fixed, 8 uA from the common-mode loop
* m9 is sized to centre the output common mode between code 0 and full-scale trim,
* which pulls up to 0.75 uA of common-mode current out of the d nodes
xm9 e1 vbp vdd vdd sg13_lv_pmos w=8.6u l=2u ng=2
xm10 e2 vbp vdd vdd sg13_lv_pmos w=8.6u l=2u ng=2
* four copies of the loop's diode m31 (4u/0.5u); the large share sets the common-mode gm
xm11 e1 cmg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xm12 e2 cmg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
* wide cascodes in weak inversion: with m9 they must fit in the 0.3 V of mp1's vsg at fast_hot
xm13 gp1 vcp e1 vdd sg13_lv_pmos w=60u l=0.5u ng=12
xm14 gp2 vcp e2 vdd sg13_lv_pmos w=60u l=0.5u ng=12

* floating pairs, 5 uA each device, at the densities of ms2 and ms4
xm15 gp1 vbn2 d1 vss sg13_lv_nmos w=30u l=0.3u ng=10
xm16 gp2 vbn2 d2 vss sg13_lv_nmos w=30u l=0.3u ng=10
xm17 d1 vbp2 gp1 vdd sg13_lv_pmos w=50u l=0.3u ng=10
xm18 d2 vbp2 gp2 vdd sg13_lv_pmos w=50u l=0.3u ng=10

* two-diode stacks, 2 uA each, shared by both sides
* ms1 at 2 uA/um and min l keeps d1 near 0.37 V at fast_hot
* ms2 and ms4 sit in weak inversion, so the stacks fit 1.08 V at slow_cold
xmsn vbn2 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xms2 vbn2 vbn2 sn vss sg13_lv_nmos w=12u l=0.3u ng=4
xms1 sn sn vss vss sg13_lv_nmos w=1u l=0.13u
xms3 sp sp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2
xms4 vbp2 vbp2 sp vdd sg13_lv_pmos w=20u l=0.3u ng=4
xmsp vbp2 vgn vss vss sg13_lv_nmos w=4u l=2u ng=2

* outputs, ten copies of ms1 and ms3: 20 uA idle each
* l=0.5u on mp1 raises its vsg by 15 mV when fast and hot but only 4 mV when slow and cold
xmn1 outn d1 vss vss sg13_lv_nmos w=10u l=0.13u ng=10
xmp1 outn gp1 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=20
xmn2 outp d2 vss vss sg13_lv_nmos w=10u l=0.13u ng=10
xmp2 outp gp2 vdd vdd sg13_lv_pmos w=60u l=0.5u ng=20

* miller compensation, about 3 pF; rz puts its zero near the output pole
xcc1 outn z1 cap_cmim w=45u l=45u
xrz1 z1 d1 vss rppd w=1u l=7u b=0
xcc2 outp z2 cap_cmim w=45u l=45u
xrz2 z2 d2 vss rppd w=1u l=7u b=0
.ends ota
