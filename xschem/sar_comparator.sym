v {xschem version=3.4.5 file_version=1.2
* sar_comparator: written by plumb.schematic, edit the generator and not this file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
T {@symname} -55 145 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
L 4 -80 0 -60 0 {}
T {INP} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
L 4 -80 20 -60 20 {}
T {INN} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
L 4 -80 40 -60 40 {}
T {CLK} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=OUTP dir=out}
L 4 -80 60 -60 60 {}
T {OUTP} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=OUTN dir=out}
L 4 -80 80 -60 80 {}
T {OUTN} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDD dir=inout}
L 4 -80 100 -60 100 {}
T {VDD} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
L 4 -80 120 -60 120 {}
T {VSS} -55 115 0 0 0.15 0.15 {}
