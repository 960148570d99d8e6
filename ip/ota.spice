* two-stage class-ab ota: pmos pair, gain-2 mirrors into cascoded d nodes,
* monticelli floating pairs and common-source outputs

.subckt ota ip in outp outn d1 d2 cmg vbp vcp vgn vcn pd pdb vdd vss

* input pair, wells on the sources
* 10 pmos units in the tail, so 5 uA a side near weak inversion for gm/id about 25
xmt tail vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=10
* 80 um2 each for offset
xm1 a1 ip tail tail sg13_lv_pmos w=40u l=2u ng=4
xm2 a2 in tail tail sg13_lv_pmos w=40u l=2u ng=4

* diode loads and gain-2 mirrors
* 0.3 uA/um, so m5 stays near weak inversion and its vdsat leaves room for m7 when fast and hot
* 4 um units, 128 um2 a side for offset
xm3 a1 a1 vss vss sg13_lv_nmos w=16u l=2u ng=4
xm4 a2 a2 vss vss sg13_lv_nmos w=16u l=2u ng=4
xm5 c1 a1 vss vss sg13_lv_nmos w=32u l=2u ng=8
xm6 c2 a2 vss vss sg13_lv_nmos w=32u l=2u ng=8
* cascodes at 0.25 uA/um; l=2u for the output resistance of stage 1 when fast and hot
xm7 d1 vcn c1 vss sg13_lv_nmos w=40u l=2u ng=4
xm8 d2 vcn c2 vss sg13_lv_nmos w=40u l=2u ng=4

* upper sources: five copies of the loop's diode m31 (8u/0.5u), so the loop sets all 10 uA
* no fixed source from vbp beside them: its l=2u vdsat left m13 no room when fast and hot
xm11 e1 cmg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10
xm12 e2 cmg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10
* wide cascodes in weak inversion: with m11 they must fit in mp1's vsg, 0.32 V when fast and hot
xm13 gp1 vcp e1 vdd sg13_lv_pmos w=60u l=0.5u ng=12
xm14 gp2 vcp e2 vdd sg13_lv_pmos w=60u l=0.5u ng=12

* floating pairs, about 5 uA each device, at the densities of ms2 and ms4
xm15 gp1 vbn2 d1 vss sg13_lv_nmos w=30u l=0.3u ng=10
xm16 gp2 vbn2 d2 vss sg13_lv_nmos w=30u l=0.3u ng=10
* 1.5 times ms4's width per side at the same ratio as before, so vbp2 sits higher for msp
xm17 d1 vbp2 gp1 vdd sg13_lv_pmos w=75u l=0.3u ng=15
xm18 d2 vbp2 gp2 vdd sg13_lv_pmos w=75u l=0.3u ng=15

* two-diode stacks, 2 uA each, shared by both sides
* ms1 one 0.3/0.5 um finger, the unit of mn1 (see the outputs)
* ms2 and ms4 sit in weak inversion, so the stacks fit 1.08 V at slow_cold
xmsn vbn2 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xms2 vbn2 vbn2 sn vss sg13_lv_nmos w=12u l=0.3u ng=4
xms1 sn sn vss vss sg13_lv_nmos w=0.3u l=0.5u
xms3 sp sp vdd vdd sg13_lv_pmos w=3.6u l=0.5u ng=2
* wide, so msp keeps 14 mV of vds - vdsat at slow_cold
xms4 vbp2 vbp2 sp vdd sg13_lv_pmos w=30u l=0.3u ng=6
xmsp vbp2 vgn vss vss sg13_lv_nmos w=4u l=2u ng=2

* outputs, ten copies of ms1 and ms3: about 22 uA idle each at tt
* the output densities split the room between the stage-1 column when fast and hot
* and the floating pair when slow and cold at 1.08 V
* mn1 in fingers of 0.3/0.5 um: its vgs matches a 1.2/0.13 um finger when fast and hot but
* is about 30 mV lower when slow and cold, which pays for the denser mp1
xmn1 outn d1 vss vss sg13_lv_nmos w=3u l=0.5u ng=10
* 0.8 uA/um at fast_hot, so vsg(mp1) holds m11, m13 and the class-ab shift of gp1
xmp1 outn gp1 vdd vdd sg13_lv_pmos w=36u l=0.5u ng=20
xmn2 outp d2 vss vss sg13_lv_nmos w=3u l=0.5u ng=10
xmp2 outp gp2 vdd vdd sg13_lv_pmos w=36u l=0.5u ng=20

* miller compensation, about 3 pF; rz puts its zero near the output pole
xcc1 outn z1 cap_cmim w=45u l=45u
xrz1 z1 d1 vss rppd w=1u l=7u b=0
xcc2 outp z2 cap_cmim w=45u l=45u
xrz2 z2 d2 vss rppd w=1u l=7u b=0

* power-down
* minimum-size switches on gate and stack nodes only, none in the signal path, each holding a node
* whose own source is off
* the stack clamps switch with the gate pulls, so the floating pairs never conduct from gp1 to d1
xpd1 d1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd2 d2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpg1 gp1 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpg2 gp2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpsn vbn2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsp vbp2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends ota
