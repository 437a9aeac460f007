* modulator under test with its sources and pa driver load
.include sources.inc

xdut vdd 0 bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n out_p out_n iref range_hi rawiqmodulator
.include wires.inc
