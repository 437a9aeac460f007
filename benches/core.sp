core: whole modulator around the drawn iq_core, full range, lo 2.4 ghz, 40 mhz tone
.param range_v={vdd}
.include ../spice/lo_buffer.spice
.include ../spice/bias_mirror.spice
.include ../spice/output_follower.spice
.include ../spice/trim_dac.spice
.include tx.inc
.end
