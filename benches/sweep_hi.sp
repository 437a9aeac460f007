sweep_hi: whole modulator, full range, lo 1.6 to 2.8 ghz, 40 mhz tone
.param range_v={vdd}
.include sweep.inc
.end
