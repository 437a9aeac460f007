* quadrature upconversion modulator, lower sideband
.subckt rawiqmodulator vdd vss bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n out_p out_n iref range_hi
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_i6 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6

xbias vdd vss iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror
xlbi vdd vss loi_p loi_n lbi_p lbi_n nbs nbs_sw lo_buffer
xlbq vdd vss loq_p loq_n lbq_p lbq_n nbs nbs_sw lo_buffer
xcore vdd vss bbi_p bbi_n bbq_p bbq_n lbi_p lbi_n lbq_p lbq_n sum_p sum_n nbt nbt_sw range_hi drain_ip drain_in drain_qp drain_qn iq_core
xout vdd vss sum_p sum_n out_p out_n nbs nbs_sw output_follower

* carrier trim, one dac on each cell's switch-pair common sources
xtrim_i vdd vss drain_ip drain_in nbt nbt_sw trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_i6 trim_dac
xtrim_q vdd vss drain_qp drain_qn nbt nbt_sw trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 trim_dac
.ends rawiqmodulator
