v {xschem version=3.4.5 file_version=1.2
* written by cells/symbols.py from pb_pass.sch
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 40 {}
T {@symname} -75 45 0 0 0.25 0.25 {}
T {@name} -75 -40 0 0 0.25 0.25 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PG dir=in}
T {PG} -75 -5 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VPF dir=inout}
T {VPF} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VOUT dir=inout}
T {VOUT} 75 15 0 1 0.2 0.2 {}
