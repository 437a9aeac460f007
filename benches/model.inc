* the modulator once for a session of the model's runs
.include ../spice/rawiqmodulator.spice
.include stimulus.inc

vrange range_src 0 {range_v}
rrange range_src range_hi 1k

* held switches for .noise
* a current pair at each lo buffer output moves the gates to where the lo peak puts them, and
* keeps the buffer's own output resistance on the gates. both are zero in every other run
.param hold_i=0 hold_q=0
ihold_ip xdut.lbi_p 0 {hold_i}
ihold_in 0 xdut.lbi_n {hold_i}
ihold_qp xdut.lbq_p 0 {hold_q}
ihold_qn 0 xdut.lbq_n {hold_q}
