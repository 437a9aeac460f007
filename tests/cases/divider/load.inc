* load across the lower resistor, 2 kohm by default, so mid sits at 0.4 of the supply
rload mid 0 {rload}
