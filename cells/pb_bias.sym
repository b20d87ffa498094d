v {xschem version=3.4.5 file_version=1.2
* written by cells/symbols.py from pb_bias.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
T {@symname} -75 105 0 0 0.25 0.25 {}
T {@name} -75 -40 0 0 0.25 0.25 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
T {IBIAS} -75 -5 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
T {VREF} -75 15 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB dir=inout}
T {IB} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=BIASOK dir=out}
T {BIASOK} 75 15 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VIN dir=inout}
T {VIN} 75 35 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VPF dir=inout}
T {VPF} 75 55 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
T {VSS} 75 75 0 1 0.2 0.2 {}
