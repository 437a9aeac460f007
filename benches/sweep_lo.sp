sweep_lo: whole modulator, low-power range, lo 1.6 to 2.8 ghz, 40 mhz tone
.param range_v=0
.include sweep.inc
.end
