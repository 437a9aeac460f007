* the modulator's blocks wired in the deck itself, exactly as its top level wires them, so that
* probes reach the labelled nets of the drawn core: signoff maps them only from the deck's top
.include sources.inc

xbias vdd 0 iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror
xlbi vdd 0 loi_p loi_n lbi_p lbi_n nbs nbs_sw lo_buffer
xlbq vdd 0 loq_p loq_n lbq_p lbq_n nbs nbs_sw lo_buffer
xcore vdd 0 bbi_p bbi_n bbq_p bbq_n lbi_p lbi_n lbq_p lbq_n sum_p sum_n nbt nbt_sw range_hi drain_ip drain_in drain_qp drain_qn iq_core
xout vdd 0 sum_p sum_n out_p out_n nbs nbs_sw output_follower

* the wires between the blocks, as benches/wires.inc gives them on the flattened nets
cw_lbi_p lbi_p 0 5f
cw_lbi_n lbi_n 0 5f
cw_lbq_p lbq_p 0 5f
cw_lbq_n lbq_n 0 5f
cw_sum_p sum_p 0 3f
cw_sum_n sum_n 0 3f
cw_nbt nbt 0 40f
cw_nbt_sw nbt_sw 0 40f
cw_nbs nbs 0 40f
cw_nbs_sw nbs_sw 0 40f
