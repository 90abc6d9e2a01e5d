v {xschem version=3.4.5 file_version=1.2
* written by scripts/top_symbol.py from spice/amprailgain.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include spice/amprailgain.spice"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
L 4 0 -120 0 -100 {}
T {VDD} 4 -96 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
T {VSS} 4 84 0 0 0.15 0.15 {}
L 4 -120 -70 -100 -70 {}
T {INP} -95 -76 0 0 0.15 0.15 {}
L 4 -120 -50 -100 -50 {}
T {VREF} -95 -56 0 0 0.15 0.15 {}
L 4 100 -30 120 -30 {}
T {OUT} 95 -36 0 1 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
T {G1} -95 -36 0 0 0.15 0.15 {}
L 4 -120 -10 -100 -10 {}
T {G0} -95 -16 0 0 0.15 0.15 {}
L 4 -120 10 -100 10 {}
T {CSN} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
T {SCK} -95 24 0 0 0.15 0.15 {}
L 4 -120 50 -100 50 {}
T {SDI} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
T {RSTN} -95 64 0 0 0.15 0.15 {}
L 4 100 30 120 30 {}
T {ATEST} 95 24 0 1 0.15 0.15 {}
L 4 -120 90 -100 90 {}
T {G2} -95 84 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -72.5 -117.5 -67.5 {name=INP dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VREF dir=in}
B 5 117.5 -32.5 122.5 -27.5 {name=OUT dir=out}
B 5 -122.5 -32.5 -117.5 -27.5 {name=G1 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=G0 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=CSN dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=SCK dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=SDI dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=RSTN dir=in}
B 5 117.5 27.5 122.5 32.5 {name=ATEST dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=G2 dir=in}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 100 -120 0 1 0.2 0.2 {}
