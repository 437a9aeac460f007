* modulator under test with its sources and pa driver load
.include sources.inc

xdut vdd 0 bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n out_p out_n iref range_hi
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_i6 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 rawiqmodulator
.include wires.inc
