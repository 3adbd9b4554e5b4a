v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 180 -60 180 -60 -10 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=O1P dir=inout}
L 4 -80 0 -60 0 {}
T {O1P} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=O1N dir=inout}
L 4 -80 20 -60 20 {}
T {O1N} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VREF1 dir=inout}
L 4 -80 40 -60 40 {}
T {VREF1} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VFOLD dir=inout}
L 4 -80 60 -60 60 {}
T {VFOLD} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VBNS dir=inout}
L 4 -80 80 -60 80 {}
T {VBNS} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VBPF dir=inout}
L 4 -80 100 -60 100 {}
T {VBPF} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=IREF dir=inout}
L 4 -80 120 -60 120 {}
T {IREF} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=VDD dir=inout}
L 4 -80 140 -60 140 {}
T {VDD} -55 134 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=VSS dir=inout}
L 4 -80 160 -60 160 {}
T {VSS} -55 154 0 0 0.15 0.15 {}
