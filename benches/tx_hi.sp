tx_hi: whole modulator, full range, lo 2.4 ghz, 40 mhz tone
.param range_v={vdd}
.include tx.inc
.end
