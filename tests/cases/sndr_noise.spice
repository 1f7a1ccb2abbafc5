* noise of a stand-in for the sndr bench's tests, in the form that bin/lamhold noise writes
* each input's sampled noise 100 uV and each output's hold noise 150 uV
.param sampled_inp_uv=100
.param sampled_inn_uv=100
.param hold_outp_uv=150
.param hold_outn_uv=150
.param sampled_p_uv=66
.param sampled_n_uv=66
.param sampled_diff_uv=93.3381
.param hold_diff_uv=212.132
.param kt_ratio=1
.param c_total_p_ff=1000
.param c_total_n_ff=1000
.param c_h_p_ff=960
.param c_h_n_ff=960
.param gain_p=-0.66
.param gain_n=-0.66
.param sampled_shared_uv=0
.param hold_shared_uv=0
.param sampled_negative_uv2=0
.param hold_negative_uv2=0
.param low_hz=100000
.param high_hz=1e+11
.param temperature_k=300.15
