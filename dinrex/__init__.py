"""Dinrex regulating rectifier: trim routine and behavioural model."""
