v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -220 -90 -160 -90 {lab=inp}
C {devices/lab_pin.sym} -220 -90 0 0 {name=l_inp lab=inp}
N -220 -70 -160 -70 {lab=inn}
C {devices/lab_pin.sym} -220 -70 0 0 {name=l_inn lab=inn}
N -220 -50 -160 -50 {lab=vcal}
C {devices/lab_pin.sym} -220 -50 0 0 {name=l_vcal lab=vcal}
N -220 -30 -160 -30 {lab=clk}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l_clk lab=clk}
N -220 -10 -160 -10 {lab=iref}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l_iref lab=iref}
N -220 10 -160 10 {lab=vu}
C {devices/lab_pin.sym} -220 10 0 0 {name=l_vu lab=vu}
N -220 30 -160 30 {lab=vl}
C {devices/lab_pin.sym} -220 30 0 0 {name=l_vl lab=vl}
N -220 50 -160 50 {lab=rst_n}
C {devices/lab_pin.sym} -220 50 0 0 {name=l_rst_n lab=rst_n}
N -220 70 -160 70 {lab=en}
C {devices/lab_pin.sym} -220 70 0 0 {name=l_en lab=en}
N -220 90 -160 90 {lab=refresh}
C {devices/lab_pin.sym} -220 90 0 0 {name=l_refresh lab=refresh}
N -220 110 -160 110 {lab=sleep}
C {devices/lab_pin.sym} -220 110 0 0 {name=l_sleep lab=sleep}
N 160 -30 220 -30 {lab=out}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l_out lab=out}
N 160 -10 220 -10 {lab=done}
C {devices/lab_pin.sym} 220 -10 2 0 {name=l_done lab=done}
N 160 10 220 10 {lab=fail}
C {devices/lab_pin.sym} 220 10 2 0 {name=l_fail lab=fail}
N 160 30 220 30 {lab=busy}
C {devices/lab_pin.sym} 220 30 2 0 {name=l_busy lab=busy}
N 0 -220 0 -160 {lab=vdd}
C {devices/lab_pin.sym} 0 -220 1 0 {name=l_vdd lab=vdd}
N 0 160 0 220 {lab=vss}
C {devices/lab_pin.sym} 0 220 3 0 {name=l_vss lab=vss}
C {zcd_channel.sym} 0 0 0 0 {name=x1}
