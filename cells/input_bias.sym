v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 130 -60 130 -60 -10 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VGP dir=inout}
L 4 -80 0 -60 0 {}
T {VGP} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VGN dir=inout}
L 4 -80 20 -60 20 {}
T {VGN} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VCMI dir=inout}
L 4 -80 40 -60 40 {}
T {VCMI} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VDD dir=inout}
L 4 -80 60 -60 60 {}
T {VDD} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
L 4 -80 80 -60 80 {}
T {VSS} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=CLK dir=in}
L 4 -80 100 -60 100 {}
T {CLK} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=CLKB dir=in}
L 4 -80 120 -60 120 {}
T {CLKB} -55 114 0 0 0.15 0.15 {}
