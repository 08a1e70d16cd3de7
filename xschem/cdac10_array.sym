v {xschem version=3.4.5 file_version=1.2
* cdac10_array: written by plumb.schematic, edit the generator and not this file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 240 {}
T {@symname} -55 245 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TOP dir=inout}
L 4 -80 0 -60 0 {}
T {TOP} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=B9 dir=inout}
L 4 -80 20 -60 20 {}
T {B9} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=B8 dir=inout}
L 4 -80 40 -60 40 {}
T {B8} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=B7 dir=inout}
L 4 -80 60 -60 60 {}
T {B7} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=B6 dir=inout}
L 4 -80 80 -60 80 {}
T {B6} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=B5 dir=inout}
L 4 -80 100 -60 100 {}
T {B5} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=B4 dir=inout}
L 4 -80 120 -60 120 {}
T {B4} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=B3 dir=inout}
L 4 -80 140 -60 140 {}
T {B3} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=B2 dir=inout}
L 4 -80 160 -60 160 {}
T {B2} -55 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=B1 dir=inout}
L 4 -80 180 -60 180 {}
T {B1} -55 175 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=B0 dir=inout}
L 4 -80 200 -60 200 {}
T {B0} -55 195 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=VSS dir=inout}
L 4 -80 220 -60 220 {}
T {VSS} -55 215 0 0 0.15 0.15 {}
