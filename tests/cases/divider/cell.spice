* equal resistor pair
.subckt divider top mid bottom
rtop top mid 1k
rbottom mid bottom 1k
.ends divider
