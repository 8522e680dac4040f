# Characterisation of timing, energy, capacitance and leakage
