"""SKY130 quadrature upconversion modulator: measurement of its simulations."""
