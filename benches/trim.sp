trim: carrier-trim search and tone runs of the whole modulator in one session, both ranges
.param range_on=1 range_v={vdd*range_on}
.include model.inc
.end
