* sources and pa driver load of every bench
* signoff repeats a corner's params after the deck, so a corner can override these defaults
.param fbb=40meg fmhz=2400 flo={fmhz*1e6} bb_phase=0 bb_cm=0.85

* supply and reference
vsup vdd 0 {vdd}
iref iref 0 50u

* baseband at bb_cm through 500 ohm per side, q lagging i
vbi_p bb_src_ip 0 sin({bb_cm} 0.075 {fbb} 0 0 {90+bb_phase})
vbi_n bb_src_in 0 sin({bb_cm} 0.075 {fbb} 0 0 {270+bb_phase})
vbq_p bb_src_qp 0 sin({bb_cm} 0.075 {fbb} 0 0 {bb_phase})
vbq_n bb_src_qn 0 sin({bb_cm} 0.075 {fbb} 0 0 {180+bb_phase})
rbi_p bb_src_ip bbi_p 500
rbi_n bb_src_in bbi_n 500
rbq_p bb_src_qp bbq_p 500
rbq_n bb_src_qn bbq_n 500

* lo, 400 mvpp differential from 50 ohm per side, q lagging i
vli_p lo_src_ip 0 sin({vdd/2} 0.1 {flo} 0 0 90)
vli_n lo_src_in 0 sin({vdd/2} 0.1 {flo} 0 0 270)
vlq_p lo_src_qp 0 sin({vdd/2} 0.1 {flo} 0 0 0)
vlq_n lo_src_qn 0 sin({vdd/2} 0.1 {flo} 0 0 180)
rli_p lo_src_ip loi_p 50
rli_n lo_src_in loi_n 50
rlq_p lo_src_qp loq_p 50
rlq_n lo_src_qn loq_n 50

* pa driver load, the 2 kohm floats between the outputs
cout_p out_p 0 300f
cout_n out_n 0 300f
vload out_p load_p 0
rout load_p out_n 2k
