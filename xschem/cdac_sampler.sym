v {xschem version=3.4.5 file_version=1.2
* cdac_sampler: written by plumb.schematic, edit the generator and not this file
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 120 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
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
B 5 -82.5 77.5 -77.5 82.5 {name=VREF dir=inout}
L 4 -80 80 -60 80 {}
T {VREF} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
L 4 -80 100 -60 100 {}
T {VSS} -55 95 0 0 0.15 0.15 {}
