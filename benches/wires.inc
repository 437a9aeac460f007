* estimates of the wires between the drawn blocks, on the modulator's flattened nets
* each block's own wiring comes from its extraction; these stand for the top level's wires

* lo buffer outputs to the core's lo pins, about 10 um of metal 2 each
cw_lbi_p xdut.lbi_p 0 5f
cw_lbi_n xdut.lbi_n 0 5f
cw_lbq_p xdut.lbq_p 0 5f
cw_lbq_n xdut.lbq_n 0 5f

* summing pins to the follower gates, which abut the core's top edge
cw_sum_p xdut.sum_p 0 3f
cw_sum_n xdut.sum_n 0 3f

* core's drain pins to the trim dacs, which abut the core's top edge
cw_drain_ip xdut.drain_ip 0 1f
cw_drain_in xdut.drain_in 0 1f
cw_drain_qp xdut.drain_qp 0 1f
cw_drain_qn xdut.drain_qn 0 1f

* bias lines out to the core, both lo buffers and the followers, and the tail lines on to the trim
* dacs above the core, about 400 um more of metal 3 and 4 each
cw_nbt xdut.nbt 0 80f
cw_nbt_sw xdut.nbt_sw 0 80f
cw_nbs xdut.nbs 0 40f
cw_nbs_sw xdut.nbs_sw 0 40f
