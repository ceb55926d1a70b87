v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* zcd_channel comes from spice/zcd_channel.spice and the block decks beside it"
}
V {}
S {}
E {}
L 4 -160 -90 -120 -90 {}
L 4 -160 -70 -120 -70 {}
L 4 -160 -50 -120 -50 {}
L 4 -160 -30 -120 -30 {}
L 4 -160 -10 -120 -10 {}
L 4 -160 10 -120 10 {}
L 4 -160 30 -120 30 {}
L 4 -160 50 -120 50 {}
L 4 -160 70 -120 70 {}
L 4 -160 90 -120 90 {}
L 4 -160 110 -120 110 {}
L 4 120 -30 160 -30 {}
L 4 120 -10 160 -10 {}
L 4 120 10 160 10 {}
L 4 120 30 160 30 {}
L 4 0 -160 0 -120 {}
L 4 0 120 0 160 {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=inp dir=in}
B 5 -162.5 -72.5 -157.5 -67.5 {name=inn dir=in}
B 5 -162.5 -52.5 -157.5 -47.5 {name=vcal dir=in}
B 5 -162.5 -32.5 -157.5 -27.5 {name=clk dir=in}
B 5 -162.5 -12.5 -157.5 -7.5 {name=iref dir=in}
B 5 -162.5 7.5 -157.5 12.5 {name=vu dir=in}
B 5 -162.5 27.5 -157.5 32.5 {name=vl dir=in}
B 5 -162.5 47.5 -157.5 52.5 {name=rst_n dir=in}
B 5 -162.5 67.5 -157.5 72.5 {name=en dir=in}
B 5 -162.5 87.5 -157.5 92.5 {name=refresh dir=in}
B 5 -162.5 107.5 -157.5 112.5 {name=sleep dir=in}
B 5 157.5 -32.5 162.5 -27.5 {name=out dir=out}
B 5 157.5 -12.5 162.5 -7.5 {name=done dir=out}
B 5 157.5 7.5 162.5 12.5 {name=fail dir=out}
B 5 157.5 27.5 162.5 32.5 {name=busy dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {inp} -115 -96 0 0 0.2 0.2 {}
T {inn} -115 -76 0 0 0.2 0.2 {}
T {vcal} -115 -56 0 0 0.2 0.2 {}
T {clk} -115 -36 0 0 0.2 0.2 {}
T {iref} -115 -16 0 0 0.2 0.2 {}
T {vu} -115 4 0 0 0.2 0.2 {}
T {vl} -115 24 0 0 0.2 0.2 {}
T {rst_n} -115 44 0 0 0.2 0.2 {}
T {en} -115 64 0 0 0.2 0.2 {}
T {refresh} -115 84 0 0 0.2 0.2 {}
T {sleep} -115 104 0 0 0.2 0.2 {}
T {out} 115 -36 0 1 0.2 0.2 {}
T {done} 115 -16 0 1 0.2 0.2 {}
T {fail} 115 4 0 1 0.2 0.2 {}
T {busy} 115 24 0 1 0.2 0.2 {}
T {vdd} -9 -117 0 0 0.2 0.2 {}
T {vss} -9 105 0 0 0.2 0.2 {}
T {@symname} -60 -12 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.25 0.25 {}
