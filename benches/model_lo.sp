model_lo: model parameters and a tone run of the whole modulator in one session, low-power range
.param range_v=0
.include model.inc
.end
