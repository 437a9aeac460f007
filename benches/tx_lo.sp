tx_lo: whole modulator, low-power range, lo 2.4 ghz, 40 mhz tone
.param range_v=0
.include tx.inc
.end
