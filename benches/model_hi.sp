model_hi: model parameters and a tone run of the whole modulator in one session, full range
.param range_v={vdd}
.include model.inc
.end
