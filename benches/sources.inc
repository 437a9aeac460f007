* sources and pa driver load of every bench
* signoff repeats a corner's params after the deck, so a corner can override these defaults
.param fbb=40meg fmhz=2400 flo={fmhz*1e6} bb_phase=0 bb_cm=0.85
* tone amplitude per side, and differential dc levels on i and q for the model's runs
.param bb_amp=0.075 bi_dc=0 bq_dc=0

* supply and reference
vsup vdd 0 {vdd}
iref iref 0 50u

* baseband at bb_cm through 500 ohm per side, q lagging i
* the ac value serves only as the input that .noise asks for
vbi_p bb_src_ip 0 ac 1 sin({bb_cm+bi_dc/2} {bb_amp} {fbb} 0 0 {90+bb_phase})
vbi_n bb_src_in 0 sin({bb_cm-bi_dc/2} {bb_amp} {fbb} 0 0 {270+bb_phase})
vbq_p bb_src_qp 0 sin({bb_cm+bq_dc/2} {bb_amp} {fbb} 0 0 {bb_phase})
vbq_n bb_src_qn 0 sin({bb_cm-bq_dc/2} {bb_amp} {fbb} 0 0 {180+bb_phase})
rbi_p bb_src_ip bbi_p 500
rbi_n bb_src_in bbi_n 500
rbq_p bb_src_qp bbq_p 500
rbq_n bb_src_qn bbq_n 500

* lo, 400 mvpp differential from 50 ohm per side, q lagging i
.param lo_amp=0.1
vli_p lo_src_ip lo_start_ip sin({vdd/2} {lo_amp} {flo} 0 0 90)
vli_n lo_src_in lo_start_in sin({vdd/2} {lo_amp} {flo} 0 0 270)
vlq_p lo_src_qp 0 sin({vdd/2} {lo_amp} {flo} 0 0 0)
vlq_n lo_src_qn 0 sin({vdd/2} {lo_amp} {flo} 0 0 180)
* the i lo starts at its peak, so these steps hold its operating point at the mean to leave the
* lo buffer's coupling capacitors charged as in steady state
vsi_p lo_start_ip 0 pulse({-lo_amp} 0 0 1p)
vsi_n lo_start_in 0 pulse({lo_amp} 0 0 1p)
rli_p lo_src_ip loi_p 50
rli_n lo_src_in loi_n 50
rlq_p lo_src_qp loq_p 50
rlq_n lo_src_qn loq_n 50

* pa driver load, the 2 kohm floats between the outputs
cout_p out_p 0 300f
cout_n out_n 0 300f
vload out_p load_p 0
rout load_p out_n 2k
