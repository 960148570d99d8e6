v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -160 100 -160 100 160 -100 160 -100 -160 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=inp dir=inout}
T {inp} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=inn dir=inout}
T {inn} -95 -126 0 0 0.2 0.2 {}
L 4 100 -130 120 -130 {}
B 5 117.5 -132.5 122.5 -127.5 {name=outp dir=inout}
T {outp} 95 -136 0 1 0.2 0.2 {}
L 4 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=outn dir=inout}
T {outn} 95 -116 0 1 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vocm dir=inout}
T {vocm} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ib dir=inout}
T {ib} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pd dir=in}
T {pd} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=t5 dir=in}
T {t5} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t4 dir=in}
T {t4} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t3 dir=in}
T {t3} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=t2 dir=in}
T {t2} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=t1 dir=in}
T {t1} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=t0 dir=in}
T {t0} -95 114 0 0 0.2 0.2 {}
L 4 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
T {vdd} 5 -155 0 0 0.2 0.2 {}
L 4 0 160 0 180 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {vss} 5 143 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 105 -175 0 0 0.2 0.2 {}
