* One-transistor drive per skew

* Bias both devices fully on
vdd vdd 0 {vdd}
vgn gn 0 {vdd}
vdn dn 0 {vdd}
vgp gp 0 0
vdp dp 0 0

* Unit devices, W 1 um, L 0.15 um
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMP dp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

.tran 10p 1n
.save i(vdn) i(vdp)

* Report drain currents in uA
.meas tran idn_ua avg par('-1e6*i(vdn)') from=0.5n to=1n
.meas tran idp_ua avg par('1e6*i(vdp)') from=0.5n to=1n
.end
