v {xschem version=3.4.5 file_version=1.2
* sar_kick_cancel: written by plumb.schematic, edit the generator and not this file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {}
T {@symname} -55 85 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TOP dir=inout}
L 4 -80 0 -60 0 {}
T {TOP} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
L 4 -80 20 -60 20 {}
T {CLK} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
L 4 -80 40 -60 40 {}
T {VDD} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -55 55 0 0 0.15 0.15 {}
