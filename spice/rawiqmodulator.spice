* quadrature upconversion modulator, lower sideband
.subckt rawiqmodulator vdd vss bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n out_p out_n iref range_hi

xbias vdd vss iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror
xlbi vdd vss loi_p loi_n lbi_p lbi_n nbs nbs_sw lo_buffer
xlbq vdd vss loq_p loq_n lbq_p lbq_n nbs nbs_sw lo_buffer
xcore vdd vss bbi_p bbi_n bbq_p bbq_n lbi_p lbi_n lbq_p lbq_n sum_p sum_n nbt nbt_sw range_hi drain_ip drain_in drain_qp drain_qn iq_core
xout vdd vss sum_p sum_n out_p out_n nbs nbs_sw output_follower
.ends rawiqmodulator
