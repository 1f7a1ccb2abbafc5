* S2's pfet half, fully on, into the hold capacitor: noise, admittance, 3 dB bandwidth and 10-90 % rise
VSRC src 0 dc 2.0 ac 1 pwl(0 2.0 1n 2.0 1.005n 2.001)
VG g 0 0
VW w 0 3.3
XS c g src w sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 pd=21.16 as=1.45 ps=10.58
XC c 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
IY 0 c dc 0 ac 0
* the temperature of the corner, read back from the simulator
BT kelvin 0 V=temper+273.15

.control
option reltol=1e-5
op
let kelvin = v(kelvin)
print kelvin

* bandwidth
ac dec 100 1e6 1e11
let gain = db(v(c)/v(src))
meas ac f3db_hz when gain=-3.0103 fall=1

* admittance at c, well below the pole
alter VSRC acmag=0
alter IY acmag=1
ac dec 100 1e6 1e11
let y = 1/v(c)
let c_y = real(imag(y)/(2*pi*frequency))
let r_y = real(1/real(y))
meas ac c_f find c_y at=1e6
meas ac r_ohm find r_y at=1e6

* noise, integrated to 10 THz
noise v(c) VSRC dec 50 1e3 1e13
let vn_uv = 1e6*onoise_total
print vn_uv

* 10-90 % rise of a 1 mV step, small enough to keep the switch linear
tran 0.5p 20n
meas tran v_start find v(c) at=0.9n
meas tran v_end find v(c) at=20n
let low = v_start + 0.1*(v_end - v_start)
let high = v_start + 0.9*(v_end - v_start)
set low = $&low
set high = $&high
meas tran t_low when v(c)=$low rise=1
meas tran t_high when v(c)=$high rise=1
let rise_s = t_high - t_low
print rise_s
.endc
.end
