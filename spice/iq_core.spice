* i and q gilbert cells summing into one load
.subckt iq_core vdd vss bbi_p bbi_n bbq_p bbq_n lbi_p lbi_n lbq_p lbq_n sum_p sum_n nbt nbt_sw range_hi drain_ip drain_in drain_qp drain_qn

* i cell on the 0 degree lo, q cell on the lagging lo; equal polarity gives the lower sideband
xi sum_p sum_n lbi_p lbi_n bbi_p bbi_n drain_ip drain_in nbt nbt_sw range_hi vss gilbert_cell
xq sum_p sum_n lbq_p lbq_n bbq_p bbq_n drain_qp drain_qn nbt nbt_sw range_hi vss gilbert_cell

xload vdd sum_p sum_n vss summing_load
.ends iq_core
