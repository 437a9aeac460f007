* sources and pa driver load of every bench
* signoff repeats a corner's params after the deck, so a corner can override these defaults
.param fbb=40meg fmhz=2400 flo={fmhz*1e6} bb_phase=0 bb_cm=0.85
* tone amplitude per side, and differential dc levels on i and q for the model's runs
.param bb_amp=0.075 bi_dc=0 bq_dc=0

* supply and reference
vsup vdd 0 {vdd}
iref iref 0 50u

* baseband at bb_cm through 500 ohm per side, q lagging i
* ac_i and ac_q are differential small-signal inputs for the model's ac runs, zero elsewhere
.param ac_i=0 ac_q=0
vbi_p bb_src_ip 0 ac {ac_i/2} sin({bb_cm+bi_dc/2} {bb_amp} {fbb} 0 0 {90+bb_phase})
vbi_n bb_src_in 0 ac {ac_i/2} 180 sin({bb_cm-bi_dc/2} {bb_amp} {fbb} 0 0 {270+bb_phase})
vbq_p bb_src_qp 0 ac {ac_q/2} sin({bb_cm+bq_dc/2} {bb_amp} {fbb} 0 0 {bb_phase})
vbq_n bb_src_qn 0 ac {ac_q/2} 180 sin({bb_cm-bq_dc/2} {bb_amp} {fbb} 0 0 {180+bb_phase})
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

* carrier-trim code of each cell, static CMOS levels through 1 kohm
* a signed code sets the magnitude on bits 0 to 5 and the sign on bit 6, which is 1 for a negative code
.param code_i=0 code_q=0
.subckt trim_word b0 b1 b2 b3 b4 b5 b6 code=0 high=1.8
vb0 s0 0 {high*(floor(abs(code)) - 2*floor(abs(code)/2))}
vb1 s1 0 {high*(floor(abs(code)/2) - 2*floor(abs(code)/4))}
vb2 s2 0 {high*(floor(abs(code)/4) - 2*floor(abs(code)/8))}
vb3 s3 0 {high*(floor(abs(code)/8) - 2*floor(abs(code)/16))}
vb4 s4 0 {high*(floor(abs(code)/16) - 2*floor(abs(code)/32))}
vb5 s5 0 {high*(floor(abs(code)/32) - 2*floor(abs(code)/64))}
vb6 s6 0 {code < 0 ? high : 0}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k
rb4 s4 b4 1k
rb5 s5 b5 1k
rb6 s6 b6 1k
.ends trim_word
xword_i trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_i6 trim_word code={code_i} high={vdd}
xword_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 trim_word code={code_q} high={vdd}
