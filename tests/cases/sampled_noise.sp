* clamp and input follower as resistors: noise at N against the sampled charge at N
.temp 27
VB2 b 0 dc 0
R2 n b 700
CP n 0 0.05p
CH n m 0.5p
CM m 0 0.3p
RM m 0 300
* charge left at N when S2 opens, over the capacitance at N
EQ q 0 poly(2) n 0 m 0 0 1 -0.909090909
VIN in 0 dc 0 ac 1
RIN in 0 1k

.control
noise v(n) VIN dec 200 1e3 1e13
let vn_uv = 1e6*noise2.onoise_total
print vn_uv
noise v(q) VIN dec 200 1e3 1e13
let vq_uv = 1e6*noise4.onoise_total
let kt_uv = 1e6*sqrt(1.380649e-23*300.15/0.55e-12)
print vq_uv kt_uv
.endc
.end
