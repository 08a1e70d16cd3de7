v {xschem version=3.4.5 file_version=1.2
* cdac10: written by plumb.schematic, edit the generator and not this file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 340 {}
T {@symname} -55 345 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=in}
L 4 -80 0 -60 0 {}
T {VIN} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TOP dir=inout}
L 4 -80 20 -60 20 {}
T {TOP} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SAMPLE dir=in}
L 4 -80 40 -60 40 {}
T {SAMPLE} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=SAMPLE_B dir=in}
L 4 -80 60 -60 60 {}
T {SAMPLE_B} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=D9 dir=in}
L 4 -80 80 -60 80 {}
T {D9} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=D8 dir=in}
L 4 -80 100 -60 100 {}
T {D8} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=D7 dir=in}
L 4 -80 120 -60 120 {}
T {D7} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=D6 dir=in}
L 4 -80 140 -60 140 {}
T {D6} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D5 dir=in}
L 4 -80 160 -60 160 {}
T {D5} -55 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=D4 dir=in}
L 4 -80 180 -60 180 {}
T {D4} -55 175 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=D3 dir=in}
L 4 -80 200 -60 200 {}
T {D3} -55 195 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=D2 dir=in}
L 4 -80 220 -60 220 {}
T {D2} -55 215 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=D1 dir=in}
L 4 -80 240 -60 240 {}
T {D1} -55 235 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=D0 dir=in}
L 4 -80 260 -60 260 {}
T {D0} -55 255 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=VREF dir=inout}
L 4 -80 280 -60 280 {}
T {VREF} -55 275 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=VDD dir=inout}
L 4 -80 300 -60 300 {}
T {VDD} -55 295 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=VSS dir=inout}
L 4 -80 320 -60 320 {}
T {VSS} -55 315 0 0 0.15 0.15 {}
