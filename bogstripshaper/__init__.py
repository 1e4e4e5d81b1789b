"""bogstripshaper: energy branch of a strip-detector readout channel in SKY130."""
