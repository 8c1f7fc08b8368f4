v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=AP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=AN dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VCL dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TRKP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRKN dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=HP dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=HN dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VCC dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=GND dir=inout}
P 4 5 -120 -120 120 -120 120 120 -120 120 -120 -120 {}
T {AP} -115 -86 0 0 0.2 0.2 {}
T {AN} -115 -66 0 0 0.2 0.2 {}
T {VCL} -115 -46 0 0 0.2 0.2 {}
T {TRKP} -115 -26 0 0 0.2 0.2 {}
T {TRKN} -115 -6 0 0 0.2 0.2 {}
T {HP} 115 -86 0 1 0.2 0.2 {}
T {HN} 115 -66 0 1 0.2 0.2 {}
T {VBN} -115 14 0 0 0.2 0.2 {}
T {VCC} -10 -116 0 0 0.2 0.2 {}
T {GND} -10 104 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 10 0 0 0.25 0.25 {}
