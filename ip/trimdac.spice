.subckt trimdac d1 d2 t0 t1 t2 t3 t4 t5 vbp vcp vdd vss

* replica of stage 1
* the pair and tail are copies of m1, m2 and mt, so the unit current is gm1 dv and the step at
* the input, n gm1 dv / (2 gm1), holds over temperature and process
* the tail is left uncascoded like mt, so both follow vdd alike and the step does not
xmrt rtail vbp vdd vdd sg13_lv_pmos w=40u l=2u ng=10
xmra za ga rtail rtail sg13_lv_pmos w=40u l=2u ng=4
xmrb nb gb rtail rtail sg13_lv_pmos w=40u l=2u ng=4

* gate step
* dv = Ib (rdv + rtc), about 29 mV at tt, which unbalances the pair by about a quarter of its tail
* rtc's negative tempco cancels the rise of the step that rdv and the pair's curvature give when hot
* rcm sets the common mode near 0.3 V, so the replica's tail keeps the room of mt at slow_cold
xmi iref vbp vdd vdd sg13_lv_pmos w=4u l=2u
xmic gb vcp iref vdd sg13_lv_pmos w=16u l=0.5u
xrdv gb gt vss rppd w=1u l=108u b=0
xrtc gt ga vss rhigh w=1u l=1.5u b=0
xrcm ga vss vss rhigh w=1u l=180u b=0

* difference current into the unit diode
* loads at the diode's density, so za and nb sit at one voltage and mlb copies without error
xmlb nb nb vss vss sg13_lv_nmos w=34u l=40u ng=85
xmla za nb vss vss sg13_lv_nmos w=34u l=40u ng=85
* 58 fingers of the unit: about 46 nA a unit at tt, so the lowest step of the samples at fast_hot
* still covers 1.5 times the worst offset and the highest at slow_cold stays under 0.5 mV
xmd za za vss vss sg13_lv_nmos w=23.2u l=40u ng=58

* every unit is its own instance so that each draws its own mismatch
* units of 16 um2, 1.3 % sigma
* group of 1, bit t0
xu1 group1 za vss vss sg13_lv_nmos w=0.4u l=40u

* group of 2, bit t1
xu2a group2 za vss vss sg13_lv_nmos w=0.4u l=40u
xu2b group2 za vss vss sg13_lv_nmos w=0.4u l=40u

* group of 4, bit t2
xu4a group4 za vss vss sg13_lv_nmos w=0.4u l=40u
xu4b group4 za vss vss sg13_lv_nmos w=0.4u l=40u
xu4c group4 za vss vss sg13_lv_nmos w=0.4u l=40u
xu4d group4 za vss vss sg13_lv_nmos w=0.4u l=40u

* group of 8, bit t3
xu8a group8 za vss vss sg13_lv_nmos w=0.4u l=40u
xu8b group8 za vss vss sg13_lv_nmos w=0.4u l=40u
xu8c group8 za vss vss sg13_lv_nmos w=0.4u l=40u
xu8d group8 za vss vss sg13_lv_nmos w=0.4u l=40u
xu8e group8 za vss vss sg13_lv_nmos w=0.4u l=40u
xu8f group8 za vss vss sg13_lv_nmos w=0.4u l=40u
xu8g group8 za vss vss sg13_lv_nmos w=0.4u l=40u
xu8h group8 za vss vss sg13_lv_nmos w=0.4u l=40u

* group of 16, bit t4
xu16a group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16b group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16c group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16d group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16e group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16f group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16g group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16h group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16i group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16j group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16k group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16l group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16m group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16n group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16o group16 za vss vss sg13_lv_nmos w=0.4u l=40u
xu16p group16 za vss vss sg13_lv_nmos w=0.4u l=40u

* group switches
* short lv devices leak least when fast and hot, so l is minimum and w follows the group current
* at four times the first cut, so their drop, which follows the gate's vdd, moves the units little
xs0 sum t0 group1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1 sum t1 group2 vss sg13_lv_nmos w=0.6u l=0.13u
xs2 sum t2 group4 vss sg13_lv_nmos w=1.2u l=0.13u
xs3 sum t3 group8 vss sg13_lv_nmos w=2.4u l=0.13u
xs4 sum t4 group16 vss sg13_lv_nmos w=4.8u l=0.13u

* sign steering
* 5 mV drop at full scale, slow_cold; the off side sees no drain-source voltage, so width costs no leakage
xs5 d1 t5 sum vss sg13_lv_nmos w=8u l=0.13u
xs5n d2 t5n sum vss sg13_lv_nmos w=8u l=0.13u

* t5 inverter
* minimum size, static
xip t5n t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin t5n t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends trimdac
