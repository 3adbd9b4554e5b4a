v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 260 -60 260 -60 -10 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VGP dir=inout}
L 4 -80 0 -60 0 {}
T {VGP} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VGN dir=inout}
L 4 -80 20 -60 20 {}
T {VGN} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=O1P dir=inout}
L 4 -80 40 -60 40 {}
T {O1P} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=O1N dir=inout}
L 4 -80 60 -60 60 {}
T {O1N} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=CLK dir=inout}
L 4 -80 80 -60 80 {}
T {CLK} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=CLKB dir=inout}
L 4 -80 100 -60 100 {}
T {CLKB} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=IREF dir=inout}
L 4 -80 120 -60 120 {}
T {IREF} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=VFOLD dir=inout}
L 4 -80 140 -60 140 {}
T {VFOLD} -55 134 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=VBPC dir=inout}
L 4 -80 160 -60 160 {}
T {VBPC} -55 154 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=VBNC dir=inout}
L 4 -80 180 -60 180 {}
T {VBNC} -55 174 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=VBNS dir=inout}
L 4 -80 200 -60 200 {}
T {VBNS} -55 194 0 0 0.15 0.15 {}
B 5 -62.5 217.5 -57.5 222.5 {name=VDD dir=inout}
L 4 -80 220 -60 220 {}
T {VDD} -55 214 0 0 0.15 0.15 {}
B 5 -62.5 237.5 -57.5 242.5 {name=VSS dir=inout}
L 4 -80 240 -60 240 {}
T {VSS} -55 234 0 0 0.15 0.15 {}
