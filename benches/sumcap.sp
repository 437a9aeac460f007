sumcap: summing node capacitance per side at 2 ghz, full range, lo 2.4 ghz, 40 mhz tone
.include ../spice/iq_core.spice
.include open_top.inc

* a 2 ghz test current enters the summing nodes in antiphase while the modulator runs, and the
* admittance at that frequency over one whole baseband period gives the capacitance that the
* switching quads, the followers and the wiring put there
itest_p 0 sum_p sin(0 100u 2g)
itest_n sum_n 0 sin(0 100u 2g)

vrange range_src 0 {vdd}
rrange range_src range_hi 1k

.control
set num_threads=1
save v(sum_p) v(sum_n)
tran 2p 75n 50n 2p
linearize v(sum_p) v(sum_n)

* phasor of the differential voltage against the injected sine
let w = 2 * pi * 2e9
let vd = v(sum_p) - v(sum_n)
let re = 2 * mean(vd * cos(w * time))
let im = 2 * mean(vd * sin(w * time))

* per side: 2 x (-j itest) / (re - j im)
let den = re * re + im * im
let yre = 2 * 100e-6 * im / den
let yim = 2 * 100e-6 * (-re) / den
let sum_cap_ff = yim / w * 1e15
let sum_res_ohm = 1 / yre
print sum_cap_ff sum_res_ohm
.endc
.end
