trim_dac: transfer of the carrier-trim dac over every signed code, both ranges
.include ../spice/bias_mirror.spice

* the drains sit at vdrain, the lowest common-source level of the core at the corner, which the
* configuration gives each corner. 0.3 v higher the sinks have ample headroom
.param vdrain_high={vdrain + 0.3}

vsup vdd 0 {vdd}
vdac vdd_dac 0 {vdd}
iref iref 0 50u
* range_hi falls at 10 ns and rises at 400 ns in the transient at the end
vrange range_src 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0 400n 0 400.1n {vdd})
rrange range_src range_hi 1k
xbias vdd 0 iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror

* one tail segment on each line, for the unit's tracking of the tail current
vtail_a tail_a 0 0.2
vtail_b tail_b 0 0.2
xtail_a tail_a nbt 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6
xtail_b tail_b nbt_sw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=300 nf=12 ad=43.5 as=58 pd=303.5 ps=404.6

* both common sources held together, so that the ac reads each one's capacitance in common mode
vdrain_p drain_p 0 dc {vdrain} ac 1
vdrain_n drain_n 0 dc {vdrain} ac 1
vdrain_high drain_high 0 {vdrain_high}

* code pins from the dac's supply, decoded from one swept signed code
vcode code 0 0
btrim0 trim0 0 v = {vdd} * (floor(abs(v(code)) + 0.5) - 2 * floor(floor(abs(v(code)) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor(floor(abs(v(code)) + 0.5) / 2) - 2 * floor(floor(abs(v(code)) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * (floor(floor(abs(v(code)) + 0.5) / 4) - 2 * floor(floor(abs(v(code)) + 0.5) / 8))
btrim3 trim3 0 v = {vdd} * (floor(floor(abs(v(code)) + 0.5) / 8) - 2 * floor(floor(abs(v(code)) + 0.5) / 16))
btrim4 trim4 0 v = {vdd} * (floor(floor(abs(v(code)) + 0.5) / 16) - 2 * floor(floor(abs(v(code)) + 0.5) / 32))
btrim5 trim5 0 v = {vdd} * (floor(floor(abs(v(code)) + 0.5) / 32) - 2 * floor(floor(abs(v(code)) + 0.5) / 64))
btrim6 trim6 0 v = {vdd} * u(v(code) - 0.5)
xdut vdd_dac 0 drain_p drain_n nbt nbt_sw trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim_dac

.control
set num_threads=1
op
let high = v(vdd)
set high = $&high
let level = v(drain_p)
set low_drain = $&level
let level = v(drain_high)
set high_drain = $&level

* full range, then low-power range
foreach full 1 0
  if $full = 1
    alter vrange dc = $high
    set unit = 0.5e-6
    set range = hi
  else
    alter vrange dc = 0
    set unit = 0.25e-6
    set range = lo
  end
  alter vcode dc = 0
  dc vcode -63 63 1
  * current sunk from drain_n less that from drain_p
  let transfer = i(vdrain_p) - i(vdrain_n)
  let steps = (transfer[1,126] - transfer[0,125]) / $unit
  let least_step = vecmin(steps)
  let full_scale = (transfer[126] - transfer[0]) / 2
  let mean_unit = full_scale / 63
  let worst_dnl = vecmin(steps * $unit / mean_unit) - 1
  let supply_full = -i(vdac)[126]
  let supply_zero = -i(vdac)[63]
  let tail = -(i(vtail_a)[63] + i(vtail_b)[63])
  let unit_per_tail = mean_unit / tail * 1e6
  set least_step_$range = $&least_step
  set worst_dnl_$range = $&worst_dnl
  let value = full_scale * 1e6
  set full_scale_$range = $&value
  let value = mean_unit * 1e6
  set unit_$range = $&value
  let value = transfer[126] * 1e6
  set plus = $&value
  set plus_$range = $&value
  let value = -transfer[0] * 1e6
  set minus_$range = $&value
  let value = supply_full * 1e6
  set supply_$range = $&value
  let value = supply_zero * 1e6
  set supply_zero_$range = $&value
  set unit_per_tail_$range = $&unit_per_tail

  * full scale with the drains higher, where the sinks have ample headroom
  alter vcode dc = 63
  alter vdrain_p dc = $high_drain
  alter vdrain_n dc = $high_drain
  op
  let value = $plus * 1e-6 / (i(vdrain_p) - i(vdrain_n))
  set saturation_$range = $&value
  alter vdrain_p dc = $low_drain
  alter vdrain_n dc = $low_drain
end

* capacitance of each common source at twice a 2.4 ghz lo, full range, codes 0, +63 and -63
alter vrange dc = $high
foreach code 0 63 -63
  alter vcode dc = $code
  if $code = 0
    set case = zero
  end
  if $code = 63
    set case = plus
  end
  if $code = -63
    set case = minus
  end
  ac lin 1 4.8g 4.8g
  let cap_p = -imag(i(vdrain_p)) / (2 * pi * 4.8e9) * 1e15
  let cap_n = -imag(i(vdrain_n)) / (2 * pi * 4.8e9) * 1e15
  let cap_diff = cap_p - cap_n
  set cap_p_$case = $&cap_p
  set cap_n_$case = $&cap_n
  set cap_diff_$case = $&cap_diff
end

* settling of the full-scale current after range_hi falls and rises, to within 2 %
alter vrange dc = $high
alter vcode dc = 63
tran 0.5n 800n 0 0.5n
let dac = i(vdrain_p) - i(vdrain_n)
* on a uniform 0.5 ns grid, the last 20 ns before each edge and of the record
linearize dac
let settled_lo = mean(dac[760,798])
let settled_hi = mean(dac[1560,1598])
let after_fall = (time gt 10.1e-9) * (time lt 400e-9)
let after_rise = time gt 400.1e-9
let out_lo = vecmax(after_fall * (abs(dac - settled_lo) gt 0.02 * settled_lo) * time)
let out_hi = vecmax(after_rise * (abs(dac - settled_hi) gt 0.02 * settled_hi) * time)
let value = (out_lo - 10.1e-9) * 1e9
set settle_lo = $&value
let value = (out_hi - 400.1e-9) * 1e9
set settle_hi = $&value

let least_step_hi = $least_step_hi
let least_step_lo = $least_step_lo
let worst_dnl_hi = $worst_dnl_hi
let worst_dnl_lo = $worst_dnl_lo
let full_scale_hi_ua = $full_scale_hi
let full_scale_lo_ua = $full_scale_lo
let unit_hi_ua = $unit_hi
let unit_lo_ua = $unit_lo
let plus_hi_ua = $plus_hi
let minus_hi_ua = $minus_hi
let plus_lo_ua = $plus_lo
let minus_lo_ua = $minus_lo
let saturation_hi = $saturation_hi
let saturation_lo = $saturation_lo
let supply_hi_ua = $supply_hi
let supply_lo_ua = $supply_lo
let supply_zero_hi_ua = $supply_zero_hi
let supply_zero_lo_ua = $supply_zero_lo
let unit_per_tail_hi_ppm = $unit_per_tail_hi
let unit_per_tail_lo_ppm = $unit_per_tail_lo
let cap_p_ff = $cap_p_zero
let cap_n_ff = $cap_n_zero
let cap_diff_zero_ff = $cap_diff_zero
let cap_diff_plus_ff = $cap_diff_plus
let cap_diff_minus_ff = $cap_diff_minus
print least_step_hi least_step_lo worst_dnl_hi worst_dnl_lo
print full_scale_hi_ua full_scale_lo_ua unit_hi_ua unit_lo_ua plus_hi_ua minus_hi_ua plus_lo_ua minus_lo_ua
print saturation_hi saturation_lo supply_hi_ua supply_lo_ua supply_zero_hi_ua supply_zero_lo_ua
let settle_hi_ns = $settle_hi
let settle_lo_ns = $settle_lo
print unit_per_tail_hi_ppm unit_per_tail_lo_ppm settle_hi_ns settle_lo_ns
print cap_p_ff cap_n_ff cap_diff_zero_ff cap_diff_plus_ff cap_diff_minus_ff
.endc
.end
