"""Measurements and behavioural model of the 2.45 GHz receive front end."""
