.subckt trimdac d1 d2 t0 t1 t2 t3 t4 t5 vbp vcp pd pdb vdd vss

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
* loads of 31 um2, so that nb follows the replica's current on waking (at 2720 um2 it took 2 us)
* their mismatch only scales the step, by about 2 % sigma
* a short channel sits higher than the unit's, so they run at two thirds of the unit's density, in
* 0.25 um fingers, which keep nb within 7 mV of za at every corner (0.4 um fingers spread 20 mV)
xmlb nb nb vss vss sg13_lv_nmos w=6.25u l=5u ng=25
xmla za nb vss vss sg13_lv_nmos w=6.25u l=5u ng=25
* 61 fingers of the unit: about 44 nA a unit at tt, so the highest step of the samples at
* slow_cold stays under 0.5 mV with the loads' mismatch and the lowest at fast_hot still covers
* 1.5 times the worst offset
xmd za za vss vss sg13_lv_nmos w=24.4u l=40u ng=61

* every unit is its own instance so that each draws its own mismatch
* units of 16 um2, 1.3 % sigma
* group of 1, bit t0
xu1 sum gate1 vss vss sg13_lv_nmos w=0.4u l=40u

* group of 2, bit t1
xu2a sum gate2 vss vss sg13_lv_nmos w=0.4u l=40u
xu2b sum gate2 vss vss sg13_lv_nmos w=0.4u l=40u

* group of 4, bit t2
xu4a sum gate4 vss vss sg13_lv_nmos w=0.4u l=40u
xu4b sum gate4 vss vss sg13_lv_nmos w=0.4u l=40u
xu4c sum gate4 vss vss sg13_lv_nmos w=0.4u l=40u
xu4d sum gate4 vss vss sg13_lv_nmos w=0.4u l=40u

* group of 8, bit t3
xu8a sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u
xu8b sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u
xu8c sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u
xu8d sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u
xu8e sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u
xu8f sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u
xu8g sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u
xu8h sum gate8 vss vss sg13_lv_nmos w=0.4u l=40u

* group of 16, bit t4
xu16a sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16b sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16c sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16d sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16e sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16f sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16g sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16h sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16i sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16j sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16k sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16l sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16m sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16n sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16o sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u
xu16p sum gate16 vss vss sg13_lv_nmos w=0.4u l=40u

* group gates, to za while the bit is 1 and to vss while it is 0
* bit inverters, minimum size, static
xi1p t0n t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n t0n t0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p t1n t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n t1n t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p t2n t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi4n t2n t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi8p t3n t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi8n t3n t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi16p t4n t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi16n t4n t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
* switches minimum size, since they carry only gate leakage
* gate16 lags za by up to 70 mV only while the kick ramps za, for 0.3 us at slow_cold
xg1 gate1 t0 za vss sg13_lv_nmos w=0.3u l=0.13u
xg2 gate2 t1 za vss sg13_lv_nmos w=0.3u l=0.13u
xg4 gate4 t2 za vss sg13_lv_nmos w=0.3u l=0.13u
xg8 gate8 t3 za vss sg13_lv_nmos w=0.3u l=0.13u
xg16 gate16 t4 za vss sg13_lv_nmos w=0.3u l=0.13u
xz1 gate1 t0n vss vss sg13_lv_nmos w=0.3u l=0.13u
xz2 gate2 t1n vss vss sg13_lv_nmos w=0.3u l=0.13u
xz4 gate4 t2n vss vss sg13_lv_nmos w=0.3u l=0.13u
xz8 gate8 t3n vss vss sg13_lv_nmos w=0.3u l=0.13u
xz16 gate16 t4n vss vss sg13_lv_nmos w=0.3u l=0.13u

* sign steering
* 5 mV drop at full scale, slow_cold; the off side sees no drain-source voltage, so width costs no leakage
xs5 d1 t5 sum vss sg13_lv_nmos w=8u l=0.13u
xs5n d2 t5n sum vss sg13_lv_nmos w=8u l=0.13u

* leakage twin
* an off unit still conducts 0.64 nA at zero gate voltage when fast and hot, 1.7 % of its current,
* so a twin of the 31 units with its gate at vss is steered to the other line, and the sign steers
* nothing at magnitude 0
* its switches match xs5 and xs5n, whose junctions leak another 0.2 nA when hot
xtw twin vss vss vss sg13_lv_nmos w=12.4u l=40u ng=31
xs6 d2 t5 twin vss sg13_lv_nmos w=8u l=0.13u
xs6n d1 t5n twin vss sg13_lv_nmos w=8u l=0.13u

* t5 inverter
* minimum size, static
xip t5n t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin t5n t5 vss vss sg13_lv_nmos w=0.3u l=0.13u

* wake kick
* za holds 6 to 20 pF, more as it nears its level, and with the difference current alone the dac woke at code 31 in 1.8 us
* xkc drives 20 to 40 uA into za from when za falls 48 to 79 mV below nb (cold to hot) until it
* is within about 6 mV of nb, since za's own level moves from 0.24 to 0.40 V with corner and sample
* za rests from 40 mV below nb to 43 mV above it over the crossings, so the start lies below every
* rest and the kick is off at rest; it keeps no other state, so the operating point is unique
* sense pair of 4 um2 a side at 1 uA
xkt sense vbp vdd vdd sg13_lv_pmos w=4u l=2u
xka below za sense vdd sg13_lv_pmos w=4u l=1u
xkb mirror nb sense vdd sg13_lv_pmos w=4u l=1u
* mirror ratio 1.1 sets the stop, about 8 um2 a side for a threshold of 2.6 mV sigma
xkm mirror mirror vss vss sg13_lv_nmos w=2u l=4u
xkn below mirror vss vss sg13_lv_nmos w=2.2u l=4u
* hysteresis: while the kick is off, xks adds xkx to the mirror, which moves the start down
* short and small, because gate area on the mirror line slows the stop and overshoots za
xkx hyst mirror vss vss sg13_lv_nmos w=4.2u l=1u ng=2
xks below kickb hyst vss sg13_lv_nmos w=0.3u l=0.13u
* second stage, its load the 1 uA unit, so that kickb swings rail to rail
xkg kickb below vss vss sg13_lv_nmos w=1u l=0.5u
xkl kickb vbp vdd vdd sg13_lv_pmos w=4u l=2u
* l=1u for 20 uA at slow_cold and 0.4 nA off when fast and hot
xkc za kickb vdd vdd sg13_lv_pmos w=1u l=1u
* power-down holds, minimum size, since vbp at vdd already stops both stages
xkp below pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xkh kickb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* power-down: both lines to vss, never held, minimum size, since the replica is off with vbp
xpza za pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpnb nb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends trimdac
