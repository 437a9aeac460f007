* the modulator's blocks wired in the deck itself, exactly as its top level wires them, so that
* probes reach the labelled nets of the drawn core: signoff maps them only from the deck's top
.include sources.inc

xbias vdd 0 iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror
xlbi vdd 0 loi_p loi_n lbi_p lbi_n nbs nbs_sw lo_buffer
xlbq vdd 0 loq_p loq_n lbq_p lbq_n nbs nbs_sw lo_buffer
xcore vdd 0 bbi_p bbi_n bbq_p bbq_n lbi_p lbi_n lbq_p lbq_n sum_p sum_n nbt nbt_sw range_hi drain_ip drain_in drain_qp drain_qn iq_core
xout vdd 0 sum_p sum_n out_p out_n nbs nbs_sw output_follower
xtrim_i vdd 0 drain_ip drain_in nbt nbt_sw trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_i6 trim_dac
xtrim_q vdd 0 drain_qp drain_qn nbt nbt_sw trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 trim_dac

* the wires between the blocks, as benches/wires.inc gives them on the flattened nets
cw_lbi_p lbi_p 0 5f
cw_lbi_n lbi_n 0 5f
cw_lbq_p lbq_p 0 5f
cw_lbq_n lbq_n 0 5f
cw_sum_p sum_p 0 3f
cw_sum_n sum_n 0 3f
cw_drain_ip drain_ip 0 1f
cw_drain_in drain_in 0 1f
cw_drain_qp drain_qp 0 1f
cw_drain_qn drain_qn 0 1f
cw_nbt nbt 0 80f
cw_nbt_sw nbt_sw 0 80f
cw_nbs nbs 0 40f
cw_nbs_sw nbs_sw 0 40f
