output_follower: loss from the summing node into the pa driver load at 2.4 ghz, both ranges
.include ../spice/summing_load.spice
.include ../spice/bias_mirror.spice

vsup vdd 0 {vdd}
iref iref 0 50u

vrange range_src 0 {vdd}
rrange range_src range_hi 1k

xbias vdd 0 iref range_hi nbt nbt_sw nbs nbs_sw bias_mirror

* summing node: the Gilbert cells' standing current and a differential test current
xsum vdd in_p in_n 0 summing_load
isum_p in_p 0 dc 2m ac 0.5m
isum_n in_n 0 dc 2m ac 0.5m 180

* wire from the core's summing pins to the follower gates, about 30 um of metal
cwire_p in_p 0 10f
cwire_n in_n 0 10f

xdut vdd 0 in_p in_n out_p out_n nbs nbs_sw output_follower

* pa driver load, the 2 kohm floats between the outputs
cout_p out_p 0 300f
cout_n out_n 0 300f
rout out_p out_n 2k

.control
set num_threads=1
save v(in_p) v(in_n) v(out_p) v(out_n)

* full range
ac lin 1 2.4g 2.4g
let loss_db = -db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
print loss_db

ac dec 40 10meg 200g
let drop_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let drop_db = drop_db - drop_db[0]
let bandwidth_hz = 0
meas ac bandwidth_hz when drop_db = -3 fall = 1
if bandwidth_hz = 0
  echo "bandwidth_hz: no -3 dB point up to 200 GHz"
  quit 1
end

* low-power range, with the cells' current halved
alter vrange dc = 0
alter isum_p dc = 1m
alter isum_n dc = 1m

ac lin 1 2.4g 2.4g
let loss_lo_db = -db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
print loss_lo_db

ac dec 40 10meg 200g
let drop_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
let drop_db = drop_db - drop_db[0]
let bandwidth_lo_hz = 0
meas ac bandwidth_lo_hz when drop_db = -3 fall = 1
if bandwidth_lo_hz = 0
  echo "bandwidth_lo_hz: no -3 dB point up to 200 GHz"
  quit 1
end
.endc
.end
