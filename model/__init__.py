"""Behavioural model of the gardelta modulator, with its parameters taken from block simulations."""
