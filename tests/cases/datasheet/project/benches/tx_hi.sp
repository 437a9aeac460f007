tx_hi: reduced deck
.include sources.inc
.end
