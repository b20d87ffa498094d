v {xschem version=3.4.5 file_version=1.2
* written by cells/symbols.py from pb_clkgen.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
T {@symname} -75 85 0 0 0.25 0.25 {}
T {@name} -75 -40 0 0 0.25 0.25 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLKG dir=in}
T {CLKG} -75 -5 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ENG dir=in}
T {ENG} -75 15 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=PH1 dir=out}
T {PH1} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=PH2 dir=out}
T {PH2} 75 15 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VIN dir=inout}
T {VIN} 75 35 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
T {VSS} 75 55 0 1 0.2 0.2 {}
