* sources
.param fbb=40meg fmhz=2400
