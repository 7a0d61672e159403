"""Behavioural model of the column readout: gain against code, integrator nonlinearity, noise and column fixed-pattern gain."""
