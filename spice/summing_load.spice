* shared resistive load of the i and q cells
.subckt summing_load vdd sum_p sum_n vss

* 175 ohm, 5.73 um wide for matching; both cells' 2 mA per side drops 0.35 v
xload_p vdd sum_p vss sky130_fd_pr__res_high_po_5p73 l=1.80
xload_n vdd sum_n vss sky130_fd_pr__res_high_po_5p73 l=1.80
.ends summing_load
