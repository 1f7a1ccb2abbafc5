* S2's nfet half, fully on, into the hold capacitor: noise against the capacitance at the node
VSRC src 0 dc 1.5 ac 1
VG g 0 {vdd}
XS c g src 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 pd=21.16 as=1.45 ps=10.58
XC c 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
IY 0 c dc 0 ac 0
BT kelvin 0 V=temper+273.15

.control
option reltol=1e-5
op
let kelvin = v(kelvin)
print kelvin

* capacitance at c, well below the pole
alter VSRC acmag=0
alter IY acmag=1
ac lin 1 1e6 1e6
let c_f = real(imag(1/v(c))/(2*pi*frequency))
print c_f

* noise, integrated to 10 THz
alter IY acmag=0
alter VSRC acmag=1
noise v(c) VSRC dec 50 1e3 1e13
let vn_uv = 1e6*onoise_total
print vn_uv
.endc
.end
