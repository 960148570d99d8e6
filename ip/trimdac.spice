.subckt trimdac d1 d2 t0 t1 t2 t3 t4 t5 vbp vcp vdd vss

* unit gate reference
* 1 uA copy of ib
xmp copy vbp vdd vdd sg13_lv_pmos w=4u l=2u
* wide cascode for copy headroom
xmc vgate vcp copy vdd sg13_lv_pmos w=16u l=0.5u
* the diode width sets the lsb: 21 fingers near the unit width, 9.8u gives 41 nA per unit at tt,
* so 31 lsb cover the worst of the 30 mismatch samples about 1.5 times
xmd vgate vgate vss vss sg13_lv_nmos w=9.8u l=40u ng=21

* every unit is its own instance so that each draws its own mismatch
* units of 16 um2, 1.3 % sigma
* group of 1, bit t0
xu1 group1 vgate vss vss sg13_lv_nmos w=0.4u l=40u

* group of 2, bit t1
xu2a group2 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu2b group2 vgate vss vss sg13_lv_nmos w=0.4u l=40u

* group of 4, bit t2
xu4a group4 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu4b group4 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu4c group4 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu4d group4 vgate vss vss sg13_lv_nmos w=0.4u l=40u

* group of 8, bit t3
xu8a group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu8b group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu8c group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu8d group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu8e group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu8f group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu8g group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu8h group8 vgate vss vss sg13_lv_nmos w=0.4u l=40u

* group of 16, bit t4
xu16a group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16b group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16c group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16d group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16e group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16f group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16g group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16h group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16i group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16j group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16k group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16l group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16m group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16n group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16o group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u
xu16p group16 vgate vss vss sg13_lv_nmos w=0.4u l=40u

* group switches
* short lv devices leak least when fast and hot, so l is minimum and w follows the group current
xs0 sum t0 group1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1 sum t1 group2 vss sg13_lv_nmos w=0.3u l=0.13u
xs2 sum t2 group4 vss sg13_lv_nmos w=0.3u l=0.13u
xs3 sum t3 group8 vss sg13_lv_nmos w=0.6u l=0.13u
xs4 sum t4 group16 vss sg13_lv_nmos w=1.2u l=0.13u

* sign steering
* 20 mV drop at full scale, slow_cold
xs5 d1 t5 sum vss sg13_lv_nmos w=2u l=0.13u
xs5n d2 t5n sum vss sg13_lv_nmos w=2u l=0.13u

* t5 inverter
* minimum size, static
xip t5n t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin t5n t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends trimdac
